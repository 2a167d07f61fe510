* ==========================================================================
* residue_amp_core.spice   Gain-boosted folded-cascode amplifier core and bias
* ==========================================================================

.subckt residue_amp_core VDD VSS IBIAS FAST INP INN OUTP OUTN CMFB

* speed pin buffer
Xfi1   fastb   FAST    VDD   VDD   sg13_lv_pmos w=1u    l=0.13u        $ static pin, small inverter with P twice N
Xfi2   fastb   FAST    VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ N half of Xfi1
Xfi3   fastq   fastb   VDD   VDD   sg13_lv_pmos w=1u    l=0.13u        $ as Xfi1, drives the three speed switches
Xfi4   fastq   fastb   VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ N half of Xfi3

* reference diode, 10 uA from IBIAS
Xref   IBIAS   IBIAS   VSS   VSS   sg13_lv_nmos w=4u    l=1u           $ 0.35 V at the pin, 3.5% lost in the 1 Mohm

* speed-scaled legs, one 2.5 uA unit each when slow
Xl1    vbp1    IBIAS   VSS   VSS   sg13_lv_nmos w=1u    l=1u           $ one unit, 2.5 uA in both settings
Xl2    l2      IBIAS   VSS   VSS   sg13_lv_nmos w=4.5u  l=1u           $ 4.5 units more when fast, sinks and boosters
Xl2s   vbp1    fastq   l2    VSS   sg13_lv_nmos w=2u    l=0.13u        $ speed switch, 25 mV at 11 uA
Xl3    vbp2    IBIAS   VSS   VSS   sg13_lv_nmos w=1u    l=1u           $ as Xl1, tail master leg
Xl4    l4      IBIAS   VSS   VSS   sg13_lv_nmos w=6u    l=1u           $ six units more when fast, tail gm before load current
Xl4s   vbp2    fastq   l4    VSS   sg13_lv_nmos w=2u    l=0.13u        $ speed switch, as Xl2s
Xl7    vbl     IBIAS   VSS   VSS   sg13_lv_nmos w=1u    l=1u           $ as Xl1, load master leg
Xl8    l8      IBIAS   VSS   VSS   sg13_lv_nmos w=3u    l=1u           $ three units more when fast, load master leg
Xl8s   vbl     fastq   l8    VSS   sg13_lv_nmos w=2u    l=0.13u        $ speed switch, as Xl2s

* booster and sink master, under 0.5 uA/um for weak inversion
Xm1    vbp1    vbp1    VDD   VDD   sg13_lv_pmos w=30u   l=1u   ng=3    $ master, 13.75 uA fast at 0.46 uA/um
* tail master, 1 uA/um
Xm2    vbp2    vbp2    VDD   VDD   sg13_lv_pmos w=10u   l=1u           $ master, 17.5 uA fast, 1:30 to Xtail

* load master with a replica of the cascode
* The master sees the load's own VSD through Xlc, so the 15:1 ratio sets
* the load current whatever share of the headroom Xrpc leaves the loads.
Xlm    lmc     vbl     VDD   VDD   sg13_lv_pmos w=40u   l=1u   ng=4    $ 1:15 to Xplp, 0.25 uA/um
Xlc    vbl     vpc     lmc   lmc   sg13_lv_pmos w=40u   l=0.5u ng=4    $ 1:15 to Xpcp, same density and well

* sink master
Xm3    vbn     vbp1    VDD   VDD   sg13_lv_pmos w=30u   l=1u   ng=3    $ same as Xm1, feeds Xm4
Xm4    vbn     vbn     VSS   VSS   sg13_lv_nmos w=15u   l=1.5u ng=2    $ 3:64 to the sinks

* fold level and PMOS cascode gate, 10 uA each in both settings
Xl5    pcd     IBIAS   VSS   VSS   sg13_lv_nmos w=4u    l=1u           $ same as Xref for 10 uA
Xm5    pcd     pcd     VDD   VDD   sg13_lv_pmos w=12u   l=0.5u ng=2    $ diode of the 1:1 mirror
Xm6    vfold   pcd     VDD   VDD   sg13_lv_pmos w=12u   l=0.5u ng=2    $ matches Xm5, drives Xrf
Xrf    vfold   VSS     VSS   rppd  w=0.5u  l=32u                       $ 17 kohm, fold nodes at 0.2 V at tt
* The resistor drop sets the load source VSD to about 0.2 V. The diode
* below it keeps the cascode gate node low-impedance.
Xl6    vpc     IBIAS   VSS   VSS   sg13_lv_nmos w=4u    l=1u           $ same as Xref for 10 uA
Xrpc   VDD     pcs     VSS   rppd  w=0.5u  l=32u                       $ 17 kohm, 0.18 V drop sets the load VSD
Xm9    vpc     vpc     pcs   pcs   sg13_lv_pmos w=36u   l=0.5u ng=4    $ cascode density at 10 uA

* bias decoupling, about 1 to 1.2 pF each
Xdfold VDD     vfold   VDD   VDD   sg13_lv_pmos w=10u   l=10u          $ 10 by 10 um of gate for the decoupling
Xdpc   VDD     vpc     VDD   VDD   sg13_lv_pmos w=10u   l=10u          $ as Xdfold
Xdbl   VDD     vbl     VDD   VDD   sg13_lv_pmos w=10u   l=10u          $ as Xdfold, load gates
Xdbn   VSS     vbn     VSS   VSS   sg13_lv_nmos w=10u   l=10u          $ NMOS as Xdfold, about 1 pF near threshold
Xdbc   VSS     vbc     VSS   VSS   sg13_lv_nmos w=10u   l=10u          $ NMOS as Xdfold

* input pair, bulk on the tail node
Xtail  tail    vbp2    VDD   VDD   sg13_lv_pmos w=300u  l=1u   ng=30   $ 525 uA fast, 75 uA slow
Xinp   foldp   INP     tail  tail  sg13_lv_pmos w=200u  l=0.4u ng=20   $ gm 2.5 mS, area and L for the offset
Xinn   foldn   INN     tail  tail  sg13_lv_pmos w=200u  l=0.4u ng=20   $ pair half, as Xinp

* fold sinks, fixed part and common-mode control part
* The sinks run at a lower VDS than Xm4 and take up to 20% more than the
* ratio at ff_hot slow, so the ratio is set 10% low and Xcp keeps at least
* a tenth of the current there.
Xsp    foldp   vbn     VSS   VSS   sg13_lv_nmos w=320u  l=1.5u ng=32   $ 330 uA fast, weak inversion for 0.18 V VDS, area for offset
Xsn    foldn   vbn     VSS   VSS   sg13_lv_nmos w=320u  l=1.5u ng=32   $ sink half, as Xsp
Xcp    foldp   CMFB    VSS   VSS   sg13_lv_nmos w=40u   l=1.5u ng=4    $ 20% of the sink current, area for offset
Xcn    foldn   CMFB    VSS   VSS   sg13_lv_nmos w=40u   l=1.5u ng=4    $ as Xcp

* NMOS cascodes, gates from the boosters
Xncp   OUTP    gbp     foldp VSS   sg13_lv_nmos w=120u  l=0.5u  ng=12  $ low VGS leaves VSD for the booster
Xncn   OUTN    gbn     foldn VSS   sg13_lv_nmos w=120u  l=0.5u  ng=12  $ cascode half, as Xncp

* PMOS loads and cascodes, each cascode in its own well
Xplp   ptp     vbl     VDD   VDD   sg13_lv_pmos w=600u  l=1u   ng=60   $ 150 uA fast from Xlm, weak inversion
Xpln   ptn     vbl     VDD   VDD   sg13_lv_pmos w=600u  l=1u   ng=60   $ load half, as Xplp
Xpcp   OUTP    vpc     ptp   ptp   sg13_lv_pmos w=600u  l=0.5u ng=60   $ 0.25 uA/um, saturated at the top of the swing
Xpcn   OUTN    vpc     ptn   ptn   sg13_lv_pmos w=600u  l=0.5u ng=60   $ cascode half, as Xpcp

* booster cascode gate, replica of the booster load stack
* Xm8b runs at half the density of Xb6p, which puts the mirror output
* about 30 mV under its diode and splits the low booster output level
* between Xb6p and Xb4p at every corner.
Xm7    vbc     vbp1    VDD   VDD   sg13_lv_pmos w=30u   l=1u   ng=3    $ same as Xm1, feeds the replica
Xm8a   vbc     vbc     m8    VSS   sg13_lv_nmos w=12u   l=0.5u ng=2    $ half of Xb4p at half its current
Xm8b   m8      m8      VSS   VSS   sg13_lv_nmos w=16u   l=2u   ng=2    $ as Xb6p at half its current

* The booster pairs sit at a higher density with their bulk on VDD, which
* raises their VSG above the cascode gate level by at least 0.2 V and keeps
* the output-side device saturated.

* booster, p side
Xbtp   btp     vbp1    VDD   VDD   sg13_lv_pmos w=120u  l=1u   ng=12   $ 55 uA per booster when fast
Xb1p   bdp     vfold   btp   VDD   sg13_lv_pmos w=16u   l=1u   ng=2    $ 20 uA at 1.25 uA/um for the higher VSG
Xb2p   gbp     foldp   btp   VDD   sg13_lv_pmos w=16u   l=1u   ng=2    $ pair half, as Xb1p
Xb4p   gbp     vbc     bop   VSS   sg13_lv_nmos w=24u   l=0.5u ng=4    $ load cascode, weak inversion for a low VDSAT
Xb5p   bdp     bdp     VSS   VSS   sg13_lv_nmos w=16u   l=2u   ng=2    $ load mirror diode, 2 um L for matching
Xb6p   bop     bdp     VSS   VSS   sg13_lv_nmos w=16u   l=2u   ng=2    $ mirror half, as Xb5p

* booster, n side
Xbtn   btn     vbp1    VDD   VDD   sg13_lv_pmos w=120u  l=1u   ng=12   $ as Xbtp
Xb1n   bdn     vfold   btn   VDD   sg13_lv_pmos w=16u   l=1u   ng=2    $ as Xb1p
Xb2n   gbn     foldn   btn   VDD   sg13_lv_pmos w=16u   l=1u   ng=2    $ as Xb2p
Xb4n   gbn     vbc     bon   VSS   sg13_lv_nmos w=24u   l=0.5u ng=4    $ as Xb4p
Xb5n   bdn     bdn     VSS   VSS   sg13_lv_nmos w=16u   l=2u   ng=2    $ as Xb5p
Xb6n   bon     bdn     VSS   VSS   sg13_lv_nmos w=16u   l=2u   ng=2    $ as Xb6p

* output load, sets the common-mode crossover while idle
Xclp   OUTP    VSS     cap_cmim w=16u l=16u                            $ 0.4 pF
Xcln   OUTN    VSS     cap_cmim w=16u l=16u                            $ as Xclp

.ends residue_amp_core
