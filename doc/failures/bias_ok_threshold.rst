bias_ok threshold at the resistor crossings
===========================================

The bias_ok detector copies one unit of I_R (M26, cascoded by M27) into an rhigh resistor R3, and
bias_ok rises once that drop turns on M28, a wide hv NMOS loaded by a 1/8-unit copy (M20). The
threshold current is then M28's vgs over R3, which comes from neither vref nor the supply. R3 is
rhigh alone, because the composite's rsil part would need some 10,000 squares at this current.
rhigh falls about 2300 ppm/K, so M28 runs in weak inversion, where its vgs falls about as fast.

Seen
  First sizing: M28 10 um / 1 um, loaded by 0.6 uA. A DC sweep of vref with bias_gen alone (the deck that
  became benches/bias_trip.sp, scratch runs of 2026-12-25) put the trip at vref = 0.96 V at typ,
  slow and fast, but at 1.21 V with ss transistors, bcs resistors, 125 C and 2.7 V. There bias_ok
  would never rise with a 1.2 V reference. ff with wcs at 125 C gave 0.79 V.

Cause
  rhigh against the composite moves by -5.6% to +3.7% between the resistor corners, and M28's vgs
  moved by about +-10% between ss and ff at 125 C at that current density. At ss and bcs both push
  the trip up.

Fix
  M28 20 um / 1 um (two fingers) at the same 0.6 uA load, so it sits deeper in weak inversion, and
  R3 93 um long. The first figures for this sizing (0.954 V at typ, 1.167 V with ss transistors and
  bcs resistors at 125 C) were taken before the composite resistor went from Rsil/Rhigh 0.69 to 0.56.
  A scratch copy of the crossing's deck with the old lengths gives 1.167 V again. With the present
  composite the trip comes out as follows (2026-12-26). The three corners come from ``signoff sim
  signoff/ishi_tick.toml bias_trip --corner typ`` (slow, fast), the crossings from ``signoff sim
  benches/crossings.toml bias_trip --corner NAME``, and the points off a named corner from the same
  commands with ``--at temp=`` or ``--at vdd=``.

  ============================  ==============  =========  =============
  Transistors, resistors, T, V  Corner          Trip vref  Share of 1.2 V
  ============================  ==============  =========  =============
  tt, typ, 27 C, 3.3 V          typ             0.953 V    79%
  ss, wcs, -40 C, 2.7 V         slow            0.993 V    83%
  ff, bcs, 125 C, 3.6 V         fast            0.879 V    73%
  ss, bcs, -40 C, 2.7 V         ss_bcs          1.087 V    91%
  ss, bcs, 125 C, 2.7 V         ss_bcs_hot      1.119 V    93%
  ss, bcs, 125 C, 3.6 V         ss_bcs_hot      1.113 V    93%
  ff, wcs, -40 C, 3.6 V         ff_wcs          0.843 V    70%
  ff, wcs, 125 C, 3.6 V         ff_wcs          0.732 V    61%
  ff, bcs, 125 C, 2.7 V         fast_hot_low    0.887 V    74%
  tt, typ, -40 C, 2.7 V         typ             0.957 V    80%
  ============================  ==============  =========  =============

  I_R follows vref at a given corner, so the last column is also the share of that corner's own I_R
  at which bias_ok rises.

Mismatch at ss with bcs resistors, 125 C
  Five fixed-seed mismatch samples of bias_gen at that crossing, ``signoff sim
  benches/crossings.toml bias_trip --corner ss_bcs_hot --samples 5`` (2026-12-26):

  ======  =========
  Sample  Trip vref
  ======  =========
  1       1.110 V
  2       1.107 V
  3       1.102 V
  4       1.114 V
  5       1.128 V
  ======  =========

  The five give a sigma of 9.7 mV about a mean of 1.112 V. The highest sample leaves 72 mV (6.0%)
  under the 1.2 V reference, and the nominal trip plus three of these sigmas (1.148 V) leaves 52 mV
  (4.3%). That margin is what the bandgap's own error may take, which the specification does not
  give. The supply moves the trip by 6 mV from 2.7 V to 3.6 V, as expected for a threshold that does
  not come from the supply.

  At the other end the trip falls to 0.732 V with ff transistors and wcs resistors at 125 C, so
  bias_ok can rise with I_R at 61% of its value there, well under the 80% of the typical corner.
  The latch hold waits for int_ok as well, which trips at 0.79 to 1.09 V of vdd_int (failure note
  "A phase pulse at power-up with en low"). Mismatch was run at ss_bcs_hot only.

Power-up at the low trip
  The power_up bench ran at ff_wcs and fast_hot_low on the 1 us ramp with ``signoff sim
  benches/crossings.toml power_up --corner NAME --at ramp_us=1 --at vref_case=0,1,2`` and, for the
  hold row, ``--at ramp_us=1 --at en_low=1``. At ff_wcs the 100 us ramp ran once, with vref present
  (``--at ramp_us=100 --at vref_case=0``). All ran on 2026-12-26 on the sources of commit ea51a78,
  under the crossings configuration's gear method at reltol 1e-4, where the sign-off runs the 1 us
  ramp on the damped trapezoidal rule. The figures are those that the post script prints.

  ============  ======  ========  ==========  ===========  ==========  ========
  Corner        Ramp    vref      overlap_ns  vint_peak_v  run_cycles  idle_pct
  ============  ======  ========  ==========  ===========  ==========  ========
  ff_wcs        1 us    present   0           1.2959       31          2.318
  ff_wcs        1 us    late      0           1.2691       34          2.318
  ff_wcs        1 us    absent    0           0.70159                  2.273
  ff_wcs        1 us    en low    0           1.2959                   2.273
  ff_wcs        100 us  present   0           1.2701       31          2.138
  fast_hot_low  1 us    present   0           1.2843       54          2.814
  fast_hot_low  1 us    late      0           1.2842       68          2.814
  fast_hot_low  1 us    absent    0           0.6156                   2.773
  fast_hot_low  1 us    en low    0           1.2511                   2.773
  ============  ======  ========  ==========  ===========  ==========  ========

  Every run meets the rows power_up_overlap, power_up_rail, power_up_runs, power_up_idle and
  power_up_hold. The rail comes closest, 1.296 V at ff_wcs against 1.32 V, and that peak falls at
  the end of the 1 us ramp with en still low.

  To see where the hold lets go, scratch copies of these runs' decks were run again with bias_gen's,
  the latches' and the resampler clear's nodes saved (2026-12-26). They print the same figures as
  the runs above. The next table gives vref, vdd_int and I_R when bias_ok rises to stay high,
  and the supply, vdd_int and I_R when latch 1's hold falls. The resampler's
  clear_n follows the hold within 6 ns. I_R is read as the drop across the bias loop's resistor
  (node fb), as a share of its settled value of 1.199 V. The fast_hot_low line with vref present is the run
  with en held low, whose ramp is the same.

  ============  ======  ========  ==================================  ==============================
  Corner        Ramp    vref      bias_ok rises (vref, vdd_int, I_R)  hold falls (vdd, vdd_int, I_R)
  ============  ======  ========  ==================================  ==============================
  ff_wcs        1 us    present   0.736 V, 0.557 V, 78%               2.67 V, 0.876 V, 91%
  ff_wcs        1 us    late      1.200 V, 0.544 V, 64%               3.60 V, 0.990 V, 100%
  ff_wcs        100 us  present   0.746 V, 0.00 V, 62%                2.26 V, 0.751 V, 63%
  fast_hot_low  1 us    present   0.958 V, 0.323 V, 83%               2.51 V, 0.919 V, 96%
  fast_hot_low  1 us    late      1.200 V, 0.373 V, 77%               2.70 V, 0.915 V, 100%
  ============  ======  ========  ==================================  ==============================

  On the 1 us ramp I_R runs ahead of vref, because the start-up device still pulls pg low, so even
  at ff_wcs bias_ok rises with I_R at 78%. The hold then waits for int_ok and lets go at 0.876 V of
  vdd_int. On the 100 us ramp I_R follows vref, bias_ok rises at 62% as the DC sweep predicts, and
  the LDO brings vdd_int up to vref in 0.6 us. int_ok trips at 0.74 to 0.75 V there, just as vdd_int
  reaches vref, so the hold lets go at vdd_int = 0.751 V, close to the trip's own vref. The phases
  then stayed under 2.2% of vdd until en, 38 us later, and en ran 31 cycles with no overlap.

  At ff_wcs the start-up current alone takes I_R past the trip. With vref absent, and with vref late
  until it arrives, bias_ok is high from 0.645 to 1.445 us, I_R reaches 107% of its nominal value at
  the end of the ramp, and the LDO, with no reference, lifts vdd_int to 0.702 V. int_ok stays low,
  so the hold stays on and the phases stay low. At fast_hot_low the same start peaks at 57% of
  nominal and bias_ok stays low. At the fast corner it also stays low, but fb peaks at 0.870 V, only
  9 mV under that corner's trip of 0.879 V.

  Hot ff transistors also give a short pulse early in the 1 us ramp, before either the supply trip
  or the detector can hold bias_ok low. Between 0.7 and 0.85 V of supply bias_ok rises to 68% of vdd
  at ff_wcs, 78 to 79% at fast_hot_low and 92% at the fast corner, while int_ok still reads high at
  that supply. At fast_hot_low the hold falls for 27 to 29 ns at 0.40 to 0.47 V of vdd_int, and at
  the fast corner for 35 ns at 0.39 to 0.50 V, with clear_n rising each time. Both come back before
  the supply reaches 0.9 V and hold for another 0.6 us before the final release, so whatever the
  pulse leaves is cleared again. At ff_wcs the hold falls only to 59 to 64% of vdd, and the 100 us
  ramp shows no pulse.

  The fast corner's figures in the last two paragraphs come from scratch copies of the runs of
  ``signoff sim signoff/ishi_tick.toml power_up --corner fast --at ramp_us=1 --at en_low=1`` with
  vref present and absent (2026-12-26), under the sign-off's own solver settings.

  The macro therefore powered up safely at both crossings in every run. The item stays open, because
  on a slow ramp at ff_wcs the clear lets go at 0.751 V of vdd_int, about 50 mV under the 0.8 V that
  the detector's sizing aims for, and without vref only int_ok keeps the hold there. The 100 us ramp
  with vref late or absent, the 100 us ramp at fast_hot_low and mismatch were not run at these
  crossings.
