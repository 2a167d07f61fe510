residue: residue gain and settling of the DAC and residue amplifier
* ==========================================================================
* residue.sp   Residue gain and settling through one conversion
* ==========================================================================

.include spice/sampling_switch.spice
.include spice/cdac.spice
.include spice/residue_amp_core.spice
.include spice/residue_amp_phases.spice
.include spice/residue_amp_network.spice
.include spice/residue_amp.spice
.include spice/donestep_routes.spice
.options num_threads=1 method=gear reltol=1e-4 rshunt=1e12

* The 1 Tohm shunt lets the operating point of the sampling switch converge
* at ss_cold. It leaks 0.3 pA from X and the amplifier inputs, which moves
* a held residue by less than 0.001 LSB.

* --------------------------------------------------------------------------
* Parameters
* --------------------------------------------------------------------------
* The coarse code d1 is held through the whole conversion, and
* VINP - VINN = (d1 - 32) 25 mV + 12.5 mV + r leaves the residue r. One step
* is 25 ns fast and 100 ns slow.
.param fast    = 1
.param quick   = 0
.param d1      = 32
.param r       = 12.5m
.param vdiff   = {(d1 - 32)*25m + 12.5m + r}
.param step    = {25n*fast + 100n*(1-fast)}
.param edge    = 100p
.param tsample = 10n
.param tcoarse = {tsample + 2*step}
.param tamp    = {tcoarse + 6*step}
.param thold   = {tamp + 3*step}
.param tres    = {tamp + 4*step}
.param tfine   = {tres + 2*step}

* --------------------------------------------------------------------------
* Supplies, references, bias and input
* --------------------------------------------------------------------------
* The amplifier has a supply of its own, so that its current can be read.
Vdd      VDD      0        {vdd}
Vdda     VDDA     0        {vdd}
Vrp      rp       0        1.0
Rrp      rp       VREFP    50
Vrn      rn       0        0.2
Rrn      rn       VREFN    50
Ibias    0        IBIAS    10u
Rbias    IBIAS    0        1meg
Vinp     inp      0        {0.6 + 0.5*vdiff}
Rinp     inp      VINP     50
Vinn     inn      0        {0.6 - 0.5*vdiff}
Rinn     inn      VINN     50
Vfast    fs       0        {fast*vdd}
Rfast    fs       FAST     50

* --------------------------------------------------------------------------
* Phases
* --------------------------------------------------------------------------
* RESAMPLE is high for the first 2 ns so that X starts defined.
Vtrack   trk      0  pwl(0 0  {tsample} 0  {tsample+edge} {vdd}  {tcoarse} {vdd}  {tcoarse+edge} 0)
Vres     res      0  pwl(0 {vdd}  2n {vdd}  {2n+edge} 0  {tres} 0  {tres+edge} {vdd}  {tfine} {vdd}  {tfine+edge} 0)
Vamp     amp      0  pwl(0 0  {tamp} 0  {tamp+edge} {vdd}  {tres} {vdd}  {tres+edge} 0)
Vhold    hld      0  pwl(0 0  {thold} 0  {thold+edge} {vdd}  {tfine} {vdd}  {tfine+edge} 0)
Vshift   sft      0  pwl(0 0  {tamp} 0  {tamp+edge} {vdd}  {tres} {vdd}  {tres+edge} 0)
Vcode5   c5       0  {vdd*(floor(d1/32) - 2*floor(d1/64))}
Vcode4   c4       0  {vdd*(floor(d1/16) - 2*floor(d1/32))}
Vcode3   c3       0  {vdd*(floor(d1/8) - 2*floor(d1/16))}
Vcode2   c2       0  {vdd*(floor(d1/4) - 2*floor(d1/8))}
Vcode1   c1       0  {vdd*(floor(d1/2) - 2*floor(d1/4))}
Vcode0   c0       0  {vdd*(d1 - 2*floor(d1/2))}
Rtrack   trk      TRACK     50
Rres     res      RESAMPLE  50
Ramp     amp      AMPLIFY   50
Rhold    hld      HOLD      50
Rshift   sft      SHIFT     50
Rcode5   c5       CODE5     50
Rcode4   c4       CODE4     50
Rcode3   c3       CODE3     50
Rcode2   c2       CODE2     50
Rcode1   c1       CODE1     50
Rcode0   c0       CODE0     50

* --------------------------------------------------------------------------
* Blocks
* --------------------------------------------------------------------------
Xswitch VDD 0 VINP VINN VREFP VREFN VTOP TRACK RESAMPLE XP XN
+ BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6
+ sampling_switch

Xdac VDD 0 VREFP VREFN XP XN
+ BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6
+ AOP AON TRACK RESAMPLE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 SHIFT cdac

Xamp VDDA 0 IBIAS FAST XP XN AOP AON VREFP VREFN VTOP AMPLIFY HOLD residue_amp

* routes between the cells
Xroutes 0 XP XN AOP AON VTOP VREFP VREFN TRACK RESAMPLE
+ BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6
+ donestep_routes

* comparator input pair as a stand-in load
Xkp1     VDD      XP       VDD      VDD      sg13_lv_pmos w=8u l=0.13u
Xkp2     VDD      XP       VDD      VDD      sg13_lv_pmos w=8u l=0.13u
Xkn1     VDD      XN       VDD      VDD      sg13_lv_pmos w=8u l=0.13u
Xkn2     VDD      XN       VDD      VDD      sg13_lv_pmos w=8u l=0.13u

* --------------------------------------------------------------------------
* Runs and figures
* --------------------------------------------------------------------------
* Residues of +-12.5 mV at the coarse codes 32, 1 and 62, and of +-25.5 mV
* at 32, each one conversion up to the end of RESAMPLE, where the DAC takes
* the output.
* Settling is timed from AMPLIFY rising to the last exit from a 1% band
* about the value at the end of AMPLIFY.
* With quick = 1 a single conversion at zero residue runs to the end of
* AMPLIFY and prints the offset alone, for the mismatch row.
* The input-referred offset is the differential voltage that the closed
* loop holds across the amplifier inputs at the end of AMPLIFY, which is
* the offset within Vout/A (under 0.02 mV at these residues).
* The largest time step is 1/125 of a step, 0.8 ns in the slow setting,
* which gave the same gain and settling as 0.2 ns at ss_hot in 41% of the
* time.
* phase times in ns and the mode, read once from the operating point
Vtamp    ptamp    0        {tamp*1e9}
Vtres    ptres    0        {tres*1e9}
Vtfine   ptfine   0        {tfine*1e9}
Vquick   pquick   0        {quick}
Vtmax    ptmax    0        {step/125*1e9}

* reset drops the save list, and a run that keeps every node of the
* extraction needs gigabytes, so the list is given again after each reset.
.control
save v(aop) v(aon) v(xamp.sump) v(xamp.sumn) i(vdda) v(vdda) v(ptamp) v(ptres) v(ptfine) v(pquick) v(ptmax)
op
let ta = v(ptamp)*1e-9
let tr = v(ptres)*1e-9
let tf = v(ptfine)*1e-9
let tend = tf + 0.5e-9
let quick = v(pquick)
let tm = v(ptmax)*1e-9
set tamp = "$&ta"
set tres = "$&tr"
set tfine = "$&tf"
set tend = "$&tend"
set tmax = "$&tm"

* offset only
if quick > 0.5
  alterparam r = 0
  reset
  save v(aop) v(aon) v(xamp.sump) v(xamp.sumn) i(vdda) v(vdda) v(ptamp) v(ptres) v(ptfine) v(pquick) v(ptmax)
  tran 20p $tres 0 $tmax
  linearize
  let vid = v(xamp.sump) - v(xamp.sumn)
  let kres = length(time) - 1
  let offset_in = 1000*vid[kres]
  let offset_out = 1000*(v(aop)[kres] - v(aon)[kres])
  echo "offset_in_mv = $&offset_in"
  echo "output_offset_amplify_mv = $&offset_out"
  quit
end

* gain, settling and power at each coarse code
* The wide residues run at D1 = 32 alone. The gain figure is the code's gain
* furthest from 16. The held gain is the same slope of what the DAC takes
* into the fine search, the weighted bottom-plate difference less the
* top-plate difference, read at the same instant.
set gain_worst = 16
set held_worst = 16
set settling = 0
foreach c 32 1 62
  alterparam d1 = $c
  foreach k 1 2 3 4
    set wanted = 1
    if $k > 2
      if $c <> 32
        set wanted = 0
      end
    end
    if $wanted = 1
      if $k = 1
        alterparam r = 0.0125
      end
      if $k = 2
        alterparam r = -0.0125
      end
      if $k = 3
        alterparam r = 0.0255
      end
      if $k = 4
        alterparam r = -0.0255
      end
      reset
      save v(aop) v(aon) v(xamp.sump) v(xamp.sumn) i(vdda) v(vdda) v(ptamp) v(ptres) v(ptfine) v(pquick) v(ptmax)
      save v(xp) v(xn) v(bpp0) v(bpp1) v(bpp2) v(bpp3) v(bpp4) v(bpp5) v(bpp6)
      save v(bpn0) v(bpn1) v(bpn2) v(bpn3) v(bpn4) v(bpn5) v(bpn6)
      tran 20p $tend 0 $tmax
      linearize
      let vd = v(aop) - v(aon)
      let vid = v(xamp.sump) - v(xamp.sumn)
      let vbp = 32*(v(bpp5) - v(bpn5)) + 16*(v(bpp4) - v(bpn4)) + 8*(v(bpp3) - v(bpn3))
      let vbp = vbp + 4*(v(bpp2) - v(bpn2)) + 2*(v(bpp1) - v(bpn1)) + v(bpp0) - v(bpn0) + v(bpp6) - v(bpn6)
      let vheld = vbp/64 - (v(xp) - v(xn))
      let n = vector(length(time))
      let kamp = floor($tamp/20p)
      let kres = floor($tres/20p)
      let kfine = floor($tfine/20p)
      let vend = vd[kfine]
      let vhold = vheld[kfine]
      let vamp = vd[kres]
      let vin = vid[kres-5]
      let outside = (abs(vd - vamp) gt 0.01*abs(vamp)) * (n lt kres) * (n ge kamp)
      let ts = (vecmax(outside*n) + 1 - kamp)*20e-3
      set vend$k = "$&vend"
      set vheld$k = "$&vhold"
      set vin$k = "$&vin"
      if ts > $settling
        set settling = "$&ts"
      end
      if $c = 32
        if $k = 1
          let k10 = floor(10n/20p)
          let isum = mean(i(vdda)[k10,kfine])
          let vsum = mean(v(vdda)[k10,kfine])
          let ia = -isum*1e6
          let pa = -isum*vsum*1e3
          set iamp = "$&ia"
          set pamp = "$&pa"
        end
      end
    end
  end

  let gain = ($vend1 - $vend2)/0.025
  let gain_held = ($vheld1 - $vheld2)/0.025
  echo "gain_d1_$c = $&gain"
  echo "gain_held_d1_$c = $&gain_held"
  if abs(gain - 16) > abs($gain_worst - 16)
    set gain_worst = "$&gain"
  end
  if abs(gain_held - 16) > abs($held_worst - 16)
    set held_worst = "$&gain_held"
  end
  if $c = 32
    let gain_wide = ($vend3 - $vend4)/0.051
    let offset = 1000*($vend1 + $vend2)/2
    let offset_in = 1000*($vin1 + $vin2)/2
    set gain_wide = "$&gain_wide"
    set offset = "$&offset"
    set offset_in = "$&offset_in"
    set vhigh = "$vend3"
    set vlow = "$vend4"
  end
end

echo "gain = $gain_worst"
echo "gain_wide = $gain_wide"
echo "gain_held = $held_worst"
echo "settling_ns = $settling"
echo "output_offset_mv = $offset"
echo "offset_in_mv = $offset_in"
echo "vout_high_v = $vhigh"
echo "vout_low_v = $vlow"
echo "amp_current_ua = $iamp"
echo "amp_power_mw = $pamp"
.endc
.end
