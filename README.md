# donestep_adc

donestep_adc is a 10-bit, 2 MS/s two-step SAR ADC, delivered as hard IP for the I/Q
baseband of a narrowband sub-GHz receiver on IHP SG13G2. It runs on sg13_lv devices
from 1.08 to 1.32 V and -40 to 85 C, and has a 0.5 MS/s setting for the receiver's
low-power listen mode. The full scale is 1.6 Vpp differential between references
0.8 V apart.

A 6-bit coarse search on a binary cap_cmim DAC is followed by a charge transfer of
the residue into the feedback capacitors of a folded-cascode amplifier. The DAC
itself is the amplifier's input capacitor, so the residue gain of 16 is a capacitor
ratio (64 units over 4). The held output is resampled onto the same DAC for a 6-bit
fine search, and the code is D = 16 D1 + D2 - 24, clipped to 0..1023. Two redundant
bits absorb coarse decision errors of up to 1.5 coarse LSB.

## 1 Block diagram

```
          TRACK, RESAMPLE                  CODE[5:0], SHIFT, TRACK, RESAMPLE
               |                                     |
VINP, VINN --> sampling_switch --BPP/BPN[6:0]--> cdac (2 x 64 Cu) <--AOP/AON--+
               | VTOP     |                        |                          |
               |          +------- XP, XN ---------+--> comparator --CMP--+   |
               |                      |                  (CLK, EN)        |   |
               +------------------> residue_amp (C_F = 4 Cu) -------------|---+
                          AMPLIFY, HOLD, FAST_Q, IBIAS                    |
                                                                          v
                              CLK, RST_N, FAST --> donestep_seq --> DOUT[9:0], VALID
```

The analog top spice/donestep_core.spice wires the leaf blocks. The residue
amplifier is three leaf cells under the parent spice/residue_amp.spice: the core,
the network of C_F and switches, and the phase logic. The core and the network are
drawn by layout/draw_residue_amp.py, and every bench simulates their extraction.
The sequencer rtl/donestep_seq.sv is the only logic.

Table 1 lists the files of each block.

| Block | Netlist | Benches |
|---|---|---|
| Bootstrapped sampling switch, VTOP divider | spice/sampling_switch.spice | switch_soa, dac_step, x_hold |
| Binary DAC, drivers, resample gates | spice/cdac.spice (written by tools/cdac_netlist.py) | dac_step, dac_weights, residue, x_hold |
| StrongARM comparator with SR latch | spice/comparator.spice | comp_noise, comp_offset, comp_speed |
| Residue amplifier core: gain-boosted folded cascode and bias (drawn) | spice/residue_amp_core.spice | amp_loop, amp_swing, residue |
| C_F, join, reset and CMFB switches and capacitors (drawn) | spice/residue_amp_network.spice | amp_loop, residue, x_hold |
| Phase logic of the amplifier switches | spice/residue_amp_phases.spice | amp_loop, residue |
| Sequencer | rtl/donestep_seq.sv | logic_bench, logic_reset, flow |
| Whole converter | spice/donestep_core.spice, benches/converter_rig.inc | adc_fast, adc_slow, adc_fast4, adc_sine, startup |

## 2 Timing

A conversion is 20 steps in the order SAMPLE (2), COARSE (6), AMPLIFY (4),
RESAMPLE (2) and FINE (6). In the fast setting every step is one 25 ns clock. In
the slow setting the amplifier runs at a quarter of its bias, so AMPLIFY and
RESAMPLE steps take four clocks, while the search steps keep one clock because the
comparator and the DAC drivers are not scaled by the pin. SAMPLE takes the rest of
the 80 clocks. The step lengths are given in table 2.

| Phase | Fast | Slow |
|---|---|---|
| SAMPLE | 2 x 25 ns | 2 x 550 ns |
| COARSE | 6 x 25 ns | 6 x 25 ns |
| AMPLIFY | 4 x 25 ns | 4 x 100 ns |
| RESAMPLE | 2 x 25 ns | 2 x 100 ns |
| FINE | 6 x 25 ns | 6 x 25 ns |

The short slow search holds the floating top plates for 150 ns, which keeps the
charge that leaks off them at ff_hot within 0.25 LSB.

## 3 Results

The figures in table 3 come from `signoff sim` runs of single benches made while
the design was completed, at the corners named. The amplifier core and network are
extracted from the drawn layout in every figure marked extracted; the other blocks
are schematics with estimated wire loads. A whole `signoff run` of this tree has
not been recorded here yet, so some rows carry figures from a run before the last
change to a block, as the table says.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| Residue gain, fast | 15.52 to 16.48 | 15.706 | ss_cold | residue, extracted |
| Residue gain, slow | 15.52 to 16.48 | 15.847 | ff_hot | residue, extracted |
| Residue gain at 25.5 mV (project row) | 15.52 to 16.48 | 15.726 | ss_hot fast | residue, extracted |
| Residue settling to 1%, fast | at most 125 ns | 67.3 ns | ss_hot | residue, extracted |
| Amplifier phase margin, fast | at least 60 deg | 90.2 deg | ff_hot | amp_loop, extracted |
| Amplifier phase margin, slow | at least 60 deg | 88.6 deg | ff_hot | amp_loop, extracted |
| Common-mode phase margin, fast | at least 50 deg | 58.4 deg | ss_cold | amp_loop, extracted |
| Common-mode phase margin, slow | at least 50 deg | 78.1 deg | ss_cold | amp_loop, extracted |
| Amplifier offset, 3 sigma of 12 samples (project row) | within 4 mV | -2.42 to 2.21 mV | tt | residue quick |
| Charge lost off X, coarse search of +-0.80 V (project row) | at most 0.25 LSB | 0.185 LSB | ff_hot | x_hold |
| Lowest X in that search (project row) | at least -0.15 V | -0.132 V | ff_cold | x_hold |
| DAC bit-weight error, 8 samples (project row) | at most 0.5 LSB | 0.138 LSB | tt | dac_weights, before the MSB driver change |
| Code error, slow | at most 2 LSB | 0.58 LSB | ff_hot | adc_slow, before the last amplifier and DAC changes |
| Power, slow | at most 0.8 mW | 0.267 mW | tt | adc_slow, before the last amplifier change |
| Code error, fast | at most 2 LSB | 0.78 LSB | ss_cold | adc_fast, before the last amplifier, DAC and layout changes |
| Comparator noise, a .noise estimate | at most 1.5 mV | 0.32 mV | ff_hot | comp_noise |
| Comparator offset, 3 sigma of 30 samples | within 15 mV | 7.23 mV | ff_hot | comp_offset |
| Device voltages beyond the lv limits (project row) | 0 | 0 | every corner | switch_soa |
| Sequencer bench failures | 0 | 0 | RTL | logic_bench |
| Routed sequencer setup and hold slack | at least 0 ns | 3.46 and 0.10 ns | slow, fast | flow |

The drawn amplifier core is 170.98 by 223.72 um and the network 107.40 by 93.78 um,
with zero DRC errors and an LVS match (`signoff run signoff/residue_amp.toml
--only drc,lvs,pex`). The DAC's schematic carries 0.41 fF of plate-to-plate fringe
per unit, the figure that the drawn 5 um unit extracts beyond the device, so that
the ratio of the DAC to the drawn C_F is kept. adc_fast prints the uncorrected gain
error, 0.06% at tt, which is the quantisation of the end codes.

## 4 Commands

`make layout` draws the amplifier's core and network into build/layout; the GDS is
never committed. `make crossings` runs the block benches at the crossing corners.
`make demo` runs one conversion bench, adc_fast, at the typical corner and prints its
figures. `make test` is what CI runs: it draws the layout, builds the sequencer for the co-simulated
benches, runs the measurement tests with pytest, runs `signoff run` on every
configuration in signoff/, and prints signoff/pending. `.ci/run` installs what the
project needs and calls `make test`.

## 5 Tools

The project needs the following tools on the machine.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is on signoff/pending |
| ngspice 45 with XSPICE d_cosim | every bench; the sequencer runs in Icarus inside the whole-converter transients |
| Icarus Verilog | the sequencer's co-simulation image and the logic benches |
| OpenROAD flow scripts with the ihp-sg13g2 platform, OpenSTA | the sequencer's flow and timing |
| IHP SG13G2 PDK under PDK_ROOT | device models |
| Python 3 with NumPy and pytest | measurement code and its tests |

## 6 CPU time

Each ngspice run is single-threaded, and signoff runs at most eight at once on the
eight cores. The per-bench CPU at five corners with the extracted amplifier is not
recorded yet. Single runs made while designing took about 5.5 minutes for adc_slow
with two at once, 3 minutes for startup, 2 minutes for residue, 1 minute for
amp_loop (both settings), 30 seconds for x_hold, 12 seconds for dac_weights and a
residue offset sample, and 3 minutes for the flow.

## 7 Open items

Everything that is not met, not built or not run yet is listed in signoff/pending,
which CI prints after every run. The real-number model and its rows, the planted
fault that moves a model figure, and the crossing runs are open, with three plan
budgets (gain across the swing, the X ceiling and the edge gaps).
