.. ==========================================================================
.. failures.rst   Design failures met, with cause and fix
.. ==========================================================================

=========================
donestep_adc failure log
=========================

Each entry is a failure met while the design was built, with its cause and the
fix that was taken. Entries are in the order they were met. Every figure in them
comes from a schematic run of the block's own bench (or of adc_fast in 5.1) at the
typical corner, unless the entry names another corner.

1 Sequencer
===========

1.1 First conversion after reset ran in the slow setting
   The first conversion after reset took 2 us with FAST held high. Cause: the FAST
   synchroniser was cleared by the internal reset, so it still read 0 at the edge
   that starts the first conversion. Fix: the synchroniser has no reset; the two
   clocks of reset release fill it, so the first conversion runs at the pin's speed.

2 Comparator
============

2.1 Output followed the previous decision
   Inputs of +100 uV and -100 uV both gave OUTP high. Cause: a NOR SR latch loaded
   the StrongARM's latch nodes by an amount that depended on its state, and their
   common mode crossed its threshold before they split. Fix: high-threshold inverters
   buffer the latch nodes into a NAND latch, so their load no longer depends on the
   last decision.

2.2 Offset of 16.6 mV at 3 sigma
   Cause: a strong tail (6u/0.13u) made the integration last only 0.16 ns, so the
   latch devices' mismatch reached the input almost unattenuated. Fix: a 2u/1u tail,
   a 16u input pair and long cross-coupled devices, which gave 6.7 mV on 30 samples.

3 Sampling switch and DAC
=========================

3.1 Resample gates on during TRACK
   The MSB bottom plate tracked 22 mV wrong. Cause: one inversion too many on the
   PMOS gate of the resample transmission gates, which pulled the plates to AOP.
   Fix: polarity corrected.

3.2 X kicked to 0.84 V at the start of SAMPLE
   Cause: the top-plate switch closed after the bottom-plate path. Fix: a 16 um
   top switch and bottom switches that close about 0.3 ns after it.

3.3 Device voltages beyond 1.6 V in the delay and bootstrap paths
   Long-channel delay inverters and isolated stack nodes were kicked past the rails
   (VDS up to 1.78 V at ff_cold), and the boot capacitor's bottom plate was dragged
   to -0.46 V at turn-on. Fix: minimum-length inverters loaded by a cap_cmim unit,
   enable inputs next to the stack outputs, a reset device held about 0.3 ns into
   turn-on, and a slower boosted-gate ramp that keeps gate-to-drain under 1.6 V.

3.4 Lean driver logic broke the device limits
   A skewed NAND2/NOR2 driver pair, meant to cut the DAC from 430 to about 200
   devices, lost the race to a code change on the TRACK edge (X reached 0.91 V with
   the top switch open), and its weak stacked devices kicked inner nodes past the
   rails (28 to 47 violations at ff_cold). Fix: TRACK and RESAMPLE reach the enable
   gate directly, all stacks use minimum length, and break-before-make comes from
   feedback of each driver's partner into a NAND3/NOR3, which leaves 187 devices.

4 Residue amplifier
===================

4.1 60 dB of open-loop gain without boosting
   Cause: the lv NMOS gives gm/gds of only 15 to 25 at 0.2 to 0.4 V of VDS. Fix:
   gain-boosted NMOS cascodes.

4.2 Slow booster left a 20% settling tail
   Cause: with 0.5 pF on the booster the unboosted loop gain of about 8 carried the
   fast part of the step and the booster finished it with a 15 to 20 ns time
   constant. Fix: faster boosters (40 uA) that cross over above the main loop.

4.3 Common-mode loop rang
   Cause: high-impedance shared bias nodes (17 and 23 kohm) coupled common mode in
   from the booster tails. Fix: decoupling, and the cascode bias taken from a diode
   below its resistor.

4.4 Common-mode margin of 30 to 37 degrees at ss_cold
   Cause: the CMFB sense gates were nearly off at mid-rail at 1.08 V and -40 C, and
   the diode switch added a pole. Fix: wider sense and diode switches and 0.4 pF on
   each output.

4.5 RESAMPLE lost 1.6% of the residue
   Cause: a 10 um X-join switch opened four gates after AMPLIFY fell, together with
   the DAC drivers letting go, and its channel charge split unevenly. Fix: a 4 um
   switch driven two gates from the pin, which leaves -0.2%.

5 Benches
=========

5.1 Whole-converter transient capped at 50 ps steps
   adc_fast took 820 CPU seconds for 4.15 us. Cause: ngspice limits the step to the
   print step when no maximum step is given, and the decks asked for 50 ps. Fix: a
   0.5 ns print step with a 1 ns maximum, trapezoidal integration and reltol 1e-3,
   which gave the same codes as reltol 1e-4.
