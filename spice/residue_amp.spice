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
Xfi1   fastb   FAST    VDD   VDD   sg13_lv_pmos w=1u    l=0.13u
Xfi2   fastb   FAST    VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u
Xfi3   fastq   fastb   VDD   VDD   sg13_lv_pmos w=1u    l=0.13u
Xfi4   fastq   fastb   VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u

* reference diode, 10 uA from IBIAS
Xref   IBIAS   IBIAS   VSS   VSS   sg13_lv_nmos w=4u    l=1u    $ 0.35 V at the pin, 3.5% lost in the 1 Mohm

* speed-scaled legs: 10 uA fast, 2.5 uA slow
Xl1    vbp1    IBIAS   VSS   VSS   sg13_lv_nmos w=1u    l=1u
Xl2    l2      IBIAS   VSS   VSS   sg13_lv_nmos w=3u    l=1u
Xl2s   vbp1    fastq   l2    VSS   sg13_lv_nmos w=2u    l=0.13u  $ speed switch, 3 of 4 units
Xl3    vbp2    IBIAS   VSS   VSS   sg13_lv_nmos w=1u    l=1u
Xl4    l4      IBIAS   VSS   VSS   sg13_lv_nmos w=3u    l=1u
Xl4s   vbp2    fastq   l4    VSS   sg13_lv_nmos w=2u    l=0.13u  $ speed switch, 3 of 4 units

* load and booster master, 0.33 uA/um for weak inversion
Xm1    vbp1    vbp1    VDD   VDD   sg13_lv_pmos w=30u   l=1u   ng=3
* tail master, 1 uA/um
Xm2    vbp2    vbp2    VDD   VDD   sg13_lv_pmos w=10u   l=1u

* sink master
Xm3    vbn     vbp1    VDD   VDD   sg13_lv_pmos w=30u   l=1u   ng=3
Xm4    vbn     vbn     VSS   VSS   sg13_lv_nmos w=6u    l=0.5u  $ 1:21 to the sinks

* fold level and PMOS cascode gate, 10 uA each in both settings
Xl5    pcd     IBIAS   VSS   VSS   sg13_lv_nmos w=4u    l=1u
Xm5    pcd     pcd     VDD   VDD   sg13_lv_pmos w=12u   l=0.5u
Xm6    vfold   pcd     VDD   VDD   sg13_lv_pmos w=12u   l=0.5u
Xrf    vfold   VSS     VSS   rppd  w=0.5u  l=32u  $ 17 kohm, fold nodes at 0.18 V
* The resistor drop sets the load source VSD to about 0.2 V. The diode
* below it keeps the cascode gate node low-impedance.
Xl6    vpc     IBIAS   VSS   VSS   sg13_lv_nmos w=4u    l=1u
Xrpc   VDD     pcs     VSS   rppd  w=0.5u  l=32u  $ 17 kohm
Xm9    vpc     vpc     pcs   pcs   sg13_lv_pmos w=18u   l=0.5u  $ cascode density at 10 uA

* bias decoupling, about 1.3 pF each
Xdfold VDD     vfold   VDD   VDD   sg13_lv_pmos w=10u   l=10u
Xdpc   VDD     vpc     VDD   VDD   sg13_lv_pmos w=10u   l=10u
Xdbn   VSS     vbn     VSS   VSS   sg13_lv_nmos w=10u   l=10u
Xdbc   VSS     vbc     VSS   VSS   sg13_lv_nmos w=10u   l=10u

* input pair, bulk on the tail node
Xtail  tail    vbp2    VDD   VDD   sg13_lv_pmos w=300u  l=1u   ng=30  $ 300 uA, VDS 0.26 V at ss_cold
Xinp   foldp   INP     tail  tail  sg13_lv_pmos w=120u  l=0.18u ng=12  $ gm 2.7 mS, 0.3 pF on the input
Xinn   foldn   INN     tail  tail  sg13_lv_pmos w=120u  l=0.18u ng=12

* fold sinks, fixed part and common-mode control part
Xsp    foldp   vbn     VSS   VSS   sg13_lv_nmos w=126u  l=0.5u ng=18  $ weak inversion for 0.18 V VDS
Xsn    foldn   vbn     VSS   VSS   sg13_lv_nmos w=126u  l=0.5u ng=18
Xcp    foldp   CMFB    VSS   VSS   sg13_lv_nmos w=16u   l=0.5u ng=2  $ 20% of the sink current
Xcn    foldn   CMFB    VSS   VSS   sg13_lv_nmos w=16u   l=0.5u ng=2

* NMOS cascodes, gates from the boosters
Xncp   OUTP    gbp     foldp VSS   sg13_lv_nmos w=120u  l=0.5u  ng=12  $ low VGS leaves VSD for the booster
Xncn   OUTN    gbn     foldn VSS   sg13_lv_nmos w=120u  l=0.5u  ng=12

* PMOS loads and cascodes, each cascode in its own well
Xplp   ptp     vbp1    VDD   VDD   sg13_lv_pmos w=660u  l=1u   ng=33  $ 150 uA in weak inversion
Xpln   ptn     vbp1    VDD   VDD   sg13_lv_pmos w=660u  l=1u   ng=33
Xpcp   OUTP    vpc     ptp   ptp   sg13_lv_pmos w=300u  l=0.5u ng=15  $ low VDSAT for the top of the swing
Xpcn   OUTN    vpc     ptn   ptn   sg13_lv_pmos w=300u  l=0.5u ng=15

* booster cascode gate, about 0.55 V
Xm7    vbc     vbp1    VDD   VDD   sg13_lv_pmos w=30u   l=1u   ng=3
Xm8    vbc     vbc     VSS   VSS   sg13_lv_nmos w=1u    l=2u    $ strong inversion for the higher level

* The booster pairs sit at a higher density with their bulk on VDD, which
* raises their VSG above the cascode gate level by at least 0.2 V and keeps
* the output-side device saturated.

* booster, p side
Xbtp   btp     vbp1    VDD   VDD   sg13_lv_pmos w=120u  l=1u   ng=12  $ 40 uA per booster
Xb1p   bdp     vfold   btp   VDD    sg13_lv_pmos w=16u   l=1u
Xb2p   gbp     foldp   btp   VDD    sg13_lv_pmos w=16u   l=1u
Xb3p   bdp     vbc     bsp   VSS   sg13_lv_nmos w=8u    l=0.5u
Xb4p   gbp     vbc     bop   VSS   sg13_lv_nmos w=8u    l=0.5u
Xb5p   bsp     bdp     VSS   VSS   sg13_lv_nmos w=8u    l=1u
Xb6p   bop     bdp     VSS   VSS   sg13_lv_nmos w=8u    l=1u

* booster, n side
Xbtn   btn     vbp1    VDD   VDD   sg13_lv_pmos w=120u  l=1u   ng=12
Xb1n   bdn     vfold   btn   VDD    sg13_lv_pmos w=16u   l=1u
Xb2n   gbn     foldn   btn   VDD    sg13_lv_pmos w=16u   l=1u
Xb3n   bdn     vbc     bsn   VSS   sg13_lv_nmos w=8u    l=0.5u
Xb4n   gbn     vbc     bon   VSS   sg13_lv_nmos w=8u    l=0.5u
Xb5n   bsn     bdn     VSS   VSS   sg13_lv_nmos w=8u    l=1u
Xb6n   bon     bdn     VSS   VSS   sg13_lv_nmos w=8u    l=1u

* output load, sets the common-mode crossover while idle
Xclp   OUTP    VSS     cap_cmim w=16u l=16u  $ 0.4 pF
Xcln   OUTN    VSS     cap_cmim w=16u l=16u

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
Xai1   ab      AMPLIFY VDD   VDD   sg13_lv_pmos w=1u    l=0.13u
Xai2   ab      AMPLIFY VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u
Xai3   a       ab      VDD   VDD   sg13_lv_pmos w=1u    l=0.13u
Xai4   a       ab      VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u

* idle = neither AMPLIFY nor HOLD
Xno1   no1     a       VDD   VDD   sg13_lv_pmos w=2u    l=0.13u
Xno2   idle    HOLD    no1   VDD   sg13_lv_pmos w=2u    l=0.13u
Xno3   idle    a       VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u
Xno4   idle    HOLD    VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u
Xbu1   busy    idle    VDD   VDD   sg13_lv_pmos w=1u    l=0.13u
Xbu2   busy    idle    VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u

* reset delay, about 1 ns
Xrd1   rd1     idle    VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u
Xrd2   rd1     idle    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u
Xrc1   VSS     rd1     VSS   VSS   sg13_lv_nmos w=1u    l=1u
Xrd3   rd2     rd1     VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u
Xrd4   rd2     rd1     VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u
Xrd5   rd3     rd2     VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u
Xrd6   rd3     rd2     VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u
Xrc2   VSS     rd3     VSS   VSS   sg13_lv_nmos w=1u    l=0.5u
Xrd7   rd4     rd3     VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u
Xrd8   rd4     rd3     VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u

* reset = idle and delayed idle: off at once, on after the delay
Xrn1   rstb    idle    VDD   VDD   sg13_lv_pmos w=1u    l=0.13u
Xrn2   rstb    rd4     VDD   VDD   sg13_lv_pmos w=1u    l=0.13u
Xrn3   rstb    idle    rn1   VSS   sg13_lv_nmos w=1u    l=0.13u
Xrn4   rn1     rd4     VSS   VSS   sg13_lv_nmos w=1u    l=0.13u
Xri1   rst     rstb    VDD   VDD   sg13_lv_pmos w=2u    l=0.13u
Xri2   rst     rstb    VSS   VSS   sg13_lv_nmos w=1u    l=0.13u

* join delay, about 0.5 ns
Xjd1   jd1     ab      VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u
Xjd2   jd1     ab      VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u
Xjc1   VSS     jd1     VSS   VSS   sg13_lv_nmos w=1u    l=1u
Xjd3   jd2     jd1     VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u
Xjd4   jd2     jd1     VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u

* join = AMPLIFY and delayed AMPLIFY, on after the delay
* The NOR sits two gates from the pin, so the top plates leave the
* amplifier no later than the DAC drivers let go of the bottom plates.
Xjn1   jn1     ab      VDD   VDD   sg13_lv_pmos w=2u    l=0.13u
Xjn2   join    jd2     jn1   VDD   sg13_lv_pmos w=2u    l=0.13u
Xjn3   join    ab      VSS   VSS   sg13_lv_nmos w=1u    l=0.13u
Xjn4   join    jd2     VSS   VSS   sg13_lv_nmos w=1u    l=0.13u

* sense delay, about 0.5 ns
Xsd1   sd1     busy    VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u
Xsd2   sd1     busy    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u
Xsc1   VSS     sd1     VSS   VSS   sg13_lv_nmos w=1u    l=1u
Xsd3   sd2     sd1     VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u
Xsd4   sd2     sd1     VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u

* sense = busy and delayed busy
Xsn1   senseb  busy    VDD   VDD   sg13_lv_pmos w=1u    l=0.13u
Xsn2   senseb  sd2     VDD   VDD   sg13_lv_pmos w=1u    l=0.13u
Xsn3   senseb  busy    sn1   VSS   sg13_lv_nmos w=1u    l=0.13u
Xsn4   sn1     sd2     VSS   VSS   sg13_lv_nmos w=1u    l=0.13u
Xsi1   sense   senseb  VDD   VDD   sg13_lv_pmos w=2u    l=0.13u
Xsi2   sense   senseb  VSS   VSS   sg13_lv_nmos w=1u    l=0.13u

* top plates to the amplifier input, 400 ohm against the 2.45 pF DAC
Xjp    XP      join    SUMP  VSS   sg13_lv_nmos w=4u    l=0.13u  $ small for charge injection
Xjn    XN      join    SUMN  VSS   sg13_lv_nmos w=4u    l=0.13u

* C_F reset
Xrip   SUMP    rst     VTOP  VSS   sg13_lv_nmos w=1u    l=0.13u
Xrin   SUMN    rst     VTOP  VSS   sg13_lv_nmos w=1u    l=0.13u
Xros   AOP     rst     AON   VSS   sg13_lv_nmos w=2u    l=0.13u  $ idle outputs near 0.4 V

* C_F, four units per side
Xcfp1  SUMP    AOP     cap_cmim w=5u l=5u
Xcfp2  SUMP    AOP     cap_cmim w=5u l=5u
Xcfp3  SUMP    AOP     cap_cmim w=5u l=5u
Xcfp4  SUMP    AOP     cap_cmim w=5u l=5u
Xcfn1  SUMN    AON     cap_cmim w=5u l=5u
Xcfn2  SUMN    AON     cap_cmim w=5u l=5u
Xcfn3  SUMN    AON     cap_cmim w=5u l=5u
Xcfn4  SUMN    AON     cap_cmim w=5u l=5u

* CMFB: while idle the control node follows the shorted outputs and the
* sense capacitors hold 3 units on VREFP and 4 on VREFN (0.543 V); while
* busy they sit on the outputs, which then settle at that level.
Xcdi   CMFB    rst     AOP   VSS   sg13_lv_nmos w=4u    l=0.13u  $ its pole sets the idle CM margin
Xcpa1  CMFB    cpa     cap_cmim w=3u l=3u
Xcpa2  CMFB    cpa     cap_cmim w=3u l=3u
Xcpa3  CMFB    cpa     cap_cmim w=3u l=3u
Xcpb1  CMFB    cpb     cap_cmim w=3u l=3u
Xcpb2  CMFB    cpb     cap_cmim w=3u l=3u
Xcpb3  CMFB    cpb     cap_cmim w=3u l=3u
Xcpb4  CMFB    cpb     cap_cmim w=3u l=3u
Xcna1  CMFB    cna     cap_cmim w=3u l=3u
Xcna2  CMFB    cna     cap_cmim w=3u l=3u
Xcna3  CMFB    cna     cap_cmim w=3u l=3u
Xcnb1  CMFB    cnb     cap_cmim w=3u l=3u
Xcnb2  CMFB    cnb     cap_cmim w=3u l=3u
Xcnb3  CMFB    cnb     cap_cmim w=3u l=3u
Xcnb4  CMFB    cnb     cap_cmim w=3u l=3u

* reference side
Xspa   cpa     rstb    VREFP VDD   sg13_lv_pmos w=1u    l=0.13u
Xspb   cpb     rst     VREFN VSS   sg13_lv_nmos w=0.5u  l=0.13u
Xsna   cna     rstb    VREFP VDD   sg13_lv_pmos w=1u    l=0.13u
Xsnb   cnb     rst     VREFN VSS   sg13_lv_nmos w=0.5u  l=0.13u

* output side, wide because both devices are weak at mid-rail at ss_cold
Xopa1  cpa     sense   AOP   VSS   sg13_lv_nmos w=4u    l=0.13u
Xopa2  cpa     senseb  AOP   VDD   sg13_lv_pmos w=8u    l=0.13u
Xopb1  cpb     sense   AOP   VSS   sg13_lv_nmos w=4u    l=0.13u
Xopb2  cpb     senseb  AOP   VDD   sg13_lv_pmos w=8u    l=0.13u
Xona1  cna     sense   AON   VSS   sg13_lv_nmos w=4u    l=0.13u
Xona2  cna     senseb  AON   VDD   sg13_lv_pmos w=8u    l=0.13u
Xonb1  cnb     sense   AON   VSS   sg13_lv_nmos w=4u    l=0.13u
Xonb2  cnb     senseb  AON   VDD   sg13_lv_pmos w=8u    l=0.13u

* wiring estimates
Cw_sump  SUMP   VSS  5f
Cw_sumn  SUMN   VSS  5f
Cw_cmfb  CMFB   VSS  3f
.ends residue_amp_switches
