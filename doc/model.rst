Real-number model
=================

model/ishi_tick_model.sv stands in for the macro's transistors in a chip-level simulation. It takes
the supply, the reference and the die temperature as real inputs, en and the code as logic, and
drives ph1, ph2 and clk_trim. Its frequency is

.. code-block:: text

   f = F0 * r(code) / r(32) * (1 + tc1 (T - 25) + tc2 (T - 25)^2) * (1 + SUPPLY_COEFF (vdd - 3.3))
   r(code) = (LADDER_A + code) / (LADDER_B - code)

where tc1 and tc2 are each a parabola over the code through their values at codes 10, 32 and 56
(TC1_10, TC1_32, TC1_56 and the same for TC2). Each phase is high for half a period less the gap.
The gap and the time from en to the first ph1 edge are measured at code 32, 25 C and 3.3 V and
scaled with the period, since the gap delay is a scaled ring stage. A run starts with a whole ph1
and stops after a whole ph2, as the en resampler makes it, and both phases are low while vdd is
under 2.7 V or vref under 1.0 V (bias_ok releases between 0.88 and 0.99 V at the three corners,
bias_trip bench).

The model is only as good as its corner. model/corner_laws.json holds one law for each of typ,
slow and fast, and a chip team picks the law of the process corner it simulates.

Where the parameters come from
------------------------------

The model bench (benches/model.py, a command bench at every corner) fits the law from transient
runs of the blocks that set the frequency (bias_gen, ldo, trim_dac and the extracted ring), each
point a trial window of the clock bench's kind (0.15 us here, after the same settle checks) on
clk_trim. The gap and start come from one more run that adds the non-overlap generator and the two
level shifters as its load. The points are:

======================  ===============================  =====================================
Run                     Fitted                           Compared
======================  ===============================  =====================================
25 C, 3.3 V             codes 0, 10, 32, 56, 63          codes 8, 44
25 C, 2.7 and 3.6 V     code 32                          code 48 at 2.7 V, code 20 at 3.6 V
-40 C, 3.3 V            codes 10, 32, 56                 codes 20, 44
125 C, 3.3 V            codes 10, 32, 56                 codes 20, 44
85 C, 3.0 V                                              codes 24, 32, 40
25 C, 3.3 V, with gap   gap and start at code 32
======================  ===============================  =====================================

The ladder is a least-squares fit in logarithms over the five codes at 25 C, with F0 the frequency
at code 32. At each of codes 10, 32 and 56 the two temperature terms go exactly through -40, 25
and 125 C. The supply term is the slope through 3.3 V. The model then runs in Icarus at every
point (benches/model_points_tb.sv), and model.err_pct is its error against the transistors at the
compared points, printed as the worst of each sign.

Results
-------

Model bench runs of 2026-12-26, 07:47 to 08:03 UTC (``signoff sim signoff/ishi_tick.toml model
--corner NAME`` at each corner, the steps of ``make laws``, on the sources of commit 504897c with the
LDO's rppd nulling resistor), whose laws are the committed ones (written by model/write_laws.py):

======  ========  ==================  =====================  ==============  ========
Corner  F0 (MHz)  LADDER_A, LADDER_B  error at compared pts  fitted residue  gap (ns)
======  ========  ==================  =====================  ==============  ========
typ     51.091    85.74, 248.53       -0.28% to +0.22%       0.12%           1.32
slow    38.824    98.33, 240.77       -0.15% to +0.10%       0.04%           1.93
fast    69.836    72.77, 274.83       -0.46% to +0.45%       0.33%           0.85
======  ========  ==================  =====================  ==============  ========

The largest errors sit at the fast corner, between the ladder's fitted codes, where the ladder's
real curve bends away from (a + code) / (b - code) by up to 0.3%. The gap column is at code 32,
where the slow corner runs at 38.8 MHz; scaled to the trimmed code it gives 1.36, 1.50 and
1.20 ns, beside the clock bench's core gap of 1.23 to 1.49, 1.32 to 1.62 and 1.16 to 1.34 ns over
each corner's points (CI run of commit 8bf0fc3).

The blocks' transistors read 0.04% below the same blocks with the non-overlap generator and level
shifters as load (gap_run_offset_pct), and in the same CI run the clock bench's trials on the
blocks read within 0.03% of the whole macro at the trimmed code (trial_offset_pct -0.021% at typ,
-0.027% at slow, +0.015% at fast), so the model, fitted on the blocks, reads the macro's pins
within about 0.05%.

Records on the model
--------------------

These run on the committed laws, outside CI.

``make model-sweep`` (model/records.py codes, 2026-12-26, 08:05 UTC): the model's frequency at every
code at 25 C and 3.3 V.

======  ========  =========  =========  ======  ==================  ==================
Corner  code 0    code 32    code 63    span    smallest step       largest step
======  ========  =========  =========  ======  ==================  ==================
typ     32.42     51.09      75.33      x2.32   1.22% (62 to 63)    1.58% (0 to 1)
slow    25.40     38.82      56.44      x2.22   1.19% (62 to 63)    1.44% (0 to 1)
fast    42.86     69.84      103.74     x2.42   1.22% (62 to 63)    1.74% (0 to 1)
======  ========  =========  =========  ======  ==================  ==================

Every step is positive, so the ladder is monotonic in the model. The model has no mismatch, so it
says nothing of DNL.

``make trim-sweep`` (model/records.py trims, 2026-12-26, 08:05 UTC): trim_sar on the model at each
corner's law, with F0 moved so that 50 MHz falls exactly on each code and, in a second run, halfway
(in ratio) between each code and the next, the window's phase to the ring changing from run to run.
Of the 127 trims a corner, none ended off the expected code (the code itself, or either neighbour
for a target halfway between). The worst trim error was 0.78% at typ, 0.72% at slow and 0.87% at
fast, each half of the ladder's step at code 0, where the steps are largest.
