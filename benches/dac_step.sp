dac_step: sampling switch and DAC through one sample and a full-scale code step
* ============================================================================
* dac_step.sp   Tracking, top-plate excursion and DAC settling
* ============================================================================

.include spice/sampling_switch.spice
.include spice/cdac.spice
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12

* The 1 Tohm shunt on every node lets the operating point converge at ss_cold,
* where the inner nodes of off stacks leak too little. It takes 0.3 pA from X.

* ----------------------------------------------------------------------------
* Supply, references and input
* ----------------------------------------------------------------------------

Vsupply        VDD         0       {vdd}
Vrefp_source   refp_source 0       1.0
Vrefn_source   refn_source 0       0.2
Rrefp          refp_source VREFP   50
Rrefn          refn_source VREFN   50

* full-scale input, +0.8 V differential
Vinp_source    inp_source  0       1.0
Vinn_source    inn_source  0       0.2
Rinp           inp_source  VINP    50
Rinn           inn_source  VINN    50

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* The run starts in RESAMPLE so that X is defined. The drivers then hold code
* 011111 until SAMPLE at 10 ns, so the MSB bottom plates step by 0.8 V while X
* starts near VTOP. The MSB trial follows at 60 ns, and code 111111 at 85 ns
* brings X back near VTOP before RESAMPLE at 110 ns. The fine search starts at
* 000000 and steps to 111111 at 185 ns. This full-scale step keeps X inside its
* range only because the bottom plates were resampled at 0.54 V.
.param edge=100p
Vtrack    track_source    0  pwl(0 0  10n 0  {10n+edge} {vdd}  60n {vdd}  {60n+edge} 0)
Vresample resample_source 0  pwl(0 {vdd}  2n {vdd}  {2n+edge} 0  110n 0  {110n+edge} {vdd}  160n {vdd}  {160n+edge} 0)
Vcode5    code5_source    0  pwl(0 0  10n 0  {10n+edge} {vdd}  160n {vdd}  {160n+edge} 0  185n 0  {185n+edge} {vdd})
Vcode4    code4_source    0  pwl(0 {vdd}  10n {vdd}  {10n+edge} 0  85n 0  {85n+edge} {vdd}  160n {vdd}  {160n+edge} 0  185n 0  {185n+edge} {vdd})
Vcode3    code3_source    0  pwl(0 {vdd}  10n {vdd}  {10n+edge} 0  85n 0  {85n+edge} {vdd}  160n {vdd}  {160n+edge} 0  185n 0  {185n+edge} {vdd})
Vcode2    code2_source    0  pwl(0 {vdd}  10n {vdd}  {10n+edge} 0  85n 0  {85n+edge} {vdd}  160n {vdd}  {160n+edge} 0  185n 0  {185n+edge} {vdd})
Vcode1    code1_source    0  pwl(0 {vdd}  10n {vdd}  {10n+edge} 0  85n 0  {85n+edge} {vdd}  160n {vdd}  {160n+edge} 0  185n 0  {185n+edge} {vdd})
Vcode0    code0_source    0  pwl(0 {vdd}  10n {vdd}  {10n+edge} 0  85n 0  {85n+edge} {vdd}  160n {vdd}  {160n+edge} 0  185n 0  {185n+edge} {vdd})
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
* Loads
* ----------------------------------------------------------------------------

* Comparator input pair, a stand-in until the comparator cell is placed here
Xload_xp  VDD  XP  VDD  VDD  sg13_lv_pmos w=8u l=0.13u
Xload_xn  VDD  XN  VDD  VDD  sg13_lv_pmos w=8u l=0.13u

* Residue amplifier output held at its common mode
Vamp_cm        amp_cm      0       0.54
Raop           amp_cm      AOP     2k
Raon           amp_cm      AON     2k

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* Tracking error at the end of SAMPLE, at the bottom plates and across the
* MSB capacitors, settling 12.5 ns after the code step against 45 ns after
* it, and the extremes of X from SAMPLE on
.control
save v(xp) v(xn) v(bpp5) v(bpn5) v(vtop) v(inp_source) v(inn_source)
tran 10p 235n 0 0.25n
let xd = v(xp) - v(xn)
let error_p = v(bpp5) - v(inp_source)
let error_n = v(bpn5) - v(inn_source)
let error_cap = (v(bpp5) - v(xp)) - (v(bpn5) - v(xn)) - (v(inp_source) - v(inn_source))
meas tran track_p   find error_p at=60n
meas tran track_n   find error_n at=60n
meas tran track_cap find error_cap at=60n
meas tran step_end  find xd at=197.5n
meas tran step_last find xd at=230n
meas tran xp_min    min v(xp) from=10n to=235n
meas tran xn_min    min v(xn) from=10n to=235n
meas tran xp_max    max v(xp) from=10n to=235n
meas tran xn_max    max v(xn) from=10n to=235n
meas tran vtop_sample find v(vtop) at=60n
let track_error_mv = 1000 * abs(track_p)
if abs(track_n) > abs(track_p)
  let track_error_mv = 1000 * abs(track_n)
end
let track_cap_error_mv = 1000 * abs(track_cap)
let dac_settle_mv = 1000 * abs(step_end - step_last)
let x_min_v = xp_min
if xn_min < xp_min
  let x_min_v = xn_min
end
let x_max_v = xp_max
if xn_max > xp_max
  let x_max_v = xn_max
end
let vtop_v = vtop_sample
echo "track_error_mv = $&track_error_mv"
echo "track_cap_error_mv = $&track_cap_error_mv"
echo "dac_settle_mv = $&dac_settle_mv"
echo "x_min_v = $&x_min_v"
echo "x_max_v = $&x_max_v"
echo "vtop_v = $&vtop_v"
.endc

.end
