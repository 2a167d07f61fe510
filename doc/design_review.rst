.. ==========================================================================
.. design_review.rst   Findings of the plan reviews and where they are covered
.. ==========================================================================

=================================
donestep_adc design review record
=================================

1 First review of the plan
==========================

The plan was read against the specification by reviewers who had no part in it.
Each finding below came with a worked failing case. The table gives the case, its
severity, the fix taken into the design and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A whole spare unit moved on both sides shifts the DAC by a full coarse LSB,
       so the residue is one-sided and a 15 mV comparator offset near a coarse
       boundary clips the amplifier (3 LSB error at -40 mV).
     - serious
     - Unshifted thresholds in both searches. Only the p-side spare moves, during
       AMPLIFY, by half a coarse LSB. The code is 16 D1 + D2 - 24.
     - adc_fast offset_lsb (uncorrected), every corner
   * - 2
     - The coarse error allowance of 20 mV was spent by its own entries, and a
       folded cascode at ss_hot swings less than the 0.55 V assumed, compressing
       the residue of a part at the offset limit by up to 5.7 LSB.
     - serious
     - Comparator targets of 8 mV (3 sigma) and 1 mV noise, 13 mV total coarse error,
       amplifier output common mode at the centre of its range, swing budgeted at
       both slow corners.
     - residue gain_wide at every corner in both settings (project row)
   * - 3
     - Without a stated order at the AMPLIFY edges the C_F reset and the X join
       overlap and drain the residue (about 1% of gain per 25 ps at 1 kohm).
     - serious
     - Every phase edge is break-before-make, ordered by short delays inside the
       receiving block, gaps under 1 ns.
     - residue gain rows at every corner
   * - 4
     - Top plates at VREFN go to -0.16 V at full scale, forward-biasing junctions and
       opening off switches on X.
     - moderate
     - Top plates at VTOP = 0.3 V from a divider of the references. X stays within
       -0.05 V and 0.75 V.
     - adc_slow end points at every corner; dac_step x_min_v, which still reaches
       -0.10 V and is listed in signoff/pending
   * - 5
     - The bootstrapped gate reaches about 2.3 V at ff_cold, beyond the 1.6 V limits
       of the lv devices, which the first rule did not name in full.
     - moderate
     - The six kit limits are checked with SWSOA on; each exception is waived in
       writing with its reason.
     - switch_soa (project row)
   * - 6
     - After reset the first SAMPLE would deliver clip(-24) = 0 with VALID, and a
       reset state with TRACK high stops the bootstrap capacitors charging.
     - moderate
     - VALID is raised only by the edge that takes the last fine decision. Reset holds
       TRACK low, the amplifier in reset and EN low.
     - startup; logic_bench, reset in mid-conversion
   * - 7
     - The residue gain errors added up to the whole 3% limit.
     - moderate
     - Settling to 0.1% by the end of AMPLIFY, C_F drawn within 0.5%, 66 dB of gain
       over the used swing, 1.9% in total.
     - residue gain rows; the drawn amplifier (not built yet, listed)
   * - 8
     - A one-step RESAMPLE leaves no margin to charge 2.7 pF per side.
     - moderate
     - AMPLIFY takes four steps (100 ns) and RESAMPLE two.
     - residue settling_ns; adc_fast
   * - 9
     - The CPU budget did not fit a 30-minute CI.
     - moderate
     - One CPU minute per microsecond of whole-converter transient, measured and
       recorded per bench. Trim search of at most ten comparisons.
     - CPU table of the README
   * - 10
     - The detached hold state (between X leaving and the bottom plates joining)
       crosses over about eight times higher, with 27 to 34 degrees of margin.
     - minor
     - The state lasts under 1 ns. pm_deg is the lower of AMPLIFY and hold with the
       DAC; the detached margin is printed beside.
     - amp_loop pm_detached_deg
   * - 11
     - C_F reset whenever AMPLIFY is low erases the residue during RESAMPLE.
     - minor
     - C_F is reset only when neither AMPLIFY nor HOLD is high.
     - residue gain rows; adc_fast
   * - 12
     - A slow-setting plan of 0.45 mW leaves too little amplifier current for RESAMPLE.
     - minor
     - 0.4 mW on transistors with the amplifier at a quarter of its bias, plus the
       logic.
     - adc_slow power_mw
   * - 13
     - The 4 MS/s stretch fails by construction with budgets sized for 40 MHz.
     - minor
     - Targets at 80 MHz are stated; the stretch row stays a printed miss where
       they cost too much.
     - adc_fast4 (stretch row)

2 Second review of the plan
===========================

A second reading of the plan found four more cases. They were taken into the
design as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - An amplifier that clips at +-0.30 V at ss_hot passes every row, because the
       transistor runs have no comparator offset and gain_wide was only printed;
       a part with 12 mV offset then loses about 3.7 LSB.
     - serious
     - gain_wide is held to 16 within 3% at every corner and in both settings with
       residues of +-25.5 mV. The model is to take the measured output transfer
       with its clipping.
     - residue gain_wide (project row); the model (not built yet, listed)
   * - 15
     - With the C_F reset decoded from AMPLIFY and HOLD switching on one edge, a
       routed skew of 0.3 ns pulses the reset and removes most of the residue.
     - serious
     - HOLD rises one step before AMPLIFY falls and stays high to the end of
       RESAMPLE. Both come straight from flip-flops, so the reset never depends on
       two edges crossing.
     - residue gain rows; logic_bench checks that HOLD is high the step before
       AMPLIFY falls; planted fault hold_with_resample
   * - 16
     - A start-up that leaves the amplifier stuck gives D2 of about 32 every time, so
       all four codes agree and the start-up row passes with codes 8 LSB off.
     - moderate
     - The start-up input leaves a residue of +10 mV (22.5 mV in, code 526), and a
       conversion counts only if it is within 2 LSB of both its expected and its
       settled code.
     - startup; measurement tests of first_good
   * - 17
     - Mismatch rows run at the typical corner only, so an offset of 17 mV at ss_cold
       would pass.
     - moderate
     - The comparator's offset samples run at all four corners as a project row.
       The model's mismatch row follows when the model is built.
     - comp_offset at every corner (project row)

3 Review at the first landing
=============================

The landed netlists were run at the four corners of that time and at crossings of
the specification's ranges, and a further reading of the amended plan worked its
budgets by arithmetic. The findings and the way each was taken into the design are
given below. Findings 24 to 28 come from the reading of the amended plan.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Fast and hot at low supply lies inside the specification's ranges but was no
       corner. There the off NMOS switches on X conduct once a full-scale first trial
       takes X to -0.09 V, and three slow DC inputs gave 4.2 LSB after end-point
       correction (limit 2).
     - serious
     - ff_hot is the fifth corner. The charge lost off X over the slow coarse search
       is budgeted at 0.25 LSB at every corner, with X above -0.15 V.
     - adc_slow and adc_fast at ff_hot; x_hold droop_lsb (project row) at every
       corner
   * - 19
     - The differential margin in the hold-with-DAC state was 59.1 degrees at ff_hot
       in the fast setting, under the 60 degrees of the specification.
     - serious
     - The 59.1 degrees came from a phase reference at 1 kHz, where leakage at
       ff_hot leads by about 28 degrees. The margin is now read from the absolute
       phase of the loop gain, and a step in the same state settles with no
       overshoot. The margins are held to 65 and 55 degrees at five corners on the
       schematic.
     - amp_loop pm_deg at five corners; amp_pm_drawn on the extracted amplifier
   * - 20
     - The VTOP divider drew 62 uA from each reference, so the 50 ohm sources moved
       the span to 0.794 V and the gain 0.7% high.
     - moderate
     - A divider of eight rppd bars draws 5 uA, which moves the span by 0.06%.
       adc_fast prints the uncorrected gain error.
     - adc_fast gain_error_pct
   * - 21
     - amp_loop instantiated the amplifier's inner subcircuits, which were not listed
       cells, so its rows would never see the layout.
     - moderate
     - The amplifier is three leaf cells (core, network, phase logic), which every
       bench instantiates and both configurations list. residue_amp is a parent
       that the decks include.
     - amp_loop rows reported on the extracted cells
   * - 22
     - The common-mode margin was 52.4 degrees at ss_cold before any wiring.
     - moderate
     - As 19.
     - amp_loop cm_pm_deg at five corners, schematic and extracted
   * - 23
     - At the start of RESAMPLE the bottom plates kick the outputs (AON to 0.81 V,
       AOP to 0.33 V at ss_hot), which recover in about 30 of the 50 ns.
     - minor
     - None. The margin is recorded.
     - residue gain rows in both settings
   * - 24
     - Five corners, the extracted amplifier and the mismatch runs add up to about
       212 CPU minutes, over the 30-minute aim of CI.
     - moderate
     - CPU recorded per bench, short mismatch benches, the amplifier offset from a
       single short conversion.
     - CPU table of the README
   * - 25
     - A 60 degree margin target equals the limit, and extraction can only lower it.
     - serious
     - Schematic targets of 65 and 55 degrees at five corners.
     - amp_loop at five corners; amp_pm_drawn
   * - 26
     - A model without the reference span gives 1011 where the transistors give 1015
       at +0.78 V.
     - serious
     - The IP's load moves the span by under 0.1%; the model is to take the span and
       VTOP as the IP loads them.
     - adc_fast gain_error_pct; agreement rows (model not built yet, listed)
   * - 27
     - Leakage off X lost about 23 fC in one slow step at ff_hot, and a model without
       it fails agreement_slow by 6 LSB.
     - serious
     - The budget is on the charge lost over the whole slow coarse search, measured
       by x_hold at every corner.
     - x_hold (project row); agreement_slow (model not built yet, listed)
   * - 28
     - The landed sizes give an amplifier offset of 4.8 mV at 3 sigma against the
       4 mV budget, a third from the CMFB devices.
     - moderate
     - A 200u/0.4u input pair, 320u/1.5u sinks and 40u/1.5u CMFB devices. The CMFB
       devices sit in the centre of the first sink row of the layout.
     - residue offset_in_mv under mismatch (project row)

4 Reading of two changes for the top-plate charge
=================================================

The charge lost off X at ff_hot stayed at 1.44 LSB after smaller top switches,
against 0.25 LSB. Two changes were read by a reviewer who had no part in them and
had only the specification and the plan: a bank of eight units per side that lifts
X by 89 mV through the coarse search (A), and VTOP raised to 0.4 V (B). Each case
below was worked by arithmetic. Neither change was built, because a change of the
slow sequence (section 5) reaches the budget at less cost.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - A needs the bank on VREFN through FINE, but COARSE and FINE present the same
       inputs to the DAC, so an AMPLIFY input alone cannot hold it there.
     - moderate
     - A registered sequencer output for the bank (not built).
     - not built
   * - 30
     - A raises the comparator's common mode in COARSE by 89 mV, which B was charged
       with and A was not.
     - moderate
     - Comparator benches at both levels (not built).
     - not built
   * - 31
     - A lowers the feedback factor from 1/19 to 1/21, which adds about 0.2% of
       residue gain error and 10% of amplifier offset referred to the input.
     - minor
     - Carried in the budgets (not built).
     - not built
   * - 32
     - A shifts the coarse thresholds by 1.25 mV for each unit of parasitic imbalance
       between the sides, because X no longer sits at VTOP at a coarse decision.
     - minor
     - Absorbed by the redundancy.
     - not built
   * - 33
     - A loses a fraction of the lift charge into VTOP if the bank moves while a top
       switch still conducts: 1% is 0.64 LSB of offset.
     - minor
     - The bank driven from the bit drivers' enable (not built).
     - not built
   * - 34
     - B's X minimum of -0.028 V disagrees by 38 mV with the arithmetic (+0.01 V).
     - moderate
     - B not built.
     - not built
   * - 35
     - B puts X at 0.82 V for the +0.84 V over-range input, above the plan's 0.8 V
       ceiling, and narrows the tail and top-switch headroom at ss_cold.
     - moderate
     - B not built.
     - not built

5 Reading of the slow search at the fast step
=============================================

In the slow setting the search steps now take one clock, as in the fast setting,
while AMPLIFY and RESAMPLE keep four clocks a step and SAMPLE fills the rest of
the 80 clocks. The comparator and the DAC drivers are not scaled by the speed pin,
so the fast setting already requires them to work in one clock. The reviewer had
only the specification and the plan, and worked each case by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The predicted loss at ff_hot is 0.17 to 0.21 LSB against 0.25, and an input
       of +-0.80 V, still inside the range, takes X 10 mV lower and uses the rest of
       the margin.
     - moderate
     - x_hold runs at +-0.80 V, the ends of the range.
     - x_hold (project rows) at five corners
   * - 37
     - x_hold held the first trial for 100 ns and would report about 0.8 LSB on a
       design that meets the budget.
     - minor
     - x_hold runs the search as sequenced, 25 ns a trial in both settings.
     - x_hold
   * - 38
     - A reset in the middle of a slow conversion now lands in SAMPLE and tests no
       search or amplifier state.
     - minor
     - logic_bench resets inside each of the five phases in both settings, and
       checks the slow phase lengths, the width of VALID and a change of setting at
       conversion starts.
     - logic_bench
   * - 39
     - The specification says that the pin switches the amplifier bias and the clock
       rate, while the comparator and DAC now run at one rate in both settings.
     - minor
     - No limit ties the slow setting to a four-clock step. The README gives the
       step lengths of each phase in both settings.
     - README


6 Review at the second landing and reading of the drawn-core plan
=================================================================

The landed tree was tried as a new user would and run whole on a clean clone. One
reviewer then read the specification and the plan for the drawn core with its CPU
budget, and worked each case by arithmetic; nothing was simulated in that reading,
and figures marked as assumed are the reviewer's assumptions. Rows 40 to 42 come
from the landing, rows 43 to 47 from the reading.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - `make demo` on a fresh clone stopped because no layout had been drawn, and
       it ran the four mismatch samples of adc_fast as well. `make crossings` lacked
       the same dependency.
     - serious
     - demo and crossings depend on the layout, and demo runs one adc_fast at tt
       without samples.
     - `make demo` on a fresh clone with an empty HOME
   * - 41
     - The model's agreement sat at its 1 LSB limit at every corner, and at ss_cold
       the model was low at three positive inputs that no bench holds and high at
       a negative one.
     - serious
     - adc_fast and adc_slow print the signed mean of model less transistor codes
       beside the agreement figure. The missing term was what RESAMPLE leaves of the
       bottom plates' jump at the ends of the coarse range; the characterisation now
       reads the charge the DAC holds at D1 = 0 and 63, and the model takes a share
       for each side (doc/failures.rst 7.2).
     - agreement_fast and agreement_slow, model_mean_difference_lsb beside
   * - 42
     - CI took 41.5 minutes and 298 CPU minutes before three more cells were drawn.
     - moderate
     - One adc_fast with the extracted DAC was timed first. The project's model
       mismatch row runs at tt and ff_hot (the five-corner sweep is `make
       model_corners`), and the cell configurations run beside the converter's.
     - CI time and the README's CPU table
   * - 43
     - Capacitance from X to the amplifier outputs outside C_F adds to C_F. At the
       extracted gain of 15.706 (ss_cold), 1.8 fF per side takes the gain to its
       15.52 floor.
     - serious
     - At most 0.3 fF per side. The resample lines are shielded from X, and the
       planned runs between cells are entered in spice/donestep_core.spice.
     - residue_gain rows on the extracted DAC and network; dac_weights prints the
       coupling
   * - 44
     - Three orders cross cells (top before bottom switches at the end of SAMPLE, X
       leaving the amplifier before HOLD, top switch before the C_F reset in FINE)
       while the bridges switch every phase at once. About 80 ps of route skew
       (assumed) lets the reset lead and costs about 7% of the held output.
     - serious
     - Each order keeps 0.5 ns of margin, shown by a whole-converter run with each
       cross-block phase line delayed by 0.5 ns in turn.
     - `make skew`, recorded in doc/crossings.rst
   * - 45
     - Coupling from the comparator's held outputs to X leaves a charge that
       depends on the last decision (0.5 fF is 0.34 LSB at ff_cold).
     - moderate
     - OUTP, OUTN and the decision lines at most 0.1 fF each to X.
     - the extracted comparator's coupling, dac_weights and agreement rows
   * - 46
     - An analog configuration that lists only its own cell simulates the other
       drawn cells bare, so the DAC could pass its gain row while the converter's
       gain row fails.
     - moderate
     - Each analog configuration lists every drawn leaf cell its bench instantiates.
     - each cell configuration's row
   * - 47
     - The 200 CPU-minute budget was already broken (298), and extraction adds more,
       about 330 CPU minutes by estimate.
     - moderate
     - The timed extracted adc_fast sets the figure, and what does not fit is
       recorded as missed. A profile puts 65% of a converter run in the PSP
       evaluation of the extracted fingers; KLU was tried and taken out, and the
       converter's configuration runs on six cores (doc/failures.rst 7.4, 7.7).
     - CI time, README CPU table, signoff/pending

7 Findings on the drawn core
============================

Each finding below was run on the extracted cells at the corner it names. The
table gives the case, its severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - Residues 1.2 coarse LSB outside the step (D1 = 36, ss_hot, fast) came out
       32 to 39 mV short at the output.
     - minor
     - The description claims the amplifier's gain only within half a coarse LSB.
     - residue_gain_wide
   * - 49
     - Residue gain 15.40 at D1 = 1 and 62, ss_cold, fast (residue bench, extracted
       cells): RESAMPLE charges the plates through weak gates and top switches.
     - moderate
     - Resample gates 3x, VTOP half of the top switch 5x as wide (doc/failures.rst
       7.8).
     - residue_gain_fast
