Model missed the transistors by 2.4% at code 56 and 125 C
=========================================================

Seen
  ``signoff sim signoff/ishi_tick.toml model --corner fast`` (2026-12-25, 17:50 UTC), first law: one
  pair of temperature terms for every code, fitted at code 32, with the ladder fitted exactly
  through codes 0, 32 and 63. The model read +2.43% against the transistors at code 56, 125 C and
  3.3 V, and -1.47% at code 56, -40 C. At typ the same law gave +1.92% at code 56, 125 C. A first
  order term linear in the code, fitted at code 10, moved the error but did not remove it.

Cause
  The drift after trim depends on the code, and not monotonically. At fast the frequency falls by
  2.5% from 25 to 125 C at code 10, by 2.0% at code 32 and by 4.3% at code 56 (model bench runs of
  18:23 UTC), so the ladder's ratio itself moves with temperature, and not in step with the code. A law
  fitted at one code carries the drift of that code to every other. The exact fit through three
  codes also left up to 0.45% between them, since (a + code) / (b - code) is only close to the
  ladder's real curve.

Fix
  The temperature terms are now fitted at codes 10, 32 and 56 and interpolated over the code by a
  parabola, and the ladder is a least-squares fit over codes 0, 10, 32, 56 and 63. At the points
  compared the model then reads -0.26% to +0.21% at typ, -0.14% to +0.10% at slow and -0.43% to
  +0.41% at fast (model bench runs of 18:23 UTC, listed in "Real-number model").
