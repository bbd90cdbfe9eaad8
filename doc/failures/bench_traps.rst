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

Timestep failure at the first ring edge of a ramp
  The power_up deck stopped with "timestep too small" on the node vdd at 0.53 us of a 1 us ramp,
  where the ring makes its first edge after a quiet start, with step bounds of 5 and 2 ns, and,
  with vref late or absent, at 1 ns too. The only thing between the ideal ramp and the macro was
  0.5 ohm. With 100 pF of decoupling on vdd, as the chip gives the macro, the same deck ran through
  at a 1 ns bound (scratch runs of the power_up deck at typ, 2026-12-24), and the bench keeps both.

Measures lost across runs
  The pushing deck measured one run, reset, ran again and then divided the first run's measures:
  each ``run`` makes a new current plot, so the first run's vectors were gone ("vector own_last is
  not available"). Each run's frequency is now kept in a shell variable (``set``) before the next.

A deck that ignores the corner's supply
  signoff refused the pushing deck, which set its own 2.7 V and 3.6 V and never used the corner's
  vdd. The bench now also runs at the corner's own supply and prints that frequency beside the two
  ends of the range.
