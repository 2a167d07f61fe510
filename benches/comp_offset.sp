comparator input offset, binary search on one mismatch sample
* ============================================================================
* comp_offset.sp   Comparator input offset by binary search
* ============================================================================

.include ../spice/comparator.spice
.options num_threads=1 method=gear reltol=1e-4

.param vcm   = 0.30
.param vdiff = 0
.param tlow  = 12.4n

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
ven    en_s   0      {vdd}
ren    en_s   en     50
vclk   clk_s  0      pulse({vdd} 0 10n 100p 100p {tlow} 100n)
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
* samples it. A comparison that lands so close to the offset that it has not
* resolved there is run again with the clock held low for 40 ns more and read
* at its end: the offset is a static figure, and the decision time is
* comp_speed's row. A comparison unresolved after that stops the search with
* no figure. An offset beyond the range reads as the end of the range, which
* fails the limit.
let low     = -32m
let high    = 32m
let step    = 0
let settled = 1
let late    = 0
while step < 8
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  alterparam tlow = 12.4n
  let tread = 22.5n
  let tries = 0
  while tries < 2
    reset
    let tstop = tread + 0.1n
    tran 10p $&tstop
    meas tran supply find v(vdd)      at=$&tread > /dev/null
    meas tran outp_v find v(outp)     at=$&tread > /dev/null
    meas tran outn_v find v(outn)     at=$&tread > /dev/null
    meas tran lp_v   find v(xdut.lp)  at=$&tread > /dev/null
    meas tran ln_v   find v(xdut.ln)  at=$&tread > /dev/null

    * Unresolved comparison
    let settled = 1
    if abs(lp_v - ln_v) < 0.8*supply
      let settled = 0
    end
    if abs(outp_v - outn_v) < 0.8*supply
      let settled = 0
    end
    if (outp_v > outn_v) ne (lp_v > ln_v)
      let settled = 0
    end
    if settled = 1
      break
    end
    echo "note: comparison at vdiff = $&middle unresolved at $&tread, read again 40 ns later"
    let late = late + 1
    alterparam tlow = 52.4n
    let tread = 62.5n
    let tries = tries + 1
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
  echo "late_comparisons = $&late"
end
.endc

.end
