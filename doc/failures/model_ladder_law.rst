Model's ladder law over the ranges
==================================

Seen
  The model bench at typ with the ranged ladder and the model's former ladder law, the array's ratio
  (a + n) / (b - n) with a and b fitted (``signoff sim signoff/ishi_tick.toml model --corner typ``,
  2026-12-26), fitted a = 122, b = 503 and missed its own fitted point at position 108 by -1.26%.
  The compared points read -0.89% to +0.47%, against -0.28% to +0.22% on the six-bit ladder.

Cause
  The ring's frequency follows its current with a gain that falls as the current rises, so the
  frequency's slope along the ladder falls from 0.93% a position near the bottom to 0.63% near the
  top. The array's ratio has a slope of 1/(a + n) + 1/(b - n), which is smallest in the middle and
  rises toward both ends, and over the ranged ladder's x4.2 in current no choice of a and b follows
  a slope that only falls. On the six-bit ladder's x2.6 the difference stayed under 0.3%.

Fix
  The ladder term is exp(LADDER_SLOPE x + LADDER_CURVE x^2), x being the position less 64, fitted
  by least squares in logarithms over the same five positions. On the same transistor points the
  fitted residue is 0.32% and the compared points read -0.25% to +0.06% (``make laws``,
  2026-12-26).
