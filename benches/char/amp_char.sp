amp_char: residue transfer, time constant and slew of the residue amplifier
* ==========================================================================
* amp_char.sp   Residue amplifier transfer for the model
* ==========================================================================

.include spice/sampling_switch.spice
.include spice/cdac.spice
.include spice/residue_amp_core.spice
.include spice/residue_amp_phases.spice
.include spice/residue_amp_network.spice
.include spice/residue_amp.spice
.include spice/donestep_routes.spice
* Trapezoidal integration at reltol 1e-3, as in the converter decks. Gear at
* 1e-4 stopped with a time step too small at ff_hot in the slow setting.
.options num_threads=1 method=trap reltol=1e-3 rshunt=1e12

* --------------------------------------------------------------------------
* Parameters
* --------------------------------------------------------------------------
* Six conversions in one transient, each sampled for 50 ns, held at its
* coarse code for 10 ns, amplified and resampled as the sequencer does, and
* then left for the 150 ns of FINE, in which C_F is reset. One step is
* 25 ns fast and 100 ns slow; AMPLIFY is four steps, RESAMPLE two. The
* first four hold D1 = 32 with residues of -50, -12.5, +12.5 and +50 mV
* about the 12.5 mV of SHIFT. The last two hold D1 = 0 and D1 = 63 at zero
* residue, where the bottom plates jump furthest from their code levels to
* the amplifier outputs at the start of RESAMPLE. A reset of 40 ns alone
* left the output 0.34 V off after the -50 mV cycle at ss_cold.
.param fast    = 1
.param step    = {25n*fast + 100n*(1-fast)}
.param edge    = 100p
.param ttrack  = 50n
.param tamp    = {ttrack + 10n}
.param thold   = {tamp + 3*step}
.param tres    = {tamp + 4*step}
.param tcycle  = {tres + 2*step + 150n}
.param r0 = -0.050 r1 = -0.0125 r2 = 0.0125 r3 = 0.050 low = -0.7875 high = 0.7875

* --------------------------------------------------------------------------
* Supplies, references, bias and input
* --------------------------------------------------------------------------
Vdd      VDD      0        {vdd}
Vrp      rp       0        1.0
Rrp      rp       VREFP    50
Vrn      rn       0        0.2
Rrn      rn       VREFN    50
Ibias    0        IBIAS    10u
Rbias    IBIAS    0        1meg
Vinp     inp      0  pwl(0 {0.6+0.5*(0.0125+r0)}
+ {1*tcycle} {0.6+0.5*(0.0125+r0)} {1*tcycle+1n} {0.6+0.5*(0.0125+r1)}
+ {2*tcycle} {0.6+0.5*(0.0125+r1)} {2*tcycle+1n} {0.6+0.5*(0.0125+r2)}
+ {3*tcycle} {0.6+0.5*(0.0125+r2)} {3*tcycle+1n} {0.6+0.5*(0.0125+r3)}
+ {4*tcycle} {0.6+0.5*(0.0125+r3)} {4*tcycle+1n} {0.6+0.5*low}
+ {5*tcycle} {0.6+0.5*low} {5*tcycle+1n} {0.6+0.5*high})
Vinn     inn      0  pwl(0 {0.6-0.5*(0.0125+r0)}
+ {1*tcycle} {0.6-0.5*(0.0125+r0)} {1*tcycle+1n} {0.6-0.5*(0.0125+r1)}
+ {2*tcycle} {0.6-0.5*(0.0125+r1)} {2*tcycle+1n} {0.6-0.5*(0.0125+r2)}
+ {3*tcycle} {0.6-0.5*(0.0125+r2)} {3*tcycle+1n} {0.6-0.5*(0.0125+r3)}
+ {4*tcycle} {0.6-0.5*(0.0125+r3)} {4*tcycle+1n} {0.6-0.5*low}
+ {5*tcycle} {0.6-0.5*low} {5*tcycle+1n} {0.6-0.5*high})
Rinp     inp      VINP     50
Rinn     inn      VINN     50
Vfast    fs       0        {fast*vdd}
Rfast    fs       FAST     50

* --------------------------------------------------------------------------
* Phases, one conversion a cycle
* --------------------------------------------------------------------------
Vtrack   trk      0  pulse({vdd} 0 {ttrack} {edge} {edge} {tcycle-ttrack-edge} {tcycle})
Vamp     amp      0  pulse(0 {vdd} {tamp} {edge} {edge} {4*step-edge} {tcycle})
Vhold    hld      0  pulse(0 {vdd} {thold} {edge} {edge} {3*step-edge} {tcycle})
Vres     res      0  pulse(0 {vdd} {tres} {edge} {edge} {2*step-edge} {tcycle})
Vcode5   c5       0  pwl(0 {vdd} {4*tcycle} {vdd} {4*tcycle+1n} 0 {5*tcycle} 0 {5*tcycle+1n} {vdd})
Vcode0   c0       0  pwl(0 0 {5*tcycle} 0 {5*tcycle+1n} {vdd})
Rtrack   trk      TRACK     50
Rres     res      RESAMPLE  50
Ramp     amp      AMPLIFY   50
Rhold    hld      HOLD      50
Rshift   amp      SHIFT     50
Rcode5   c5       CODE5     50
Rcode4   c0       CODE4     50
Rcode3   c0       CODE3     50
Rcode2   c0       CODE2     50
Rcode1   c0       CODE1     50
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

Xamp VDD 0 IBIAS FAST XP XN AOP AON VREFP VREFN VTOP AMPLIFY HOLD residue_amp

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
* Run and figures
* --------------------------------------------------------------------------
* The input of each cycle is the bottom plates' difference 1 ns before
* TRACK falls, clear of the sampling kick, and not the pins' difference,
* because in the first cycle the bootstrap has not charged yet and the
* plates sat 3 mV from the pins at ss_cold. The fine search sees the
* charge that the top plates hold once their switches open, so the output
* of a cycle is the bottom plates' difference less the top plates' over
* their share of the input, 1.5 ns after RESAMPLE falls. That share comes
* from the step of the top plates as the drivers take the bottom plates
* from the two small cycles' outputs to D1 = 32 in the next 20 ns. The
* time constant comes from the last exits of the 10% and 1% bands about
* the value at the end of AMPLIFY in the two small cycles, the slew rate
* from the 20% and 60% points of the two large ones.
Vtamp    ptamp    0        {tamp*1e9}
Vtres    ptres    0        {tres*1e9}
Vtcycle  ptcycle  0        {tcycle*1e9}
Vstep    pstep    0        {step*1e9}

.control
save v(aop) v(aon) v(xp) v(xn) v(ptamp) v(ptres) v(ptcycle) v(pstep)
save v(bpp0) v(bpp1) v(bpp2) v(bpp3) v(bpp4) v(bpp5) v(bpp6)
save v(bpn0) v(bpn1) v(bpn2) v(bpn3) v(bpn4) v(bpn5) v(bpn6)
op
let ta = v(ptamp)*1e-9
let tr = v(ptres)*1e-9
let tc = v(ptcycle)*1e-9
let st = v(pstep)*1e-9
let tend = 6*tc
let tmax = st/50
let amp_time = 4*v(pstep)
set ta = "$&ta"
set tr = "$&tr"
set tc = "$&tc"
set st = "$&st"
set tend = "$&tend"
set tmax = "$&tmax"
set amp_time = "$&amp_time"
tran 20p $tend 0 $tmax
linearize
let ta = $ta
let tr = $tr
let tc = $tc
let st = $st
let amp_time = $amp_time
let vd = v(aop) - v(aon)
let bottom_p = (32*v(bpp5) + 16*v(bpp4) + 8*v(bpp3) + 4*v(bpp2) + 2*v(bpp1) + v(bpp0) + v(bpp6))/64
let bottom_n = (32*v(bpn5) + 16*v(bpn4) + 8*v(bpn3) + 4*v(bpn2) + 2*v(bpn1) + v(bpn0) + v(bpn6))/64
let bottom = bottom_p - bottom_n
let top = v(xp) - v(xn)
set wr_singlescale
set wr_vecnames
wrdata amp_char.dat vd
let n = vector(length(time))
let inputs = vector(6)
let bottom_open = vector(6)
let top_open = vector(6)
let bottom_step = vector(6)
let top_step = vector(6)
let taus = vector(6)
let slews = vector(6)
let cycle = 0
while cycle < 6
  let start = cycle*tc
  let ktrack = floor((start + 49n)/20p)
  let kamp = floor((start + ta)/20p)
  let kres = floor((start + tr)/20p)
  let kopen = floor((start + tr + 2*st + 1.5n)/20p)
  let kcode = floor((start + tr + 2*st + 21.5n)/20p)
  let vamp = vd[kres - 5]
  let inputs[cycle] = bottom[ktrack]
  let bottom_open[cycle] = bottom[kopen]
  let top_open[cycle] = top[kopen]
  let bottom_step[cycle] = bottom[kcode] - bottom[kopen]
  let top_step[cycle] = top[kcode] - top[kopen]
  if cycle < 4
    let window = (n ge kamp) * (n lt kres - 5)
    let error = abs(vd - vamp)
    let k10 = vecmax(window * (error gt 0.1*abs(vamp)) * n)
    let k01 = vecmax(window * (error gt 0.01*abs(vamp)) * n)
    let taus[cycle] = (k01 - k10)*20e-3/ln(10)
    let rising = vd*vamp/abs(vamp)
    let c20 = window * (rising ge 0.2*abs(vamp))
    let c60 = window * (rising ge 0.6*abs(vamp))
    let k20 = vecmin(c20*n + (1 - c20)*1e9)
    let k60 = vecmin(c60*n + (1 - c60)*1e9)
    let slews[cycle] = 0.4*abs(vamp)/((k60 - k20 + 1)*20e-3)
  end
  let cycle = cycle + 1
end
let top_share = (top_step[1] + top_step[2])/(bottom_step[1] + bottom_step[2])
let held = bottom_open - top_open/top_share
let amp_tau = (taus[1] + taus[2])/2
let amp_slew = (slews[0] + slews[3])/2
let gain = (held[2] - held[1])/(inputs[2] - inputs[1])
let in0 = inputs[0]
let in1 = inputs[1]
let in2 = inputs[2]
let in3 = inputs[3]
let out0 = held[0]
let out1 = held[1]
let out2 = held[2]
let out3 = held[3]
let low_in = inputs[4]
let low_out = held[4]
let high_in = inputs[5]
let high_out = held[5]
echo "amp_in_0 = $&in0"
echo "amp_in_1 = $&in1"
echo "amp_in_2 = $&in2"
echo "amp_in_3 = $&in3"
echo "amp_out_0 = $&out0"
echo "amp_out_1 = $&out1"
echo "amp_out_2 = $&out2"
echo "amp_out_3 = $&out3"
echo "low_in = $&low_in"
echo "low_out = $&low_out"
echo "high_in = $&high_in"
echo "high_out = $&high_out"
echo "top_share = $&top_share"
echo "amp_time_ns = $&amp_time"
echo "amp_tau_ns = $&amp_tau"
echo "amp_slew_v_per_ns = $&amp_slew"
echo "gain = $&gain"
.endc
.end
