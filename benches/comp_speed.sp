comparator decision time for a 100 uV input
* ============================================================================
* comp_speed.sp   Comparator decision time at 100 uV
* ============================================================================

.include ../spice/comparator.spice
.options num_threads=1 method=gear reltol=1e-4

.param vcm  = 0.30
.param sign = 1

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
ven    en_s   0      {vdd}
ren    en_s   en     50
vclk   clk_s  0      pulse({vdd} 0 10n 100p 100p 12.4n 25n)
rclk   clk_s  clk    50

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* The first evaluation sees 2 mV of the opposite sign, so that the second one,
* at 100 uV, must flip the outputs. The step comes once the first decision is
* latched and settles for 20 ns (eight time constants) before the second.
vinp   inp_s  0      pwl(0 {vcm - sign*1m}    15n {vcm - sign*1m}    15.1n {vcm + sign*50u})
vinn   inn_s  0      pwl(0 {vcm + sign*1m}    15n {vcm + sign*1m}    15.1n {vcm - sign*50u})
rinp   inp_s  inp    1k
rinn   inn_s  inn    1k
cdacp  inp    0      2.45p
cdacn  inn    0      2.45p

* ----------------------------------------------------------------------------
* Comparator and sequencer input load
* ----------------------------------------------------------------------------
xdut   vdd 0 inp inn clk en outp outn comparator
cloadp outp   0      5f
cloadn outn   0      5f

.control
save v(vdd) v(clk) v(outp) v(outn)
save v(inp) v(inn)

let slowest = 0
let settled = 1
let sign    = 1
let half    = 0
let t_clock = 0
let t_out   = 0
let t_decide_ns = 0
let kick_diff = 0
let kick_common = 0
while sign > -2
  alterparam sign = $&sign
  reset
  let t_clock = 0
  let t_out   = 0
  tran 10p 47.6n
  meas tran supply find v(vdd) at=1n > /dev/null
  let half = supply/2
  meas tran first_p find v(outp) at=22.4n > /dev/null
  meas tran first_n find v(outn) at=22.4n > /dev/null
  meas tran t_clock when v(clk)=$&half fall=2 > /dev/null
  if sign > 0
    meas tran t_out when v(outp)=$&half rise=1 from=$&t_clock > /dev/null
  else
    meas tran t_out when v(outn)=$&half rise=1 from=$&t_clock > /dev/null
  end
  meas tran outp_v find v(outp) at=47.5n > /dev/null
  meas tran outn_v find v(outn) at=47.5n > /dev/null

  * Kickback onto the inputs over the second evaluation
  let input_diff   = v(inp) - v(inn)
  let input_common = (v(inp) + v(inn))/2
  meas tran diff_start   find input_diff   at=$&t_clock > /dev/null
  meas tran diff_high    max  input_diff   from=$&t_clock to=47.5n > /dev/null
  meas tran diff_low     min  input_diff   from=$&t_clock to=47.5n > /dev/null
  meas tran common_start find input_common at=$&t_clock > /dev/null
  meas tran common_high  max  input_common from=$&t_clock to=47.5n > /dev/null
  meas tran common_low   min  input_common from=$&t_clock to=47.5n > /dev/null
  if diff_high - diff_start > kick_diff
    let kick_diff = diff_high - diff_start
  end
  if diff_start - diff_low > kick_diff
    let kick_diff = diff_start - diff_low
  end
  if common_high - common_start > kick_common
    let kick_common = common_high - common_start
  end
  if common_start - common_low > kick_common
    let kick_common = common_start - common_low
  end

  * Wrong or unresolved decision in either evaluation
  if sign*(first_n - first_p) < 0.8*supply
    let settled = 0
  end
  if sign*(outp_v - outn_v) < 0.8*supply
    let settled = 0
  end
  if t_out <= t_clock
    let settled = 0
  end
  if settled = 0
    echo "error: 100 uV of sign $&sign not resolved by the rising CLK edge"
    break
  end

  if t_out - t_clock > slowest
    let slowest = t_out - t_clock
  end
  let sign = sign - 2
end

if settled = 1
  let t_decide_ns = 1e9*slowest
  echo "t_decide_ns = $&t_decide_ns"
  let kick_diff_uv   = 1e6*kick_diff
  let kick_common_mv = 1e3*kick_common
  echo "kick_diff_uv = $&kick_diff_uv"
  echo "kick_common_mv = $&kick_common_mv"
end
.endc

.end
