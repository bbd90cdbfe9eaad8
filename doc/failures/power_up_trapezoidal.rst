Trapezoidal integration on the power-up bench
=============================================

Seen
  With the sign-off moved to the trapezoidal rule at reltol 1e-3 (scratch runs of the power_up deck,
  2026-12-26), the 1 us ramp's run with vref present stopped at typ with "timestep too small" on vdd
  at 2.74 us, a ring edge soon after an en toggle, at a 0.3 ns step bound. At 0.15 ns it ran through.
  Every 100 us ramp run with the ring started stopped at all three corners: at 80.4 us (typ) and
  83.9 us (slow) during the ramp, or at the first ring edge after en. Damping the rule (xmu 0.25 and
  0.4), bounds of 2 and 5 ns and dropping the 1 Tohm shunt stopped the same way, and so did gear at
  reltol 5e-4, and at 1e-3 with vref present. The undamped rule at reltol 1e-4 ran through the run
  with vref present at typ and slow in three quarters of gear's CPU time, but at xmu 0.4 the same
  tolerance stopped, so it was not taken.

Cause
  vdd is a stiff node: 2 ohm from the source and 100 pF of decoupling, 0.2 ns, against steps of
  tens of nanoseconds while the ring is parked. The trapezoidal rule does not damp such a mode, so a
  sudden load step (bias_ok releasing the LDO's pass gate during the ramp, or the ring starting)
  leaves vdd ringing from step to step until the step collapses.

Fix
  The 1 us ramp's runs keep the trapezoidal rule with xmu 0.4 and a 0.3 ns bound, twice the
  frequency benches' bound: all three corners ran through, with the same overlap, cycle counts
  within one and peak vdd_int within 3 mV of the earlier gear runs. The 100 us ramp's runs set
  gear at reltol 1e-4 in the deck's control block, the settings they had before, which ran through
  at every corner.
