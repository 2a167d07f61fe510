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
fine search, and the code is D = 16 D1 + D2 - 24, clipped to 0..1023. The code range
covers coarse decision errors of up to 1.5 coarse LSB, but the residue amplifier
holds its gain only for coarse errors of up to about half a coarse LSB
(residue_gain_wide at +-25.5 mV). Larger coarse errors compress the residue beyond
the limits of the gain row.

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
of CI on a clean clone of commit 0bbd8b9, copied unchanged. Every analog leaf cell
is drawn, and every transistor row simulates the capacitance-only extraction of
every cell that its bench instantiates, with the routes between the cells as
estimated loads. The model rows come from the real-number model, characterised at
the same corner on the extracted cells. donestep_adc ended SIGNOFF PASS in that
run, with its three planted faults caught, and so did cdac, comparator,
residue_amp and sampling_switch.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| six DC inputs, fast setting, end-point gain and offset corrected, no trim | at most 2 | 0.3462 | LSB | tt | 0.3457 | 0.3462 | met |
| three DC inputs, slow setting, end-point gain and offset corrected, no trim | at most 2 | 0.5788 | LSB | ff_hot | 0.4211 | 0.5788 | met |
| near-Nyquist sine at 2 MS/s on transistors, error after a sine fit | at most 2 | 0.4504 | LSB | tt | 0.4504 | 0.4504 | met |
| power in the fast setting, from a transient | at most 3 | 1.4138 | mW | tt | 1.4138 | 1.4138 | met |
| power in the slow setting, from a transient | at most 0.8 | 0.2788 | mW | tt | 0.2788 | 0.2788 | met |
| the six fast-setting DC inputs converted at 4 MS/s | at most 2 | 101.63 | LSB | ss_hot | 0.2 | 101.63 | missed (stretch) |
| residue gain, fast setting, 16 within 3% | at least 15.52, at most 16.48 | 15.705 |  | ss_hot fast=1 | 15.705 | 15.925 | met |
| residue gain, slow setting, 16 within 3% | at least 15.52, at most 16.48 | 15.871 |  | ss_hot fast=0 | 15.871 | 15.968 | met |
| settling to 1% of the final residue, fast setting | at most 125 | 83.08 | ns | ss_hot fast=1 | 48.42 | 83.08 | met |
| differential loop phase margin, fast setting | at least 60 | 89.748 | deg | ff_hot fast=1 | 89.748 | 94.993 | met |
| differential loop phase margin, slow setting | at least 60 | 88.396 | deg | ff_hot fast=0 | 88.396 | 89.663 | met |
| common-mode loop phase margin, fast setting | at least 50 | 60.764 | deg | ss_cold fast=1 | 60.764 | 73.388 | met |
| common-mode loop phase margin, slow setting | at least 50 | 80.663 | deg | ss_cold fast=0 | 80.663 | 94.765 | met |
| index of the first conversion within 2 LSB of its settled code after a supply ramp | at most 2 | 1 |  | tt | 1 | 1 | met |
| input-referred rms noise, an estimate from .noise | at most 1.5 | 0.22394 | mV | ff_hot | 0.15435 | 0.22394 | met |
| input offset under mismatch, untrimmed, mean plus and minus 3 sigma | at least -15, at most 15 | 5.792 | mV | tt, 3sigma of 30 samples | -5.242 | 5.792 | met |
| model SNDR, near-Nyquist input at 2 MS/s | at least 56 | 61.395 | dB | ss_hot | 61.395 | 61.681 | met |
| model SNDR with every block's mismatch drawn, near-Nyquist input at 2 MS/s | at least 56 | 61.032 | dB | tt sample 4 | 61.032 | 61.596 | met |
| model SNDR, near-Nyquist input at 2 MS/s | at least 59 | 61.395 | dB | ss_hot | 61.395 | 61.681 | met (stretch) |
| largest difference of model and transistor codes at the fast DC inputs | at most 1 | 0 | LSB | tt | 0 | 0 | met |
| largest difference of model and transistor codes at the slow DC inputs | at most 1 | 1 | LSB | ff_hot | 0 | 1 | met |
| self-checking bench of the sequencer around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs left unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 3.4626 | ns | tt | 3.4626 | 3.4626 | met |
| worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 0.0986 | ns | tt | 0.0986 | 0.0986 | met |
| violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| residue gain for residues of 25.5 mV, the coarse error the redundancy must absorb | at least 15.52, at most 16.48 | 15.718 |  | ss_hot fast=1 | 15.718 | 15.97 | met |
| input offset under mismatch at every corner, mean plus and minus 3 sigma | at least -15, at most 15 | 7.0797 | mV | ff_hot, 3sigma of 30 samples | -6.5297 | 7.0797 | met |
| six fast DC inputs on four fixed-seed mismatch samples, every sample within the limit | at most 2 | 0.825 | LSB | tt sample 2 | 0.3462 | 0.825 | met |
| residue amplifier input-referred offset under mismatch, mean plus and minus 3 sigma | at least -4, at most 4 | -1.4825 | mV | tt fast=1 quick=1, 3sigma of 12 samples | -1.4825 | 1.2692 | met |
| charge lost off the top plates over the coarse search of +-0.80 V | at most 0.25 | 0.16619 | LSB | ss_cold | 0.023809 | 0.16619 | met |
| lowest top-plate level through the coarse search of +-0.80 V | at least -0.15 | -0.066076 | V | ff_cold | -0.066076 | -0.047146 | met |
| largest bit-weight error of the DAC from top-plate charge steps, eight fixed-seed samples | at most 0.5 | 0.17475 | LSB | tt sample 5 | 0.069932 | 0.17475 | met |
| device voltages beyond the kit's lv limits with SWSOA on, waived main-switch gate-to-bulk excluded | at most 0 | 0 |  | tt | 0 | 0 | met |
| model SNDR near Nyquist at 2 MS/s, eight fixed-seed samples of every block's mismatch at the leakage corner | at least 56 | 60.502 | dB | ff_hot sample 4 | 60.502 | 61.596 | met |

The 4 MS/s stretch row gates nothing and is printed as missed: at 80 MHz the
conversions break down at ss_hot (101.6 LSB, one input 104 codes off) and ss_cold
(2.6 LSB), where the comparator needs 7.5 to 8.7 ns to resolve 100 uV
(comp_speed) against a 6.25 ns half clock. adc_fast prints the uncorrected gain
error, 0.06% at tt. The residue gain is the lowest over the coarse codes 1, 32
and 62; in the fast setting it is 15.705 at ss_hot, 1.2% above its floor. Table
3a gives the rows of the drawn cells' own configurations in the same run.

| Configuration | Row | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| cdac | residue gain with the extracted DAC, fast setting | 15.52 to 16.48 | 15.705 | ss_hot | met |
| cdac | largest bit-weight error before mismatch | at most 0.1 LSB | 0.0584 LSB | ff_hot | met |
| cdac | X load beyond its units, larger side | at most 10% | 9.44% | ff_cold | met |
| cdac | XP against XN load | at most 1% | 0.299% | ff_hot | met |
| comparator | offset under mismatch, 3 sigma of 30 samples | -15 to 15 mV | 5.792 mV | tt | met |
| residue_amp | differential phase margin, both settings | at least 60 deg | 88.40 deg | ff_hot, slow | met |
| sampling_switch | near-Nyquist sine, error after a sine fit | at most 2 LSB | 0.450 LSB | tt | met |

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

Each ngspice run is single-threaded. In CI the converter's configuration runs on
six cores and the four cell configurations one after another on two. Table 4
gives the time of every bench's runs of donestep_adc in the CI run of commit
0bbd8b9, from the times of the files in each run folder (`python3
tools/bench_cpu.py`), so it includes the slowing of runs sharing the machine. The
commands model, adc_fast and adc_slow include their block characterisations. That
run took 101.3 minutes, and the machine was busy for 657 CPU minutes (from
/proc/stat, with nothing else running), against 68.3 minutes and 388 CPU minutes
for the CI run of commit e55ffff, which had fewer benches. The residue bench runs
eight conversions at three coarse codes, twice the four it ran at one code; it
took 82.4 CPU minutes here against 53.3 in the CI run of commit 9158f39. The cell
configurations took 44.8 (cdac, 40.1 of it the residue bench), 6.0 (comparator),
8.3 (residue_amp) and 24.1 (sampling_switch) CPU minutes of benches. The runs are
over the 30-minute and 200 CPU-minute aims. A profile of adc_fast at tt puts 65%
of its CPU in the PSP evaluation of the 947 extracted transistor fingers
(doc/failures.rst 7.4).

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| adc_fast | 9 | 137.2 | 19.5 |
| residue | 22 | 82.4 | 7.9 |
| adc_slow | 5 | 68.1 | 15.9 |
| model | 21 | 67.7 | 3.8 |
| adc_fast4 | 5 | 49.3 | 11.4 |
| startup | 5 | 37.0 | 7.6 |
| comp_offset | 150 | 36.1 | 0.4 |
| adc_sine | 1 | 21.6 | 21.6 |
| amp_loop | 10 | 9.8 | 1.4 |
| dac_weights | 8 | 9.1 | 1.2 |
| x_hold | 5 | 5.1 | 1.2 |
| switch_soa | 5 | 5.0 | 1.1 |
| flow | 1 | 2.6 | 2.6 |
| comp_noise | 5 | 0.2 | 0.1 |
| logic_bench | 1 | 0.0 | 0.0 |
| logic_reset | 1 | 0.0 | 0.0 |
| all | 254 | 531.3 | |

## 8 Open items

Everything that is not met, not built or not run yet is listed in signoff/pending,
which CI prints after every run. At this commit these are the drawn analog top,
which is not built yet (its leaf cells are extracted and wired with estimated
routes), and four plan budgets: the gaps between the top and bottom switch edges
(up to 2.82 ns at ss_cold against 1 ns), X's range (-0.097 to 0.801 V over the
corners and crossings against -0.05 to 0.75 V), the signed mean of the model's
difference in the slow setting at ff_hot (-0.33 LSB against 0.25, one input of
three 1 LSB apart), and the CI time (101.3 minutes against 30).
