* startup: whole converter after a supply ramp
* ============================================================================
* startup.sp   Supply ramp with CLK running, then four conversions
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

.param tclk=25n trst=1040n tramp=1u

Vvdd     vdd 0 pwl(0 0 {tramp} {vdd})
Vfast    fast 0 {vdd}

* 22.5 mV leaves a residue of +10 mV, so a dead amplifier misses by 6 LSB
.param vin=0.0225
Vinp     inp_src 0 {0.6+vin/2}
Vinn     inn_src 0 {0.6-vin/2}

.control
tran 0.5n 3200n 0 1n
set wr_singlescale
set wr_vecnames
wrdata adc.dat v(track) v(valid) v(vinp) v(vinn) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(vdd) i(vvdd) v(vrefp) i(vvrefp) v(vrefn) i(vvrefn) v(ibias)
.endc
.end
