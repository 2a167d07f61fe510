.. ==========================================================================
.. crossings.rst   Block benches at the crossings of the ranges
.. ==========================================================================

===============================
donestep_adc crossing corners
===============================

1 Corners
=========

The five sign-off corners cover the slow and fast process corners at the ends of
supply and temperature. The configuration crossings/crossings.toml includes the
sign-off configuration and adds the thirteen crossings in the table below. It lies
outside signoff/, so CI does not run it. `make crossings` runs the shortest bench
of each block (switch_soa, x_hold, dac_step, comp_noise, comp_speed, amp_loop) at
every one of them and writes build/crossings/crossings.log.

.. list-table::
   :header-rows: 1

   * - Corners
     - Process
     - Supply
     - Temperature
     - Passives
   * - sf_cold_low, sf_cold_high, sf_hot_low, sf_hot_high
     - sf
     - 1.08 V and 1.32 V
     - -40 C and 85 C
     - typical
   * - fs_cold_low, fs_cold_high, fs_hot_low, fs_hot_high
     - fs
     - 1.08 V and 1.32 V
     - -40 C and 85 C
     - typical
   * - ss_hot_bcs, ss_cold_bcs
     - ss
     - 1.08 V
     - 85 C and -40 C
     - best case
   * - ff_cold_wcs, ff_hot_wcs
     - ff
     - 1.32 V and 1.08 V
     - -40 C and 85 C
     - worst case
   * - ff_hot_high
     - ff
     - 1.32 V
     - 85 C
     - best case

2 Results
=========

The results below come from one `make crossings` run on commit 46d9f85 (amplifier
core and network extracted, the other blocks schematic), which took 7.9 minutes on
four cores and 31.3 CPU minutes. Every corner of the table ran every bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - At
     - Range over the thirteen corners
   * - amp_loop pm_deg, fast
     - at least 60 deg
     - 89.4 deg
     - ss_hot_bcs
     - 89.4 to 95.4 deg
   * - amp_loop pm_deg, slow
     - at least 60 deg
     - 88.4 deg
     - ss_hot_bcs
     - 88.4 to 90.2 deg
   * - amp_loop cm_pm_deg, fast
     - at least 50 deg
     - 54.6 deg
     - ss_cold_bcs
     - 54.6 to 89.4 deg
   * - amp_loop cm_pm_deg, slow
     - at least 50 deg
     - 74.5 deg
     - ss_cold_bcs
     - 74.5 to 93.9 deg
   * - comp_noise noise_mv, a .noise estimate
     - at most 1.5 mV
     - 0.327 mV
     - ff_hot_high
     - 0.222 to 0.327 mV
   * - comp_speed t_decide_ns
     - design target 10 ns
     - 6.35 ns
     - ss_hot_bcs
     - 3.09 to 6.35 ns
   * - x_hold droop_lsb
     - at most 0.25 LSB
     - 0.200 LSB
     - ff_hot_high
     - 0.024 to 0.200 LSB
   * - x_hold x_min_v
     - at least -0.15 V
     - -0.184 V (missed)
     - fs_cold_high
     - -0.184 to -0.097 V
   * - dac_step dac_settle_mv
     - design target 2 mV
     - 0.149 mV
     - ff_hot_high
     - 0.017 to 0.149 mV
   * - switch_soa soa_violations
     - 0
     - 0
     - every corner
     - 0

Two crossings miss the project's X range row. In the coarse search of a 0.80 V
input X falls to -0.184 V at fs_cold_high and to -0.162 V at fs_hot_high, both
at 1.32 V, where the limit is -0.15 V. The same runs give a droop of 0.024 and
0.075 LSB, well inside the charge budget, so the leakage that the range row
guards against stays small there. Every other figure holds at every
crossing. Section 2.1 gives the same benches on the drawn core, where the row
holds.

2.1 On the drawn core
---------------------

x_hold and dac_step were run again at the thirteen crossings with every analog
cell extracted (`signoff sim crossings/crossings.toml x_hold dac_step`, six
cores), on the cells of this landing: the wider resample gates and top-switch
halves of doc/failures.rst 7.8. Table 2 gives the figures.

.. list-table:: Table 2. X at the crossings, every cell extracted
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - At
     - Range over the thirteen corners
   * - x_hold droop_lsb
     - at most 0.25 LSB
     - 0.182 LSB
     - ff_hot_high
     - 0.004 to 0.182 LSB
   * - x_hold x_min_v
     - at least -0.15 V
     - -0.092 V
     - fs_cold_high
     - -0.092 to -0.046 V
   * - dac_step x_min_v
     - plan -0.05 V
     - -0.097 V
     - fs_cold_high
     - -0.097 to -0.049 V
   * - dac_step x_max_v
     - plan 0.75 V
     - 0.801 V
     - sf_cold_low
     - 0.729 to 0.801 V
   * - x_hold edge gaps, top switch to bottom switches
     - plan 0.5 to 1 ns
     - 0.65 to 2.63 ns
     - ff_hot_high, ss_cold_bcs
     - 0.65 to 2.63 ns

The project's X range row holds at every crossing; on the schematic DAC it had
missed at fs_cold_high (-0.184 V). X still leaves the plan's range of -0.05 to
0.75 V by up to 47 mV below and 51 mV above, and the edge gaps leave the plan's
window at the slow crossings, both listed in signoff/pending with the reasons.

3 Phase skew between cells
==========================

Three orders of phase edges cross cells: at the end of SAMPLE the top switch opens
before the bottom switches, at RESAMPLE X leaves the amplifier before the bottom
plates take its outputs, and in FINE the top switch opens before C_F is reset. The
sequencer switches every phase at one clock edge, so a longer route to one cell
can reverse an order. `make skew` runs adc_fast at tt (records/skew.toml,
benches/skew.py) with a copy of the analog top (benches/skew_core.inc) in which
each phase reaches each cell through its own bridge pair, and one line at a time
arrives 0.5 ns later than the others. Line 0 delays nothing and is the reference.

The results below come from one `make skew` run on commit 7444799 (every analog
cell extracted, with the comparator that grounds its tail node in reset and the
wider amplifier cascodes, routes of spice/donestep_routes.spice), beside a
separate sign-off run on two cores.

.. list-table::
   :header-rows: 1

   * - Line delayed by 0.5 ns
     - Code error (LSB)
     - Offset (LSB)
     - Codes that moved against line 0
   * - none (line 0)
     - 0.346
     - 0.060
     - reference: 12, 255, 504, 520, 768, 1011
   * - 1, TRACK at the switch
     - 0.346
     - 0.060
     - none
   * - 2, TRACK at the DAC
     - 0.346
     - 0.060
     - none
   * - 3, RESAMPLE at the switch
     - 0.346
     - 0.060
     - none
   * - 4, RESAMPLE at the DAC
     - 0.346
     - 0.060
     - none
   * - 5, AMPLIFY at the amplifier
     - 0.654
     - -0.107
     - +0.40 V from 768 to 767 (ideal 767.5)
   * - 6, HOLD at the amplifier
     - 0.346
     - 0.060
     - none

The same run on the previous comparator and amplifier gave the same codes on
every line.

Every order keeps 0.5 ns of margin at tt: no delayed line moved a code by more
than one step, and every run stays within the 2 LSB limit. Only tt was run, with
one line at a time delayed on both of its edges; no line was advanced and no two
lines were skewed together.
