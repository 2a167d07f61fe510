* ==========================================================================
* residue_amp.spice   Gain-boosted folded-cascode residue amplifier with SC CMFB
* ==========================================================================

* The amplifier core and its switch network are separate subcircuits so
* that the loop-gain testbench can open the loop at the amplifier input
* (SUMP, SUMN) and at the common-mode control node (CMFB).

* --------------------------------------------------------------------------
* Block
* --------------------------------------------------------------------------
.subckt residue_amp VDD VSS IBIAS FAST XP XN AOP AON VREFP VREFN VTOP AMPLIFY HOLD
Xcore   VDD VSS IBIAS FAST SUMP SUMN AOP AON CMFB residue_amp_core
Xswitch VDD VSS XP XN SUMP SUMN AOP AON CMFB VREFP VREFN VTOP AMPLIFY HOLD residue_amp_switches
.ends residue_amp

* --------------------------------------------------------------------------
* Amplifier core
* --------------------------------------------------------------------------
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

* --------------------------------------------------------------------------
* Feedback capacitors, phase switches and CMFB network
* --------------------------------------------------------------------------
.subckt residue_amp_switches VDD VSS XP XN SUMP SUMN AOP AON CMFB VREFP VREFN VTOP AMPLIFY HOLD

* phase input buffer
Xai1   ab      AMPLIFY VDD   VDD   sg13_lv_pmos w=1u    l=0.13u        $ small inverter with P twice N
Xai2   ab      AMPLIFY VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ N half of Xai1
Xai3   a       ab      VDD   VDD   sg13_lv_pmos w=1u    l=0.13u        $ as Xai1
Xai4   a       ab      VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ N half of Xai3

* idle = neither AMPLIFY nor HOLD
Xno1   no1     a       VDD   VDD   sg13_lv_pmos w=2u    l=0.13u        $ NOR stack, P doubled for the series pair
Xno2   idle    HOLD    no1   VDD   sg13_lv_pmos w=2u    l=0.13u        $ NOR stack, as Xno1
Xno3   idle    a       VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ NOR pull-down, single N
Xno4   idle    HOLD    VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ NOR pull-down, as Xno3
Xbu1   busy    idle    VDD   VDD   sg13_lv_pmos w=1u    l=0.13u        $ small inverter with P twice N
Xbu2   busy    idle    VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ N half of Xbu1

* reset delay, about 1 ns
Xrd1   rd1     idle    VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u         $ long L slows the stage for the delay
Xrd2   rd1     idle    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u         $ N half of Xrd1
Xrc1   VSS     rd1     VSS   VSS   sg13_lv_nmos w=1u    l=1u           $ gate load on rd1, adds delay
Xrd3   rd2     rd1     VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u         $ delay stage, as Xrd1
Xrd4   rd2     rd1     VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u         $ delay stage, as Xrd2
Xrd5   rd3     rd2     VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u         $ delay stage, as Xrd1
Xrd6   rd3     rd2     VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u         $ delay stage, as Xrd2
Xrc2   VSS     rd3     VSS   VSS   sg13_lv_nmos w=1u    l=0.5u         $ smaller gate load, sets the 1 ns total at tt
Xrd7   rd4     rd3     VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u         $ delay stage, as Xrd1
Xrd8   rd4     rd3     VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u         $ delay stage, as Xrd2

* reset = idle and delayed idle: off at once, on after the delay
Xrn1   rstb    idle    VDD   VDD   sg13_lv_pmos w=1u    l=0.13u        $ NAND pull-up, single P
Xrn2   rstb    rd4     VDD   VDD   sg13_lv_pmos w=1u    l=0.13u        $ NAND pull-up, as Xrn1
Xrn3   rstb    idle    rn1   VSS   sg13_lv_nmos w=1u    l=0.13u        $ NAND stack, N doubled for the series pair
Xrn4   rn1     rd4     VSS   VSS   sg13_lv_nmos w=1u    l=0.13u        $ NAND stack, as Xrn3
Xri1   rst     rstb    VDD   VDD   sg13_lv_pmos w=2u    l=0.13u        $ drives about 9 um of switch gates
Xri2   rst     rstb    VSS   VSS   sg13_lv_nmos w=1u    l=0.13u        $ N half of Xri1

* join delay, about 0.5 ns
Xjd1   jd1     ab      VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u         $ delay stage, as Xrd1
Xjd2   jd1     ab      VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u         $ delay stage, as Xrd2
Xjc1   VSS     jd1     VSS   VSS   sg13_lv_nmos w=1u    l=1u           $ gate load on jd1, 0.5 ns at tt
Xjd3   jd2     jd1     VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u         $ delay stage, as Xrd1
Xjd4   jd2     jd1     VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u         $ delay stage, as Xrd2

* join = AMPLIFY and delayed AMPLIFY, on after the delay
* The NOR sits two gates from the pin, so the top plates leave the
* amplifier no later than the DAC drivers let go of the bottom plates.
Xjn1   jn1     ab      VDD   VDD   sg13_lv_pmos w=2u    l=0.13u        $ NOR stack, as Xno1
Xjn2   join    jd2     jn1   VDD   sg13_lv_pmos w=2u    l=0.13u        $ NOR stack, as Xjn1
Xjn3   join    ab      VSS   VSS   sg13_lv_nmos w=1u    l=0.13u        $ NOR pull-down, drives 8 um of switch gates
Xjn4   join    jd2     VSS   VSS   sg13_lv_nmos w=1u    l=0.13u        $ NOR pull-down, as Xjn3

* sense delay, about 0.5 ns
Xsd1   sd1     busy    VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u         $ delay stage, as Xrd1
Xsd2   sd1     busy    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u         $ delay stage, as Xrd2
Xsc1   VSS     sd1     VSS   VSS   sg13_lv_nmos w=1u    l=1u           $ gate load on sd1, 0.4 ns at tt
Xsd3   sd2     sd1     VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u         $ delay stage, as Xrd1
Xsd4   sd2     sd1     VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u         $ delay stage, as Xrd2

* sense = busy and delayed busy
Xsn1   senseb  busy    VDD   VDD   sg13_lv_pmos w=1u    l=0.13u        $ NAND pull-up, as Xrn1
Xsn2   senseb  sd2     VDD   VDD   sg13_lv_pmos w=1u    l=0.13u        $ NAND pull-up, as Xrn1
Xsn3   senseb  busy    sn1   VSS   sg13_lv_nmos w=1u    l=0.13u        $ NAND stack, as Xrn3
Xsn4   sn1     sd2     VSS   VSS   sg13_lv_nmos w=1u    l=0.13u        $ NAND stack, as Xrn3
Xsi1   sense   senseb  VDD   VDD   sg13_lv_pmos w=2u    l=0.13u        $ drives 16 um of N gates in the output switches
Xsi2   sense   senseb  VSS   VSS   sg13_lv_nmos w=1u    l=0.13u        $ N half of Xsi1

* top plates to the amplifier input, 400 ohm against the 2.45 pF DAC
Xjp    XP      join    SUMP  VSS   sg13_lv_nmos w=4u    l=0.13u        $ small for charge injection
Xjn    XN      join    SUMN  VSS   sg13_lv_nmos w=4u    l=0.13u        $ as Xjp

* C_F reset
Xrip   SUMP    rst     VTOP  VSS   sg13_lv_nmos w=1u    l=0.13u        $ small, its injection lands on C_F
Xrin   SUMN    rst     VTOP  VSS   sg13_lv_nmos w=1u    l=0.13u        $ as Xrip
Xros   AOP     rst     AON   VSS   sg13_lv_nmos w=2u    l=0.13u        $ idle outputs near 0.4 V

* C_F, four units per side
Xcfp1  SUMP    AOP     cap_cmim w=5u l=5u                              $ same unit as the DAC, 64 to 4 gives gain 16
Xcfp2  SUMP    AOP     cap_cmim w=5u l=5u                              $ C_F unit, as Xcfp1
Xcfp3  SUMP    AOP     cap_cmim w=5u l=5u                              $ C_F unit, as Xcfp1
Xcfp4  SUMP    AOP     cap_cmim w=5u l=5u                              $ C_F unit, as Xcfp1
Xcfn1  SUMN    AON     cap_cmim w=5u l=5u                              $ C_F unit, as Xcfp1
Xcfn2  SUMN    AON     cap_cmim w=5u l=5u                              $ C_F unit, as Xcfp1
Xcfn3  SUMN    AON     cap_cmim w=5u l=5u                              $ C_F unit, as Xcfp1
Xcfn4  SUMN    AON     cap_cmim w=5u l=5u                              $ C_F unit, as Xcfp1

* CMFB: while idle the control node follows the shorted outputs and the
* sense capacitors hold 3 units on VREFP and 4 on VREFN (0.543 V); while
* busy they sit on the outputs, which then settle at that level.
Xcdi   CMFB    rst     AOP   VSS   sg13_lv_nmos w=4u    l=0.13u        $ its pole sets the idle CM margin
Xcpa1  CMFB    cpa     cap_cmim w=3u l=3u                              $ 14 fF unit, seven units per output
Xcpa2  CMFB    cpa     cap_cmim w=3u l=3u                              $ VREFP unit, as Xcpa1
Xcpa3  CMFB    cpa     cap_cmim w=3u l=3u                              $ VREFP unit, as Xcpa1
Xcpb1  CMFB    cpb     cap_cmim w=3u l=3u                              $ VREFN unit, as Xcpa1
Xcpb2  CMFB    cpb     cap_cmim w=3u l=3u                              $ VREFN unit, as Xcpa1
Xcpb3  CMFB    cpb     cap_cmim w=3u l=3u                              $ VREFN unit, as Xcpa1
Xcpb4  CMFB    cpb     cap_cmim w=3u l=3u                              $ VREFN unit, as Xcpa1
Xcna1  CMFB    cna     cap_cmim w=3u l=3u                              $ VREFP unit, as Xcpa1
Xcna2  CMFB    cna     cap_cmim w=3u l=3u                              $ VREFP unit, as Xcpa1
Xcna3  CMFB    cna     cap_cmim w=3u l=3u                              $ VREFP unit, as Xcpa1
Xcnb1  CMFB    cnb     cap_cmim w=3u l=3u                              $ VREFN unit, as Xcpa1
Xcnb2  CMFB    cnb     cap_cmim w=3u l=3u                              $ VREFN unit, as Xcpa1
Xcnb3  CMFB    cnb     cap_cmim w=3u l=3u                              $ VREFN unit, as Xcpa1
Xcnb4  CMFB    cnb     cap_cmim w=3u l=3u                              $ VREFN unit, as Xcpa1

* reference side
Xspa   cpa     rstb    VREFP VDD   sg13_lv_pmos w=1u    l=0.13u        $ PMOS passes the 1.0 V reference
Xspb   cpb     rst     VREFN VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ NMOS passes the 0.2 V reference
Xsna   cna     rstb    VREFP VDD   sg13_lv_pmos w=1u    l=0.13u        $ as Xspa
Xsnb   cnb     rst     VREFN VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ as Xspb

* output side, wide because both devices are weak at mid-rail at ss_cold
Xopa1  cpa     sense   AOP   VSS   sg13_lv_nmos w=4u    l=0.13u        $ N half of the transmission gate
Xopa2  cpa     senseb  AOP   VDD   sg13_lv_pmos w=8u    l=0.13u        $ P half, twice the N width
Xopb1  cpb     sense   AOP   VSS   sg13_lv_nmos w=4u    l=0.13u        $ as Xopa1
Xopb2  cpb     senseb  AOP   VDD   sg13_lv_pmos w=8u    l=0.13u        $ as Xopa2
Xona1  cna     sense   AON   VSS   sg13_lv_nmos w=4u    l=0.13u        $ as Xopa1
Xona2  cna     senseb  AON   VDD   sg13_lv_pmos w=8u    l=0.13u        $ as Xopa2
Xonb1  cnb     sense   AON   VSS   sg13_lv_nmos w=4u    l=0.13u        $ as Xopa1
Xonb2  cnb     senseb  AON   VDD   sg13_lv_pmos w=8u    l=0.13u        $ as Xopa2

* wiring estimates
Cw_sump  SUMP   VSS  5f
Cw_sumn  SUMN   VSS  5f
Cw_cmfb  CMFB   VSS  3f
.ends residue_amp_switches
