Block benches at the crossings of the ranges
============================================

The specification's corners put slow transistors with cold and low supply, and fast ones with hot
and high supply. Four crossings that the ranges also allow were run once, outside CI, on each
block's shortest bench, with ``make crossings`` (benches/crossings.toml, a configuration that CI
does not run; each result in build/crossings/):

- slow_cold: ss transistors, wcs passives, 2.7 V, -40 C (the slow corner itself, as a reference);
- fast_hot_low: ff transistors, bcs passives, 125 C, at 2.7 V;
- ss_bcs: ss transistors with bcs passives, 2.7 V, -40 C;
- ff_wcs: ff transistors with wcs passives, 3.6 V, 125 C.

The same configuration holds a fifth corner, ss_bcs_hot (ss transistors with bcs passives, 2.7 V,
125 C), where bias_ok's trip is highest (failure note "bias_ok threshold at the resistor
crossings"), and the clock, macro, bias_trip and power_up benches, which ``make crossings`` does
not run.

The benches are bias_loop (bias_gen's loop and its saturation margins), bias_start (bias_gen on a
1 us ramp), ldo_loop (the LDO's loop with the ring off, and running for the phase margin),
phase_path (level shifter, latch and buffer from ideal core phases), core (ladder, ring and
splitter on an ideal 10 uA and an ideal 1.2 V rail, no trim) and ladder (trim_dac alone on the same
current). The first four ran on
2026-12-25 from 12:35 UTC on the sources of commit b1debf6. They hold no ring, so the drawn ring's
extraction, which this configuration has simulated since 2026-12-26 as the sign-off does, leaves
them as they were.

bias_gen, the LDO and the phase path
------------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - bias loop phase margin
     - at least 50 deg
     - 71.9 deg
     - 70.7 deg
     - 69.8 deg
     - 72.6 deg
   * - I_R
     -
     - 31.6 uA
     - 51.4 uA
     - 49.4 uA
     - 34.4 uA
   * - smallest saturation margin in bias_gen
     -
     - 159 mV (I_R source)
     - 238 mV (cascode)
     - 182 mV (I_R source)
     - 231 mV (I_R source)
   * - bias start-up after a 1 us ramp
     - at most 10 us
     - 0.073 us
     - 0
     - 0.015 us
     - 0.061 us
   * - bias_ok rises at
     -
     - 0.69 us
     - 0.58 us
     - 0.69 us
     - 0.44 us
   * - LDO loop phase margin, ring off / running
     - at least 50 deg
     - 86.9 / 98.3 deg
     - 76.5 / 93.2 deg
     - 82.1 / 92.1 deg
     - 81.3 / 99.9 deg
   * - LDO output
     -
     - 1.201 V
     - 1.202 V
     - 1.202 V
     - 1.202 V
   * - smallest saturation margin in the LDO
     -
     - 264 mV (tail)
     - 245 mV (load mirror output)
     - 211 mV (tail)
     - 300 mV (load mirror output)
   * - phase path rise-fall skew
     -
     - 0.202 ns
     - 0.078 ns
     - 0.184 ns
     - 0.074 ns
   * - phase path output edges (rise, fall)
     -
     - 0.30, 0.24 ns
     - 0.32, 0.29 ns
     - 0.30, 0.24 ns
     - 0.26, 0.24 ns
   * - phase path gap at the pins from a 1.5 ns input gap
     -
     - 1.65 ns
     - 1.53 ns
     - 1.63 ns
     - 1.52 ns

Every block works at every crossing, and each loop keeps its phase margin above 50 deg. The LDO's
is smallest at fast and hot with the ring off, 76.5 deg at 2.7 V against 76.6 deg at the fast
corner's 3.6 V, so the supply does not move it and the crossing adds nothing to the fast corner's
row. The LDO's phase-margin row is newer than the rest of the table. It was read with the nulling
resistor in rppd and the decap's 5 ohm series resistance in the cell (failure note "LDO phase
margin of 52.5 deg at the fast corner"), by ``signoff sim benches/crossings.toml ldo_loop --corner NAME
--at ring_running=0,1`` on 2026-12-26 at 06:06 UTC. Those runs read the same LDO output and
saturation margins as the rows above them, because the change moves no DC point. The resistor
corners move I_R by -21% to +29% about its typical 40 uA, which the trim takes up.

The ladder and the core
-----------------------

The ladder bench (benches/ladder.py every) runs trim_dac alone on an ideal 10 uA into the parked
ring, at every one of its 256 codes, and the core bench runs the ladder, ring and splitter on the
same current and an ideal 1.2 V rail at the reset code (range 1, fine code 32), so its frequency is
untrimmed, with its figures read on one cycle (the twentieth after en) at the splitter's outputs.
Both ran with ``signoff sim benches/crossings.toml ladder --corner NAME`` and ``... core --corner
NAME`` on 2026-12-26, on the sources of commit 92e05bb, the typ column from the same
configuration's typ corner (``make ladder-sweep`` runs the ladder at typ, slow and fast).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - ladder: smallest half span of a range
     - 26.45%
     - 26.54%
     - 25.78%
     - 26.54%
     - 25.78%
   * - ladder: fine steps over every code
     - 0.851 to 1.031%
     - 0.848 to 1.037%
     - 0.829 to 1.013%
     - 0.848 to 1.037%
     - 0.829 to 1.013%
   * - ladder: range steps at fine code 0
     - 31.6 to 33.5%
     - 31.8 to 33.5%
     - 30.7 to 32.5%
     - 31.8 to 33.5%
     - 30.7 to 32.5%
   * - core: frequency at the reset code, 10 uA
     - 51.31 MHz
     - 45.91 MHz
     - 55.41 MHz
     - 54.81 MHz
     - 46.54 MHz
   * - core gaps
     - 1.31, 1.33 ns
     - 1.75, 1.75 ns
     - 1.00, 1.01 ns
     - 1.42, 1.42 ns
     - 1.28, 1.30 ns
   * - core duty, p1 and p2
     - 43.0, 43.4%
     - 42.6, 41.3%
     - 44.1, 44.8%
     - 42.7, 41.7%
     - 43.8, 44.2%
   * - core high_diff
     - -0.091 ns
     - +0.280 ns
     - -0.124 ns
     - +0.200 ns
     - -0.092 ns
   * - vdd_int current
     - 81.5 uA
     - 72.5 uA
     - 97.8 uA
     - 75.8 uA
     - 93.0 uA

The ladder bench feeds an ideal current at a fixed rail, so only the transistors and the
temperature move its figures: each crossing reads exactly as the main corner of the same process
and temperature, and the smallest span and the widest steps stay at the fast and slow corners
that the rows ``ladder_span`` and ``ladder_step`` already hold, which CI measures on 32 of the 256
codes with the same extremes. The core starts with a whole p1, stops after a whole p2 and leaves
both phases and the clock low at every crossing.

At fast_hot_low the untrimmed ring runs at 55.4 MHz, 11% fast, and the core gap falls to 1.00 ns.
Trimmed to 50 MHz the gap delay's current falls with the ring's, so the gap there is longer: the
fast corner's trimmed gaps at the pins are 1.20 to 1.44 ns (CI run of commit adac37b). The
six-bit ladder's code 32 ran at 53.6 MHz and 1.04 ns here.

The ladder over the mismatch samples at typ
-------------------------------------------

``make ladder-sweep`` also runs the ladder bench at every code over the five fixed-seed mismatch
samples at typ, beside the nominal typ run. The figures below come from
``signoff sim benches/crossings.toml ladder --corner typ`` and the same with ``--samples 5``, run
once outside CI on 2026-12-26 at 20:28 UTC on the sources of commit e4799a4, which added the
per-range steps and the overlaps to the bench's output. Steps and overlaps are of trim_dac's output current;
with the ring's sensitivity of 0.77 to 1.02 (R28) a frequency step is that much of a current step.

.. list-table::
   :header-rows: 1

   * - Run
     - smallest fine step (range, fine codes)
     - largest fine step
     - smallest half span of a range
     - overlaps of ranges 0-1, 1-2, 2-3
   * - typ, nominal
     - 0.851% (range 1, 31 to 32)
     - 1.031% (range 3, 62 to 63)
     - 26.45%
     - x1.306, x1.305, x1.318
   * - sample 1
     - 0.642% (range 0, 47 to 48)
     - 1.116% (range 3, 55 to 56)
     - 26.31%
     - x1.304, x1.301, x1.315
   * - sample 2
     - 0.781% (ranges 0 to 2)
     - 1.184% (range 3, 55 to 56)
     - 26.33%
     - x1.303, x1.303, x1.315
   * - sample 3
     - 0.704% (range 1, 31 to 32)
     - 1.053% (range 3, 62 to 63)
     - 26.35%
     - x1.299, x1.308, x1.311
   * - sample 4
     - 0.594% (range 0, 55 to 56)
     - 1.119% (range 3, 62 to 63)
     - 26.56%
     - x1.312, x1.309, x1.324
   * - sample 5
     - 0.561% (range 0, 47 to 48)
     - 1.075% (range 3, 62 to 63)
     - 26.63%
     - x1.310, x1.312, x1.321

Every one of the 252 fine steps of each run is positive, so the ladder is monotonic in every range
of every sample. The nominal steps lie within 0.85 to 1.03%; most of the samples' extremes sit at
the carries into the unary groups of eight units (fine 15 to 16, 23 to 24, 31 to 32, 47 to 48, 55 to
56), where the mismatch of the eight units switched in against those switched out shows, and at the
ends of range 3, where the array's ratio is steepest. The smallest step over the samples is 0.561%
(sample 5, range 0, 47 to 48) and the largest 1.184% (sample 2, range 3, 55 to 56); both are
outside the 0.6 to 1.1% that the row ``ladder_step`` holds on the nominal ladder at the three
corners, by 0.04 and 0.08 points, and neither is at a trimmed code (the samples trim at range 1,
fine 25 to 31, where their steps read 0.52 to 0.79% in frequency, CI's clock bench). Adjacent
ranges overlap by x1.299 to x1.324 in every run, above the x1.25 the plan asks, and the four ranges
span x4.14 to x4.18 in current.

The whole macro at the ss crossings
-----------------------------------

These runs, and the ones in the sections after them, were made on the six-bit ladder that came
before the range, where code 32 was the mid code. The macro bench runs the whole macro at code 32
with no trim and reads the phases at the pins from
0.3 us after en to the end of the run, 0.65 us later. The clock bench trims at 25 C and 3.3 V and reads ten cycles at the crossing's own
temperature and supply, as the high_match row does at each corner. Both ran on 2026-12-26 on the
sources of commit 31a1a6f, at the crossings configuration's gear method and reltol of 1e-4, with
``signoff sim benches/crossings.toml macro --corner NAME`` and ``signoff sim benches/crossings.toml
clock --corner NAME``.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Code
     - Frequency
     - high_diff at the pins
     - Gaps
     - Duty
   * - macro, slow_cold
     - 32
     - 37.84 MHz
     - +0.478 ns
     - 2.33, 2.34 ns
     - 40.3, 42.1%
   * - macro, ss_bcs
     - 32
     - 64.75 MHz
     - +0.100 ns
     - 1.37, 1.38 ns
     - 40.8, 41.4%
   * - clock, slow_cold
     - 53
     - 49.01 MHz
     - +0.237 ns
     - 1.83, 1.83 ns
     - 40.4, 41.6%
   * - clock, ss_bcs
     - 10
     - 49.58 MHz
     - +0.282 ns
     - 1.76, 1.76 ns
     - 40.6, 42.0%

The clock bench at slow_cold reads within 0.011 ns of the sign-off's +0.226 ns at the slow corner's
-40 C and 2.7 V, which runs the trapezoidal method, so the solver does not move the figure. At
ss_bcs the pins' high-time difference after trim is +0.282 ns, inside the 0.5 ns limit, and at the
splitter it is +0.282 ns as well. The macro bench's gaps at slow_cold lie above 2.0 ns only because
code 32 leaves the ring at 38 MHz there. The trimmed ring's gaps are 1.83 ns. Mismatch was not run at the
crossings, and the clock bench ran at the crossings' own point only (-40 C, 2.7 V).

Where the core bench's offset came from
---------------------------------------

The core bench's earlier crossing figures (+0.789 ns at slow_cold, +0.623 ns at ss_bcs) were taken
while this configuration still simulated the ring's schematic, beside a typ figure from the sign-off
on the extracted ring. The schematic reads about 0.5 ns more at typ as well, so the offset was never
a property of ss. Scratch copies of the core deck (2026-12-26, code 32, one cycle) gave:

.. list-table::
   :header-rows: 1

   * - Ring netlist, change
     - Corner
     - Frequency
     - high_diff
   * - schematic
     - typ
     - 56.62 MHz
     - +0.389 ns
   * - extracted
     - typ
     - 50.77 MHz
     - -0.082 ns
   * - schematic
     - slow_cold
     - 49.99 MHz
     - +0.789 ns
   * - schematic, stage nodes' wiring added as capacitance to ground
     - slow_cold
     - 42.66 MHz
     - +0.995 ns
   * - schematic, starving and copy devices in the drawn fingers
     - slow_cold
     - 50.21 MHz
     - +0.287 ns
   * - extracted
     - slow_cold
     - 45.64 MHz
     - +0.286 ns
   * - extracted, wiring capacitance removed
     - slow_cold
     - 52.66 MHz
     - +0.213 ns
   * - extracted, 8.3 uA
     - slow_cold
     - 39.19 MHz
     - +0.435 ns
   * - extracted, 11 uA
     - slow_cold
     - 49.27 MHz
     - +0.236 ns

The layout draws each starving PMOS as four 5 um fingers, each starving NMOS as two and each slice
of the nbias copy PMOS as two 0.8 um fingers, where the schematic gives them as single devices of
the whole width (ng=1). The model then sees narrower devices with other currents, and with them the
balance of the ring's rising and falling halves changes. The schematic with the drawn finger counts
reads as the extraction does. Which of the three groups carries most of it was not run. The wiring
does not explain it, nor do the diffusion areas (+0.278 ns without them) or the pre_layout flag of
the long devices (+0.251 ns). The ring's schematic now gives those devices the drawn finger counts
(ng=4, 2 and 2), and its LVS against the layout still matches (``signoff run signoff/ring.toml``,
2026-12-26, 08:57 UTC, SIGNOFF PASS). Run again on the schematic (``signoff sim ... core
--schematic``, the same time), the core bench reads +0.287 ns at slow_cold and -0.042 ns at typ,
beside the extracted ring's +0.286 and -0.082 ns. Every sign-off bench simulates the extracted ring.

The other differences between the core bench and the whole macro are small. On the extracted ring at
11 uA, where the ring runs near the trimmed 50 MHz, the core bench reads +0.236 ns against the whole
macro's +0.237 ns (clock bench, slow_cold), so the ideal current and rail change nothing that shows.
The twentieth cycle reads within 0.001 ns of the mean over a 0.2 us window from 0.35 us after en,
and the splitter's outputs within 0.001 ns of the pins. What remains is the frequency at which code
32 puts the ring. The high-time difference grows as the ring slows (+0.435 ns at 39 MHz, +0.236 ns
at 49 MHz), and the macro bench at code 32 reads +0.478 ns at 38 MHz and +0.100 ns at 65 MHz. Only
the trimmed figure of the clock bench is judged against the limit.