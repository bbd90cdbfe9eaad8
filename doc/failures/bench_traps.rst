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

A step bound too loose for the 100 us ramp
  With the ring parked until en, the power_up deck's 100 us ramp was tried at a 50 ns step bound.
  The run with vref late stopped at 18.2 us (timestep too small on vdd), at 0.6 V of supply, where
  clear_n was falling and the lv logic on a 0.43 V vdd_int was switching (scratch run at typ,
  2026-12-25). The same run went through at 5, 10 and 20 ns, in 166, 135 and 116 s of CPU; the
  bench uses 20 ns, and every 100 us point at the three corners ran through with it.

A first en window too short for a late vref
  With vref rising 0.1 us after en, a 1.2 us first window gave 18 ph1 cycles at typ on the 100 us
  ramp, under the 20 that power_up_runs needs (scratch run, 2026-12-25). I_R climbs from its
  start-up level for about 0.5 us before bias_ok, and the LDO and int_ok add about 0.3 us, so the
  first ph1 came 0.84 us (typ and fast) and 0.96 us (slow) after en. The window is now 1.7 us.

signoff sim runs a bench's points side by side
  ``signoff sim signoff/ishi_tick.toml power_up --corner typ`` started four ngspice runs at once.
  To keep within a share of the machine's cores we start it under ``taskset -c``, and it then
  runs as many at a time as it has cores.

A stop at bias_ok's trip on the slow 100 us ramp
  In the whole ``signoff run signoff/ishi_tick.toml`` of 2026-12-25 (12:34 UTC), with the ring
  extracted, the power_up run at slow with vref late on the 100 us ramp stopped at 100.99 us
  (timestep too small on vdd), 0.2 us after vref arrived, as I_R rose through bias_ok's trip and the
  detector's first stage fell from 2.69 to 2.17 V within 80 ns. A pulse source with a corner every
  1 ns from 0.1 us before en stopped the run at the same instant, so the step bound was not the
  cause. Scratch copies of that run went through with ``.option rshunt=1e12`` (1 Tohm from every
  node to ground) or with gmin raised to 1e-11, and stopped with 1 nF of decoupling, 0.1 ohm of
  supply resistance or itl4 = 100. With the shunt, the next whole run (13:43 UTC) stopped at fast
  on the 100 us ramp with vref present, at 74.5 us (timestep too small on vdd). Of four scratch
  variants of the two stopped runs, gmin at 1e-11 alone, and the shunt with 2 ohm of supply
  resistance in place of 0.5 ohm, took both through, and then all 21 power_up runs at the three
  corners (``signoff sim signoff/ishi_tick.toml power_up`` in two worktrees, 2026-12-25, 14:38 UTC).
  The CI run on a clean clone of commit 0cc5cce (15:16 UTC), with gmin at 1e-11, met every power_up
  row, but the latch-hold fault's run at slow stopped at 1.24 us (timestep too small on vdd), so the
  faults check failed. The shunt with 2 ohm took that fault run through at all three corners, and at
  fast the fault still drove a phase to 99.99% of vdd (scratch runs of the fault's decks). The deck
  keeps the 1 Tohm shunt and 2 ohm, which drop 0.6 mV at the macro's 0.3 mA. The CI run on a clean
  clone of commit bd3cc31 (15:51 UTC) then took all 21 power_up runs and the fault's three through,
  and caught the fault (99.993% at fast).

A stop in a mismatch sample at fast
  Run by hand (``signoff sim signoff/ishi_tick.toml clock --corner fast --at temp=25 --at vdd=3.3
  --samples 5``, 2026-12-25), sample 2 stopped in its fifth trial window, at 3.12 us (timestep too
  small on vdd). The bench's command, run again in a scratch folder on the header that signoff had
  written for that sample with ``rshunt=1e12`` added to its ``.option`` line, ran through (code 11,
  +0.22%). The clock bench does not carry the shunt: CI runs it at the typical samples and the
  corner points, which ran through in every whole run of that day without it.

A model parameter that Icarus dropped without failing
  The first model bench run (``signoff sim signoff/ishi_tick.toml model --corner typ``, 2026-12-25,
  17:43 UTC) passed its parameters to Icarus as ``-P`` values written as NumPy scalars
  (``np.float64(50.909)``). iverilog printed "invalid value specified for defparam" and exited 0, so
  the model ran at its defaults and read 50.000 MHz at every code 32 point. Every value is now
  written as a plain float, every Icarus compile of the benches and records goes through one helper
  (benches/icarus.py) that fails on any "error" in iverilog's messages, and the model bench fails
  when the model does not reproduce F0 at its trim point.

Trial windows too short at slow, and period noise in the settle check
  The model bench's trials first used the clock bench's 0.1 us windows. At slow, code 0 runs near
  25 MHz, and a window held one whole period, so the run stopped ("1 whole cycles in a window at
  code 0", 18:13 UTC). With 0.15 us windows a typ run then stopped at code 8 ("still settling after
  4 windows", the period moving -0.043% first to last) with vdd_int steady to 0.003 mV: the first and
  last periods of settled windows differ by 0.02% to 0.04% in these runs. The model bench, which is
  held to 2%, takes a trial once they agree to 0.1%; the clock bench keeps 0.03%.

A singular matrix that gmin stepping recovered
  In the CI run of commit a3f2aa3 the model bench stopped at typ on its -40 C transient: "Warning:
  singular matrix: check node n.xdut.xldo.xr1.nr1#i1", the internal node of the LDO's new rppd
  nulling resistor, in the operating point's first Newton steps. ngspice went on with dynamic gmin
  stepping, which completed, and the run was sound, but the bench's session treated every singular
  matrix as fatal. The session now drops a singular-matrix warning once ngspice reports that gmin
  or source stepping completed after it, and keeps every other error (benches/ngspice_session.py,
  with its own pytest tests). The same transient then ran through (``signoff sim
  signoff/ishi_tick.toml model --corner typ``, 2026-12-26). The trials' start check still fails a
  start whose vdd_int is not flat at the reference.

A logic bench stopped by a limit in seconds
  In the CI run of commit 3182f66 (a clean clone, 2026-12-27, 18:25 UTC) every bench ran about twice
  as long as in the CI run of 08ba065, and the logic bench's first Icarus run, which takes 51 s
  alone, hit benches/icarus.py's two-minute time-out; logic_bench and logic_reset had no value, and
  the logic_window_high fault, whose bench failed without it, could catch nothing. The helper now
  sets no limit in seconds: trim_sar_tb ends by its own watchdog in simulated time, and signoff's
  time-out of each bench bounds the command. That time-out is 20 minutes for the logic bench (2.8
  minutes alone, ``signoff sim signoff/ishi_tick.toml logic``), 60 for the model bench (23.4
  minutes at one corner in that run, against 30) and 30 for the flow (10.2, against 15). ring_alone
  dropped its 30-minute limit on ngspice for the same reason.
