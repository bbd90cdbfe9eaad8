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

The benches are bias_loop (bias_gen's loop and its saturation margins), bias_start (bias_gen on a
1 us ramp), ldo_loop (the LDO's loop with the ring off, and running for the phase margin),
phase_path (level shifter, latch and buffer from ideal core phases) and core (ladder, ring and
splitter on an ideal 10 uA and an ideal 1.2 V rail, code 32, no trim). The first four ran on
2026-12-25 from 12:35 UTC on the sources of commit b1debf6; the core bench ran again, after the gap loads went from 3.9 um to 3.7 um, on the sources of commit 25c7a95 (2026-12-25, 15:00 UTC), with the core bench at typ from the main configuration beside them (``signoff sim signoff/ishi_tick.toml core --corner typ``).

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
resistor in rppd and the decap's 5 ohm series resistance in the cell
(doc/failures/ldo_phase_margin.rst), by ``signoff sim benches/crossings.toml ldo_loop --corner NAME
--at ring_running=0,1`` on 2026-12-26 at 06:06 UTC. Those runs read the same LDO output and
saturation margins as the rows above them, because the change moves no DC point. The resistor
corners move I_R by -21% to +29% about its typical 40 uA, which the trim takes up.

The core
--------

The core bench runs the ladder at code 32 on an ideal 10 uA, so its frequency is untrimmed, and its
figures are read on one cycle (the twentieth after en) at the splitter's outputs.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - frequency, code 32, 10 uA
     - 50.77 MHz
     - 49.99 MHz
     - 59.10 MHz
     - 61.61 MHz
     - 48.28 MHz
   * - core gaps
     - 1.33, 1.35 ns
     - 1.78, 1.76 ns
     - 1.07, 1.07 ns
     - 1.45, 1.43 ns
     - 1.37, 1.37 ns
   * - core duty, p1 and p2
     - 43.0, 43.4%
     - 43.1, 39.2%
     - 44.6, 42.8%
     - 43.0, 39.2%
     - 44.3, 42.5%
   * - core high_diff
     - -0.082 ns
     - +0.789 ns
     - +0.312 ns
     - +0.623 ns
     - +0.366 ns
   * - vdd_int current
     - 80.7 uA
     - 71.9 uA
     - 96.0 uA
     - 76.3 uA
     - 90.2 uA

The core starts with a whole p1, stops after a whole p2 and leaves both phases and the clock low at
every crossing. At fast_hot_low signoff took no figure from the run, because the clock's
peak-to-peak after the stop was exactly zero, which it reads as a window outside the run; the
figures in that column are read from the run's log, where every measure printed.

The gaps stay within 1.0 to 2.0 ns. At fast_hot_low the untrimmed ring runs at 59 MHz, 18% fast, and
the gap is 1.07 ns; trimmed to 50 MHz the gap delay's current falls with the ring's, so the gap there
would be longer (the fast corner's trimmed gaps are 1.21 to 1.42 ns).

The high-time difference is the open finding. At typ the core bench's -0.082 ns agrees with the
whole macro's -0.078 ns at the splitter (``core_high_diff_ns`` of the clock bench). At slow_cold,
which is the slow corner itself, the core bench reads +0.789 ns and a p2 duty of 39.2%, where the whole
macro at slow, -40 C, 2.7 V reads +0.227 ns at the splitter and +0.226 ns at the pins, duty 40.5% or
more. The two runs differ in the fixture (an ideal current and rail, code 32, inverter loads on the
phases, the splitter's clear tied off) and in where they read (one cycle 0.4 us after en, against
ten cycles after the trim's windows), and we have not found which of these moves the ring clock's duty
by 0.56 ns at ss and not at tt. The whole macro was not run at the other crossings, so the pins'
high-time match at ss_bcs (core bench +0.623 ns) is not known; it stands in the pending list.
