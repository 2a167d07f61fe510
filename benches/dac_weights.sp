dac_weights: bit weights of the DAC from charge steps on the floating top plates
* ============================================================================
* dac_weights.sp   DAC bit weights from top-plate steps
* ============================================================================

.include spice/sampling_switch.spice
.include spice/cdac.spice
.include spice/comparator.spice
.include spice/residue_amp_network.spice
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* The top plates are reset to VTOP with VINP at VREFN and VINN 0.4 V under
* VREFP, so code 000000 leaves XP at VTOP and XN 0.4 V above it. Each bit,
* then the p spare through SHIFT, is pulsed alone for 60 ns, which keeps X
* between VTOP and VTOP + 0.4 V, clear of the leakage below ground.
.param edge  = 100p
.param pulse = 60n
.param pitch = 120n
.param first = 100n

* ----------------------------------------------------------------------------
* Supply, references and input
* ----------------------------------------------------------------------------

Vsupply        VDD         0       {vdd}
Vrefp_source   refp_source 0       1.0
Vrefn_source   refn_source 0       0.2
Rrefp          refp_source VREFP   50
Rrefn          refn_source VREFN   50

Vinp_source    inp_source  0       0.2
Vinn_source    inn_source  0       0.6
Rinp           inp_source  VINP    50
Rinn           inn_source  VINN    50

* ----------------------------------------------------------------------------
* Phases and codes
* ----------------------------------------------------------------------------

Vtrack    track_source    0  pwl(0 0  10n 0  {10n+edge} {vdd}  60n {vdd}  {60n+edge} 0)
Vresample resample_source 0  pwl(0 {vdd}  2n {vdd}  {2n+edge} 0)
Vcode0    code0_source    0  pulse(0 {vdd} {first+0*pitch} {edge} {edge} {pulse} 1)
Vcode1    code1_source    0  pulse(0 {vdd} {first+1*pitch} {edge} {edge} {pulse} 1)
Vcode2    code2_source    0  pulse(0 {vdd} {first+2*pitch} {edge} {edge} {pulse} 1)
Vcode3    code3_source    0  pulse(0 {vdd} {first+3*pitch} {edge} {edge} {pulse} 1)
Vcode4    code4_source    0  pulse(0 {vdd} {first+4*pitch} {edge} {edge} {pulse} 1)
Vcode5    code5_source    0  pulse(0 {vdd} {first+5*pitch} {edge} {edge} {pulse} 1)
Vshift    shift_source    0  pulse(0 {vdd} {first+6*pitch} {edge} {edge} {pulse} 1)
Rtrack    track_source    TRACK     50
Rresample resample_source RESAMPLE  50
Rcode0    code0_source    CODE0     50
Rcode1    code1_source    CODE1     50
Rcode2    code2_source    CODE2     50
Rcode3    code3_source    CODE3     50
Rcode4    code4_source    CODE4     50
Rcode5    code5_source    CODE5     50
Rshift    shift_source    SHIFT     50

* comparator idle, amplifier network as in COARSE
Vclk      clk_source      0  {vdd}
Ven       en_source       0  0
Vjoin     join_source     0  0
Vrst      rst_source      0  {vdd}
Vrstb     rstb_source     0  0
Vsense    sense_source    0  0
Vsenseb   senseb_source   0  {vdd}
Rclk      clk_source      CLK       50
Ren       en_source       EN        50
Rjoin     join_source     JOIN      50
Rrst      rst_source      RST       50
Rrstb     rstb_source     RSTB      50
Rsense    sense_source    SENSE     50
Rsenseb   senseb_source   SENSEB    50

* ----------------------------------------------------------------------------
* Blocks under test and loads
* ----------------------------------------------------------------------------

Xswitch VDD 0 VINP VINN VREFP VREFN VTOP TRACK RESAMPLE XP XN
+ BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6
+ sampling_switch

Xdac VDD 0 VREFP VREFN XP XN
+ BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6
+ AOP AON TRACK RESAMPLE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 SHIFT cdac

Xcomparator VDD 0 XN XP CLK EN CMP CMPN comparator

Xnetwork VDD 0 XP XN SUMP SUMN AOP AON CMFB VREFP VREFN VTOP JOIN RST RSTB SENSE SENSEB
+ residue_amp_network

Vamp_cm        amp_cm      0       0.54
Raop           amp_cm      AOP     2k
Raon           amp_cm      AON     2k
Ccmfb          CMFB        0       50f

* ----------------------------------------------------------------------------
* Top-plate load of a DAC alone
* ----------------------------------------------------------------------------

* A second DAC holds every bottom plate on its references while 100 fC is
* put on each floating top plate in turn, and a lone unit takes 1 fC. The
* top plates' load beyond their 64 units is the load of the drawn wiring,
* given in percent of the units.
Vprobe_refp    probe_refp  0       1.0
Vprobe_refn    probe_refn  0       0.2
Vprobe_cm      probe_cm    0       0.54
Xprobe VDD 0 probe_refp probe_refn probe_xp probe_xn
+ probe_bpp0 probe_bpp1 probe_bpp2 probe_bpp3 probe_bpp4 probe_bpp5 probe_bpp6
+ probe_bpn0 probe_bpn1 probe_bpn2 probe_bpn3 probe_bpn4 probe_bpn5 probe_bpn6
+ probe_cm probe_cm 0 0 0 0 0 0 0 0 0 cdac
Rprobe_xp      probe_xp    probe_cm  1e12
Rprobe_xn      probe_xn    probe_cm  1e12
Iprobe_xp      0           probe_xp  pulse(0 1u 200n 1n 1n 100n 1)
Iprobe_xn      0           probe_xn  pulse(0 1u 450n 1n 1n 100n 1)
Xprobe_unit    probe_unit  0         cap_cmim w=5u l=5u
Rprobe_unit    probe_unit  0         1e12
Iprobe_unit    0           probe_unit pulse(0 10n 700n 1n 1n 100n 1)

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* Each step is the mean of the rise and the fall of X about its pulse, which
* cancels a slow drift. Weights are in units of the mean unit of each side
* (64 units on p, 63 on n, whose spare never moves), and a bit's weight is
* the mean of its two sides. One unit is 16 LSB of the 10-bit code.
.control
save v(xp) v(xn) v(vrefp) v(vrefn) v(probe_xp) v(probe_xn) v(probe_unit)
tran 20p 950n 0 0.5n
let first = 100n
let pitch = 120n
let pulse = 60n
let steps_p = vector(7)
let steps_n = vector(7)
let bit = 0
while bit < 7
  let t_before = first + bit * pitch - 2n
  let t_during = first + bit * pitch + pulse - 10n
  let t_after  = first + bit * pitch + pitch - 10n
  meas tran p_before find v(xp) at=$&t_before
  meas tran p_during find v(xp) at=$&t_during
  meas tran p_after  find v(xp) at=$&t_after
  meas tran n_before find v(xn) at=$&t_before
  meas tran n_during find v(xn) at=$&t_during
  meas tran n_after  find v(xn) at=$&t_after
  let steps_p[bit] = p_during - (p_before + p_after) / 2
  let steps_n[bit] = (n_before + n_after) / 2 - n_during
  let bit = bit + 1
end
let unit_p = 7 * mean(steps_p) / 64
let unit_n = (7 * mean(steps_n) - steps_n[6]) / 63
let ideal = vector(7)
let ideal[6] = 1
let bit = 0
while bit < 6
  let ideal[bit] = 2 ^ bit
  let bit = bit + 1
end
let weights = (steps_p / unit_p + steps_n / unit_n) / 2
let weights[6] = steps_p[6] / unit_p
let weight_error_lsb = 16 * vecmax(abs(weights - ideal))
let weight_b0 = weights[0]
let weight_b1 = weights[1]
let weight_b2 = weights[2]
let weight_b3 = weights[3]
let weight_b4 = weights[4]
let weight_b5 = weights[5]
let weight_spare = weights[6]
let unit_step_mv = 1000 * unit_p
echo "weight_b0 = $&weight_b0"
echo "weight_b1 = $&weight_b1"
echo "weight_b2 = $&weight_b2"
echo "weight_b3 = $&weight_b3"
echo "weight_b4 = $&weight_b4"
echo "weight_b5 = $&weight_b5"
echo "weight_spare = $&weight_spare"
echo "unit_step_mv = $&unit_step_mv"
echo "weight_error_lsb = $&weight_error_lsb"

* Weight errors of each bit. Only the nominal run, without mismatch, gives
* the error of the drawn array before mismatch.
let bit_error = 16 * (weights - ideal)
let weight_error_b0_lsb = bit_error[0]
let weight_error_b1_lsb = bit_error[1]
let weight_error_b2_lsb = bit_error[2]
let weight_error_b3_lsb = bit_error[3]
let weight_error_b4_lsb = bit_error[4]
let weight_error_b5_lsb = bit_error[5]
let weight_error_spare_lsb = bit_error[6]
let weight_error_nominal_lsb = vecmax(abs(bit_error))
echo "weight_error_b0_lsb = $&weight_error_b0_lsb"
echo "weight_error_b1_lsb = $&weight_error_b1_lsb"
echo "weight_error_b2_lsb = $&weight_error_b2_lsb"
echo "weight_error_b3_lsb = $&weight_error_b3_lsb"
echo "weight_error_b4_lsb = $&weight_error_b4_lsb"
echo "weight_error_b5_lsb = $&weight_error_b5_lsb"
echo "weight_error_spare_lsb = $&weight_error_spare_lsb"
echo "weight_error_nominal_lsb = $&weight_error_nominal_lsb"

* top-plate load beyond the units
meas tran probe_p_before find v(probe_xp) at=195n
meas tran probe_p_after  find v(probe_xp) at=320n
meas tran probe_n_before find v(probe_xn) at=445n
meas tran probe_n_after  find v(probe_xn) at=570n
meas tran probe_u_before find v(probe_unit) at=695n
meas tran probe_u_after  find v(probe_unit) at=820n
let c_xp = 100e-15 / (probe_p_after - probe_p_before)
let c_xn = 100e-15 / (probe_n_after - probe_n_before)
let c_unit = 1e-15 / (probe_u_after - probe_u_before)
let x_parasitic_p_pct = 100 * (c_xp / (64 * c_unit) - 1)
let x_parasitic_n_pct = 100 * (c_xn / (64 * c_unit) - 1)
let both = vector(2)
let both[0] = x_parasitic_p_pct
let both[1] = x_parasitic_n_pct
let x_parasitic_pct = vecmax(both)
let x_parasitic_mismatch_pct = 100 * abs(c_xp - c_xn) / (64 * c_unit)
let unit_ff = 1e15 * c_unit
echo "unit_ff = $&unit_ff"
echo "x_parasitic_p_pct = $&x_parasitic_p_pct"
echo "x_parasitic_n_pct = $&x_parasitic_n_pct"
echo "x_parasitic_pct = $&x_parasitic_pct"
echo "x_parasitic_mismatch_pct = $&x_parasitic_mismatch_pct"

* reference levels under the IP's DC load, for the model
meas tran vrefp_v find v(vrefp) at=95n
meas tran vrefn_v find v(vrefn) at=95n
echo "vrefp_v = $&vrefp_v"
echo "vrefn_v = $&vrefn_v"
.endc

.end
