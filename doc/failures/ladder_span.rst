Fine ladder short of its span
=============================

Seen
  The first sizing of the ranged ladder, 180 fixed units on the output side and 149 on the diode
  side, gave each range's fine ladder a half span of 24.3% (range 1) to 25.9% about its midpoint at
  typ, against the specification's 25%, with steps of 0.78% to 0.91% (``signoff sim
  signoff/ishi_tick.toml ladder --corner typ``, 2026-12-26). The unit counts alone give 25.4% for
  range 1. A second sizing, 166 and 135, reached 25.8% at typ but only 25.1% at fast, with a
  largest step of 0.999% at slow.

Cause
  The output side's units sit at the ring's pbias, about 0.65 V, and the diode side's at their own
  gate voltage, about 0.45 V. As the code adds current, pbias falls and the output units lose drain
  voltage, so every range's ratio is compressed by about 5% at typ and 7% at fast. The same drain
  difference gives 1.09 times the unit ratio at the reset code.

Fix
  160 and 129 fixed units, ratio 1 in units still at the reset code. The half spans are now 25.8%
  (range 1, fast) to 28.5% and the steps 0.83% to 1.04% over every code of the three corners. A
  ratio-steering ladder has its smallest steps where both sides hold the same number of units and
  larger ones toward its ends, so the wider span near the reset code costs a step of just over 1%
  at the top of range 3, which no corner trims near. The rows ``ladder_span`` and ``ladder_step``
  hold both figures at every corner.
