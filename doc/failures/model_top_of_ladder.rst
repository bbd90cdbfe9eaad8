Model missed the transistors by 2.2% at the top of the ladder
=============================================================

Seen
  The model bench compared its law away from 25 C only up to position 88. With the top code (range
  3, fine 63) added to its compared points at -40 and 125 C and 3.3 V (commit 50a1934, ``signoff
  sim signoff/ishi_tick.toml model`` at each corner, 2026-12-27, 14:53 to 15:00 UTC), the law of
  the time read -2.136% at typ and -2.157% at slow at -40 C, and -2.159% at fast at 125 C, against
  the 2% of model_agreement. At 25 C, a fitted point, the same code read within 0.2%.

Cause
  The temperature terms were fitted at positions 20, 64 and 108 and carried to the rest of the
  ladder by the parabola through those three. Above 108 the drift changes with the position much
  faster than the parabola follows. In a scratch run of the model bench's trial windows at ten
  positions and at -40, 25 and 125 C at each corner (not committed, 2026-12-27, 14:30 UTC), tc1 at
  slow falls from 322 ppm/K at position 64 to 218 ppm/K at 108 and -374 ppm/K at 159, and the top
  code runs 1.8% faster at -40 C than at 25 C, where the parabola gave 0.4% slower. Nothing checked
  the law above position 108 away from 25 C.

Fix
  The temperature terms are fitted at positions 0, 20, 64, 108 and 150 and follow the quartic
  through them. The top node sits at 150 (range 3, fine 54), not 159, so the top code is still a
  compared point at both ends of temperature. On the scratch run's ten positions the quartic left
  at most 0.43% on the drift (slow, position 140, 125 C), against 0.53% for a cubic through 0, 64,
  108 and 159 and 0.72% for straight lines through 0, 20, 64, 108 and 159. The model bench now
  reads -0.34% to +0.28% at typ, -0.54% to +0.14% at slow and -0.43% to +0.63% at fast at its
  compared points (``signoff sim signoff/ishi_tick.toml model`` at each corner on the sources of
  commit 9818108, 2026-12-27, 15:09 to 15:19 UTC, whose laws are the committed ones). The new
  points add 10.9 us of block transients over the three corners, 5.5 us in the README's count.
