* ==========================================================================
* residue_amp.spice   Residue amplifier, parent of its three leaf cells
* ==========================================================================

.subckt residue_amp VDD VSS IBIAS FAST XP XN AOP AON VREFP VREFN VTOP AMPLIFY HOLD
Xcore    VDD VSS IBIAS FAST SUMP SUMN AOP AON CMFB residue_amp_core
Xphases  VDD VSS AMPLIFY HOLD JOIN RST RSTB SENSE SENSEB residue_amp_phases
Xnetwork VDD VSS XP XN SUMP SUMN AOP AON CMFB VREFP VREFN VTOP JOIN RST RSTB SENSE SENSEB
+        residue_amp_network

* routes between the leaf cells, from tools/floorplan.py at 0.2 fF/um
Cr_sump   SUMP   VSS  30f   $ 152 um, core input to network
Cr_sumn   SUMN   VSS  38f   $ 188 um, as SUMP
Cr_cmfb   CMFB   VSS  32f   $ 162 um
Cr_join   JOIN   VSS  20f   $ 98 um, phase logic to network
Cr_rst    RST    VSS  19f   $ 93 um
Cr_rstb   RSTB   VSS  16f   $ 78 um
Cr_sense  SENSE  VSS  20f   $ 97 um
Cr_senseb SENSEB VSS  15f   $ 73 um
.ends residue_amp
