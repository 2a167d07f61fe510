* ==========================================================================
* residue_amp_phases.spice   Phase logic of the residue amplifier switches
* ==========================================================================

.subckt residue_amp_phases VDD VSS AMPLIFY HOLD JOIN RST RSTB SENSE SENSEB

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
Xrn1   RSTB    idle    VDD   VDD   sg13_lv_pmos w=1u    l=0.13u        $ NAND pull-up, single P
Xrn2   RSTB    rd4     VDD   VDD   sg13_lv_pmos w=1u    l=0.13u        $ NAND pull-up, as Xrn1
Xrn3   RSTB    idle    rn1   VSS   sg13_lv_nmos w=1u    l=0.13u        $ NAND stack, N doubled for the series pair
Xrn4   rn1     rd4     VSS   VSS   sg13_lv_nmos w=1u    l=0.13u        $ NAND stack, as Xrn3
Xri1   RST     RSTB    VDD   VDD   sg13_lv_pmos w=2u    l=0.13u        $ drives about 9 um of switch gates
Xri2   RST     RSTB    VSS   VSS   sg13_lv_nmos w=1u    l=0.13u        $ N half of Xri1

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
Xjn2   JOIN    jd2     jn1   VDD   sg13_lv_pmos w=2u    l=0.13u        $ NOR stack, as Xjn1
Xjn3   JOIN    ab      VSS   VSS   sg13_lv_nmos w=1u    l=0.13u        $ NOR pull-down, drives 8 um of switch gates
Xjn4   JOIN    jd2     VSS   VSS   sg13_lv_nmos w=1u    l=0.13u        $ NOR pull-down, as Xjn3

* sense delay, about 0.5 ns
Xsd1   sd1     busy    VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u         $ delay stage, as Xrd1
Xsd2   sd1     busy    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u         $ delay stage, as Xrd2
Xsc1   VSS     sd1     VSS   VSS   sg13_lv_nmos w=1u    l=1u           $ gate load on sd1, 0.4 ns at tt
Xsd3   sd2     sd1     VDD   VDD   sg13_lv_pmos w=0.5u  l=0.5u         $ delay stage, as Xrd1
Xsd4   sd2     sd1     VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u         $ delay stage, as Xrd2

* sense = busy and delayed busy
Xsn1   SENSEB  busy    VDD   VDD   sg13_lv_pmos w=1u    l=0.13u        $ NAND pull-up, as Xrn1
Xsn2   SENSEB  sd2     VDD   VDD   sg13_lv_pmos w=1u    l=0.13u        $ NAND pull-up, as Xrn1
Xsn3   SENSEB  busy    sn1   VSS   sg13_lv_nmos w=1u    l=0.13u        $ NAND stack, as Xrn3
Xsn4   sn1     sd2     VSS   VSS   sg13_lv_nmos w=1u    l=0.13u        $ NAND stack, as Xrn3
Xsi1   SENSE   SENSEB  VDD   VDD   sg13_lv_pmos w=2u    l=0.13u        $ drives 16 um of N gates in the output switches
Xsi2   SENSE   SENSEB  VSS   VSS   sg13_lv_nmos w=1u    l=0.13u        $ N half of Xsi1

.ends residue_amp_phases
