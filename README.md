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

The analog top spice/donestep_core.spice wires the four leaf blocks. The sequencer
rtl/donestep_seq.sv is the only logic.

Table 1 lists the files of each block.

| Block | Netlist | Benches |
|---|---|---|
| Bootstrapped sampling switch, VTOP divider | spice/sampling_switch.spice | switch_soa, dac_step |
| Binary DAC, drivers, resample gates | spice/cdac.spice (written by tools/cdac_netlist.py) | dac_step, residue |
| StrongARM comparator with SR latch | spice/comparator.spice | comp_noise, comp_offset, comp_speed |
| Gain-boosted folded-cascode residue amplifier, SC CMFB | spice/residue_amp.spice | amp_loop, residue |
| Sequencer | rtl/donestep_seq.sv | logic_bench, logic_reset, flow |
| Whole converter | spice/donestep_core.spice, benches/converter_rig.inc | adc_fast, adc_slow, adc_fast4, adc_sine, startup |

## 2 Results

All figures below come from one `signoff run signoff/donestep_adc.toml` of this
tree, on the schematic netlists (sampling_switch, cdac, comparator and residue_amp
as hand-written SPICE with estimated wire loads; no block is drawn or extracted
yet). Corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -40 C)
and ss_cold (1.08 V, -40 C), with the kit's worst and best passives at the slow and
fast corners. Table 2 gives, for each row, its worst value over the corners it is
judged at and the corner that gave it.

| Row | Limit | Worst | At | Run |
|---|---|---|---|---|
| Code error, six DC inputs, fast, end-point corrected | at most 2 LSB | 0.81 LSB | tt | adc_fast |
| Code error, three DC inputs, slow, end-point corrected | at most 2 LSB | 0.44 LSB | ff_cold | adc_slow |
| Code error of an 875 kHz sine at 2 MS/s after a sine fit | at most 2 LSB | 0.47 LSB | tt only | adc_sine |
| Power, fast setting | at most 3 mW | 0.97 mW | tt only | adc_fast |
| Power, slow setting | at most 0.8 mW | 0.30 mW | tt only | adc_slow |
| Residue gain, fast | 15.52 to 16.48 | 15.84 | ss_hot | residue |
| Residue gain, slow | 15.52 to 16.48 | 15.95 | ss_hot | residue |
| Residue gain at 25.5 mV residues, both settings (project row) | 15.52 to 16.48 | 15.82 | ss_hot, fast | residue |
| Residue settling to 1%, fast | at most 125 ns | 54.5 ns | ss_hot | residue |
| Amplifier phase margin, fast | at least 60 deg | 74.6 deg | ff_cold | amp_loop |
| Amplifier phase margin, slow | at least 60 deg | 77.3 deg | ff_cold | amp_loop |
| Common-mode loop phase margin, fast | at least 50 deg | 52.4 deg | ss_cold | amp_loop |
| Common-mode loop phase margin, slow | at least 50 deg | 76.8 deg | ss_cold | amp_loop |
| First good conversion after a supply ramp | at most 2 | 1 | every corner | startup |
| Comparator noise, an estimate from .noise | at most 1.5 mV rms | 0.30 mV | ss_hot | comp_noise |
| Comparator offset, 3 sigma of 30 samples | within 15 mV | 6.7 mV | tt | comp_offset |
| Comparator offset, 3 sigma of 30 samples at each corner (project row) | within 15 mV | 7.5 mV | ff_cold | comp_offset |
| Sampling switch, device voltages beyond the lv limits (project row) | at most 0 | 0 | every corner | switch_soa |
| Sequencer bench failures | at most 0 | 0 | RTL | logic_bench |
| Unknown outputs after reset | at most 0 | 0 | RTL | logic_reset |
| Routed sequencer, setup slack at slow and fast, 5% derate | at least 0 ns | 3.29 ns | slow | flow |
| Routed sequencer, hold slack at slow and fast, 5% derate | at least 0 ns | 0.10 ns | fast | flow |
| Routed sequencer, route violations | at most 0 | 0 | | flow |
| 4 MS/s code error (stretch, gates nothing) | at most 2 LSB | 1.73 LSB | ss_cold | adc_fast4 |
| Model SNDR, with and without mismatch, and its 59 dB stretch | at least 56 dB | not built | | model |
| Model against transistor codes, fast and slow | at most 1 LSB | not built | | adc_fast, adc_slow |

The power rows count the supply, both references and the bias input. The sequencer
runs in Icarus during these transients, so its own power is not in them yet.

Beside the rows, adc_fast prints an uncorrected offset of +0.06 LSB at every corner,
which shows the SHIFT convention and the -24 of the code, and an over-range input of
+0.84 V gives code 1023. The amplifier's detached hold state, which lasts under
1 ns, has 53 to 73 degrees of margin (amp_loop pm_detached_deg). The whole-converter
decks start from ngspice's transient fallback for the operating point, which signoff
notes; every conversion in them follows a reset.

## 3 Commands

`make demo` runs one conversion bench, adc_fast, at the typical corner and prints its
figures. `make test` is what CI runs: it builds the sequencer for the co-simulated
benches, runs the measurement tests with pytest, runs `signoff run` on every
configuration in signoff/, and prints signoff/pending. `.ci/run` installs what the
project needs and calls `make test`.

## 4 Tools

The project needs the following tools on the machine.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is on signoff/pending |
| ngspice 45 with XSPICE d_cosim | every bench; the sequencer runs in Icarus inside the whole-converter transients |
| Icarus Verilog | the sequencer's co-simulation image and the logic benches |
| OpenROAD flow scripts with the ihp-sg13g2 platform, OpenSTA | the sequencer's flow and timing |
| IHP SG13G2 PDK under PDK_ROOT | device models |
| Python 3 with NumPy and pytest | measurement code and its tests |

## 5 CPU time

Each ngspice run is single-threaded, and signoff ran at most eight at once on the
eight cores of the machine, so the elapsed time of a run stands for its CPU time.
Table 3 gives these times from the same run as table 2. The plan's budget is one
CPU minute per microsecond of whole-converter transient at 40 MHz.

| Bench | Runs | Seconds a run | Transient | Minutes per us |
|---|---|---|---|---|
| adc_fast | 4 | 162 to 193 | 4.15 us | 0.65 to 0.78 |
| adc_slow | 4 | 153 to 182 | 6.65 us | 0.38 to 0.46 |
| adc_fast4 (80 MHz) | 4 | 161 to 194 | 2.10 us | 1.28 to 1.54 |
| adc_sine | 1 | 363 | 8.65 us | 0.70 |
| startup | 4 | 91 to 112 | 3.20 us | 0.47 to 0.58 |
| residue | 8 | 67 to 172 | | |
| amp_loop | 8 | 14 to 22 | | |
| comp_noise | 4 | 1 to 4 | | |
| comp_offset | 120 | 9.5 on average | | |
| switch_soa | 4 | 25 to 29 | | |
| flow | 1 | 159 | | |
| logic_bench, logic_reset | 1 each | under 1 | | |

The whole run took about 90 CPU minutes and 12 minutes of elapsed time. Only the
80 MHz stretch bench exceeds the budget, because it has twice the clock edges per
microsecond.

## 6 Open items

Everything that is not met or not built yet is listed in signoff/pending, which CI
prints after every run. The real-number model and its rows, the drawn residue
amplifier and three of the four planted faults are not built yet.
