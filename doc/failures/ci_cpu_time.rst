CI over 180 CPU minutes with the ranged ladder
==============================================

Seen
  The whole .ci/run on a clean clone with an empty HOME, 8 cores, took 276.5 CPU minutes (16520.8 s
  user and 70.7 s system) and 44 min 18 s on commit e4799a4 (2026-12-26, 20:41 to 21:25 UTC),
  against the 180 CPU minutes that every landing must stay under, with both configurations at
  SIGNOFF PASS. The runs before it on the ranged ladder took 289 CPU minutes (adac37b, 44.9 min,
  two power_up runs stopped) and 408 (9f37e37, 67 min, the latch-hold fault's run stopped). The last
  run on the six-bit ladder took 168.2 CPU minutes (2618384, 26 min 53 s) and the one before it
  159.0.

Cause
  Two parts. First, the count grew from about 64 to about 75 us of whole-macro transient (README,
  "Run time"). The model bench's transients grew from about 7.4 to 11.5 to 13.3 us a corner with
  as many codes as before: each code now takes two to four of its 0.15 us windows after the
  0.1 us settle before it passes the settle check (ngspice logs of the model bench, CI run of
  9f37e37), so the bench went from about 12 to 19 us. Every clock run's search gained its two range
  trials, and the clock bench went from about 29 to 34 us over its twenty runs. Second, what a
  microsecond costs on this host depends on how many runs share it, and on the day. The macro
  bench at typ, one run of ngspice on its deck, took 137.7 and 137.5 s alone (21:50 UTC), 188.6 and
  209.0 s as two runs at once on cores 0 and 1 (``signoff sim``, 21:27 UTC), and 326 s on average
  in the 8-core run of e4799a4, where eight runs shared the machine, and the model bench's six
  transients a corner more. In the 8-core run of 8115478 the same bench's runs took 240 s each. The
  steal time that the kernel counted over the run of e4799a4 was 11 s, so the runs were not kept
  waiting by the hypervisor; each ran slower on its own core while others ran beside it.

Attempts
  1. KLU in place of ngspice's default sparse solver, for every deck and session (commit 2e5f640).
     Timed alone, one after the other, the macro deck at typ took 137.7 and 137.5 s on the default
     solver and 158.3 and 131.5 s on KLU, which is no gain beyond the spread of one run to the next.
     Against each other on two cores at once, KLU had read 16% sooner, which was that spread. KLU
     also breaks ``.noise``, which the jitter row needs. Taken back (commit 9c27764).
  2. The 100 us power-up ramps at a looser tolerance once their ramp is over. They run gear at
     reltol 1e-4 with trtol 3 and a 10 ns bound from start to end, because bias_ok's release
     during the ramp stops the run under anything looser (failure note "Trapezoidal integration on
     the power-up bench"); with the ring running after en that costs about 1.5 times the 1 us
     ramps' settings a microsecond. An option given while the deck's own run is stopped holds from
     the resume (one given while a transient started by the ``tran`` command is stopped does not:
     the clock bench's session kept its first reltol), so the deck stopped 0.2 us before en, set
     reltol 1e-3, deleted the stop and resumed. Run alone from the decks of the CI run of 38c3fc2
     (2026-12-27, 01:08 to 01:40 UTC), it cut the run at typ with vref present from 438 to 281 CPU
     seconds and at slow with vref late from 382 to 241, with the same overlap, idle level and cycle
     count and peak vdd_int within 0.7 mV. But ``signoff sim signoff/ishi_tick.toml power_up
     --corner typ,slow,fast --at ramp_us=100`` stopped three of the six runs with the ring on
     "timestep too small" on vdd: typ with vref late at 101.99 us, slow with vref present at
     100.525 us and fast with vref late at 101.46 us. On those three, reltol 3e-4 after the stop
     stopped the fast run at 101.76 us; trtol 7 at reltol 1e-4 went through in 363 to 493 CPU
     seconds, no saving that the spread between runs shows; the trapezoidal rule at reltol 1e-3
     stopped every one between 100.53 and 101.55 us. Dropping the supply's 2 ohm and 100 pF (an
     ideal source on vdd, which removes the stiff node) ran the run at typ with vref present in
     390 CPU seconds against 438 under the deck's settings, and with the stop and reltol 1e-3 the
     run at slow with vref present still stopped at 100.525 us, on vref. Taken back: the deck is as
     before.
  3. The clock bench's final run at reltol 1e-3 and a 0.08 ns bound, with the trials kept at reltol
     1e-4 and 0.12 ns, and the fine step's two codes measured only at the trim point, where the
     trim_step row reads them (commit aa48371). Each run's final window of the whole macro took
     about two thirds of the CPU time, and read within 0.022% of a converged run of the same window
     at typ (25 C, 3.3 V), slow (-40 C, 2.7 V) and fast (125 C, 3.6 V), with duty within 0.09
     points and gaps within 0.017 ns ("Numerical accuracy", doc/). The trials' settings stay: at
     reltol 1e-3 and 0.08 ns the step watch at fast saw its periods scatter past its 0.05% band,
     and at 0.06 ns the trials cost as much as before. ``signoff sim signoff/ishi_tick.toml clock``
     on all twenty runs, three corners and five samples, took 76.6 CPU minutes (4574.8 s user and
     19.7 s system, 8 cores, 2026-12-27, 01:59 to 02:13 UTC, with four power-up runs beside it for its
     first six minutes), where its runs took 103.9 minutes
     in the 8-core CI run of e4799a4 and 82.5 in the 2-core run of 9c27764; every clock row was met,
     with the same codes at every corner and sample. The CI run of aa48371 (clean clone, empty HOME,
     8 cores, 2026-12-27, 02:23 to 03:02 UTC, two helpers editing and running short Icarus runs
     beside it) took 231.7 CPU minutes (13836.8 s user, 63.6 s system) and 39 min 0 s, SIGNOFF PASS
     for both configurations: 44.8 fewer than e4799a4, and still 51.7 over 180.

  Tried on the model bench and not taken: its settle check's rail limit at 0.6 mV in place of
  0.15 mV cut two windows of about 105 a corner and 4% of its CPU time at typ (803 against 836 CPU
  seconds, run beside the unchanged bench, 01:24 UTC), since what holds its codes back is the period
  check after the larger code steps, not the rail; and its windows at reltol 1e-3 and 0.08 ns took
  1059 and 1066 CPU seconds at typ and fast, more than the present settings.

Measured on two cores
  The whole .ci/run on two cores (``taskset -c 0,1``, so signoff runs two jobs at a time), on
  commit 9c27764, as a machine of two cores would run it (21:56 to 23:53 UTC): 229.7 CPU minutes
  (13731.4 s user, 49.0 s system) and 116 min 38 s, both configurations SIGNOFF PASS with every
  figure as on 8 cores. The clock bench's runs took 82.5 minutes in all against 103.9 on 8 cores.
  Fewer runs at once cost less CPU time here, but two cores still run over 180 CPU minutes, and
  within 120 minutes of wall time by 3 min 22 s only.

Seen again
  With the spread mode, the CI run of commit 4317376 (clean clone, empty HOME, 8 cores, nothing
  else running, 2026-12-27, 04:03 to 04:53 UTC) took 338.2 CPU minutes (20204.4 s user, 87.2 s
  system) and 49 min 56 s. The count grew by about 6 us, but every bench's runs took longer than in
  the run of aa48371, those with no change but spread_dac at code 16 too (pushing 18.9 against 10.5
  minutes of runs, macro 24.2 against 17.5). spread_dac is much of it: the pushing deck at typ from
  that run's folder took 137.4 CPU seconds as it stands and 106.8 with spread_dac's instance
  removed, the two run side by side (04:54 UTC). Its units carry a few nanoamperes each, and a
  cheaper equivalent for the benches that hold it at code 16 is the next thing to try.

Open
  The figure stands in the pending list (``ci_cpu_time``), after the three attempts above. What is left, with what each might save: the model bench's settle after a large code
  step made long enough that its first window passes the period check (about one window of 0.15 us
  in three); the 100 us power-up ramps split in two decks, the ramp to 0.2 us before en under the
  present settings and the rest from its saved node voltages under the 1 us ramps' settings and
  bound (about a third of those six runs, if the restart from saved voltages holds the figures); and
  the 100 us ramps started first, which shortens the wall time and not the CPU time.
