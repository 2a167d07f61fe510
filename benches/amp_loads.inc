* ==========================================================================
* amp_loads.inc   Stand-in DAC and comparator loads for amplifier benches
* ==========================================================================


* 64 unit capacitors of one DAC side
.subckt dac_side top bottom
X1  top bottom cap_cmim w=5u l=5u
X2  top bottom cap_cmim w=5u l=5u
X3  top bottom cap_cmim w=5u l=5u
X4  top bottom cap_cmim w=5u l=5u
X5  top bottom cap_cmim w=5u l=5u
X6  top bottom cap_cmim w=5u l=5u
X7  top bottom cap_cmim w=5u l=5u
X8  top bottom cap_cmim w=5u l=5u
X9  top bottom cap_cmim w=5u l=5u
X10 top bottom cap_cmim w=5u l=5u
X11 top bottom cap_cmim w=5u l=5u
X12 top bottom cap_cmim w=5u l=5u
X13 top bottom cap_cmim w=5u l=5u
X14 top bottom cap_cmim w=5u l=5u
X15 top bottom cap_cmim w=5u l=5u
X16 top bottom cap_cmim w=5u l=5u
X17 top bottom cap_cmim w=5u l=5u
X18 top bottom cap_cmim w=5u l=5u
X19 top bottom cap_cmim w=5u l=5u
X20 top bottom cap_cmim w=5u l=5u
X21 top bottom cap_cmim w=5u l=5u
X22 top bottom cap_cmim w=5u l=5u
X23 top bottom cap_cmim w=5u l=5u
X24 top bottom cap_cmim w=5u l=5u
X25 top bottom cap_cmim w=5u l=5u
X26 top bottom cap_cmim w=5u l=5u
X27 top bottom cap_cmim w=5u l=5u
X28 top bottom cap_cmim w=5u l=5u
X29 top bottom cap_cmim w=5u l=5u
X30 top bottom cap_cmim w=5u l=5u
X31 top bottom cap_cmim w=5u l=5u
X32 top bottom cap_cmim w=5u l=5u
X33 top bottom cap_cmim w=5u l=5u
X34 top bottom cap_cmim w=5u l=5u
X35 top bottom cap_cmim w=5u l=5u
X36 top bottom cap_cmim w=5u l=5u
X37 top bottom cap_cmim w=5u l=5u
X38 top bottom cap_cmim w=5u l=5u
X39 top bottom cap_cmim w=5u l=5u
X40 top bottom cap_cmim w=5u l=5u
X41 top bottom cap_cmim w=5u l=5u
X42 top bottom cap_cmim w=5u l=5u
X43 top bottom cap_cmim w=5u l=5u
X44 top bottom cap_cmim w=5u l=5u
X45 top bottom cap_cmim w=5u l=5u
X46 top bottom cap_cmim w=5u l=5u
X47 top bottom cap_cmim w=5u l=5u
X48 top bottom cap_cmim w=5u l=5u
X49 top bottom cap_cmim w=5u l=5u
X50 top bottom cap_cmim w=5u l=5u
X51 top bottom cap_cmim w=5u l=5u
X52 top bottom cap_cmim w=5u l=5u
X53 top bottom cap_cmim w=5u l=5u
X54 top bottom cap_cmim w=5u l=5u
X55 top bottom cap_cmim w=5u l=5u
X56 top bottom cap_cmim w=5u l=5u
X57 top bottom cap_cmim w=5u l=5u
X58 top bottom cap_cmim w=5u l=5u
X59 top bottom cap_cmim w=5u l=5u
X60 top bottom cap_cmim w=5u l=5u
X61 top bottom cap_cmim w=5u l=5u
X62 top bottom cap_cmim w=5u l=5u
X63 top bottom cap_cmim w=5u l=5u
X64 top bottom cap_cmim w=5u l=5u
.ends dac_side

* comparator input pair gates on one top-plate node
.subckt comparator_load x vdd
X1 vdd x vdd vdd sg13_lv_pmos w=8u l=0.13u
X2 vdd x vdd vdd sg13_lv_pmos w=8u l=0.13u
.ends comparator_load
