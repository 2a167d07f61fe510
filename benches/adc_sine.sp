* adc_sine: whole converter, near-Nyquist sine at 2 MS/s
* ============================================================================
* adc_sine.sp   Whole converter, 875 kHz sine, 16 conversions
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

Vvdd     vdd 0 {vdd}
Vfast    fast 0 {vdd}

* 7 cycles in 16 conversions, 0.75 V peak differential
.param fin=875k amplitude=0.75
Vinp     inp_src 0 sin(0.6 {amplitude/2} {fin})
Vinn     inn_src 0 sin(0.6 {-amplitude/2} {fin})

.control
tran 0.5n 8650n 0 1n
set wr_singlescale
set wr_vecnames
wrdata adc.dat v(track) v(valid) v(vinp) v(vinn) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(vdd) i(vvdd) v(vrefp) i(vvrefp) v(vrefn) i(vvrefn) v(ibias)
.endc
.end
