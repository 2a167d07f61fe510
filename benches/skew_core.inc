* ============================================================================
* skew_core.inc   Analog core with one phase line delayed, for skew runs
* ============================================================================

* Same blocks and ports as spice/donestep_core.spice. Each phase reaches each
* block through its own bridge pair, and the line chosen by skew_line gets
* skew_delay more than the others, as a longer route would give it.
*   1 TRACK at the switch     2 TRACK at the DAC
*   3 RESAMPLE at the switch  4 RESAMPLE at the DAC
*   5 AMPLIFY at the amplifier 6 HOLD at the amplifier

.param skew_delay = 0.5n

.subckt donestep_core VDD VSS VINP VINN VREFP VREFN IBIAS CLK TRACK RESAMPLE
+ AMPLIFY HOLD EN SHIFT FAST_Q CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CMP CMPN

* phase lines
Askew_in  [TRACK TRACK RESAMPLE RESAMPLE AMPLIFY HOLD]
+         [d_track_sw d_track_dac d_resample_sw d_resample_dac d_amplify_amp d_hold_amp] skew_in
Askew1    d_track_sw     d_track_sw_late     skew_line1
Askew2    d_track_dac    d_track_dac_late    skew_line2
Askew3    d_resample_sw  d_resample_sw_late  skew_line3
Askew4    d_resample_dac d_resample_dac_late skew_line4
Askew5    d_amplify_amp  d_amplify_amp_late  skew_line5
Askew6    d_hold_amp     d_hold_amp_late     skew_line6
Askew_out [d_track_sw_late d_track_dac_late d_resample_sw_late d_resample_dac_late
+          d_amplify_amp_late d_hold_amp_late]
+         [track_sw track_dac resample_sw resample_dac amplify_amp hold_amp] skew_out

.model skew_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model skew_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model skew_line1 d_buffer(rise_delay={1p + (skew_line == 1) * skew_delay} fall_delay={1p + (skew_line == 1) * skew_delay})
.model skew_line2 d_buffer(rise_delay={1p + (skew_line == 2) * skew_delay} fall_delay={1p + (skew_line == 2) * skew_delay})
.model skew_line3 d_buffer(rise_delay={1p + (skew_line == 3) * skew_delay} fall_delay={1p + (skew_line == 3) * skew_delay})
.model skew_line4 d_buffer(rise_delay={1p + (skew_line == 4) * skew_delay} fall_delay={1p + (skew_line == 4) * skew_delay})
.model skew_line5 d_buffer(rise_delay={1p + (skew_line == 5) * skew_delay} fall_delay={1p + (skew_line == 5) * skew_delay})
.model skew_line6 d_buffer(rise_delay={1p + (skew_line == 6) * skew_delay} fall_delay={1p + (skew_line == 6) * skew_delay})

* sampling
Xswitch VDD VSS VINP VINN VREFP VREFN VTOP track_sw resample_sw XP XN
+ BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6
+ sampling_switch

* capacitor DAC
Xdac VDD VSS VREFP VREFN XP XN
+ BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6
+ AOP AON track_dac resample_dac CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 SHIFT cdac

* comparator
Xcomparator VDD VSS XN XP CLK EN CMP CMPN comparator

* residue amplifier
Xamp VDD VSS IBIAS FAST_Q XP XN AOP AON VREFP VREFN VTOP amplify_amp hold_amp residue_amp

* routes between the cells
Xroutes VSS XP XN AOP AON VTOP VREFP VREFN TRACK RESAMPLE
+ BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6
+ donestep_routes

.ends donestep_core
