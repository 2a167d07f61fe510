* ==========================================================================
* residue_amp.spice   Residue amplifier, parent of its three leaf cells
* ==========================================================================

.subckt residue_amp VDD VSS IBIAS FAST XP XN AOP AON VREFP VREFN VTOP AMPLIFY HOLD
Xcore    VDD VSS IBIAS FAST SUMP SUMN AOP AON CMFB residue_amp_core
Xphases  VDD VSS AMPLIFY HOLD JOIN RST RSTB SENSE SENSEB residue_amp_phases
Xnetwork VDD VSS XP XN SUMP SUMN AOP AON CMFB VREFP VREFN VTOP JOIN RST RSTB SENSE SENSEB
+        residue_amp_network
.ends residue_amp
