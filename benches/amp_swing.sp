amp_swing: residue amplifier open-loop gain across the output swing
* ==========================================================================
* amp_swing.sp   Residue amplifier open-loop gain at the swing ends
* ==========================================================================

.include spice/residue_amp_core.spice
.include spice/residue_amp_phases.spice
.include spice/residue_amp_network.spice
.include benches/amp_loads.inc

.param fast    = 1
.param ibias   = 10u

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
* Operating point
* --------------------------------------------------------------------------
* Clamped ideal servos behind 1 GH set the output to the target and leave
* the small-signal gain untouched, as in amp_loop.
Espa   svpa   0      value={max(0, min(1.2, 0.3+0.5*(V(aopa)-V(aona)-V(tgt))))}
Esna   svna   0      value={max(0, min(1.2, 0.3-0.5*(V(aopa)-V(aona)-V(tgt))))}
Lspa   svpa   spa    1e9
Lsna   svna   sna    1e9
Ecma   svca   0      value={max(0, min(1.2, 0.37+5*(0.5*(V(aopa)+V(aona))-0.543)))}
Lcma   svca   cfa    1e9

.options num_threads=1 rshunt=1e13

.control
* small-signal gain at the centre and at both ends of the used swing
* A DC sweep with tight tolerances failed to converge on the extracted core
* at ff_hot, while each operating point alone does.
alter vdpa ac = 0.5
alter vdna ac = -0.5
let gain_swing_db = 1000
let dc_gain_db = 0
foreach target 0 0.41 -0.41
  alter vtgt dc = $target
  op
  ac lin 1 1k 1k
  let gain_db = real(db(-(v(aopa)-v(aona))/(v(inpa)-v(inna))))
  if $target = 0
    let dc_gain_db = gain_db
  else
    if gain_db < gain_swing_db
      let gain_swing_db = gain_db
    end
  end
end
echo "dc_gain_db = $&dc_gain_db"
echo "gain_swing_db = $&gain_swing_db"
.endc
.end
