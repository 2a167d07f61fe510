comparator input-referred noise, estimate from .noise
* ============================================================================
* comp_noise.sp   Comparator noise estimated from .noise
* ============================================================================
* ngspice has no periodic noise analysis, so the figure is an estimate. The
* input-referred density of the StrongARM held in its integration phase is
* integrated from 1 kHz up to 1/(2*T_int), the noise bandwidth of an
* integration window T_int measured in a transient at the same corner.

.include ../spice/comparator.spice
* Gear at reltol 1e-4, with abstol 1e-10 and vntol 1e-5: the defaults stopped
* with a time step too small on the noise copy's tail in seven of forty
* mismatch samples. The typical figure is unchanged.
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5

.param vcm = 0.30

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}

* ----------------------------------------------------------------------------
* Timing instance with a real clock
* ----------------------------------------------------------------------------
vclk   clk_s  0      pulse({vdd} 0 2n 100p 100p 12.4n 25n)
rclk   clk_s  clk    50
ven    en_s   0      {vdd}
ren    en_s   en     50
vtcm   tcm    0      {vcm}
rtinp  tcm    tinp   1k
rtinn  tcm    tinn   1k
ctinp  tinp   0      2.45p
ctinn  tinn   0      2.45p
xtime  vdd 0 tinp tinn clk en toutp toutn comparator
ctoutp toutp  0      5f
ctoutn toutn  0      5f

* ----------------------------------------------------------------------------
* Noise instance held in its integration phase
* ----------------------------------------------------------------------------
* CLK low and EN high keep the tail on. Inductors, which make no noise, pin
* the integrating nodes at mid-integration and the latch nodes at ground for
* the operating point and leave them free above a few kHz.
vninp  ninp   0      dc {vcm} ac 1
vninn  ninn   0      dc {vcm}
xnoise vdd 0 ninp ninn 0 vdd noutp noutn comparator
cnoutp noutp  0      5f
cnoutn noutn  0      5f
vhold  hold   0      0.25
lda    xnoise.da hold 1
ldb    xnoise.db hold 1
lln    xnoise.ln 0    1
llp    xnoise.lp 0    1
.nodeset v(noutp)=0 v(noutn)={vdd}

* ----------------------------------------------------------------------------
* Threshold replica
* ----------------------------------------------------------------------------
* Same size and bias as the cross-coupled PMOS when the integrating node
* reaches its threshold (gate and drain at ground, body at VDD). Keep its size
* equal to XMXA in the comparator.
vrsrc  rsrc   0      0.5
xrep   0 0 rsrc vdd sg13_lv_pmos w=6u l=0.5u ng=2

.control
save v(xtime.evalb) v(xtime.da) v(xtime.db) v(vdd)

* Results live in the const plot, which every analysis can see. A failed
* measurement leaves t_end at zero, and then no figure is printed.
let vth      = 0
let half     = 0
let t_start  = 0
let t_end    = 0
let t_int    = 0
let f_high   = 0
let vmid     = 0
let noise_mv = 0
let t_int_ns = 0

* Threshold at its own source voltage
op
let vth = abs(@n.xrep.nsg13_lv_pmos[vth])
alter vrsrc dc = $&vth
op
let vth = abs(@n.xrep.nsg13_lv_pmos[vth])

* Integration time
tran 5p 6n
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply/2
meas tran t_start when v(xtime.evalb)=$&half fall=1 > /dev/null
let common = (v(xtime.da) + v(xtime.db))/2
meas tran t_end when common=$&vth rise=1 from=$&t_start > /dev/null
let t_int = t_end - t_start

* Input-referred noise at mid-integration
if t_int > 0
  let f_high = 1/(2*t_int)
  let vmid = vth/2
  alter vhold dc = $&vmid
  delete all
  noise v(xnoise.da, xnoise.db) vninp dec 40 1k $&f_high
  let noise_mv = 1e3*inoise_total
  let t_int_ns = 1e9*t_int
end
if noise_mv > 0
  echo "noise_mv = $&noise_mv"
  echo "t_int_ns = $&t_int_ns"
else
  echo "error: integration time or noise not measured"
end
.endc

.end
