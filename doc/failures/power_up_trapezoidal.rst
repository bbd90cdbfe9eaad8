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

Second part
  The LDO's new nulling resistor (failure note "LDO phase margin of 52.5 deg at the fast corner")
  stopped one run a corner with "timestep too small" on vdd (``signoff sim signoff/ishi_tick.toml
  power_up``, 2026-12-26): at fast the 1 us ramp with vref present at 1.51 us, the first ring edge
  after en (2.89 us without the decap's 5 ohm), and on gear at reltol 1e-4 the 100 us ramp at typ
  with vref present at 80.59 us and at slow with vref late at 100.99 us, both at bias_ok's release.
  More Newton iterations (itl4 100) and gmin 1e-11 stopped at the same points. On the typ case,
  run by hand to 82 us, a 10 ns bound, first-order gear and trtol 1 all went through.

  The 1 us ramp's runs now use gear at the decks' reltol of 1e-3, which took the fast case through
  (1.266 V peak, 54 cycles, as under the damped trapezoidal rule on the earlier LDO). The 100 us
  ramp's runs first took trtol 1, and in the CI run of commit a3f2aa3 every power_up run went
  through, but the six 100 us runs with the ring took 590 to 680 s each, against about 230 s with a
  10 ns bound and the default trtol (both failing cases run whole by hand from that CI run's decks:
  213 s at slow with vref late, 236 s at typ with vref present). They now run at the 10 ns bound.

Third part
  With the ranged ladder, the CI run of commit adac37b stopped two power_up runs with "timestep too
  small" on vdd: the 100 us ramp at typ with vref present at 80.59 us, bias_ok's release once more,
  and the 1 us ramp at fast with vref present at 2.727 us, at the second en toggle's fall. On the
  typ case run by hand to 90 us, bounds of 7 and 15 ns stopped as well while 9 ns went through, and
  first-order gear and trtol 3 went through. trtol 3 also took the fast case through, and so did a 0.2 ns
  bound. Both ramps' runs now set trtol 3 beside gear. Every power_up
  run at the three corners then went through (``signoff sim signoff/ishi_tick.toml power_up`` at
  each corner, 2026-12-26), with the fast case's peak vdd_int within 0.1 mV of the 0.2 ns bound's
  run.

  The CI run of commit 9f37e37 then met every power_up row, but the latch-hold fault's run at slow
  (a patched copy, 1 us ramp, en held low, the ring never running) stopped at 1.19 us on vdd under
  trtol 3, so the fault was not caught. The 1 us runs without the ring went back to gear's default
  trtol, under which they and the fault's three runs all went through (``signoff sim
  signoff/ishi_tick.toml power_up --at ramp_us=1 --at en_low=1`` on the sources and on a patched
  copy, and ``--at vref_case=2`` at each corner, 2026-12-26): the fault reads 99.994% at slow,
  99.993% at fast and 1.335% at typ.
