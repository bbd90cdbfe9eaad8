Two mismatch samples stopped the clock bench
============================================

Seen
  The CI run of commit 31a1a6f (.ci/run on a clean clone, 2026-12-26) ended SIGNOFF FAIL: the clock
  bench stopped on samples 3 and 4 at typ with "code 31 still settling after 4 windows: vdd_int
  moved 0.022 mV, the period 0.035%" (and the same at code 30 for sample 4), so trim_mismatch,
  high_match_mismatch and gap_mismatch had no value for them. An earlier draw of five samples had
  stopped once in the same way, at code 16.

Cause
  The periods of sample 3's trial windows at code 31, printed by a probe of the same session, were
  20006.9, 19999.2, 20000.5 and 20000.3 ps, and the same in every later window: the first whole
  cycle after each stop of the transient read 7 ps long, and the rest agreed within 2 ps. One
  window of 0.5 us without a stop gave 20006.7 ps for its first cycle and 20000.0 +- 0.5 ps after
  it. The solver restarts at every stop, and depending on where in the cycle the stop falls, the
  next edge moves by up to 7 ps. Near 50 MHz a 0.1 us window is five whole periods, so every window
  stopped at the same point of the cycle and repeated the error, which the settle check (first
  against last period, 0.03%) read as a period still moving. The circuit had settled. The window
  count (four) was also fixed by hand rather than by the settling that trim_sar allows for.

Fix
  A trial leaves out the first whole cycle of its window where four edges or more remain
  (``window_edges``), in its frequency and in its settle check. The window count follows
  trim_sar's 1 us between windows: a trial may repeat its window until 1 us after the code change
  (nine windows after the 0.1 us settle), and a search that still moves then has failed. The clock
  bench at each corner's trim point watches the search's first step (32 to 16 or 48) for 0.6 us
  and prints ``step_settle_us``, the time until every period lies within 0.05% of the settled one;
  the own row ``trim_step_settle`` holds it under 1 us. Rerun on the same two samples with the fix
  (the bench run by hand on the CI run's headers and netlists), both trimmed to code 31: -0.035%
  and +0.287%.
