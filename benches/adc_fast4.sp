* adc_fast4: whole converter, DC inputs at 4 MS/s
* ============================================================================
* adc_fast4.sp   Whole converter, six DC inputs, 4 MS/s
* ============================================================================

.include spice/sampling_switch.spice
.include spice/cdac.spice
.include spice/comparator.spice
.include spice/residue_amp_core.spice
.include spice/residue_amp_phases.spice
.include spice/residue_amp_network.spice
.include spice/residue_amp.spice
.include spice/donestep_routes.spice
.include spice/donestep_core.spice
.include benches/converter_rig.inc

.param tclk=12.5n trst=40n tstart=75n tconv=250n tstep=150n

Vvdd     vdd 0 {vdd}
Vfast    fast 0 {vdd}

* warm-up, six DC points, one over range
.param v0=0 v1=-0.78 v2=-0.40 v3=-0.012 v4=0.013 v5=0.40 v6=0.78 v7=0.84
Vinp     inp_src 0 pwl(0 {0.6+v0/2}
+ {tstart+1*tconv-tstep} {0.6+v0/2} {tstart+1*tconv-tstep+1n} {0.6+v1/2}
+ {tstart+2*tconv-tstep} {0.6+v1/2} {tstart+2*tconv-tstep+1n} {0.6+v2/2}
+ {tstart+3*tconv-tstep} {0.6+v2/2} {tstart+3*tconv-tstep+1n} {0.6+v3/2}
+ {tstart+4*tconv-tstep} {0.6+v3/2} {tstart+4*tconv-tstep+1n} {0.6+v4/2}
+ {tstart+5*tconv-tstep} {0.6+v4/2} {tstart+5*tconv-tstep+1n} {0.6+v5/2}
+ {tstart+6*tconv-tstep} {0.6+v5/2} {tstart+6*tconv-tstep+1n} {0.6+v6/2}
+ {tstart+7*tconv-tstep} {0.6+v6/2} {tstart+7*tconv-tstep+1n} {0.6+v7/2})
Vinn     inn_src 0 pwl(0 {0.6-v0/2}
+ {tstart+1*tconv-tstep} {0.6-v0/2} {tstart+1*tconv-tstep+1n} {0.6-v1/2}
+ {tstart+2*tconv-tstep} {0.6-v1/2} {tstart+2*tconv-tstep+1n} {0.6-v2/2}
+ {tstart+3*tconv-tstep} {0.6-v2/2} {tstart+3*tconv-tstep+1n} {0.6-v3/2}
+ {tstart+4*tconv-tstep} {0.6-v3/2} {tstart+4*tconv-tstep+1n} {0.6-v4/2}
+ {tstart+5*tconv-tstep} {0.6-v4/2} {tstart+5*tconv-tstep+1n} {0.6-v5/2}
+ {tstart+6*tconv-tstep} {0.6-v5/2} {tstart+6*tconv-tstep+1n} {0.6-v6/2}
+ {tstart+7*tconv-tstep} {0.6-v6/2} {tstart+7*tconv-tstep+1n} {0.6-v7/2})

.control
tran 0.5n 2100n 0 1n
set wr_singlescale
set wr_vecnames
wrdata adc.dat v(track) v(valid) v(vinp) v(vinn) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(vdd) i(vvdd) v(vrefp) i(vvrefp) v(vrefn) i(vvrefn) v(ibias)
.endc
.end
