* adc_slow: whole converter, DC inputs in the slow setting
* ============================================================================
* adc_slow.sp   Whole converter, three DC inputs, 0.5 MS/s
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

.param tclk=25n trst=40n tstart=100n
.param tfast=500n tslow=2000n tstep=300n

Vvdd     vdd 0 {vdd}

* FAST falls during the warm-up conversion, so the next one starts slow
Vfast    fast 0 pwl(0 {vdd} {tstart+tstep} {vdd} {tstart+tstep+100p} 0)

* warm-up, then three DC points
.param v0=0 v1=-0.78 v2=0.003 v3=0.78
Vinp     inp_src 0 pwl(0 {0.6+v0/2}
+ {tstart+tfast-tstep} {0.6+v0/2} {tstart+tfast-tstep+1n} {0.6+v1/2}
+ {tstart+tfast+1*tslow-tstep} {0.6+v1/2} {tstart+tfast+1*tslow-tstep+1n} {0.6+v2/2}
+ {tstart+tfast+2*tslow-tstep} {0.6+v2/2} {tstart+tfast+2*tslow-tstep+1n} {0.6+v3/2})
Vinn     inn_src 0 pwl(0 {0.6-v0/2}
+ {tstart+tfast-tstep} {0.6-v0/2} {tstart+tfast-tstep+1n} {0.6-v1/2}
+ {tstart+tfast+1*tslow-tstep} {0.6-v1/2} {tstart+tfast+1*tslow-tstep+1n} {0.6-v2/2}
+ {tstart+tfast+2*tslow-tstep} {0.6-v2/2} {tstart+tfast+2*tslow-tstep+1n} {0.6-v3/2})

.control
tran 0.5n 6650n 0 1n
set wr_singlescale
set wr_vecnames
wrdata adc.dat v(track) v(valid) v(vinp) v(vinn) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(vdd) i(vvdd) v(vrefp) i(vvrefp) v(vrefn) i(vvrefn) v(ibias)
.endc
.end
