x_hold: charge lost off the floating top plates through a coarse search
* ============================================================================
* x_hold.sp   Top-plate charge loss through the coarse search
* ============================================================================

.include spice/sampling_switch.spice
.include spice/cdac.spice
.include spice/comparator.spice
.include spice/residue_amp_network.spice
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12

* The 1 Tohm shunt on every node lets the operating point converge at ss_cold.
* It takes 0.3 pA from X, 0.05 aC over the search.

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* Two conversions in one run, +0.80 V and then -0.80 V. Each samples for
* 50 ns and runs the six one-clock trials of the coarse search, the same in
* both settings, as the sequencer would for that input. The first trial code
* 100000 then returns for 40 ns, so that the difference of X at that code,
* 150 ns apart, is the charge lost over the search.
.param edge   = 100p
.param step   = 25n
.param tclk   = 25n
.param span   = 400n
.param track1 = 10n
.param trial1 = {track1 + 50n}
.param back1  = {trial1 + 6*step}
.param track2 = {track1 + span}
.param trial2 = {track2 + 50n}
.param back2  = {trial2 + 6*step}

* ----------------------------------------------------------------------------
* Supply, references and input
* ----------------------------------------------------------------------------

Vsupply        VDD         0       {vdd}
Vrefp_source   refp_source 0       1.0
Vrefn_source   refn_source 0       0.2
Rrefp          refp_source VREFP   50
Rrefn          refn_source VREFN   50

Vinp_source    inp_source  0       pwl(0 1.0   {back1+50n} 1.0   {back1+51n} 0.2)
Vinn_source    inn_source  0       pwl(0 0.2   {back1+50n} 0.2   {back1+51n} 1.0)
Rinp           inp_source  VINP    50
Rinn           inn_source  VINN    50

* ----------------------------------------------------------------------------
* Phases and codes
* ----------------------------------------------------------------------------

* RESAMPLE is high for the first 2 ns so that X starts defined, and again
* between the conversions.
Vtrack    track_source    0  pwl(0 0  {track1} 0  {track1+edge} {vdd}  {trial1} {vdd}  {trial1+edge} 0
+                                {track2} 0  {track2+edge} {vdd}  {trial2} {vdd}  {trial2+edge} 0)
Vresample resample_source 0  pwl(0 {vdd}  2n {vdd}  {2n+edge} 0  {back1+40n} 0  {back1+40n+edge} {vdd}
+                                {track2-10n} {vdd}  {track2-10n+edge} 0)

* +0.80 V keeps every bit: 100000, 110000, ... 111111, then 100000
* -0.80 V drops every bit: 100000, 010000, ... 000001, then 100000
Vcode5    code5_source    0  pwl(0 {vdd}  {trial2+step} {vdd}  {trial2+step+edge} 0  {back2} 0  {back2+edge} {vdd})
Vcode4    code4_source    0  pwl(0 0  {trial1+1*step} 0  {trial1+1*step+edge} {vdd}  {back1} {vdd}  {back1+edge} 0
+                                {trial2+1*step} 0  {trial2+1*step+edge} {vdd}  {trial2+2*step} {vdd}  {trial2+2*step+edge} 0)
Vcode3    code3_source    0  pwl(0 0  {trial1+2*step} 0  {trial1+2*step+edge} {vdd}  {back1} {vdd}  {back1+edge} 0
+                                {trial2+2*step} 0  {trial2+2*step+edge} {vdd}  {trial2+3*step} {vdd}  {trial2+3*step+edge} 0)
Vcode2    code2_source    0  pwl(0 0  {trial1+3*step} 0  {trial1+3*step+edge} {vdd}  {back1} {vdd}  {back1+edge} 0
+                                {trial2+3*step} 0  {trial2+3*step+edge} {vdd}  {trial2+4*step} {vdd}  {trial2+4*step+edge} 0)
Vcode1    code1_source    0  pwl(0 0  {trial1+4*step} 0  {trial1+4*step+edge} {vdd}  {back1} {vdd}  {back1+edge} 0
+                                {trial2+4*step} 0  {trial2+4*step+edge} {vdd}  {trial2+5*step} {vdd}  {trial2+5*step+edge} 0)
Vcode0    code0_source    0  pwl(0 0  {trial1+5*step} 0  {trial1+5*step+edge} {vdd}  {back1} {vdd}  {back1+edge} 0
+                                {trial2+5*step} 0  {trial2+5*step+edge} {vdd}  {back2} {vdd}  {back2+edge} 0)
Vshift    shift_source    0  0
Rtrack    track_source    TRACK     50
Rresample resample_source RESAMPLE  50
Rcode5    code5_source    CODE5     50
Rcode4    code4_source    CODE4     50
Rcode3    code3_source    CODE3     50
Rcode2    code2_source    CODE2     50
Rcode1    code1_source    CODE1     50
Rcode0    code0_source    CODE0     50
Rshift    shift_source    SHIFT     50

* Comparator clock at 40 MHz, rising with each trial code, and enabled
* through the six trials, so that it evaluates in the low half of each
Vclk      clk_source      0  pulse(0 {vdd} {track1} {edge} {edge} {tclk/2-edge} {tclk})
Ven       en_source       0  pwl(0 0  {trial1} 0  {trial1+edge} {vdd}  {back1} {vdd}  {back1+edge} 0
+                                {trial2} 0  {trial2+edge} {vdd}  {back2} {vdd}  {back2+edge} 0)
Rclk      clk_source      CLK       50
Ren       en_source       EN        50

* Amplifier network phases as in COARSE
Vjoin     join_source     0  0
Vrst      rst_source      0  {vdd}
Vrstb     rstb_source     0  0
Vsense    sense_source    0  0
Vsenseb   senseb_source   0  {vdd}
Rjoin     join_source     JOIN      50
Rrst      rst_source      RST       50
Rrstb     rstb_source     RSTB      50
Rsense    sense_source    SENSE     50
Rsenseb   senseb_source   SENSEB    50

* ----------------------------------------------------------------------------
* Blocks under test
* ----------------------------------------------------------------------------

Xswitch VDD 0 VINP VINN VREFP VREFN VTOP TRACK RESAMPLE XP XN
+ BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6
+ sampling_switch

Xdac VDD 0 VREFP VREFN XP XN
+ BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6
+ AOP AON TRACK RESAMPLE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 SHIFT cdac

* ----------------------------------------------------------------------------
* Loads on X
* ----------------------------------------------------------------------------

Xcomparator VDD 0 XN XP CLK EN CMP CMPN comparator

Xnetwork VDD 0 XP XN SUMP SUMN AOP AON CMFB VREFP VREFN VTOP JOIN RST RSTB SENSE SENSEB
+ residue_amp_network

* amplifier outputs held at their common mode, CMFB gate as its capacitance
Vamp_cm     amp_cm    0     0.54
Raop        amp_cm    AOP   2k
Raon        amp_cm    AON   2k
Ccmfb       CMFB      0     50f

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* The X difference at the returned first trial code, against its value 150 ns
* earlier, is the charge lost, scaled to the input by the step of X that the
* return from the last trial code makes (31 units each way on both sides).
* Each value of X is taken 12 ns after its code edge, before CLK falls, so
* that the comparator is in reset at every reading.
.control
save v(xp) v(xn) v(vrefp) v(vrefn) v(vtop) v(vdd) v(track) v(vinp) v(vinn)
+ v(xswitch.top_gate) v(xswitch.gate_p) v(xswitch.gate_n)
let trial1 = 60n
let back1  = 210n
let trial2 = 460n
let back2  = 610n
let probe  = 12n
let tstop  = 650n
let t_first1 = trial1 + probe
let t_last1  = back1 - 25n + probe
let t_again1 = back1 + probe
let t_first2 = trial2 + probe
let t_last2  = back2 - 25n + probe
let t_again2 = back2 + probe
tran 20p 650n 0 0.5n
let xd = v(xp) - v(xn)
let refspan = v(vrefp) - v(vrefn)
meas tran first1 find xd at=$&t_first1
meas tran last1  find xd at=$&t_last1
meas tran again1 find xd at=$&t_again1
meas tran first2 find xd at=$&t_first2
meas tran last2  find xd at=$&t_last2
meas tran again2 find xd at=$&t_again2
meas tran span1  find refspan at=$&back1
meas tran span2  find refspan at=$&back2
meas tran xp_min min v(xp) from=$&trial1 to=$&tstop
meas tran xn_min min v(xn) from=$&trial1 to=$&tstop
meas tran xp_max max v(xp) from=$&trial1 to=$&tstop
meas tran xn_max max v(xn) from=$&trial1 to=$&tstop
let lsb = 1.6 / 1024
let gain1 = abs(again1 - last1) / (2 * 31 / 64 * span1)
let gain2 = abs(again2 - last2) / (2 * 31 / 64 * span2)
let droop_pos_lsb = abs(again1 - first1) / gain1 / lsb
let droop_neg_lsb = abs(again2 - first2) / gain2 / lsb
let droop_lsb = droop_pos_lsb
if droop_neg_lsb > droop_pos_lsb
  let droop_lsb = droop_neg_lsb
end
let x_min_v = xp_min
if xn_min < xp_min
  let x_min_v = xn_min
end
let x_max_v = xp_max
if xn_max > xp_max
  let x_max_v = xn_max
end
let x_gain = gain1

* Edge gaps at the end of SAMPLE
* The top switch opens, then each bottom switch, both taken at the middle of
* their gate swing; the bottom gates swing from VIN + VDD down to VIN.
meas tran vdd_level find v(vdd) at=$&trial1
let half = vdd_level / 2
let from1 = trial1 - 5n
let from2 = trial2 - 5n
meas tran track_off1 when v(track)=$&half fall=1 td=$&from1
meas tran track_off2 when v(track)=$&half fall=1 td=$&from2
meas tran top_off1 when v(xswitch.top_gate)=$&half fall=1 td=$&from1
meas tran top_off2 when v(xswitch.top_gate)=$&half fall=1 td=$&from2
let level_high = 1.0 + half
let level_low = 0.2 + half
meas tran bottom_p1 when v(xswitch.gate_p)=$&level_high fall=1 td=$&from1
meas tran bottom_n1 when v(xswitch.gate_n)=$&level_low fall=1 td=$&from1
meas tran bottom_p2 when v(xswitch.gate_p)=$&level_low fall=1 td=$&from2
meas tran bottom_n2 when v(xswitch.gate_n)=$&level_high fall=1 td=$&from2
let gaps = vector(4)
let gaps[0] = bottom_p1 - top_off1
let gaps[1] = bottom_n1 - top_off1
let gaps[2] = bottom_p2 - top_off2
let gaps[3] = bottom_n2 - top_off2
let edge_gap_min_ns = 1e9 * vecmin(gaps)
let edge_gap_max_ns = 1e9 * vecmax(gaps)
let delays = vector(4)
let delays[0] = bottom_p1 - track_off1
let delays[1] = bottom_n1 - track_off1
let delays[2] = bottom_p2 - track_off2
let delays[3] = bottom_n2 - track_off2
let bottom_delay_ns = 1e9 * vecmax(delays)
echo "droop_pos_lsb = $&droop_pos_lsb"
echo "droop_neg_lsb = $&droop_neg_lsb"
echo "droop_lsb = $&droop_lsb"
echo "x_gain = $&x_gain"
echo "x_min_v = $&x_min_v"
echo "x_max_v = $&x_max_v"
echo "edge_gap_min_ns = $&edge_gap_min_ns"
echo "edge_gap_max_ns = $&edge_gap_max_ns"
echo "bottom_delay_ns = $&bottom_delay_ns"
.endc

.end
