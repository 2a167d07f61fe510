* ============================================================================
* converter_rig.inc   References, clock, sequencer and core for ADC benches
* ============================================================================

* ---------------------------------------------------------------------------
* References and bias
* ---------------------------------------------------------------------------
Vvrefp   vrefp_src 0 1.0
Rvrefp   vrefp_src vrefp 50
Vvrefn   vrefn_src 0 0.2
Rvrefn   vrefn_src vrefn 50
Iibias   0 ibias 10u
Ribias   ibias 0 1meg

* ---------------------------------------------------------------------------
* Clock and reset
* ---------------------------------------------------------------------------
Vclk     clk_src 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
Rclk     clk_src clk 50
Vrst     rst_n 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
Rinp     inp_src vinp 50
Rinn     inn_src vinn 50

* ---------------------------------------------------------------------------
* Analog core
* ---------------------------------------------------------------------------
Xcore vdd 0 vinp vinn vrefp vrefn ibias clk track resample amplify hold en shift
+ fast_q code0 code1 code2 code3 code4 code5 cmp cmpn donestep_core

* ---------------------------------------------------------------------------
* Sequencer in Icarus, through d_cosim
* ---------------------------------------------------------------------------
* The path is relative to the run folder, because ngspice lowers the case of
* sim_args and an absolute path may hold capitals.
Aseqin  [clk rst_n fast cmp] [d_clk d_rst_n d_fast d_cmp] seq_in
Aseq    [d_clk d_rst_n d_fast d_cmp]
+ [d_track d_resample d_amplify d_hold d_en d_shift d_fast_q
+  d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] sequencer
Aseqout [d_track d_resample d_amplify d_hold d_en d_shift d_fast_q
+  d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ [track resample amplify hold en shift fast_q
+  code5 code4 code3 code2 code1 code0 valid
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] seq_out
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sequencer d_cosim simulation="ivlng" sim_args=["../../../../../../build/rtl/donestep_seq.vvp"]
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* Trapezoidal integration at reltol 1e-3 gave the same codes as reltol 1e-4 in
* adc_fast at tt, at 56% of the CPU time.
.options method=trap reltol=1e-3 num_threads=1
.save v(track) v(valid) v(vinp) v(vinn) v(vdd) v(vrefp) v(vrefn) v(ibias)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ i(vvdd) i(vvrefp) i(vvrefn)
