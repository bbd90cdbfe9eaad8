Numerical accuracy
==================

The ring's starved stages have slow edges, and ngspice integrates them with too large a step unless
the step is bounded. Under the first sign-off settings (gear, reltol 1e-4, a 0.5 ns bound) the macro
read 0.26% low at typ, 0.18% at slow and 0.31% at fast against a converged run. The settings now
are:

=========================================  ==========  ======  ==========
Runs                                       Method      reltol  Step bound
=========================================  ==========  ======  ==========
Decks: macro, enable, pushing              trap        1e-3    0.15 ns
Clock bench trials, model                  trap        1e-4    0.12 ns
Clock bench final run                      trap        1e-3    0.08 ns
power_up, 1 us ramp                        gear        1e-3    0.3 ns, 1 ns without the ring
power_up, 100 us ramp                      gear        1e-4    10 ns
ring_alone (signoff/ring.toml)             gear        1e-4    20 ps
=========================================  ==========  ======  ==========

The method and the decks' reltol are signoff/ishi_tick.toml's [spice] options, and the bounds and the
sessions' reltol come from benches/solver.inc, which every bench includes through the header. The
clock and model benches run tighter than the decks because they judge frequencies to a few
hundredths of a percent, and because at reltol 1e-3 single periods scatter by 0.09%, more than the
trials' settle checks allow (failure note "Trim trials at the sign-off's tolerance"). The power_up
bench's figures are levels, overlaps and cycle counts, and its settings are the cheapest that took
every run through (failure note "Trapezoidal integration on the power-up bench").

The converged reference is the trapezoidal rule at reltol 2e-5 with a 0.05 ns bound for every
transient (benches/converged.toml with benches/solver_converged.inc). On the macro bench at typ it
reads 51.0924 MHz, against 51.0925 MHz at reltol 1e-3 with the same bound and 51.086 MHz under
gear at reltol 2e-5, so it has stopped moving by 0.02%.

How each frequency compares
---------------------------

``make accuracy`` runs the frequency benches at each corner under both settings, prints each figure
beside its converged value (benches/accuracy.py) and records the CPU time of each ``signoff sim``.
The figures below are from ``make -j3 accuracy`` on the sources of commit 3254531 (2026-12-26, 06:26
to 07:20 UTC, beside other runs on the same machine, so the CPU times read somewhat high). The
LDO's nulling resistor changed after that commit. It moves no DC point, but the rail recovers from
en along another path, and the CI run of commit 8bf0fc3 reads the macro bench at typ 0.040% higher
(51.1224 MHz), the clock bench at fast, 125 C and 3.6 V 0.021% lower, and the other frequencies
within 0.016% of the ones here. The solver's error, the difference between the two columns, was
not measured again on that netlist.

======================================  ======  ==========  =========  ========  ===============
Figure                                  Corner  Sign-off    Converged  Error     CPU s, ours /
                                                                                 converged
======================================  ======  ==========  =========  ========  ===============
macro.freq_mhz (code 32)                typ     51.1018     51.0924    +0.018%   266 / 973 (a)
\                                       slow    37.8576     37.8567    +0.002%   268 / 946 (a)
\                                       fast    68.3805     68.3695    +0.016%   280 / 979 (a)
enable.final_mhz                        typ     51.1078     51.0918    +0.031%   (a)
\                                       slow    37.8544     37.8561    -0.005%   (a)
\                                       fast    68.3971     68.3688    +0.041%   (a)
pushing.freq_mhz, highest error         typ     51.1266     51.1132    +0.026%   (a)
\                                       slow    37.9088     37.8941    +0.039%   (a)
\                                       fast    68.4066     68.3890    +0.026%   (a)
clock.freq_mhz, 25 C, 3.3 V             typ     49.7456     49.7458    -0.0005%  200 / 331
\                                       slow    50.1448     50.1451    -0.0007%  203 / 345
\                                       fast    49.6498     49.6507    -0.0019%  225 / 356
clock.freq_mhz, -40 C, 2.7 V            typ     49.0562     49.0620    -0.012%   202 / 315
\                                       slow    49.0225     49.0290    -0.013%   194 / 326
\                                       fast    49.7587     49.7669    -0.017%   199 / 323
clock.freq_mhz, 125 C, 3.6 V            typ     49.6601     49.6495    +0.021%   156 / 268
\                                       slow    50.7420     50.7435    -0.003%   176 / 291
\                                       fast    48.4437     48.4291    +0.030%   169 / 282
ring_alone.freq_mhz (b)                 typ     47.7780     47.7777    +0.001%   95 / 174
\                                       slow    44.1164     44.1175    -0.002%   86 / 180
\                                       fast    48.0620     48.0512    +0.022%   87 / 171
======================================  ======  ==========  =========  ========  ===============

(a) One ``signoff sim`` ran the macro, enable and pushing decks of a corner together, so their CPU
time is given once, on the macro row. (b) The ring's own deck, taken from
``signoff sim signoff/ring.toml ring_alone --corner NAME`` and run again by hand with trap, reltol
2e-5 and a 10 ps bound (2026-12-26).

The clock bench's percentages, against their converged values, differ by at most 0.002 points in
the trim error (the same code at every corner: 30, 53 and 9), 0.008 points in the drift at -40 C
and 0.043 points in the drift at 125 C (fast). The trials on the frequency-setting blocks read
between 0.003% below and 0.033% above their converged values (the difference between the two
runs' ``trial_offset_pct``, since the final frequencies agree). Every frequency in the table is
within 0.05% of its converged value. The supply current reads up to 0.9% high under the decks' reltol of 1e-3
(macro.idd_ua, 325.4 against 322.9 uA at typ); its limit of 450 uA lies 38% above it.

The model's block runs
----------------------

The model bench's transistor frequencies are trial windows under the clock bench's session
settings, at 24 points a corner from 25 to 104 MHz. ``signoff sim benches/converged.toml model
--corner NAME`` (2026-12-26, 09:18 UTC, on the sources of commit 5783d1b, whose circuits are those
of 8115478) was compared point by point with the model runs of the final CI run of commit 8115478:

======  ===================  ==================  =====================  ===============
Corner  F0 (code 32), error  Points, least       Points, greatest       CPU s, converged
======  ===================  ==================  =====================  ===============
typ     -0.016%              -0.035% (code 63)   +0.006%                1252
slow    -0.003%              -0.015%             +0.009%                1256
fast    -0.025%              -0.081% (code 63)   +0.003%                1247
======  ===================  ==================  =====================  ===============

Every point under 90 MHz is within 0.05%. At the fast corner the four points above 90 MHz (codes
56 and 63, 91 to 104 MHz) read 0.049% to 0.081% low, since a step bound of 0.12 ns is a larger
share of a shorter period. They stand in the pending list: a tighter bound for the model's sessions
alone would cost about half the model bench's 30 CPU minutes again, and the law's own error
against the transistors, at most 0.46%, is held to 2%.

On the ranged ladder
--------------------

The ladder's range came after the runs above. Its clock bench at the three trim points and the
model bench at fast were compared again under both settings, ``signoff sim CONFIG clock --corner
NAME --at temp=25 --at vdd=3.3 --samples 0`` and ``signoff sim CONFIG model --corner fast`` for
signoff/ishi_tick.toml and benches/converged.toml, on the sources of commit 92e05bb (2026-12-26,
15:20 to 15:52 UTC, beside other runs on the same machine, so no CPU times are given):

======================================  ======  ==========  =========  ========
Figure                                  Corner  Sign-off    Converged  Error
======================================  ======  ==========  =========  ========
clock.freq_mhz, 25 C, 3.3 V             typ     49.9916     49.9929    -0.003%
\                                       slow    50.1217     50.1253    -0.007%
\                                       fast    50.0248     50.0248    -0.000%
model.f0_mhz (reset code)               fast    70.6822     70.7080    -0.037%
======================================  ======  ==========  =========  ========

The codes are the same under both settings (range 1 and fine code 28, range 2 and 34, range 0 and
25), the trim errors agree within 0.008 points and ``trial_offset_pct`` within 0.015 points. The
model's block points at fast read within 0.05% up to 85 MHz and 0.054% to 0.122% low above it:
-0.054% at range 2 and fine code 24 at -40 C (85.7 MHz), -0.057% to -0.075% at range 2 and fine
code 44 (95 to 100 MHz) and -0.122% at range 3 and fine code 63 (133 MHz). The section below
compares them again with the points added since. The drift points, the decks, the model at slow,
and the power_up bench's new trtol were not compared again.

The model's points across the ladder's ends
-------------------------------------------

The model bench gained points at both ends of the ladder at -40 and 125 C (failure note "Model
missed the transistors by 2.2% at the top of the ladder"). ``signoff sim benches/converged.toml
model`` at typ and fast was compared point by point with ``signoff sim signoff/ishi_tick.toml
model`` at the same corners, both on the sources of commit 9818108 (2026-12-27, 15:09 to 15:34
UTC, several runs side by side, so no CPU times are given). F0 reads 0.012% (typ) and 0.034%
(fast) low. Every point up to 85 MHz is within 0.05%. Above it the points read low by more, since
the step bound is a larger share of a shorter period:

======  ================================  =============  ==================
Corner  Points                            Frequencies    Error
======  ================================  =============  ==================
typ     range 3, fine 54 and 63           88 to 103 MHz  -0.053% to -0.066%
fast    range 2, fine 24, -40 C           85.7 MHz       -0.056%
fast    range 2, fine 44                  95 to 100 MHz  -0.058% to -0.077%
fast    range 3, fine 54                  116 to 134 MHz -0.098% to -0.130%
fast    range 3, fine 63                  120 to 141 MHz -0.105% to -0.146%
======  ================================  =============  ==================

These stand in the pending list. The slow corner was not run again: its highest point is the top
code at -40 C, 76.3 MHz. The converged law reads the compared points within 0.01 points of the
sign-off's at typ and fast (-0.336% to +0.290%, and -0.431% to +0.634%).

The clock bench's final run at reltol 1e-3
------------------------------------------

From commit aa48371 the clock bench's final run of the whole macro runs at reltol 1e-3 with a
0.08 ns bound, to cut CI's CPU time (failure note "CI over 180 CPU minutes with the ranged
ladder"); its trials keep their settings. The final window (en at 0.05 us, window from 0.40 to
0.60 us) was run alone at each setting from a settled start at a fixed code (2026-12-27, 00:50 to
01:52 UTC, several runs side by side, so the times are wall seconds of runs sharing the machine):

============================  ====  =============  =============  =============  ===========
Point                         Code  reltol 1e-3,   reltol 1e-4,   Converged      Wall s,
                                    0.08 ns        0.12 ns                       1e-3 / 1e-4
============================  ====  =============  =============  =============  ===========
typ, 25 C, 3.3 V              92    49.99757       49.99160       49.99290       112 / 208
                                    (+0.009%)      (-0.003%)
slow, -40 C, 2.7 V            162   48.96780       48.95471       48.95709       150 / 208
                                    (+0.022%)      (-0.005%)
fast, 125 C, 3.6 V            25    49.62579       49.62128       49.61661       115 / 180
                                    (+0.019%)      (+0.009%)
============================  ====  =============  =============  =============  ===========

At slow and fast the duty cycles read 0.04 to 0.09 points below the converged run's and the gaps
0.001 to 0.017 ns above. At reltol 1e-3 a 0.15 ns bound, the decks' bound, read +0.073% at typ, and
0.10 ns let single periods of the frequency-setting blocks scatter by 0.09%.

The whole clock bench at the three trim points (``signoff sim signoff/ishi_tick.toml clock``, all
its runs, 01:59 to 02:13 UTC) against the converged runs of the table above: 49.99757 against
49.99290 MHz at typ (+0.009%), 50.12821 against 50.12526 at slow (+0.006%) and 50.03780 against
50.02482 at fast (+0.026%), with the same codes, so the trim errors read 0.009, 0.006 and 0.026
points above their converged values. A drift figure is the final run's frequency over its trial's
at the same code, whose settings did not change, so its error moves by the final window's, at
most 0.022 points at the points above; the drift points as wholes were not run converged again.

What was not compared
---------------------

- The drift points at -40 C with 3.6 V and at 125 C with 2.7 V, and the five mismatch samples: they
  run the same netlists under the same settings as the points in the table.
- The power_up bench under its gear settings: its figures are levels and cycle counts, and what its
  settings must do is take every run through.
- The jitter, which comes from .noise, not from a transient.
