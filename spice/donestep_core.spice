* ============================================================================
* donestep_core.spice   Analog core of the four leaf blocks
* ============================================================================

.subckt donestep_core VDD VSS VINP VINN VREFP VREFN IBIAS CLK TRACK RESAMPLE
+ AMPLIFY HOLD EN SHIFT FAST_Q CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CMP CMPN

* sampling
Xswitch VDD VSS VINP VINN VREFP VREFN VTOP TRACK RESAMPLE XP XN
+ BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6
+ sampling_switch

* capacitor DAC
Xdac VDD VSS VREFP VREFN XP XN
+ BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6
+ AOP AON TRACK RESAMPLE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 SHIFT cdac

* comparator, crossed so that CMP high keeps the trial bit
Xcomparator VDD VSS XN XP CLK EN CMP CMPN comparator

* residue amplifier
Xamp VDD VSS IBIAS FAST_Q XP XN AOP AON VREFP VREFN VTOP AMPLIFY HOLD residue_amp

* routes between the cells
Xroutes VSS XP XN AOP AON VTOP VREFP VREFN TRACK RESAMPLE
+ BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6
+ donestep_routes

.ends donestep_core
