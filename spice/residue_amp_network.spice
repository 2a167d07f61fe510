* ==========================================================================
* residue_amp_network.spice   Feedback capacitors, phase switches and CMFB network
* ==========================================================================

.subckt residue_amp_network VDD VSS XP XN SUMP SUMN AOP AON CMFB VREFP VREFN VTOP JOIN RST RSTB SENSE SENSEB
* top plates to the amplifier input, 400 ohm against the 2.45 pF DAC
Xjp1   XP      JOIN    join_mid_p  VSS   sg13_lv_nmos w=4u    l=0.13u  $ stack of two, 800 ohm, a third of the leakage off X
Xjp2   join_mid_p  JOIN    SUMP  VSS   sg13_lv_nmos w=4u    l=0.13u  $ summing-node half of the stack
Xjn1   XN      JOIN    join_mid_n  VSS   sg13_lv_nmos w=4u    l=0.13u  $ as Xjp1
Xjn2   join_mid_n  JOIN    SUMN  VSS   sg13_lv_nmos w=4u    l=0.13u  $ as Xjp2

* C_F reset
Xrip   SUMP    RST     VTOP  VSS   sg13_lv_nmos w=1u    l=0.13u        $ small, its injection lands on C_F
Xrin   SUMN    RST     VTOP  VSS   sg13_lv_nmos w=1u    l=0.13u        $ as Xrip
Xros   AOP     RST     AON   VSS   sg13_lv_nmos w=2u    l=0.13u        $ idle outputs near 0.4 V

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
Xcdi   CMFB    RST     AOP   VSS   sg13_lv_nmos w=12u   l=0.13u ng=2   $ its pole with the CMFB gates sets the idle CM margin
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
Xspa   cpa     RSTB    VREFP VDD   sg13_lv_pmos w=1u    l=0.13u        $ PMOS passes the 1.0 V reference
Xspb   cpb     RST     VREFN VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ NMOS passes the 0.2 V reference
Xsna   cna     RSTB    VREFP VDD   sg13_lv_pmos w=1u    l=0.13u        $ as Xspa
Xsnb   cnb     RST     VREFN VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ as Xspb

* output side, wide because both devices are weak at mid-rail at ss_cold
Xopa1  cpa     SENSE   AOP   VSS   sg13_lv_nmos w=4u    l=0.13u        $ N half of the transmission gate
Xopa2  cpa     SENSEB  AOP   VDD   sg13_lv_pmos w=8u    l=0.13u        $ P half, twice the N width
Xopb1  cpb     SENSE   AOP   VSS   sg13_lv_nmos w=4u    l=0.13u        $ as Xopa1
Xopb2  cpb     SENSEB  AOP   VDD   sg13_lv_pmos w=8u    l=0.13u        $ as Xopa2
Xona1  cna     SENSE   AON   VSS   sg13_lv_nmos w=4u    l=0.13u        $ as Xopa1
Xona2  cna     SENSEB  AON   VDD   sg13_lv_pmos w=8u    l=0.13u        $ as Xopa2
Xonb1  cnb     SENSE   AON   VSS   sg13_lv_nmos w=4u    l=0.13u        $ as Xopa1
Xonb2  cnb     SENSEB  AON   VDD   sg13_lv_pmos w=8u    l=0.13u        $ as Xopa2

.ends residue_amp_network
