Final window opened before the frequency settled
================================================

Seen
  A converged run of the clock bench's final deck at fast, code 9, 25 C (reltol 2e-5, 0.05 ns bound,
  2026-12-26), read in windows of five cycles from 0.1 us after en: +0.45%, +0.036%, +0.003% and
  then steady to 0.001%. The bench's final window ran from 0.2 to 0.4 us after en, so its frequency
  read 0.024% above the settled one at fast, and about 0.02% at typ and slow. Its trim error and
  drift carried the same offset; the trials were not hit, since their settle checks repeat a window
  that still moves.

Cause
  After en the ring's load pulls vdd_int down by 3 to 7% and the LDO brings it back with a tail of
  about 0.1 us. The final run has no settle check of its own, because at the sign-off's tolerance the
  single periods scatter more than the tail.

Fix
  The final window opens 0.35 us after en (``FINAL_SETTLE_US``), where the converged runs had settled
  to 0.001% at all three corners. It costs 0.15 us of the whole macro in each clock run.
