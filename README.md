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

The analog top spice/donestep_core.spice wires the leaf blocks and carries the
estimated loads of the routes between them. The residue amplifier is three leaf
cells under the parent spice/residue_amp.spice: the core, the network of C_F and
switches, and the phase logic. Every analog leaf cell is drawn by a klayout.db
script in layout/, and every bench simulates the extraction of each drawn cell it
instantiates. The sequencer rtl/donestep_seq.sv is the only logic.

Table 1 lists the files of each block.

| Block | Netlist | Layout | Benches |
|---|---|---|---|
| Bootstrapped sampling switch, VTOP divider | spice/sampling_switch.spice | layout/draw_sampling_switch.py | switch_soa, dac_step, x_hold, adc_sine |
| Binary DAC, drivers, resample gates | spice/cdac.spice (written by tools/cdac_netlist.py) | layout/draw_cdac.py | dac_step, dac_weights, residue, x_hold |
| StrongARM comparator with SR latch | spice/comparator.spice | layout/draw_comparator.py | comp_noise, comp_offset, comp_speed |
| Residue amplifier core: gain-boosted folded cascode and bias | spice/residue_amp_core.spice | layout/draw_residue_amp.py | amp_loop, amp_swing, residue |
| C_F, join, reset and CMFB switches and capacitors | spice/residue_amp_network.spice | layout/draw_residue_amp.py | amp_loop, residue, x_hold |
| Phase logic of the amplifier switches | spice/residue_amp_phases.spice | layout/draw_residue_amp_phases.py | amp_loop, residue |
| Sequencer | rtl/donestep_seq.sv | OpenROAD flow | logic_bench, logic_reset, flow |
| Whole converter | spice/donestep_core.spice, benches/converter_rig.inc | | adc_fast, adc_slow, adc_fast4, adc_sine, startup |
| Real-number model of the analog core | model/donestep_model.sv, donestep/characterise.py | | model, adc_fast, adc_slow, logic_bench, model_records |

The floorplan below places the drawn cells as tools/floorplan.py does. The
routes between the cells are estimated from it at 0.2 fF/um and entered in
spice/donestep_core.spice and spice/residue_amp.spice. X runs between grounded
shields, so no coupling to another net is entered.

![Floorplan of the drawn cells](doc/plots/floorplan.png)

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
and the residue amplifier's measured transfer, time constant, slew rate and
RESAMPLE residue, and
takes every parameter from short block runs that the calling bench makes at its own
corner and sample (donestep/characterise.py, about 80 CPU seconds). The bench
`model` prints the SNDR of a 4096-conversion coherent sine at 995.6 kHz, adc_fast
and adc_slow print the largest difference between the model's codes and their own
at their DC inputs, and logic_bench checks the sequencer around the model with ideal
parameters. The equations and the records are in doc/datasheet.rst.

## 4 Results

Table 3 is the table that signoff wrote (spec/table.md) in the whole `signoff run`
of CI on a clean clone of commit 31ffabc, copied unchanged. The amplifier core and
network are simulated as their extraction from the drawn layout in every row that
uses them; the sampling switch, the DAC, the comparator and the amplifier's phase
logic are schematics with estimated wire loads, so signoff reports the converter's
rows as met on the schematic. The model rows come from the real-number model,
characterised at the same corner. Both configurations ended SIGNOFF PASS in that
run, and .ci/run exited 0. The datasheet gives least, typical
and greatest values.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| six DC inputs, fast setting, end-point gain and offset corrected, no trim | at most 2 | 1.0766 | LSB | ss_cold | 0.3461 | 1.0766 | met on the schematic |
| three DC inputs, slow setting, end-point gain and offset corrected, no trim | at most 2 | 0.5788 | LSB | ff_hot | 0.4211 | 0.5788 | met on the schematic |
| near-Nyquist sine at 2 MS/s on transistors, error after a sine fit | at most 2 | 0.6324 | LSB | tt | 0.6324 | 0.6324 | met on the schematic |
| power in the fast setting, from a transient | at most 3 | 1.3749 | mW | tt | 1.3749 | 1.3749 | met on the schematic |
| power in the slow setting, from a transient | at most 0.8 | 0.2667 | mW | tt | 0.2667 | 0.2667 | met on the schematic |
| the six fast-setting DC inputs converted at 4 MS/s | at most 2 | 3.4383 | LSB | ss_cold | 0.1999 | 3.4383 | missed on the schematic (stretch) |
| residue gain, fast setting, 16 within 3% | at least 15.52, at most 16.48 | 15.706 |  | ss_cold fast=1 | 15.706 | 15.83 | met on the schematic |
| residue gain, slow setting, 16 within 3% | at least 15.52, at most 16.48 | 15.847 |  | ff_hot fast=0 | 15.847 | 15.878 | met on the schematic |
| settling to 1% of the final residue, fast setting | at most 125 | 67.34 | ns | ss_hot fast=1 | 32.02 | 67.34 | met on the schematic |
| differential loop phase margin, fast setting | at least 60 | 90.163 | deg | ff_hot fast=1 | 90.163 | 95.689 | met on the schematic |
| differential loop phase margin, slow setting | at least 60 | 88.552 | deg | ff_hot fast=0 | 88.552 | 89.879 | met on the schematic |
| common-mode loop phase margin, fast setting | at least 50 | 58.383 | deg | ss_cold fast=1 | 58.383 | 71.725 | met on the schematic |
| common-mode loop phase margin, slow setting | at least 50 | 78.073 | deg | ss_cold fast=0 | 78.073 | 93.378 | met on the schematic |
| index of the first conversion within 2 LSB of its settled code after a supply ramp | at most 2 | 1 |  | tt | 1 | 1 | met on the schematic |
| input-referred rms noise, an estimate from .noise | at most 1.5 | 0.32247 | mV | ff_hot | 0.22247 | 0.32247 | met on the schematic |
| input offset under mismatch, untrimmed, mean plus and minus 3 sigma | at least -15, at most 15 | 6.7624 | mV | tt, 3sigma of 30 samples | -6.379 | 6.7624 | met on the schematic |
| model SNDR, near-Nyquist input at 2 MS/s | at least 56 | 61.215 | dB | ss_cold | 61.215 | 61.49 | met on the schematic |
| model SNDR with every block's mismatch drawn, near-Nyquist input at 2 MS/s | at least 56 | 61.004 | dB | tt sample 6 | 61.004 | 61.491 | met on the schematic |
| model SNDR, near-Nyquist input at 2 MS/s | at least 59 | 61.215 | dB | ss_cold | 61.215 | 61.49 | met on the schematic (stretch) |
| largest difference of model and transistor codes at the fast DC inputs | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| largest difference of model and transistor codes at the slow DC inputs | at most 1 | 1 | LSB | tt | 0 | 1 | met on the schematic |
| self-checking bench of the sequencer around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs left unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 3.4626 | ns | tt | 3.4626 | 3.4626 | met |
| worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 0.0986 | ns | tt | 0.0986 | 0.0986 | met |
| violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| residue gain for residues of 25.5 mV, the coarse error the redundancy must absorb | at least 15.52, at most 16.48 | 15.726 |  | ss_hot fast=1 | 15.726 | 15.883 | met on the schematic |
| input offset under mismatch at every corner, mean plus and minus 3 sigma | at least -15, at most 15 | 7.4036 | mV | ff_cold, 3sigma of 30 samples | -7.187 | 7.4036 | met on the schematic |
| six fast DC inputs on four fixed-seed mismatch samples, every sample within the limit | at most 2 | 0.6538 | LSB | tt sample 2 | 0.3231 | 0.6538 | met on the schematic |
| residue amplifier input-referred offset under mismatch, mean plus and minus 3 sigma | at least -4, at most 4 | -2.4222 | mV | tt fast=1 quick=1, 3sigma of 12 samples | -2.4222 | 2.2136 | met on the schematic |
| charge lost off the top plates over the coarse search of +-0.80 V | at most 0.25 | 0.18468 | LSB | ff_hot | 0.027171 | 0.18468 | met on the schematic |
| lowest top-plate level through the coarse search of +-0.80 V | at least -0.15 | -0.13217 | V | ff_cold | -0.13217 | -0.10159 | met on the schematic |
| largest bit-weight error of the DAC from top-plate charge steps, eight fixed-seed samples | at most 0.5 | 0.14178 | LSB | tt sample 6 | 0.027712 | 0.14178 | met on the schematic |
| device voltages beyond the kit's lv limits with SWSOA on, waived main-switch gate-to-bulk excluded | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| model SNDR near Nyquist at 2 MS/s, eight fixed-seed samples of every block's mismatch at every corner | at least 56 | 60.224 | dB | ff_hot sample 6 | 60.224 | 61.542 | met on the schematic |

adc_fast prints the uncorrected gain error, 0.06% at tt, which is the quantisation
of the end codes. The drawn amplifier core is 170.98 by 223.72 um and the network
107.40 by 93.78 um, with zero DRC errors and an LVS match.

## 5 Commands

`make test` is what CI runs: it draws every analog cell, builds the sequencer for
the co-simulated benches, runs the measurement tests with pytest, runs `signoff
run` on every configuration in signoff/, and prints signoff/pending. The
configurations of the drawn cells run one after another on two cores beside the
converter's on six. `.ci/run` installs what the project needs and calls `make
test`. `make layout` draws every analog leaf cell into build/layout; the GDS is
never committed. `make demo` draws the cells and runs adc_fast at the typical
corner without mismatch samples.

Four longer runs are outside CI, and their results are recorded in doc/. `make
crossings` runs the block benches at thirteen crossing corners
(doc/crossings.rst). `make skew` runs adc_fast at tt with each phase line between
cells delayed by 0.5 ns in turn (doc/crossings.rst). `make model_corners` runs the
model's eight mismatch samples at all five corners, and `make records` runs the
model's DNL, INL and SNDR against input frequency in both settings
(doc/datasheet.rst). `python3 tools/plots.py` makes the datasheet's plots from run
folders, `python3 tools/floorplan.py` the floorplan and its route lengths,
`python3 tools/bench_cpu.py` the CPU table below, and `python3
tools/characteristics.py` the datasheet's table of characteristics.

## 6 Tools

The project needs the following tools on the machine.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is on signoff/pending |
| ngspice 45 with XSPICE d_cosim | every bench; the sequencer runs in Icarus inside the whole-converter transients |
| Icarus Verilog | the sequencer's co-simulation image, the logic benches and the model |
| OpenROAD flow scripts with the ihp-sg13g2 platform, OpenSTA | the sequencer's flow and timing |
| IHP SG13G2 PDK under PDK_ROOT | device models and the layout's PCells and decks |
| Python 3 with NumPy, pytest, matplotlib and the klayout module | measurement code and its tests, the layout scripts, the floorplan, the plots |

## 7 CPU time

Each ngspice run is single-threaded, and signoff runs eight at once on the eight
cores. Table 4 gives the time of every bench's runs in the same CI run, from the
times of the files in each run folder (`python3 tools/bench_cpu.py`), so it includes
the slowing of eight runs sharing the machine. The commands model, adc_fast and
adc_slow include their block characterisations. The whole CI run took 41.5 minutes
and 298 CPU minutes, with 35.0 minutes for the rows of donestep_adc, 4.1 for its
three planted faults and 2.5 for all of residue_amp. That is over the 30-minute aim,
mostly because of the forty model mismatch samples and the characterisations of
the agreement runs.

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| model | 45 | 66.0 | 1.9 |
| adc_fast | 9 | 61.2 | 8.2 |
| adc_slow | 5 | 34.5 | 7.4 |
| adc_fast4 | 5 | 27.8 | 6.1 |
| residue | 22 | 27.4 | 2.4 |
| startup | 5 | 16.6 | 3.7 |
| comp_offset | 150 | 16.5 | 0.2 |
| adc_sine | 1 | 12.3 | 12.3 |
| amp_loop | 10 | 7.2 | 1.2 |
| flow | 1 | 2.2 | 2.2 |
| x_hold | 5 | 2.1 | 0.5 |
| switch_soa | 5 | 2.0 | 0.4 |
| dac_weights | 8 | 1.7 | 0.2 |
| comp_noise | 5 | 0.1 | 0.0 |
| logic_bench | 1 | 0.0 | 0.0 |
| logic_reset | 1 | 0.0 | 0.0 |
| all | 278 | 277.6 | |

## 8 Open items

Everything that is not met, not built or not run yet is listed in signoff/pending,
which CI prints after every run.

The open items at this commit are the X range at two fs crossings (-0.184 V against
the project's -0.15 V), three plan budgets (gain across the swing, the X ceiling and
the edge gaps) and the CI time. The stretch row for 4 MS/s is printed as missed
(3.44 LSB at ss_cold) and gates nothing.
