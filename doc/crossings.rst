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

No crossing run has been made on the present netlists. The design changed up to
the last commit (amplifier bias, DAC drivers, slow sequence), and the run was not
repeated after it, so no result is given here. The open item is listed in
signoff/pending under crossings.
