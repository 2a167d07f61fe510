* ==========================================================================
* residue_amp_core.spice   Gain-boosted folded-cascode amplifier core and bias
* ==========================================================================

.subckt residue_amp_core VDD VSS IBIAS FAST INP INN OUTP OUTN CMFB

* speed pin buffer
Xfi1   fastb   FAST    VDD   VDD   sg13_lv_pmos w=1u    l=0.13u        $ static pin, small inverter with P twice N
Xfi2   fastb   FAST    VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ N half of Xfi1
Xfi3   fastq   fastb   VDD   VDD   sg13_lv_pmos w=1u    l=0.13u        $ as Xfi1, drives the two speed switches
Xfi4   fastq   fastb   VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ N half of Xfi3

* reference diode, 10 uA from IBIAS
Xref   IBIAS   IBIAS   VSS   VSS   sg13_lv_nmos w=4u    l=1u           $ 0.35 V at the pin, 3.5% lost in the 1 Mohm

* speed-scaled legs: 10 uA fast, 2.5 uA slow
Xl1    vbp1    IBIAS   VSS   VSS   sg13_lv_nmos w=1u    l=1u           $ one unit, 2.5 uA in both settings
Xl2    l2      IBIAS   VSS   VSS   sg13_lv_nmos w=3u    l=1u           $ three units, 7.5 uA more when fast
Xl2s   vbp1    fastq   l2    VSS   sg13_lv_nmos w=2u    l=0.13u        $ speed switch, 3 of 4 units
Xl3    vbp2    IBIAS   VSS   VSS   sg13_lv_nmos w=1u    l=1u           $ as Xl1, tail master leg
Xl4    l4      IBIAS   VSS   VSS   sg13_lv_nmos w=3u    l=1u           $ as Xl2, tail master leg
Xl4s   vbp2    fastq   l4    VSS   sg13_lv_nmos w=2u    l=0.13u        $ speed switch, 3 of 4 units

* load and booster master, 0.33 uA/um for weak inversion
Xm1    vbp1    vbp1    VDD   VDD   sg13_lv_pmos w=30u   l=1u   ng=3    $ master, 10 uA at 0.33 uA/um
* tail master, 1 uA/um
Xm2    vbp2    vbp2    VDD   VDD   sg13_lv_pmos w=10u   l=1u           $ master, 10 uA at 1 uA/um, 1:30 to Xtail

* sink master
Xm3    vbn     vbp1    VDD   VDD   sg13_lv_pmos w=30u   l=1u   ng=3    $ same as Xm1, 10 uA into Xm4
Xm4    vbn     vbn     VSS   VSS   sg13_lv_nmos w=6u    l=0.5u         $ 1:21 to the sinks

* fold level and PMOS cascode gate, 10 uA each in both settings
Xl5    pcd     IBIAS   VSS   VSS   sg13_lv_nmos w=4u    l=1u           $ same as Xref for 10 uA
Xm5    pcd     pcd     VDD   VDD   sg13_lv_pmos w=12u   l=0.5u         $ diode of the 1:1 mirror
Xm6    vfold   pcd     VDD   VDD   sg13_lv_pmos w=12u   l=0.5u         $ matches Xm5, drives Xrf
Xrf    vfold   VSS     VSS   rppd  w=0.5u  l=32u                       $ 17 kohm, fold nodes at 0.2 V at tt
* The resistor drop sets the load source VSD to about 0.2 V. The diode
* below it keeps the cascode gate node low-impedance.
Xl6    vpc     IBIAS   VSS   VSS   sg13_lv_nmos w=4u    l=1u           $ same as Xref for 10 uA
Xrpc   VDD     pcs     VSS   rppd  w=0.5u  l=32u                       $ 17 kohm, 0.18 V drop sets the load VSD
Xm9    vpc     vpc     pcs   pcs   sg13_lv_pmos w=18u   l=0.5u         $ cascode density at 10 uA

* bias decoupling, about 1 to 1.2 pF each
Xdfold VDD     vfold   VDD   VDD   sg13_lv_pmos w=10u   l=10u          $ 10 by 10 um of gate for the decoupling
Xdpc   VDD     vpc     VDD   VDD   sg13_lv_pmos w=10u   l=10u          $ as Xdfold
Xdbn   VSS     vbn     VSS   VSS   sg13_lv_nmos w=10u   l=10u          $ NMOS as Xdfold, about 1 pF near threshold
Xdbc   VSS     vbc     VSS   VSS   sg13_lv_nmos w=10u   l=10u          $ NMOS as Xdfold

* input pair, bulk on the tail node
Xtail  tail    vbp2    VDD   VDD   sg13_lv_pmos w=300u  l=1u   ng=30   $ 300 uA, VDS 0.26 V at ss_cold
Xinp   foldp   INP     tail  tail  sg13_lv_pmos w=120u  l=0.18u ng=12  $ gm 2.7 mS, 0.26 pF of gate oxide on the input
Xinn   foldn   INN     tail  tail  sg13_lv_pmos w=120u  l=0.18u ng=12  $ pair half, as Xinp

* fold sinks, fixed part and common-mode control part
Xsp    foldp   vbn     VSS   VSS   sg13_lv_nmos w=126u  l=0.5u ng=18   $ weak inversion for 0.18 V VDS
Xsn    foldn   vbn     VSS   VSS   sg13_lv_nmos w=126u  l=0.5u ng=18   $ sink half, as Xsp
Xcp    foldp   CMFB    VSS   VSS   sg13_lv_nmos w=16u   l=0.5u ng=2    $ 30% of the sink current at tt fast
Xcn    foldn   CMFB    VSS   VSS   sg13_lv_nmos w=16u   l=0.5u ng=2    $ as Xcp

* NMOS cascodes, gates from the boosters
Xncp   OUTP    gbp     foldp VSS   sg13_lv_nmos w=120u  l=0.5u  ng=12  $ low VGS leaves VSD for the booster
Xncn   OUTN    gbn     foldn VSS   sg13_lv_nmos w=120u  l=0.5u  ng=12  $ cascode half, as Xncp

* PMOS loads and cascodes, each cascode in its own well
Xplp   ptp     vbp1    VDD   VDD   sg13_lv_pmos w=660u  l=1u   ng=33   $ 150 uA in weak inversion
Xpln   ptn     vbp1    VDD   VDD   sg13_lv_pmos w=660u  l=1u   ng=33   $ load half, as Xplp
Xpcp   OUTP    vpc     ptp   ptp   sg13_lv_pmos w=300u  l=0.5u ng=15   $ low VDSAT for the top of the swing
Xpcn   OUTN    vpc     ptn   ptn   sg13_lv_pmos w=300u  l=0.5u ng=15   $ cascode half, as Xpcp

* booster cascode gate, about 0.55 V
Xm7    vbc     vbp1    VDD   VDD   sg13_lv_pmos w=30u   l=1u   ng=3    $ same as Xm1, 10 uA into Xm8
Xm8    vbc     vbc     VSS   VSS   sg13_lv_nmos w=1u    l=2u           $ strong inversion for the higher level

* The booster pairs sit at a higher density with their bulk on VDD, which
* raises their VSG above the cascode gate level by at least 0.2 V and keeps
* the output-side device saturated.

* booster, p side
Xbtp   btp     vbp1    VDD   VDD   sg13_lv_pmos w=120u  l=1u   ng=12   $ 40 uA per booster
Xb1p   bdp     vfold   btp   VDD    sg13_lv_pmos w=16u   l=1u          $ 20 uA at 1.25 uA/um for the higher VSG
Xb2p   gbp     foldp   btp   VDD    sg13_lv_pmos w=16u   l=1u          $ pair half, as Xb1p
Xb3p   bdp     vbc     bsp   VSS   sg13_lv_nmos w=8u    l=0.5u         $ load cascode, diode side, short L is enough
Xb4p   gbp     vbc     bop   VSS   sg13_lv_nmos w=8u    l=0.5u         $ load cascode, output side, as Xb3p
Xb5p   bsp     bdp     VSS   VSS   sg13_lv_nmos w=8u    l=1u           $ load mirror, 1 um L for matching
Xb6p   bop     bdp     VSS   VSS   sg13_lv_nmos w=8u    l=1u           $ mirror half, as Xb5p

* booster, n side
Xbtn   btn     vbp1    VDD   VDD   sg13_lv_pmos w=120u  l=1u   ng=12   $ as Xbtp
Xb1n   bdn     vfold   btn   VDD    sg13_lv_pmos w=16u   l=1u          $ as Xb1p
Xb2n   gbn     foldn   btn   VDD    sg13_lv_pmos w=16u   l=1u          $ as Xb2p
Xb3n   bdn     vbc     bsn   VSS   sg13_lv_nmos w=8u    l=0.5u         $ as Xb3p
Xb4n   gbn     vbc     bon   VSS   sg13_lv_nmos w=8u    l=0.5u         $ as Xb4p
Xb5n   bsn     bdn     VSS   VSS   sg13_lv_nmos w=8u    l=1u           $ as Xb5p
Xb6n   bon     bdn     VSS   VSS   sg13_lv_nmos w=8u    l=1u           $ as Xb6p

* output load, sets the common-mode crossover while idle
Xclp   OUTP    VSS     cap_cmim w=16u l=16u                            $ 0.4 pF
Xcln   OUTN    VSS     cap_cmim w=16u l=16u                            $ as Xclp

* wiring estimates
Cw_outp  OUTP   VSS  10f
Cw_outn  OUTN   VSS  10f
Cw_foldp foldp  VSS  10f
Cw_foldn foldn  VSS  10f
.ends residue_amp_core
