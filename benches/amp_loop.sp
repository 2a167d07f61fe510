amp_loop: residue amplifier differential and common-mode loop gain
* ==========================================================================
* amp_loop.sp   Residue amplifier loop gain and phase margins
* ==========================================================================

* The loops are opened between the core and the network of residue_amp, at the
* amplifier input (SUMP, SUMN) and at the CMFB control node, with a
* series voltage probe and a shunt current probe each (double injection).
* Four copies hold the switches in the amplify, hold with DAC, detached
* hold and idle states.

.include spice/residue_amp_core.spice
.include spice/residue_amp_phases.spice
.include spice/residue_amp_network.spice

.param fast    = 1
.param rtg     = 200
.param rtop    = 300
.param ibias   = 10u

.include benches/amp_loads.inc

* --------------------------------------------------------------------------
* Supplies and references
* --------------------------------------------------------------------------
Vdd    VDD    0      {vdd}
Vrp    rp     0      1.0
Rrp    rp     VREFP  50
Vrn    rn     0      0.2
Rrn    rn     VREFN  50
Vtop   tp     0      0.3
Rtp    tp     VTOP   50
Vbot   bot    0      0.6
Vfs    fs     0      {fast*vdd}
Rfs    fs     FAST   50
Von    on     0      {vdd}
Ron    on     HIGH   50
Voff   off    0      0
Roff   off    LOW    50
Vtgt   tgt    0      0

* --------------------------------------------------------------------------
* Amplify state: top plates joined, DAC bottom plates driven
* --------------------------------------------------------------------------
Iba    0      iba    {ibias}
Rba    iba    0      1meg
Xpha   VDD 0 HIGH LOW joina rsta rstba sensea senseba residue_amp_phases
Xswa   VDD 0 xpa xna spa sna aopa aona cfa VREFP VREFN VTOP joina rsta rstba sensea senseba
+        residue_amp_network
Xcorea VDD 0 iba FAST inpa inna aopa aona cga residue_amp_core
Vdpa   inpa    spa    dc 0 ac 0
Idpa   0      spa    dc 0 ac 0
Vdna   inna    sna    dc 0 ac 0
Idna   0      sna    dc 0 ac 0
Vcma   cga    cfa    dc 0 ac 0
Icma   0      cfa    dc 0 ac 0
Xdpa   xpa    bpa    dac_side
Xdna   xna    bna    dac_side
Rbpa   bpa    bot    100
Rbna   bna    bot    100
Xkpa   xpa    VDD    comparator_load
Xkna   xna    VDD    comparator_load

* --------------------------------------------------------------------------
* Hold state with the DAC bottom plates on the outputs
* --------------------------------------------------------------------------
Ibh    0      ibh    {ibias}
Rbh    ibh    0      1meg
Xphh   VDD 0 LOW HIGH joinh rsth rstbh senseh sensebh residue_amp_phases
Xswh   VDD 0 xph xnh sph snh aoph aonh cfh VREFP VREFN VTOP joinh rsth rstbh senseh sensebh
+        residue_amp_network
Xcoreh VDD 0 ibh FAST inph innh aoph aonh cgh residue_amp_core
Vdph   inph    sph    dc 0 ac 0
Idph   0      sph    dc 0 ac 0
Vdnh   innh    snh    dc 0 ac 0
Idnh   0      snh    dc 0 ac 0
Vcmh   cgh    cfh    dc 0 ac 0
Icmh   0      cfh    dc 0 ac 0
Xdph   xph    bph    dac_side
Xdnh   xnh    bnh    dac_side
Rtgp   bph    aoph   {rtg}
Rtgn   bnh    aonh   {rtg}
Rtph   xph    VTOP   {rtop}
Rtnh   xnh    VTOP   {rtop}
Xkph   xph    VDD    comparator_load
Xknh   xnh    VDD    comparator_load

* --------------------------------------------------------------------------
* Detached hold: only the amplifier's own load
* --------------------------------------------------------------------------
Ibd    0      ibd    {ibias}
Rbd    ibd    0      1meg
Xphd   VDD 0 LOW HIGH joind rstd rstbd sensed sensebd residue_amp_phases
Xswd   VDD 0 xpd xnd spd snd aopd aond cfd VREFP VREFN VTOP joind rstd rstbd sensed sensebd
+        residue_amp_network
Xcored VDD 0 ibd FAST inpd innd aopd aond cgd residue_amp_core
Vdpd   inpd    spd    dc 0 ac 0
Idpd   0      spd    dc 0 ac 0
Vdnd   innd    snd    dc 0 ac 0
Idnd   0      snd    dc 0 ac 0
Vcmd   cgd    cfd    dc 0 ac 0
Icmd   0      cfd    dc 0 ac 0
Rtpd   xpd    VTOP   {rtop}
Rtnd   xnd    VTOP   {rtop}
Xkpd   xpd    VDD    comparator_load
Xknd   xnd    VDD    comparator_load

* --------------------------------------------------------------------------
* Idle: C_F reset, control node on the shorted outputs
* --------------------------------------------------------------------------
Ibi    0      ibi    {ibias}
Rbi    ibi    0      1meg
Xphi   VDD 0 LOW LOW joini rsti rstbi sensei sensebi residue_amp_phases
Xswi   VDD 0 xpi xni spi sni aopi aoni cfi VREFP VREFN VTOP joini rsti rstbi sensei sensebi
+        residue_amp_network
Xcorei VDD 0 ibi FAST spi sni aopi aoni cgi residue_amp_core
Vcmi   cgi    cfi    dc 0 ac 0
Icmi   0      cfi    dc 0 ac 0
Rtpi   xpi    VTOP   {rtop}
Rtni   xni    VTOP   {rtop}
Xkpi   xpi    VDD    comparator_load
Xkni   xni    VDD    comparator_load

* --------------------------------------------------------------------------
* Operating-point paths for the floating nodes
* --------------------------------------------------------------------------
* The amplifier inputs and the CMFB node hold charge only. Ideal servos
* reach them through 1 GH, which is an open circuit from a few Hz up, so
* they fix the operating point (outputs at the target, common mode at
* 0.543 V, inputs at VTOP) and leave the loops untouched. The servos are
* clamped to 0..1.2 V because unclamped ones let the slow-setting operating
* point converge hundreds of volts off.
Espa   svpa   0      value={max(0, min(1.2, 0.3+0.5*(V(aopa)-V(aona)-V(tgt))))}
Esna   svna   0      value={max(0, min(1.2, 0.3-0.5*(V(aopa)-V(aona)-V(tgt))))}
Lspa   svpa   spa    1e9
Lsna   svna   sna    1e9
Ecma   svca   0      value={max(0, min(1.2, 0.37+5*(0.5*(V(aopa)+V(aona))-0.543)))}
Lcma   svca   cfa    1e9

Esph   svph   0      value={max(0, min(1.2, 0.3+0.5*(V(aoph)-V(aonh))))}
Esnh   svnh   0      value={max(0, min(1.2, 0.3-0.5*(V(aoph)-V(aonh))))}
Lsph   svph   sph    1e9
Lsnh   svnh   snh    1e9
Ecmh   svch   0      value={max(0, min(1.2, 0.37+5*(0.5*(V(aoph)+V(aonh))-0.543)))}
Lcmh   svch   cfh    1e9

Espd   svpd   0      value={max(0, min(1.2, 0.3+0.5*(V(aopd)-V(aond))))}
Esnd   svnd   0      value={max(0, min(1.2, 0.3-0.5*(V(aopd)-V(aond))))}
Lspd   svpd   spd    1e9
Lsnd   svnd   snd    1e9
Ecmd   svcd   0      value={max(0, min(1.2, 0.37+5*(0.5*(V(aopd)+V(aond))-0.543)))}
Lcmd   svcd   cfd    1e9

* 10 Tohm on every node helps the operating point and draws under 0.1 pA.
.options num_threads=1 rshunt=1e13
.save v(spa) v(sna) v(inpa) v(inna) v(aopa) v(aona) i(vdpa) i(vdna)
.save v(sph) v(snh) v(inph) v(innh) i(vdph) i(vdnh)
.save v(spd) v(snd) v(inpd) v(innd) i(vdpd) i(vdnd)
.save v(cfa) v(cga) i(vcma) v(cfh) v(cgh) i(vcmh)
.save v(cfd) v(cgd) i(vcmd) v(cfi) v(cgi) i(vcmi)

.control
* differential loops, voltage then current injection
alter vdpa ac = 0.5
alter vdna ac = -0.5
alter vdph ac = 0.5
alter vdnh ac = -0.5
alter vdpd ac = 0.5
alter vdnd ac = -0.5
ac dec 20 1k 10g
alter vdpa ac = 0
alter vdna ac = 0
alter vdph ac = 0
alter vdnh ac = 0
alter vdpd ac = 0
alter vdnd ac = 0
alter idpa ac = 0.5
alter idna ac = -0.5
alter idph ac = 0.5
alter idnh ac = -0.5
alter idpd ac = 0.5
alter idnd ac = -0.5
ac dec 20 1k 10g
alter idpa ac = 0
alter idna ac = 0
alter idph ac = 0
alter idnh ac = 0
alter idpd ac = 0
alter idnd ac = 0

* common-mode loops
alter vcma ac = 1
alter vcmh ac = 1
alter vcmd ac = 1
alter vcmi ac = 1
ac dec 20 1k 10g
alter vcma ac = 0
alter vcmh ac = 0
alter vcmd ac = 0
alter vcmi ac = 0
alter icma ac = 1
alter icmh ac = 1
alter icmd ac = 1
alter icmi ac = 1
ac dec 20 1k 10g

* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(feedback side)/v(amplifier side),
* Ti = -(ig - 1)/ig with ig the current into the amplifier side
let tva = -(ac1.v(spa)-ac1.v(sna))/(ac1.v(inpa)-ac1.v(inna))
let iga = -(ac2.i(vdpa)-ac2.i(vdna))
let tia = -(iga-1)/iga
let ta  = (tva*tia-1)/(tva+tia+2)
let tvh = -(ac1.v(sph)-ac1.v(snh))/(ac1.v(inph)-ac1.v(innh))
let igh = -(ac2.i(vdph)-ac2.i(vdnh))
let tih = -(igh-1)/igh
let th  = (tvh*tih-1)/(tvh+tih+2)
let tvd = -(ac1.v(spd)-ac1.v(snd))/(ac1.v(inpd)-ac1.v(innd))
let igd = -(ac2.i(vdpd)-ac2.i(vdnd))
let tid = -(igd-1)/igd
let td  = (tvd*tid-1)/(tvd+tid+2)
let aol = -(ac1.v(aopa)-ac1.v(aona))/(ac1.v(inpa)-ac1.v(inna))

let cva = -ac3.v(cfa)/ac3.v(cga)
let cia = -(-ac4.i(vcma)-1)/(-ac4.i(vcma))
let ca  = (cva*cia-1)/(cva+cia+2)
let cvh = -ac3.v(cfh)/ac3.v(cgh)
let cih = -(-ac4.i(vcmh)-1)/(-ac4.i(vcmh))
let ch  = (cvh*cih-1)/(cvh+cih+2)
let cvd = -ac3.v(cfd)/ac3.v(cgd)
let cid = -(-ac4.i(vcmd)-1)/(-ac4.i(vcmd))
let cd  = (cvd*cid-1)/(cvd+cid+2)
let cvi = -ac3.v(cfi)/ac3.v(cgi)
let cii = -(-ac4.i(vcmi)-1)/(-ac4.i(vcmi))
let ci  = (cvi*cii-1)/(cvi+cii+2)

* phase margin from the absolute phase, since T carries the loop's sign
* and a negative-feedback loop sits at zero phase
* Take no reference from the lowest frequency. At ff_hot the off reset
* switches leak, which turns the feedback factor into a high-pass near
* 1 kHz, and its lead there would be subtracted from every margin.
let mta = mag(ta)
let pta = 180+cph(ta)*180/pi
let mth = mag(th)
let pth = 180+cph(th)*180/pi
let mtd = mag(td)
let ptd = 180+cph(td)*180/pi
let mca = mag(ca)
let pca = 180+cph(ca)*180/pi
let mch = mag(ch)
let pch = 180+cph(ch)*180/pi
let mcd = mag(cd)
let pcd = 180+cph(cd)*180/pi
let mci = mag(ci)
let pci = 180+cph(ci)*180/pi

* every loop must start as negative feedback, so the smallest real part
* of the loop gains at the lowest frequency must be positive
let lowsign = real(ta[0])
if real(th[0]) < lowsign
  let lowsign = real(th[0])
end
if real(td[0]) < lowsign
  let lowsign = real(td[0])
end
if real(ca[0]) < lowsign
  let lowsign = real(ca[0])
end
if real(ch[0]) < lowsign
  let lowsign = real(ch[0])
end
if real(ci[0]) < lowsign
  let lowsign = real(ci[0])
end
echo "low_loop_gain_min = $&lowsign"

* margins at the last crossing of unity
meas ac fca when mta=1 fall=last
meas ac pm_amplify_deg find pta at=fca
meas ac fch when mth=1 fall=last
meas ac pm_hold_deg find pth at=fch
meas ac fcd when mtd=1 fall=last
meas ac pm_detached_deg find ptd at=fcd
meas ac fma when mca=1 fall=last
meas ac cm_pm_amplify_deg find pca at=fma
meas ac fmh when mch=1 fall=last
meas ac cm_pm_hold_deg find pch at=fmh
meas ac fmd when mcd=1 fall=last
meas ac cm_pm_detached_deg find pcd at=fmd
meas ac fmi when mci=1 fall=last
meas ac cm_pm_idle_deg find pci at=fmi

let pm = pm_amplify_deg
if pm_hold_deg < pm
  let pm = pm_hold_deg
end
let cmpm = cm_pm_amplify_deg
if cm_pm_hold_deg < cmpm
  let cmpm = cm_pm_hold_deg
end
if cm_pm_detached_deg < cmpm
  let cmpm = cm_pm_detached_deg
end
if cm_pm_idle_deg < cmpm
  let cmpm = cm_pm_idle_deg
end
* A loop that starts outside the right half-plane has no valid absolute
* phase, so both margins are then forced to fail.
if lowsign <= 0
  let pm = -180
  let cmpm = -180
end
let ugf = fca/1e6
let lgdb = db(ta[0])
let agdb = db(aol[0])
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cmpm"
echo "ugf_mhz = $&ugf"
echo "dc_gain_db = $&agdb"
echo "loop_gain_db = $&lgdb"
.endc
.end
