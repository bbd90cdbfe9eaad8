Trim trials at the sign-off's tolerance
=======================================

Seen
  The first clock run at reltol 1e-3 (``signoff sim signoff/ishi_tick.toml clock --corner typ``,
  2026-12-26) stopped at every point: "code 24 still settling after 4 windows: vdd_int moved
  -0.154 mV, the period 0.072%".

Cause
  At reltol 1e-3 the solver places the clock's edges with a scatter of 18 ps, 0.09% of a period,
  and cycle means of vdd_int scatter by about 0.05 mV (a trace of the trial netlist at typ, three
  codes, 0.15 ns bound). The trial's settle check compares one period with another to 0.03%, and
  two cycle means of vdd_int to 0.15 mV, so it judged the solver's scatter, not the circuit. The mean
  frequency over a window is not hurt: the macro bench's 20-cycle frequency stayed within 0.02% of a
  converged run.

Fix
  The trials set reltol 1e-4 for their own circuit (``trial_reltol`` in benches/solver.inc), where
  the scatter falls to 1.2 ps, and the settle checks keep their limits. The trial netlist costs
  40% more at 1e-4; the whole macro, which would cost 2.3 times as much, stays at 1e-3 in the decks.

Second part
  The first accuracy runs (``make accuracy``, commit ad58054, 2026-12-26) put the trials at 0.15 ns
  and reltol 1e-4 up to 0.075% below a converged run at fast, code 32, near 70 MHz, and the clock
  bench's final run at reltol 1e-3 0.048% above one at fast, code 9 (window runs of the same decks,
  compared over 0.35 to 1.25 us). The trim search's sessions then ran at a 0.12 ns bound, the trials
  at reltol 1e-4 and the final run at 2e-4, which gave -0.029% (70 MHz) and +0.008% at fast, code 9.
  The next accuracy run (commit 5d0f133) found the final run at 2e-4 reading 0.054% high at fast,
  125 C and 3.6 V, so the trials and the final run now share one reltol of 1e-4
  (``session_reltol``), and that point reads +0.041% (commit 31a1a6f). The decks keep 0.15 ns and
  1e-3, where the errors were 0.04% or less.
