Bench traps met while building the benches
==========================================

Parameters in .control
  ``{param}`` is not expanded inside ``.control``; a bench that wrote ``echo {vdd}`` printed the
  text. Every bench passes corner values to its control block through ``.csparam``.

.ic with uic
  The power_up deck with ``.ic`` and ``uic`` stopped with "timestep too small" at 0.55 us, when
  bias_ok rose: uic skips the operating point, so every node without an .ic starts at 0 V and the
  first edges were stiff. Without uic ngspice solves the operating point around the .ic values and
  the run completes.

Timestep failure at the end of a ramp
  The power_up deck cut to 1.5 us with a 2 ns step bound stopped with "timestep too small" on the
  node vdd at 0.537 us, while the same deck cut to 0.8 us, or with a 1 ns bound, ran through. The
  failure moves with the time grid, so it is numerical; the bench uses the step bound that ran.
