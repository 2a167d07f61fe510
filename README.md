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
| Real-number model of the analog core | model/donestep_model.sv, donestep/characterise.py | model, adc_fast, adc_slow, logic_bench, model_records |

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

## 3 Model

model/donestep_model.sv is a real-number SystemVerilog model of the analog core,
run in Icarus with the sequencer RTL. It holds the charge equations of the DAC with
its measured bit weights and reference levels, the comparator's offset and noise,
and the residue amplifier's measured transfer, time constant and slew rate, and
takes every parameter from short block runs that the calling bench makes at its own
corner and sample (donestep/characterise.py, about 55 CPU seconds). The bench
`model` prints the SNDR of a 4096-conversion coherent sine at 995.6 kHz, adc_fast
and adc_slow print the largest difference between the model's codes and their own
at their DC inputs, and logic_bench checks the sequencer around the model with ideal
parameters. The equations and the records are in doc/datasheet.rst.

RESULTS_SECTION

## 5 Commands

`make test` is what CI runs: it draws the layout, builds the sequencer for the
co-simulated benches, runs the measurement tests with pytest, runs `signoff run` on
every configuration in signoff/, and prints signoff/pending. `.ci/run` installs what
the project needs and calls `make test`. `make layout` draws the amplifier's core
and network into build/layout; the GDS is never committed. `make demo` runs adc_fast
at the typical corner. Two longer runs are outside CI and their results are recorded
in doc/: `make crossings` runs the block benches at thirteen crossing corners
(doc/crossings.rst), and `make records` runs the model's DNL, INL and SNDR against
input frequency in both settings (doc/datasheet.rst). `python3 tools/plots.py`
makes the datasheet's plots from run folders, `python3 tools/bench_cpu.py` the CPU
table below, and `python3 tools/characteristics.py` the datasheet's table of
characteristics.

## 6 Tools

The project needs the following tools on the machine.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is on signoff/pending |
| ngspice 45 with XSPICE d_cosim | every bench; the sequencer runs in Icarus inside the whole-converter transients |
| Icarus Verilog | the sequencer's co-simulation image, the logic benches and the model |
| OpenROAD flow scripts with the ihp-sg13g2 platform, OpenSTA | the sequencer's flow and timing |
| IHP SG13G2 PDK under PDK_ROOT | device models and the layout's PCells and decks |
| Python 3 with NumPy, pytest, matplotlib and the klayout module | measurement code and its tests, the layout script, the plots |

CPU_SECTION

## 8 Open items

Everything that is not met, not built or not run yet is listed in signoff/pending,
which CI prints after every run.

OPEN_SECTION
