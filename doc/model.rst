Real-number model
=================

model/ishi_tick_model.sv stands in for the macro's transistors in a chip-level simulation. It takes
the supply, the reference and the die temperature as real inputs, en and the 8-bit code as logic,
and drives ph1, ph2 and clk_trim. The code is the coarse range code[7:6] and the fine code
code[5:0], and it sits on the ladder at the position n = 32 range + fine code (0 to 159), the
reset code (range 1, fine code 32) at n = 64. The frequency is

.. code-block:: text

   f = F0 * exp(LADDER_SLOPE x + LADDER_CURVE x^2) * (1 + tc1 (T - 25) + tc2 (T - 25)^2) * (1 + SUPPLY_COEFF (vdd - 3.3))
   x = n - 64

where tc1 and tc2 each follow the quartic over the position through their values at positions 0,
20, 64, 108 and 150 (TC1_0 to TC1_150 and the same for TC2). These are the bottom of the ladder,
the positions near where the fast, typical and slow corners trim, and position 150 near the top,
where the drift changes fastest with the position (at slow, tc1 falls from 218 ppm/K at position
108 to -225 ppm/K at 150). The top node sits at 150 rather than 159 so that the top code is still
compared at both ends of temperature. The curvature term is there because the ring's gain falls as its current rises, so the
frequency climbs less per position toward the top of the ladder. Each phase is high for half a
period less the gap. The gap and the time from en to the first ph1 edge are measured at the reset
code, 25 C and 3.3 V and scaled with the period, since the gap delay is a scaled ring stage. A run
starts with a whole ph1 and stops after a whole ph2, as the en resampler makes it, and both phases
are low while vdd is under 2.7 V or vref under 1.0 V (bias_ok releases between 0.88 and 0.99 V at
the three corners, bias_trip bench).

The model is only as good as its corner. model/corner_laws.json holds one law for each of typ,
slow and fast, and a chip team picks the law of the process corner it simulates.

Where the parameters come from
------------------------------

The model bench (benches/model.py, a command bench at every corner) fits the law from transient
runs of the blocks that set the frequency (bias_gen, ldo, trim_dac and the extracted ring), each
point a trial window of the clock bench's kind (0.15 us here, after the same settle checks) on
clk_trim. The gap and start come from one more run that adds the non-overlap generator and the two
level shifters as its load. The points, as positions (range and fine code in parentheses), are:

======================  ====================================  ============================================
Run                     Fitted                                Compared
======================  ====================================  ============================================
25 C, 3.3 V             0 (0, 0), 20 (0, 20), 64 (1, 32),     40 (0, 40), 88 (1, 56), 150 (3, 54)
                        108 (2, 44), 159 (3, 63)
25 C, 2.7 and 3.6 V     64 (1, 32)                            80 (2, 16) at 2.7 V, 20 (0, 20) at 3.6 V
-40 C, 3.3 V            0, 20, 64, 108, 150 (3, 54)           48 (1, 16), 88 (2, 24), 159 (3, 63)
125 C, 3.3 V            0, 20, 64, 108, 150 (3, 54)           48 (1, 16), 88 (2, 24), 159 (3, 63)
85 C, 3.0 V                                                   44 (1, 12), 64 (1, 32), 76 (2, 12)
25 C, 3.3 V, with gap   gap and start at 64 (1, 32)
======================  ====================================  ============================================

The ladder is a least-squares fit in logarithms over the five positions at 25 C, with F0 the
frequency at the reset code. At each of the five temperature positions the two temperature terms
go exactly through -40, 25 and 125 C, so position 150 at 25 C serves the temperature fit but is
compared against the ladder term, which was not fitted there. The supply term is the slope through 3.3 V. Position 88 is
compared as range 1 with fine code 56 at 25 C and as range 2 with fine code 24 at -40 and 125 C,
so both sets of units at that position are in the comparison. The model then runs in Icarus at every point (benches/model_points_tb.sv), and
model.err_pct is its error against the transistors at the compared points, printed as the worst of
each sign.

Results
-------

Model bench runs of 2026-12-27, 15:09 to 15:19 UTC (the three corners of ``make laws``, run side by
side, on the sources of commit 9818108), whose laws are the committed ones (written by
model/write_laws.py). The model bench of the CI run of commit 08ba065 read the same figures:

======  ========  ==================  =====================  ==============  ========
Corner  F0 (MHz)  slope, curve        error at compared pts  fitted residue  gap (ns)
======  ========  ==================  =====================  ==============  ========
typ     51.617    0.792%, -11.2 ppm   -0.34% to +0.28%       0.32%           1.31
slow    39.141    0.756%, -7.6 ppm    -0.54% to +0.14%       0.26%           1.91
fast    70.684    0.824%, -16.1 ppm   -0.43% to +0.63%       0.61%           0.84
======  ========  ==================  =====================  ==============  ========

The slope is per position at the reset code and the curve per position squared. The largest errors
sit at the fast corner: the fitted point at position 108 (range 2, fine code 44) reads 0.61% above
the law, and the compared point at 85 C and 3.0 V, position 44, 0.63% below it, where the
temperature terms are interpolated between their fitted codes. At typ and slow the largest error
is at the top code at 125 C, -0.34% and -0.54%, nine positions beyond the top node. The gap column is at the reset code, where the slow corner
runs at 39.1 MHz.

The blocks' transistors read 0.03% below the same blocks with the non-overlap generator and level
shifters as load (gap_run_offset_pct), and the clock bench's trials on the blocks read within 0.03%
of the whole macro at the trimmed code (``trial_offset_pct``), so the model, fitted on the blocks,
reads the macro's pins within about 0.05%.

Records on the model
--------------------

These run on the committed laws, outside CI.

``make model-sweep`` (model/records.py codes, 2026-12-27, 15:22 UTC): the model's frequency over each
range at 25 C and 3.3 V, and the SystemVerilog model against the equation above at 308 points a
corner (every code at the trim point, the ends and middle of each range at the corners of
temperature and supply, and four spread codes), which agree within 2.0e-7, the femtosecond rounding
of its delays.

======  =====  ===================  ============  ============  ======  ==============  =============
Corner  Range  Positions            fine 0 (MHz)  fine 63       span    smallest step   largest step
======  =====  ===================  ============  ============  ======  ==============  =============
typ     0      0 to 63              29.70         51.21         x1.72   0.80%           0.94%
typ     1      32 to 95             39.60         65.29         x1.65   0.73%           0.87%
typ     2      64 to 127            51.62         81.35         x1.58   0.66%           0.79%
typ     3      96 to 159            65.76         99.09         x1.51   0.58%           0.72%
slow    0      0 to 63              23.38         38.85         x1.66   0.76%           0.86%
slow    1      32 to 95             30.49         49.12         x1.61   0.71%           0.81%
slow    2      64 to 127            39.14         61.16         x1.56   0.66%           0.76%
slow    3      96 to 159            49.47         74.97         x1.52   0.62%           0.71%
fast    0      0 to 63              39.06         70.10         x1.80   0.83%           1.03%
fast    1      32 to 95             53.42         89.84         x1.68   0.73%           0.93%
fast    2      64 to 127            70.68         111.39        x1.58   0.62%           0.83%
fast    3      96 to 159            90.49         133.62        x1.48   0.52%           0.72%
======  =====  ===================  ============  ============  ======  ==============  =============

Every step is positive, so the ladder is monotonic in the model, each step largest at fine code 0
and smallest at 62. The model has no mismatch, so it says nothing of DNL, and its steps are smooth,
where the transistor ladder's own steps are smallest at the reset code (ladder bench).

``make trim-sweep`` (model/records.py trims, 2026-12-27, 16:18 to 16:37 UTC): trim_sar on the model at each
corner's law, with F0 moved so that 50 MHz falls exactly on each of the 160 ladder positions and,
in a second run, halfway (in ratio) between each position and the next, the window's phase to the
ring changing from run to run. Of the 319 trims a corner, none ended off the expected position (the
position itself, or either neighbour for a target halfway between). The worst trim error was
+0.47% at typ, +0.43% at slow and +0.51% at fast, each half of the step at the bottom of the
ladder, where the steps are largest. A first run, at the lowest priority beside a CI run, stopped
in the slow law on the two-minute limit of one Icarus run.
