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
spice/donestep_routes.spice, which the analog top includes, and in
spice/residue_amp.spice. X runs between grounded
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
and the residue amplifier's measured transfer, time constant, slew rate and the
share of the bottom plates' jump that RESAMPLE leaves at each end of the coarse
range, and takes every parameter from short block runs that the calling bench makes at its own
corner and sample (donestep/characterise.py, about two CPU minutes). The bench
`model` prints the SNDR of a 4096-conversion coherent sine at 995.6 kHz, adc_fast
and adc_slow print the largest difference between the model's codes and their own
at their DC inputs, and logic_bench checks the sequencer around the model with ideal
parameters. The equations and the records are in doc/datasheet.rst.

## 4 Results

Table 3 is the table that signoff wrote (spec/table.md) in the whole `signoff run`
of CI on a clean clone of commit e55ffff, copied unchanged. Every analog leaf cell
is drawn, and every transistor row simulates the capacitance-only extraction of
every cell that its bench instantiates, with the routes between the cells as
estimated loads. The model rows come from the real-number model, characterised at
the same corner on the extracted cells. The verdict of donestep_adc in that run was
SIGNOFF FAIL. Two rows missed (agreement_fast, 2 LSB at ss_cold, and x_hold_droop,
0.2525 LSB at ss_cold), one row had no figure (comparator_offset_corners, 8 of 150
runs at ss_hot unresolved), and the planted fault sink_halves_unequal did not
build because two drawings loaded the kit's PCells at once. The three rows now
stand in signoff/pending, and the kit is loaded in a private temporary folder
since. The four cell configurations ended SIGNOFF PASS in the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| six DC inputs, fast setting, end-point gain and offset corrected, no trim | at most 2 | 0.9209 | LSB | ss_cold | 0.3459 | 0.9209 | met |
| three DC inputs, slow setting, end-point gain and offset corrected, no trim | at most 2 | 0.5789 | LSB | tt | 0.4211 | 0.5789 | met |
| near-Nyquist sine at 2 MS/s on transistors, error after a sine fit | at most 2 | 0.5365 | LSB | tt | 0.5365 | 0.5365 | met |
| power in the fast setting, from a transient | at most 3 | 1.4079 | mW | tt | 1.4079 | 1.4079 | met |
| power in the slow setting, from a transient | at most 0.8 | 0.277 | mW | tt | 0.277 | 0.277 | met |
| the six fast-setting DC inputs converted at 4 MS/s | at most 2 | 348.43 | LSB | ss_hot | 0.2 | 348.43 | missed (stretch) |
| residue gain, fast setting, 16 within 3% | at least 15.52, at most 16.48 | 15.549 |  | ss_cold fast=1 | 15.549 | 15.92 | met |
| residue gain, slow setting, 16 within 3% | at least 15.52, at most 16.48 | 15.912 |  | ss_hot fast=0 | 15.912 | 15.97 | met |
| settling to 1% of the final residue, fast setting | at most 125 | 78.08 | ns | ss_hot fast=1 | 42.64 | 78.08 | met |
| differential loop phase margin, fast setting | at least 60 | 90.163 | deg | ff_hot fast=1 | 90.163 | 95.689 | met |
| differential loop phase margin, slow setting | at least 60 | 88.552 | deg | ff_hot fast=0 | 88.552 | 89.879 | met |
| common-mode loop phase margin, fast setting | at least 50 | 58.383 | deg | ss_cold fast=1 | 58.383 | 71.725 | met |
| common-mode loop phase margin, slow setting | at least 50 | 78.073 | deg | ss_cold fast=0 | 78.073 | 93.378 | met |
| index of the first conversion within 2 LSB of its settled code after a supply ramp | at most 2 | 1 |  | tt | 1 | 1 | met |
| input-referred rms noise, an estimate from .noise | at most 1.5 | 0.24819 | mV | ff_hot | 0.1674 | 0.24819 | met |
| input offset under mismatch, untrimmed, mean plus and minus 3 sigma | at least -15, at most 15 | -3.1452 | mV | tt, 3sigma of 30 samples | -3.1452 | 2.7285 | met |
| model SNDR, near-Nyquist input at 2 MS/s | at least 56 | 61.37 | dB | ff_hot | 61.37 | 61.617 | met |
| model SNDR with every block's mismatch drawn, near-Nyquist input at 2 MS/s | at least 56 | 61.146 | dB | tt sample 8 | 61.146 | 61.563 | met |
| model SNDR, near-Nyquist input at 2 MS/s | at least 59 | 61.37 | dB | ff_hot | 61.37 | 61.617 | met (stretch) |
| largest difference of model and transistor codes at the fast DC inputs | at most 1 | 2 | LSB | ss_cold | 1 | 2 | missed |
| largest difference of model and transistor codes at the slow DC inputs | at most 1 | 1 | LSB | ff_hot | 0 | 1 | met |
| self-checking bench of the sequencer around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs left unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 3.4626 | ns | tt | 3.4626 | 3.4626 | met |
| worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 0.0986 | ns | tt | 0.0986 | 0.0986 | met |
| violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| residue gain for residues of 25.5 mV, the coarse error the redundancy must absorb | at least 15.52, at most 16.48 | 15.655 |  | ss_hot fast=1 | 15.655 | 15.97 | met |
| input offset under mismatch at every corner, mean plus and minus 3 sigma | at least -15, at most 15 |  | mV |  |  |  | not measured |
| six fast DC inputs on four fixed-seed mismatch samples, every sample within the limit | at most 2 | 0.8251 | LSB | tt sample 1 | 0.3462 | 0.8251 | met |
| residue amplifier input-referred offset under mismatch, mean plus and minus 3 sigma | at least -4, at most 4 | 2.0288 | mV | tt fast=1 quick=1, 3sigma of 12 samples | -1.8469 | 2.0288 | met |
| charge lost off the top plates over the coarse search of +-0.80 V | at most 0.25 | 0.25248 | LSB | ss_cold | 0.022656 | 0.25248 | missed |
| lowest top-plate level through the coarse search of +-0.80 V | at least -0.15 | -0.069523 | V | ff_cold | -0.069523 | -0.047893 | met |
| largest bit-weight error of the DAC from top-plate charge steps, eight fixed-seed samples | at most 0.5 | 0.18437 | LSB | tt sample 8 | 0.099079 | 0.18437 | met |
| device voltages beyond the kit's lv limits with SWSOA on, waived main-switch gate-to-bulk excluded | at most 0 | 0 |  | tt | 0 | 0 | met |
| model SNDR near Nyquist at 2 MS/s, eight fixed-seed samples of every block's mismatch at the leakage corner | at least 56 | 60.938 | dB | ff_hot sample 6 | 60.938 | 61.563 | met |

The 4 MS/s stretch row gates nothing and is printed as missed: the conversions at
80 MHz break down at ss_hot (348 LSB) and ss_cold (10.3 LSB). The extracted
comparator alone needs 8.9 to 11.0 ns to resolve 100 uV at those corners
(comp_speed), against a 6.25 ns half clock; the cause was not traced further. adc_fast prints the
uncorrected gain error, 0.06% at tt. Table 3a gives the rows of the drawn cells'
own configurations in the same run.

| Configuration | Row | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| cdac | residue gain with the extracted DAC, fast setting | 15.52 to 16.48 | 15.603 | ss_cold | met |
| cdac | largest bit-weight error before mismatch | at most 0.1 LSB | 0.0928 LSB | ff_hot | met |
| cdac | X load beyond its units, larger side | at most 10% | 9.44% | ff_cold | met |
| cdac | XP against XN load | at most 1% | 0.296% | ff_hot | met |
| comparator | offset under mismatch, 3 sigma of 30 samples | -15 to 15 mV | -3.145 mV | tt | met |
| residue_amp | differential phase margin, both settings | at least 60 deg | 88.55 deg | ff_hot, slow | met |
| sampling_switch | near-Nyquist sine, error after a sine fit | at most 2 LSB | 1.146 LSB | tt | met |

In that run the cdac configuration simulated the switch and the phase logic, and
the sampling_switch configuration the DAC and the comparator, as schematics;
both now list every drawn cell that their benches instantiate, as the converter's
configuration does (which gave 15.549 and 0.537 LSB for the same rows).

## 5 Commands

`make test` is what CI runs: it draws every analog cell, builds the sequencer for
the co-simulated benches, runs the measurement tests with pytest, runs `signoff
run` on every configuration in signoff/, and prints signoff/pending. The
configurations of the drawn cells run one after another on two cores beside the
converter's on eight. `.ci/run` installs what the project needs and calls `make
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

Each ngspice run is single-threaded. In CI the converter's configuration runs on
six cores and the four cell configurations one after another on two. Table 4
gives the time of every bench's runs of donestep_adc in the CI run of commit
e55ffff, from the times of the files in each run folder (`python3
tools/bench_cpu.py`), so it includes the slowing of runs sharing the machine. The
commands model, adc_fast and adc_slow include their block characterisations. The
whole CI run took 68.3 minutes and 388 CPU minutes. The cell configurations took
23.3 (cdac), 7.7 (comparator), 11.0 (residue_amp) and 12.4 (sampling_switch) CPU
minutes of benches. That is over the 30-minute and 200 CPU-minute aims, because a
whole-converter run on the extracted core takes about 1.5 times as long as on the
schematic.

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| adc_fast | 9 | 98.5 | 14.7 |
| adc_slow | 5 | 63.0 | 13.5 |
| model | 21 | 40.2 | 2.0 |
| adc_fast4 | 5 | 39.7 | 10.3 |
| residue | 22 | 32.0 | 2.8 |
| comp_offset | 150 | 26.9 | 0.2 |
| startup | 5 | 24.4 | 5.7 |
| adc_sine | 1 | 19.3 | 19.3 |
| amp_loop | 10 | 8.9 | 1.8 |
| dac_weights | 8 | 5.7 | 0.8 |
| switch_soa | 5 | 3.4 | 0.8 |
| x_hold | 5 | 3.3 | 0.7 |
| flow | 1 | 1.8 | 1.8 |
| comp_noise | 5 | 0.2 | 0.0 |
| logic_bench | 1 | 0.0 | 0.0 |
| logic_reset | 1 | 0.0 | 0.0 |
| all | 254 | 367.5 | |

## 8 Open items

Everything that is not met, not built or not run yet is listed in signoff/pending,
which CI prints after every run. At this commit these are the model's agreement
at ss_cold (2 LSB against 1), the droop off X at ss_cold (0.2525 against 0.25
LSB), the comparator offset at every corner (no figure at ss_hot), the signed mean
of the model's difference in the slow setting at ff_hot, the extracted
comparator's decision time, four plan budgets (gain across the swing, edge gaps, X
range and the X range at the crossings, which were not rerun on the drawn core)
and the CI time.
