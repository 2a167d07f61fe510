.. ==========================================================================
.. failures.rst   Design failures met, with cause and fix
.. ==========================================================================

=========================
donestep_adc failure log
=========================

Each entry is a failure met while the design was built, with its cause and the
fix that was taken. Entries are in the order they were met.

1 Sequencer
===========

1.1 First conversion after reset ran in the slow setting
   The first conversion after reset took 2 us with FAST held high. Cause: the FAST
   synchroniser was cleared by the internal reset, so it still read 0 at the edge
   that starts the first conversion. Fix: the synchroniser has no reset; the two
   clocks of reset release fill it, so the first conversion runs at the pin's speed.
