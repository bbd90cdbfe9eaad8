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
  2. The whole .ci/run on two cores (``taskset -c 0,1``, so signoff runs two jobs at a time), on
     commit 9c27764, as a machine of two cores would run it (21:56 to 23:53 UTC): 229.7 CPU minutes
     (13731.4 s user, 49.0 s system) and 116 min 38 s, both configurations SIGNOFF PASS with every
     figure as on 8 cores. The clock bench's runs took 82.5 minutes in all against 103.9 on 8 cores.
     Fewer runs at once cost less CPU time here, but two cores still run over 180 CPU minutes, and
     within 120 minutes of wall time by 3 min 22 s only. Not a fix; it measures what the count
     costs on the machine that the limit is set for.

Open
  The figure stands in the pending list (``ci_cpu_time``). Not tried yet, with what each might
  save: the model bench's settle check held to what its row needs (its windows pass on the rail
  moving under 0.15 mV and the period under 0.1% within one window, which holds its points to a few
  hundredths of a percent where its row allows 2%; which of the two checks holds its codes back for
  two to four windows has not been read out, and if each code ended after its first window the
  bench would count about 10 us in place of 19, with the model's numerical error stated again); and
  the 100 us power-up ramps started first, which shortens the wall time and not the CPU time.
