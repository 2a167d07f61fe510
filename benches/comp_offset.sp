comparator input offset, binary search on one mismatch sample
* ============================================================================
* comp_offset.sp   Comparator input offset by binary search
* ============================================================================

.include ../spice/comparator.spice
.options num_threads=1 method=gear reltol=1e-4

.param vcm   = 0.30
.param vdiff = 0

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
ven    en_s   0      {vdd}
ren    en_s   en     50
vclk   clk_s  0      pulse({vdd} 0 10n 100p 100p 12.4n 25n)
rclk   clk_s  clk    50

* ----------------------------------------------------------------------------
* Inputs through the top-plate source impedance and DAC capacitance
* ----------------------------------------------------------------------------
vinp   inp_s  0      {vcm + vdiff/2}
vinn   inn_s  0      {vcm - vdiff/2}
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
save v(vdd) v(outp) v(outn) v(xdut.lp) v(xdut.ln)

* Search between -32 and +32 mV in eight halvings, to 0.25 mV. The decision
* is read just before the rising CLK edge at 22.55 ns, where the sequencer
* samples it. An offset beyond the range reads as the end of the range,
* which fails the limit.
let low     = -32m
let high    = 32m
let step    = 0
let settled = 1
while step < 8
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  reset
  tran 10p 22.6n
  meas tran supply find v(vdd)      at=22.5n > /dev/null
  meas tran outp_v find v(outp)     at=22.5n > /dev/null
  meas tran outn_v find v(outn)     at=22.5n > /dev/null
  meas tran lp_v   find v(xdut.lp)  at=22.5n > /dev/null
  meas tran ln_v   find v(xdut.ln)  at=22.5n > /dev/null

  * Unresolved comparison
  if abs(lp_v - ln_v) < 0.8*supply
    let settled = 0
  end
  if abs(outp_v - outn_v) < 0.8*supply
    let settled = 0
  end
  if (outp_v > outn_v) ne (lp_v > ln_v)
    let settled = 0
  end
  if settled = 0
    echo "error: comparison at vdiff = $&middle did not resolve"
    break
  end

  if outp_v > outn_v
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

if settled = 1
  let offset = 1e3*(low + high)/2
  echo "offset_mv = $&offset"
end
.endc

.end
