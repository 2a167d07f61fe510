.. ==========================================================================
.. datasheet.rst   donestep_adc datasheet
.. ==========================================================================

==========================================================
donestep_adc: 10-bit, 2 MS/s two-step SAR ADC on SG13G2
==========================================================

1 Description
=============

donestep_adc is a 10-bit two-step successive-approximation ADC for the I/Q
baseband of a narrowband sub-GHz receiver. It is hard IP on IHP SG13G2, built on
sg13_lv devices, and runs from 1.08 to 1.32 V and -40 to 85 C. It converts at
2 MS/s, or at 0.5 MS/s in the receiver's low-power listen mode, selected by the
FAST pin. The full scale is 1.6 Vpp differential between references 0.8 V apart.

A 6-bit coarse search runs on a binary cap_cmim DAC with bottom-plate sampling.
The charge left on the DAC is then transferred into the 4-unit feedback capacitor
of a fully differential folded-cascode amplifier, so the DAC is the amplifier's
input capacitor and the residue gain of 16 is a capacitor ratio. The held output
is resampled onto the same DAC for a 6-bit fine search. The code is
D = 16 D1 + D2 - 24, clipped to 0..1023. The code range covers coarse decision
errors of up to 1.5 coarse LSB, but the residue amplifier holds its gain only for
coarse errors of up to about half a coarse LSB (residue_gain_wide at +-25.5 mV).
Larger coarse errors compress the residue beyond the limits of the gain row.

2 Block diagram
===============

The four analog blocks and the sequencer are connected as follows.

::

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

3 Pins
======

The IP has the pins in table 1. The levels are those that the test benches
apply, each through the source given.

.. list-table:: Table 1. Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Source in the benches
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - corner supply
   * - VINP, VINN
     - input
     - 0.2 to 1.0 V each, common mode 0.6 V
     - 50 ohm each
   * - VREFP, VREFN
     - input
     - 1.0 V and 0.2 V
     - 50 ohm each
   * - IBIAS
     - input
     - 10 uA into the IP
     - current source with 1 Mohm in parallel
   * - CLK
     - input
     - 40 MHz, 100 ps edges
     - 50 ohm
   * - RST_N
     - input
     - asynchronous assert, synchronised release
     - logic level
   * - FAST
     - input
     - 1 for 2 MS/s, 0 for 0.5 MS/s, taken at the next conversion start
     - logic level
   * - DOUT[9:0]
     - output
     - offset binary, 0 at -0.8 V and 1023 at +0.8 V
     - logic
   * - VALID
     - output
     - one-clock strobe with each new code
     - logic

4 Timing
========

A conversion is 20 steps. The sequencer changes its outputs on rising CLK edges,
and the comparator decides while CLK is low. Table 2 gives the length of each phase
in both settings. In the slow setting the amplifier runs at a quarter of its bias,
so its two phases take four clocks a step, while the searches keep one clock a step
and SAMPLE takes the rest of the 80 clocks.

.. list-table:: Table 2. Conversion sequence
   :header-rows: 1

   * - Phase
     - Steps
     - Fast (2 MS/s)
     - Slow (0.5 MS/s)
     - Action
   * - SAMPLE
     - 2
     - 50 ns
     - 1100 ns
     - bottom plates track the input, top plates on VTOP, C_F reset, VALID with the previous code
   * - COARSE
     - 6
     - 150 ns
     - 150 ns
     - top switch opens, then the bottom switches; six decisions give D1
   * - AMPLIFY
     - 4
     - 100 ns
     - 400 ns
     - the DAC's charge moves into C_F, SHIFT subtracts half a coarse LSB
   * - RESAMPLE
     - 2
     - 50 ns
     - 200 ns
     - the bottom plates take the amplifier outputs
   * - FINE
     - 6
     - 150 ns
     - 150 ns
     - six decisions give D2

VALID rises with the first SAMPLE clock of the next conversion, so the latency is
one conversion. After RST_N is released, the first VALID carries a whole
conversion that starts on the third clock.

5 Electrical characteristics
============================

The table below gives every row of the sign-off configuration with its least,
typical and greatest value over the five corners (tt, ss_hot, ff_cold, ss_cold,
ff_hot) and the fixed-seed mismatch samples of one whole `signoff run`. The run is
named in the table's first line. Every analog leaf cell is simulated as its
capacitance-only extraction in every transistor row, with the routes between the
cells as estimated loads. The model rows come from the real-number model of
section 7, characterised on the same extraction at the same corner and sample. Rows with a
statistic give the mean less and plus three sigma as least and greatest. The
comparator noise is an estimate from .noise, since ngspice has no periodic noise
analysis.

.. include:: characteristics.inc

6 Power
=======

Power is taken from the supply, reference and bias currents of a whole-converter
transient at the typical corner, averaged over the judged conversions.

Table 4 gives the power of the two settings from the whole signoff run of CI on
a clean clone of commit 0bbd8b9 (every analog cell extracted), in adc_fast and
adc_slow at tt. The sequencer's logic is simulated in Icarus and not counted.

.. list-table:: Table 4. Power at tt, 1.2 V, 27 C
   :header-rows: 1

   * - Setting
     - Power
     - Limit
   * - fast, 2 MS/s
     - 1.414 mW
     - 3 mW
   * - slow, 0.5 MS/s
     - 0.279 mW
     - 0.8 mW

7 Real-number model
===================

7.1 Equations
-------------

model/donestep_model.sv is a real-number SystemVerilog model of the analog core,
driven by the same sequencer RTL and run in Icarus. It holds these equations.

- Sampling: at the fall of TRACK the differential input is held, with the kT/C noise
  of two 2.45 pF sides as a seeded Gaussian.
- DAC level for a code c and SHIFT s, with bit weights w_i and spare weight w_s in
  units of the mean unit: V_DAC = (2 sum(w_i c_i) - sum(w_i) - w_s (1 - s)) (VREFP -
  VREFN) / (sum(w_i) + w_s). The n side takes the complement of the code and keeps
  its spare at VREFP.
- Comparator: CMP = a (V_held - V_DAC) - V_os + sigma_n N(0, 1) > 0, where a is the
  share of the input that reaches the top plates against their parasitics.
- Residue: at the end of AMPLIFY the input that leaves the same charge at D1 = 32 is
  V_held - V_DAC(D1, 1) + V_DAC(32, 1). The output held by the DAC is the measured
  transfer of that input, interpolated between four points and held beyond the
  outer two, where the amplifier clips. Settling scales it by
  f(T) / f(T_char), where f is the settled share of a step after a slew at the
  measured rate and an exponential with the measured time constant, T the AMPLIFY
  time of the run and T_char that of the characterisation.
- Resample: RESAMPLE does not carry the bottom plates the whole way from their code
  levels to the amplifier outputs, so the DAC holds k (V_DAC(D1, 1) - V_DAC(32, 1))
  more than the transfer gives, with k_low below mid-scale and k_high above, each
  measured at its end of the coarse range (D1 = 0 and 63).
- Fine search: the same comparison with the held output in place of the input.
- SHIFT, the code combination D = 16 D1 + D2 - 24 and the clipping come from the
  sequencer RTL itself.

VTOP cancels out of the differential charge equations, since the plates sit at
VTOP whenever charge is counted, so the model does not carry it. The charge that
leaks off the floating top plates is left out. The project row x_hold_droop bounds
it at 0.25 LSB over the coarse search of a 0.80 V input at every corner (0.200 LSB
at worst over the crossings), which is a quarter of the agreement limit.

7.2 Characterisation
--------------------

Every bench that runs the model first characterises the blocks at its own corner
and sample, through the header and netlist that signoff gives the command, so that
the drawn amplifier is its extraction. Table 3 lists the block runs.

.. list-table:: Table 3. Block runs of one characterisation
   :header-rows: 1

   * - Deck
     - Parameters
     - CPU, mean of the CI run
   * - benches/comp_offset.sp
     - comparator offset, binary search to 0.25 mV
     - 6 s
   * - benches/comp_noise.sp
     - comparator noise, a .noise estimate
     - 2 s
   * - benches/dac_weights.sp
     - bit weights, top-plate share, reference levels under the IP's load
     - 13 s
   * - benches/char/amp_char.sp
     - transfer at residues of -50, -12.5, +12.5 and +50 mV, time constant, slew rate, and the charge held after RESAMPLE at D1 = 0 and 63, each read 1.5 ns after RESAMPLE falls
     - about 100 s (one run on a busy machine)

A mismatch sample draws its own values in each of these decks, so a model sample
carries every block's mismatch, although the draws differ from those of a
whole-converter run with the same seed. For that reason adc_fast and adc_slow
compare the model with the transistors at the corners only.

7.3 Agreement and records
-------------------------

In the whole signoff run of CI on a clean clone of commit 0bbd8b9 (every analog
cell extracted) the model's SNDR for a 995.6 kHz sine at 2 MS/s was 61.40 to
61.68 dB over the five corners, and 60.50 to 61.60 dB over the sixteen mismatch
samples (eight at tt and eight at ff_hot). The model's codes differed from the
transistors' by 0 LSB at the six fast DC inputs at every corner and by at most
1 LSB at the three slow ones (1 LSB at ff_hot), and by 0 LSB at tt in both
settings. The inputs of -0.40 and +0.40 V lie on code transitions, where a
difference of 1 LSB is expected from any residual error.

The model's longer records are made by `make records` at the typical corner,
outside CI, with the blocks characterised as in table 3. The figures below come
from one run on commit bf8a767, with every analog cell extracted in the block
characterisation. DNL and INL are taken by the code-density method
from a ramp over both end codes with 20 conversions a code (21000 conversions), so
each DNL value is resolved to 0.05 LSB. Both settings have no missing code.

.. list-table:: Table 5. Model DNL and INL at tt
   :header-rows: 1

   * - Setting
     - Largest DNL
     - Largest INL, end-point
     - Missing codes
   * - fast, 2 MS/s
     - 0.20 LSB
     - 0.16 LSB
     - 0
   * - slow, 0.5 MS/s
     - 0.20 LSB
     - 0.12 LSB
     - 0

The SNDR against input frequency in table 6 was taken from coherent records of
4096 conversions at 0.78 V peak. It is flat within 0.03 dB because the model
samples the input ideally and holds no tracking dynamics or switch nonlinearity,
so the records show the converter's static errors and the comparator's noise.

.. list-table:: Table 6. Model SNDR against input frequency at tt
   :header-rows: 1

   * - Fast input
     - Fast SNDR
     - Slow input
     - Slow SNDR
   * - 6.35 kHz
     - 61.60 dB
     - 1.59 kHz
     - 61.70 dB
   * - 49.32 kHz
     - 61.63 dB
     - 12.33 kHz
     - 61.70 dB
   * - 199.71 kHz
     - 61.63 dB
     - 49.93 kHz
     - 61.71 dB
   * - 498.54 kHz
     - 61.62 dB
     - 124.63 kHz
     - 61.70 dB
   * - 747.56 kHz
     - 61.63 dB
     - 186.89 kHz
     - 61.70 dB
   * - 995.61 kHz
     - 61.62 dB
     - 248.90 kHz
     - 61.69 dB


8 Layout
========

Every analog leaf cell is drawn by a klayout.db script in layout/ on the kit's
PCells, with sizes read from the cell's schematic at every run, and shares the
pieces of layout/pieces.py. `make layout` writes the GDS into build/layout. Each
cell passes the kit's DRC deck with zero errors, matches its schematic in LVS, and
is simulated as its capacitance-only extraction in every bench that instantiates
it. Table 6a gives the cells, their sizes and the matching that each is drawn for.

.. list-table:: Table 6a. Drawn cells
   :header-rows: 1

   * - Cell
     - Size (um)
     - Matching and shielding
   * - residue_amp_core
     - 226.24 x 223.72
     - input pair as a common centroid with dummies, sinks, CMFB devices and loads
       interdigitated, each PMOS cascode in two halves with a well tie between
   * - residue_amp_network
     - 107.40 x 93.78
     - C_F as one array of eight units with the sides interleaved inside a ring of
       dummies, summing nodes between grounded shields
   * - residue_amp_phases
     - 80.52 x 26.66
     - gates in two rows, each delay's gate load beside it
   * - cdac
     - 319.94 x 247.26
     - both sides' 128 units in one array at 10 um pitch with a dummy ring, each
       bit placed symmetrically about the centre and the spares at the centre, X
       on its own column chains between grounded TopMetal1 strips, bottom-plate
       lines under a grounded Metal4 plane, each bit's logic beside its drivers
   * - comparator
     - 52.44 x 77.15
     - input pair as a common centroid with three dummies, every row mirrored
       about the centre line, each differential pair on adjacent tracks between
       grounded shields, each pair's spines drawn over their mirror images' span
   * - sampling_switch
     - 166.18 x 114.10
     - p and n halves mirrored, bit switches in order at the bottom-plate edge,
       X beside them between grounded shields, bootstrap generators beside their
       switches, the boosted NMOS in isolated p-wells

The extracted figures of table 6b come from the nominal extraction of this
landing's cells, in single runs of the benches named at the five corners.

.. list-table:: Table 6b. Budgets on the extraction
   :header-rows: 1

   * - Figure
     - Budget
     - Extracted
     - Source
   * - largest bit-weight error before mismatch
     - 0.1 LSB
     - 0.051 LSB at tt, 0.059 LSB at ff_hot
     - dac_weights in signoff/cdac.toml
   * - X capacitance beyond its own units, of C_DAC
     - 10%
     - 9.44% at ff_cold, including each unit's 0.64 fF fringe
     - dac_weights
   * - XP against XN
     - 1%
     - 0.30% of C_DAC
     - dac_weights
   * - X to AOP and AON outside C_F
     - 0.3 fF per side
     - none extracted in the DAC or the network
     - build/extracted netlists
   * - comparator nominal offset
     - 1 mV
     - 0.004 mV at tt and ss_hot (a search to 1 uV), 0.125 mV in the bench's
       search to 0.25 mV
     - comp_offset without samples
   * - OUTP, OUTN, SETB, RSTB to INP and INN
     - 0.1 fF each
     - none extracted
     - build/extracted/comparator.spice
   * - comparator decision for 100 uV at ss_hot
     - 10 ns (plan)
     - 8.68 ns (tt 5.60, ss_cold 7.54, ff_cold 3.71, ff_hot 6.22 ns)
     - comp_speed
   * - amplifier gain over +-0.41 V of output
     - 66 dB (plan)
     - 66.94 dB at ss_hot, 67.13 dB at ff_hot, 72.07 to 75.43 dB elsewhere
     - amp_swing

Until the top level is drawn, the routes between the cells are the estimates of
spice/donestep_routes.spice, taken from the floorplan of tools/floorplan.py at
0.2 fF/um (README, section 1). The analog top and every bench that wires the
cells itself include them.

The plots layout_core.png, layout_network.png, layout_phases.png,
layout_cdac.png, layout_comparator.png and layout_sampling_switch.png in
doc/plots show the drawn cells.

9 Plots
=======

The plots in doc/plots were made by tools/plots.py from the runs named below.

.. list-table:: Table 7. Plots
   :header-rows: 1

   * - File
     - Content
     - Source
   * - spectrum.png
     - model output spectrum, 4096 conversions, 995.6 kHz at 2 MS/s
     - model bench at tt, CI run on a clean clone of commit 0bbd8b9
   * - dnl_inl.png
     - model DNL and INL of both settings
     - `make records` on commit bf8a767
   * - residue_settling.png
     - differential output of the extracted amplifier through the characterisation's six conversions, fast setting
     - amplifier characterisation of the model bench at tt, CI run on a clean clone of commit 0bbd8b9
   * - layout_core.png, layout_network.png, layout_phases.png, layout_cdac.png,
       layout_comparator.png, layout_sampling_switch.png
     - the drawn cells
     - `make layout` of this landing
   * - floorplan.png
     - placement of the drawn cells and the X and AO routes
     - `python3 tools/floorplan.py --plot doc/plots/floorplan.png` of this landing

10 Open items
=============

Everything not met or not built is listed in signoff/pending, which CI prints after
every run. Every row of the specification and of the project is met in the CI run
of commit 0bbd8b9, with every analog cell extracted. Table 8 lists the plan budgets
that are still open, with figures from that run unless the row names another.

.. list-table:: Table 8. Open items
   :header-rows: 1

   * - Item
     - Status
   * - Drawn analog top
     - not built: the leaf cells are drawn and extracted, and the converter's
       benches wire them with the estimated routes of the floorplan
   * - Phase edge gaps
     - the bottom switches open 0.62 to 2.82 ns after the top switch over the five
       corners (x_hold), against the plan's window of 0.5 to 1 ns; the order of
       every edge holds, and two sizing attempts are in doc/failures.rst 7.3
   * - X range
     - -0.097 to 0.801 V over the corners and the thirteen crossings (x_hold and
       dac_step runs of this landing) against the plan's -0.05 to 0.75 V; the
       project's row of -0.15 V holds everywhere
   * - Signed mean of the model's difference
     - -0.33 LSB in the slow setting at ff_hot against the 0.25 LSB aim, from one
       of three inputs; 0 elsewhere
   * - 4 MS/s stretch row
     - 101.6 LSB at ss_hot and 2.6 LSB at ss_cold against 2 LSB (stretch, gates
       nothing)
   * - CI time
     - 101.3 minutes and 657 CPU minutes on 8 cores (68.3 and 388 in the CI run of
       commit e55ffff) against the 30-minute and 200 CPU-minute aims
