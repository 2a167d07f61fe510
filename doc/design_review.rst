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
