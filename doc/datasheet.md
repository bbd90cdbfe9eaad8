# ishi-tick datasheet

ishi-tick is a hard clock macro on IHP SG13G2 that drives the charge pumps and switched-capacitor
converters of a power-management chip. It gives two non-overlapping phases, ph1 and ph2, at 50 MHz
from the 2.7 to 3.6 V supply, each able to drive 200 fF. An 8-bit code, a 2-bit coarse range and a
6-bit fine code of about 0.8% steps, trims the frequency once at 25 C to within 1%, and the trimmed
frequency then stays within 4% from -40 to 125 C over the whole supply range. The trim logic, trim_sar, is a small standard-cell block beside the macro that finds
the code by counting ring cycles against a reference window.

Inside, a current forced by the reference across a resistor of two materials starves a five-stage
ring loaded with MIM capacitors, and the ring runs from its own 1.2 V LDO rail made from the same
reference. The period then goes near R C, and the resistor's two materials are mixed so that the
current rises with temperature about as fast as the ring slows. Most of the reference cancels, but
the frequency still follows vref in part, by an amount not measured here (every frequency figure
below is at vref = 1.2 V), so the reference's drift after trim adds to the clock's.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd | supply | 2.7 to 3.6 V | main supply |
| vss | ground | | |
| vddd | supply | 1.08 to 1.32 V | digital supply of the inputs and of trim_sar |
| vref | input | 1.2 V | reference from the chip's bandgap, high impedance (the benches drive it through 2 kohm) |
| en | input | vddd | starts the ring and the phases; bias and LDO run whenever vdd is up |
| range[1:0] | input | vddd | coarse range (range1, range0 on the macro), from trim_sar's code[7:6] |
| code[5:0] | input | vddd | fine code (code5 to code0 on the macro), from trim_sar's code[5:0] |
| spread[4:0] | input | vddd | spread code (spread4 to spread0 on the macro), 16 (spread4 high, the rest low) while the spread is off; see "Spread spectrum" |
| ph1, ph2 | output | vdd | non-overlapping phases, 200 fF each; both low while en is low and until bias_ok rises at power-up (see Operation) |
| clk_trim | output | 1.2 V internal rail | buffered ring clock for trim_sar, about 10 fF of load |

The trim logic, trim_logic, sits on vddd next to the macro as one standard-cell block. It holds
trim_sar, which finds the code, and ssc_mod, which sweeps the spread code:

| Pin | Direction | Function |
|---|---|---|
| clk_trim | input | the macro's clk_trim |
| rst_n | input | asynchronous reset, active low; code returns to the reset code (range 1, fine code 32), spread to 16, done and busy to 0 |
| en | input | the macro's en; start is taken only while en is high |
| start | input | a rising edge starts a trim (synchronised to clk_trim) |
| window | input | reference window, high for 512 target periods (10.24 us), asynchronous to the ring |
| load | input | selects code_in for the code output |
| code_in[7:0] | input | a stored code, range and fine code, from fuses or a register |
| code[7:0] | output | to the macro's range and code pins: load ? code_in : the search's code |
| done | output | high once a trim has ended, until the next start or reset; cleared as soon as a start is taken |
| busy | output | high while a trim runs |
| ssc_en | input | spread on; asynchronous, synchronised to clk_trim |
| ssc_depth[1:0] | input | spread depth, 1, 2, 3 or 4% peak to peak for 0 to 3; asynchronous |
| spread[4:0] | output | to the macro's spread pins; 16 while the spread is off |
| spread_centred | output | high while spread is 16 |

## Operation

At power-up both phases stay low until bias_ok rises (once vref is above about 0.88 to 0.99 V,
depending on the corner, and vdd above a trip of about 1.2 V) and the internal rail passes the phase
latches' detector, not until vdd and the rail reach their working levels. The power-up bench ramps
vdd with en low and raises en 0.5 us after the ramp. With en high through a fast ramp the phases
can start before vdd and the rail are up, so raise en once vdd is up where the pumps must not switch
during the ramp.

The ring starts as soon as en rises. At the reset code, 25 C and 3.3 V the core's first phase edge
comes 20 to 37 ns after en (28 ns at typ; the model bench's run with the phase generator, in the CI
run of commit 08ba065). At the reset code and each corner's own temperature and supply the frequency
is within 2% of its final value 0.093 to 0.118 us after en, the first edge before that (the settle
row of the results table). A run always starts with a whole ph1, and when en falls the phases stop
after a whole ph2, so no runt pulse reaches the pumps. Each phase is high for half a period less the
gap, which at the trimmed code is 1.20 to 1.84 ns at every corner, so each phase's duty lies between
40% and 45%. The gap delay is a scaled ring stage, so before and during a trim the gap follows the
period and falls outside 1.0 to 2.0 ns: at the reset code it is 0.84 to 0.85 ns at fast and 2.31 to
2.33 ns at slow (macro bench at each corner's own temperature and supply, run outside CI on the
sources of commit 826b19a). Pumps that need the gap should wait for done or start on a loaded code.

![Both phases at typ, reset code](plots/phases.png)

![The start from en at typ, reset code](plots/enable_start.png)

### Trimming

A trim runs once at 25 C and 3.3 V, with the macro's code pins driven by trim_sar and load low:

1. Release rst_n and raise en. trim_sar's registers see clk_trim only while a trim runs, so the
   logic is idle until start.
2. Give the reference window: high for exactly 512 periods of the target (10.24 us at 50 MHz),
   then low for at least 1 us, repeated. The low time lets the ring settle on each new trial code:
   after the search's largest step, from range 2 to range 1 or 3 at fine code 16, the frequency is
   within 0.05% of its settled value in 0.226 to 0.312 us.
3. Pulse start. The logic ignores a window that is already high and begins counting at the next
   rising edge.
4. busy falls and done rises after twelve windows (two range steps, six fine steps and two windows
   for each of the two codes of the last compare), about 135 us with 1 us gaps. code then holds the
   trimmed code.

A trim counts with the spread off. A start taken while ssc_en is high clears done at once and
waits while ssc_mod walks the spread code back to 16, one level at a time; busy rises once the code
is there, the code stays at 16 through the trim, and the sweep resumes after done.

en must stay high through a trim, because the ring is the logic's only clock: with en low the
search simply stops where it is. A start during a trim is ignored, and rst_n abandons a trim at
any point.

The range steps come first, with the fine code held at 16: trim_sar tries range 2, then range 3 or
1, and keeps each range bit while one window counts at most 512 ring cycles. Because a range step is
worth 32 fine codes, the target then lies between fine codes 16 and 48 of the chosen range, except
below range 0 or above range 3. The six fine steps follow with the same rule. The last compare counts
the code and the next fine code over two windows each and keeps the nearer to 1024, so the count's
one-cycle uncertainty costs at most 0.1%. The trim error is then at most half a fine step, 0.47% at
the fast corner's trimmed code. A fine code of 63 is kept without a last compare, and a range is
never left during the fine steps.

### Loading a stored code

Once the code is stored, later power-ups set load high with code_in at the stored value before en
rises. code follows code_in with no clock in the path, so the ring starts on the stored code. A
trim needs load low.

### Spread spectrum

With ssc_en high the clock sweeps a triangle about its trimmed frequency, to spread the pumps'
lines at 50 MHz and its harmonics. ssc_mod steps the spread code by one level every N clk_trim
cycles, from 16 out to the ends of the span that ssc_depth sets and back, and the macro's spread
DAC moves the ring's current by one level a step. With ssc_en low the code walks back to 16 at the
same rate and stays there, and spread_centred says so. Every row of the results table is taken at
code 16, where the spread DAC steers all its units to a dump and the ring sees exactly its bias
without the mode.

| ssc_depth | Codes | Cycles a level (N) | Sweep period at 50 MHz |
|---|---|---|---|
| 0 (1%) | 12 to 20 | 128 | 2048 cycles, 24.4 kHz |
| 1 (2%) | 8 to 24 | 64 | 2048 cycles, 24.4 kHz |
| 2 (3%) | 4 to 28 | 42 | 2016 cycles, 24.8 kHz |
| 3 (4%) | 0 to 31 | 32 | 1984 cycles, 25.2 kHz |

A level is about 0.139% of the trimmed current. The spread DAC copies the ring's own bias current,
so the depth in current is the same at every range and fine code. The frequency follows the current
with a gain of 0.8 to 1.0, so the depth in frequency depends on the corner:

| Corner | Code 0 | Code 16 | Code 31 | Depth, code 0 to 31 | Step a level, from the model |
|---|---|---|---|---|---|
| typ | 50.54 MHz | 51.62 MHz | 52.61 MHz | 4.10% | 0.126% |
| slow | 38.39 MHz | 39.15 MHz | 39.82 MHz | 3.73% | 0.114% |
| fast | 69.07 MHz | 70.68 MHz | 72.16 MHz | 4.46% | 0.133% |

The codes' frequencies are those of the frequency-setting blocks at the reset code, 25 C and 3.3 V
(spread bench), and the step is the model's, fitted at spread codes 8 and 24 (model bench), both on
the sources of commit 462bb0c. The spread DAC draws about 1.2 uA at typ and the reset code, in
proportion to the trimmed current.

The spread moves the instantaneous frequency about the trimmed one, which itself moves with
temperature and supply by the drift in the results table. Combining the two, the instantaneous
frequency lies within:

| Depth | Codes | typ | slow | fast | Within 4% at every corner |
|---|---|---|---|---|---|
| 1% | 12 to 20 | -2.03% to +0.67% | -2.77% to +1.88% | -1.32% to +0.68% | yes |
| 2% | 8 to 24 | -2.52% to +1.18% | -3.22% to +2.34% | -1.85% to +1.21% | yes |
| 3% | 4 to 28 | -3.02% to +1.68% | -3.66% to +2.80% | -2.38% to +1.75% | yes |
| 4% | 0 to 31 | -3.51% to +2.06% | -4.11% to +3.15% | -2.91% to +2.15% | no |

So depths of 1 to 3% keep every instant within the 4% that the specification holds, and 4% does not
at the slow corner and -40 C. Each figure is the drift row's extreme times the spread's extreme level
at the model's step.

The spread lowers the highest power in any 120 kHz band of ph1's spectrum. The figure is taken from
the line spectrum of ph1 over eight sweep periods on the model at each corner's law and trimmed code,
through a Hann window, with a rectangular 120 kHz band slid over the lines, spread on against off
(`make spectrum`, and the spread_reduction row at full depth):

| Depth | typ, fundamental / third | slow, fundamental / third | fast, fundamental / third |
|---|---|---|---|
| 1% | 5.52 / 9.99 dB | 5.37 / 9.55 dB | 6.03 / 10.15 dB |
| 2% | 8.10 / 12.16 dB | 7.76 / 11.77 dB | 8.34 / 12.37 dB |
| 3% | 9.38 / 13.50 dB | 9.10 / 13.20 dB | 9.61 / 13.71 dB |
| 4% | 10.28 / 14.30 dB | 9.86 / 13.98 dB | 10.49 / 14.52 dB |

The trimmed codes are range 1 fine 28 (typ), range 2 fine 34 (slow) and range 0 fine 25 (fast), and
the figures come from `make spectrum` on the laws fitted on commit 462bb0c (2026-12-27); the CI run
above reads the same at 4%.

![Lines of ph1 near 50 MHz, spread off and on at 4%](plots/spread_spectrum.png)

The slow corner misses the 10 dB that we aim for at full depth by 0.14 dB, because its step a
level is the smallest. Summing the lines of the same sweep shows that a slower sweep (40 cycles a
level, 20 kHz) or levels of 0.125% in frequency would reach 10.2 dB there.

Through the steps themselves the phases stay clean. In a run of the whole macro at each corner's
trimmed code, 25 C and 3.3 V, with the spread code stepping every 16 cycles from 27 up to 31 and back
to 28 (`make spread-steps`, sources of commit 462bb0c), every gap lies within 1.28 to 1.66 ns, and
the phases never overlap.

## Frequency and code

The 8-bit code sits on one ladder: the position n = 32 range + fine code runs from 0 to 159, and
codes of one position in two ranges give the same current within their units' mismatch. Each range
is a 6-bit fine ladder whose half span about the midpoint of its ends, (high - low) / (high + low)
in current, is 25.8% to 28.5%, and whose fine steps are 0.83% to 1.04% in current, finest at the
reset code (range 1, fine code 32) and largest toward the ladder's ends. A range step is worth 32
fine codes, x1.31 to x1.34 in current. The frequency follows the current with a gain of about 0.8
at slow to 1.0 at fast, so the frequency steps at the trimmed codes are 0.71% at slow, 0.82% at typ
and 0.95% at fast. Over five fixed-seed mismatch samples at typ every fine step of every range is
positive, 0.56% to 1.18% in current, mostly largest and smallest at the carries into the unary
groups and at the top of range 3, and adjacent ranges overlap by x1.30 to x1.32 in current (every
code, run outside CI on the sources of commit e4799a4).

![Frequency against the ladder position at 25 C and 3.3 V](plots/freq_vs_code.png)

| Corner | Reset code, 25 C, 3.3 V | Trimmed code (position) | Margin to the ladder's ends | Step there |
|---|---|---|---|---|
| typ | 51.64 MHz | range 1, fine 28 (60) | 60 positions above the bottom, 99 below the top | 0.82% |
| slow | 39.14 MHz | range 2, fine 34 (98) | 98 above, 61 below | 0.71% |
| fast | 70.68 MHz | range 0, fine 25 (25) | 25 above, 134 below | 0.95% |

The reset code's frequency at typ is the whole macro's, and at slow and fast the model bench's
blocks'. Five fixed-seed mismatch samples at typ trimmed to range 1, fine codes 27 to 32. The fast
corner trims closest to an end of the ladder, 25 positions (x1.26 in current) above the bottom.

![Frequency against temperature after trim](plots/freq_vs_temperature.png)

The curves are the real-number model's law of each corner at its trimmed code and 3.3 V, and the
points are the whole macro on transistors at the trim point and at the four corners of temperature
and supply.

## Results

Corners: typ is tt, 3.3 V, 27 C; slow is ss with wcs passives, 2.7 V, -40 C; fast is ff with bcs
passives, 3.6 V, 125 C; each row adds its own temperatures and supplies. "Macro" figures are the
whole macro on transistors, with the ring's extracted netlist (from its drawn layout, capacitance
only) and every other block on its schematic. Every figure comes from the whole sign-off run in CI
on commit 08ba065 (2026-12-27, 15:37 UTC), which ended SIGNOFF OPEN with every row met but the
spread's reduction at the slow corner, which is on the pending list. The simulator's own error on
each frequency is at most 0.05%, and on each trim error and drift at most 0.05 percentage points,
against converged runs of the same benches (on a netlist that differs only in the LDO's nulling
resistor for the decks, and of the trim points and two drift windows for the clock bench) ("Numerical accuracy" in the design documents). The model's transistor points read within
0.05% too, except those above 85 MHz, up to 0.146% low at the fast corner (at 141 MHz) and
0.066% low at typ (at 103 MHz).

| Row | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| Frequency after trim, 25 C, 3.3 V | +-1% | +0.000% (range 1, fine 28) | +0.25% (range 2, fine 34) | +0.08% (range 0, fine 25) | macro |
| The same, 5 mismatch samples | +-1% | -0.33% to +0.05% | | | macro |
| Drift after trim, -40 and 125 C, 2.7 and 3.6 V | +-4% | -1.53% to +0.17% | -2.33% to +1.41% | -0.78% to +0.12% | macro |
| Duty of each phase | 39 to 47% | 41.7% to 43.4% | 40.4% to 42.4% | 42.7% to 44.1% | macro |
| High-time difference of the phases | +-0.5 ns | -0.08 to +0.09 ns | -0.05 to +0.24 ns | -0.06 to -0.01 ns | macro |
| The same, 5 mismatch samples | +-0.5 ns | -0.18 to +0.03 ns | | | macro |
| Non-overlap gap, each edge | 1.0 to 2.0 ns | 1.34 to 1.65 ns | 1.51 to 1.84 ns | 1.20 to 1.45 ns | macro |
| The same, 5 mismatch samples | 1.0 to 2.0 ns | 1.42 to 1.51 ns | | | macro |
| Untrimmed frequency, reset code (range 1, fine 32) | 47.5 to 52.5 MHz | 51.64 MHz | | | macro |
| Swing of both phases | at least 95% | 101.2% | 101.6% | 101.0% | macro |
| Settle from en to within 2% | at most 2 us | 0.105 us | 0.093 us | 0.118 us | macro |
| Supply current, 3.3 V, 27 C, 200 fF loads, trim logic idle | at most 450 uA | 328.5 uA | | | macro |
| LDO phase margin, ring off / running | at least 50 deg | 82.6 / 96.4 deg | 86.9 / 98.3 deg | 76.6 / 93.3 deg | schematic |
| Current generator phase margin | at least 50 deg | 70.9 deg | 71.9 deg | 70.6 deg | schematic |
| Bias settle after the supply ramp, 1 us / 100 us | at most 10 us | 0.041 / 0 us | 0.073 / 0 us | 0 / 0 us | schematic |
| Period jitter (stretch), estimated from .noise | at most 20 ps | 15.2 ps | | | macro |
| Supply pushing (stretch), 2.7 to 3.6 V | +-0.5%/V | +0.005%/V | +0.029%/V | -0.037%/V | macro |
| Peak of the 1.2 V rail at power-up | at most 1.32 V | 1.245 V | 1.234 V | 1.266 V | macro |
| Overlap of the phases at power-up | none | none | none | none | macro |
| Fine ladder's half span, each range | at least 25% | 26.4% | 26.5% | 25.8% | trim_dac on 10 uA |
| Fine steps in current, every range | 0.6 to 1.1% | 0.85% to 1.03% | 0.85% to 1.04% | 0.83% to 1.01% | trim_dac on 10 uA |
| Frequency step at the trimmed code | 0.6 to 1.0% | 0.82% | 0.71% | 0.95% | blocks that set the frequency |
| Settling after the trim search's largest step, to 0.05% | at most 1 us | 0.239 us | 0.276 us | 0.210 us | blocks that set the frequency |
| Model against transistors | +-2% | -0.34% to +0.28% | -0.54% to +0.14% | -0.43% to +0.63% | model |
| Spread depth, codes 0 to 31 at the reset code (own) | 3.0 to 5.0% | 4.10% | 3.73% | 4.46% | blocks that set the frequency |
| Spread's reduction at the fundamental, full depth (own) | at least 10 dB | 10.29 dB | 9.86 dB | 10.49 dB | model |
| Trim logic bench failures | none | none of 375 checks | | | model and RTL |
| Unknown outputs after reset | none | none | | | RTL |
| Trim logic setup / hold slack, 5% derate | at least 0 ns | 0.955 / 0.127 ns, the worse of slow and fast | | | routed |
| Routing violations | none | none | | | routed |

The ladder rows are our own and the limits of the first two are the specification's words read as
numbers: "at least +-25%" as half the span about the midpoint of a range's end currents, and
"about 0.8%" as 0.6 to 1.1%, since a span of +-25% in 63 steps needs 0.81% on average and a
ratio-steering ladder's steps grow toward its ends.

"Model" is the real-number model against the blocks that set the frequency (bias_gen, ldo and
trim_dac on their schematics, the ring extracted), at points its law was not fitted on. The trim
logic's bench runs its RTL in Icarus around the model at each corner's law, and its slack is that of
the routed block (541 cells, 7269 um2 of cells) at the kit's 1.08 V, 125 C library (slow) and
1.32 V, -40 C library (fast).

## Layout

Only the ring is drawn so far: the starved NAND, four starved inverters, their starving mirrors
placed common-centroid with slices of the diode devices, and the five stage capacitors in one MIM
array with a ring of dummies (6222 um2). Every bench of the macro simulates its extracted netlist.

![The drawn ring](ring_layout.png)

## Real-number model

model/ishi_tick_model.sv replaces the macro in a chip simulation, with model/ on the include path
for its parameter list (law_parameters.svh) and the law's factors (law_terms.svh). Its ports are the macro's, with vdd, vref and the die temperature as real inputs,
and model/corner_laws.json gives its parameters at each process corner. Its frequency is

    f = F0 * exp(LADDER_SLOPE x + LADDER_CURVE x^2) * (1 + tc1 (T - 25) + tc2 (T - 25)^2)
          * (1 + SUPPLY_COEFF (vdd - 3.3)) * (1 + SPREAD_STEP (spread - 16))

with x the code's ladder position less 64 (the reset code's), and tc1, tc2 each the quartic over the
position through their fitted values at positions 0, 20, 64, 108 and 150. The model also takes the spread
code, spread[4:0], which is 16 with the spread off, and SPREAD_STEP is fitted at spread codes 8 and
24 of the reset code. The model agrees with the
transistors within 0.64% at every point compared, the top code at -40 and 125 C among them. It is fitted on the blocks that set the
frequency, which read within about 0.05% of the whole macro. It models no mismatch, noise, supply
ripple, settling after a code change or change of the frequency with vref. The fitting, the points and the records run on it are in
"Real-number model" (doc/).

## Limits of this release

- At the crossings of the ranges the whole macro was run after trim at -40 C and 2.7 V only, with ss
  transistors and either passive corner, and with no mismatch, on the six-bit ladder that came
  before the range. The high-time difference at the pins read +0.24 ns with wcs passives and
  +0.28 ns with bcs passives. The ranged ladder was run at the crossings on the ladder and core
  benches only.
- With ss transistors and bcs resistors at 125 C, bias_ok rises at vref = 1.12 V (1.13 V on the
  highest of five mismatch samples), so vref must reach that level for the phases to run.
- With ff transistors and wcs resistors at 125 C, on a 100 us supply ramp, bias_ok rises with the
  bias current at 62% of its final value and the phases' power-up clear lets go at 0.75 V of the
  internal rail. With hot ff transistors on a 1 us ramp bias_ok pulses for about 30 ns at 0.7 to
  0.85 V of supply. Every power-up row is met at those crossings, with both phases low throughout.
- Only the ring is drawn; the other blocks are schematics.
- The spread's depth was measured at the reset code and 25 C only, and its effect on the spectrum
  on the model, which holds one step a level at every code and temperature. At full depth the
  slow corner's reduction at the fundamental is under 10 dB.
