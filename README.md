# ishi-tick

ishi-tick is a hard clock macro on IHP SG13G2 for the charge pumps and switched-capacitor converters of
a power-management chip. It gives two non-overlapping 50 MHz phases, ph1 and ph2, at the 2.7 to 3.6 V
supply with 200 fF on each, trimmed once at 25 C to 1% by an 8-bit code (a 2-bit coarse range and a
6-bit fine code of about 0.8% steps) and held within 4% from -40 to 125 C. A constant current, made by forcing the reference across a resistor of two materials, starves a
five-stage ring loaded with MIM capacitors; the ring runs from its own 1.2 V LDO rail made from the
same reference, so the frequency goes as I / (N C V), near 1 / (N R C). Most of the reference cancels
but not all, since the ring's switching points do not scale fully with its rail: the frequency
follows vref in part (by how much is not measured here, as every frequency bench holds vref at
1.2 V), so the reference's drift after trim adds to the clock's. The resistor's two materials are
mixed so that the current rises with temperature about as fast as the ring slows.

Every analog block is on transistors and the ring cell is drawn: its Magic script writes the GDS, and
every bench of the macro simulates the ring's extracted netlist in place. A real-number SystemVerilog
model (model/) fitted at each corner stands in for the transistors in chip simulations. The trim
logic (rtl/) goes through the kit's stock OpenROAD flow (flow/) as one block, trim_logic, which holds
trim_sar, finding the code by successive approximation, and ssc_mod, sweeping the spread code. The
datasheet for a chip team using the macro is doc/datasheet.md.

## Block diagram

```
 vref ──┬──────────────► ldo (hv, Miller) ──► vdd_int 1.2 V ─┬─ cmim decap (two devices)
        │                    ▲ bias_ok                        │
        └─► bias_gen (hv op-amp, rsil+rhigh) ─ iref ─► trim_dac (lv) ─► ring (NAND + 4 starved, cmim; drawn)
                 │ bias_ok                       ▲ range[1:0], code[5:0]  ▲  │ clk
                 │                               │       spread_dac (lv) ─┘  ├──► clk_trim ─► trim_logic (vddd)
                 │                               │       ▲ spread[4:0]       │                   │
                 │                               └──── code, or code_in on load ─────────────────┘
                 │                                                           ▼
                 └──────────────────────────► nonoverlap (lv) ─► 2 x level_shifter ─► 2 x phase_latch (hv) ─► 2 x phase_buffer ─► ph1, ph2
```

Ports of the top subcircuit `ishi_tick` (the hand-written top level): vdd, vss, vddd, vref, en, range1,
range0, code5 to code0, spread4 to spread0, ph1, ph2, clk_trim. Leaf blocks are xschem schematics in xschem/, each size with its reason
beside the device; the build netlists them into build/xschem/.

## Results

The datasheet (doc/datasheet.md) gives these figures for a chip team using the macro, with its pins,
the trim sequence and plots of the main curves.

The figures are from the CI run of .ci/run on a clean clone of commit 08ba065 with an empty HOME
(2026-12-27, 15:37 to 16:12 UTC, this machine, 8 cores), which exited 0: signoff/ishi_tick.toml
ended SIGNOFF OPEN, with 31 of its 32 rows met, its four faults caught and the one row left,
spread_reduction at slow, on the pending list, and signoff/ring.toml SIGNOFF PASS. Only SIGNOFF PASS
is signed off. The clone lay beside the shared folder, so signoff compared the lock and found it
equal. The run took 238.7 CPU minutes, over the 180 allowed ("Run time" below; pending
`ci_cpu_time`). The CI run of commit 452607e, the last, read every figure the same, with the same
verdicts, and took 604.6 CPU minutes.
Corners: typ is tt, 3.3 V, 27 C; slow is ss with wcs passives, 2.7 V, -40 C; fast is ff with bcs
passives, 3.6 V, 125 C, each with the row's own temperatures and supplies where it has them. Every
bench of the macro (clock, macro, enable, power_up, pushing, noise) runs the ring's extracted netlist
(capacitance only, from build/layout/ring.gds) with the other blocks on their schematics; the loop
and start-up benches (ldo_loop, bias_loop, bias_start) hold only bias_gen and the LDO, which are
schematics. No other block is drawn yet.

Numerical error: on the six-bit ladder every frequency figure read within 0.05% of a converged run
of the same bench, and every drift and trim error within 0.05 percentage points (`make accuracy` on
commit 3254531; "Numerical accuracy", doc/). The largest errors were +0.041% on enable's final
frequency at fast, +0.043 points on the drift at fast, 125 C and 3.6 V, and +0.018% on
function_typ; the supply current reads up to 0.9% high. On the ranged ladder the clock bench's
three trim points were compared again and read within 0.007% of converged runs, with the same codes
(commit 92e05bb). From commit aa48371 the clock bench's final run is cheaper, and its trim points
read 0.009% (typ), 0.006% (slow) and 0.026% (fast) above those converged runs, and its final window
within 0.022% of a converged one at -40 C and 2.7 V (slow) and 125 C and 3.6 V (fast); the drift
points as wholes and the decks were not compared again. The spread bench's depth is the ratio of two
trial readings under the clock bench's trial settings, which read within 0.033% of converged runs,
so it holds within about 0.07 percentage points; it was not run converged. spread_dac joined every
netlist of the macro after all of these comparisons (commit 462bb0c), and of them only the model
bench's was repeated on it, at typ and fast (commit 9818108): its block runs read within 0.05% up
to 85 MHz and up to 0.066% (typ) and 0.146% (fast, range 3, fine 63, 141 MHz) low above it, which
stands in the pending list.

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| trim (25 C, 3.3 V) | +-1% | +0.000% (range 1, fine 28) | +0.25% (range 2, fine 34) | +0.08% (range 0, fine 25) | clock |
| trim_mismatch, 5 samples at typ | +-1% | -0.33% to +0.05% (range 1, fine 27 to 32) | | | clock |
| drift (-40 and 125 C, 2.7 and 3.6 V) | +-4% | -1.53% to +0.17% | -2.33% to +1.41% | -0.78% to +0.12% | clock |
| duty (each phase; -40 and 125 C, 2.7 and 3.6 V) | 39 to 47% | 41.67% to 43.39% | 40.39% to 42.37% | 42.67% to 44.12% | clock |
| high_match (the same four points) | +-0.5 ns | -0.076 to +0.094 ns | -0.046 to +0.244 ns | -0.058 to -0.011 ns | clock |
| high_match_mismatch, 5 samples at typ | +-0.5 ns | -0.180 to +0.033 ns | | | clock |
| gap (each edge, the same four points) | 1.0 to 2.0 ns | 1.34 to 1.65 ns | 1.51 to 1.84 ns | 1.20 to 1.45 ns | clock |
| gap_mismatch, 5 samples at typ | 1.0 to 2.0 ns | 1.42 to 1.51 ns | | | clock |
| function_typ (reset code, untrimmed) | 47.5 to 52.5 MHz | 51.64 MHz | | | macro |
| supply_current | at most 450 uA | 328.5 uA | | | macro |
| function (swing) | at least 95% | 101.2% | 101.6% | 101.0% | macro |
| enable_settle | at most 2 us | 0.105 us | 0.093 us | 0.118 us | enable |
| ldo_stability, ring off / running | at least 50 deg | 82.6 / 96.4 deg | 86.9 / 98.3 deg | 76.6 / 93.3 deg | ldo_loop |
| bias_stability | at least 50 deg | 70.9 deg | 71.9 deg | 70.6 deg | bias_loop |
| bias_startup, 1 us / 100 us ramp | at most 10 us | 0.041 / 0 us | 0.073 / 0 us | 0 / 0 us | bias_start |
| jitter (stretch) | at most 20 ps | 15.2 ps | | | noise |
| pushing (stretch), 2.7 to 3.6 V | +-0.5%/V | +0.005%/V | +0.029%/V | -0.037%/V | pushing |
| power_up_overlap (own row) | 0 ns | 0 ns in all 6 runs | 0 ns | 0 ns | power_up |
| power_up_rail (own row) | at most 1.32 V | 1.245 V | 1.234 V | 1.266 V | power_up |
| power_up_runs (own row) | at least 20 cycles | 40 to 48 | 28 to 29 | 55 to 71 | power_up |
| power_up_idle (own row) | at most 10% | 0.74% to 0.83% | 0.99% to 1.20% | 2.01% to 2.17% | power_up |
| power_up_hold (own row) | at most 10% | 0.81% | 1.18% | 2.12% | power_up |
| trim_step_settle (own row) | at most 1 us | 0.239 us (range 2 to 1) | 0.276 us (range 2 to 3) | 0.210 us (range 2 to 1) | clock |
| trim_step (own row), at the trimmed code | 0.6 to 1.0% | 0.82% | 0.71% | 0.95% | clock |
| ladder_span (own row), smallest of the four ranges | at least 25% | 26.45% | 26.54% | 25.78% | ladder |
| ladder_step (own row), in current | 0.6 to 1.1% | 0.85% to 1.03% | 0.85% to 1.04% | 0.83% to 1.01% | ladder |
| spread_reduction (own row), highest 120 kHz band at the fundamental, full depth | at least 10 dB | 10.29 dB | 9.86 dB (pending) | 10.49 dB | spectrum |
| spread_depth (own row), spread codes 0 to 31 at the reset code, 25 C, 3.3 V | 3.0 to 5.0% | 4.10% | 3.73% | 4.46% | spread |
| model_agreement (points not fitted, spread codes 0 and 31 and the top code at -40 and 125 C among them) | +-2% | -0.34% to +0.28% | -0.54% to +0.14% | -0.43% to +0.63% | model |
| logic_bench (375 checks over the three laws) | no failure | 0 | | | logic |
| logic_reset (Icarus) | no unknown output | 0 | | | logic |
| flow_setup (slow and fast Liberty, 5% derate) | at least 0 ns | 0.955 ns | | | flow |
| flow_hold (the same) | at least 0 ns | 0.127 ns | | | flow |
| flow_route | no violation | 0 | | | flow |

Every bench that holds spread_dac drives its pins at code 16, where it puts nothing into the ring's
bias, except the spread bench, which steps them. The spread_reduction row runs the model at each
corner's law (model/corner_laws.json, fitted on the sources of commit 9818108 by `make laws`) and at
the code that trim_sar's search picks on it.

The model row is the model's frequency against the blocks that set the frequency on transistors, at
points that its law was not fitted on ("Real-number model", doc/). The logic rows are RTL in Icarus
around the model, and the flow rows are the trim logic routed by the kit's stock OpenROAD flow, in
the CI run above trim_sar alone (541 cells, 7269 um2 of cells). The ladder rows are trim_dac alone
on 10 uA into the parked ring, at both ends and the middle carry of each range, 32 of its 256
codes; `make ladder-sweep` and `make crossings`
run every code and find the same extremes ("Block benches at the crossings of the ranges", doc/).
Their limits read the specification's "at least +-25%" as half the span about the midpoint of a
range's end currents, and its "steps of about 0.8%" as 0.6 to 1.1%. `make ladder-sweep` also runs
every code over the five fixed-seed samples at typ (run of 2026-12-26, 20:28 UTC, on the sources of
commit e4799a4): every one of the 252 fine steps of each sample is positive, the nominal steps lie
within 0.851% to 1.031%, the samples' within 0.561% (sample 5, range 0, fine 47 to 48) to 1.184%
(sample 2, range 3, fine 55 to 56), adjacent ranges overlap by x1.299 to x1.324 in current, and
each range's half span is 26.31% or more ("The ladder over the mismatch samples at typ", doc/).

ssc_mod steps the spread code by one level every 128, 64, 42 or 32 clk_trim cycles at depths of 1,
2, 3 and 4% (spans of 8, 16, 24 and 31 levels about 16), so that the sweep stays between 24.4 and
25.2 kHz at 50 MHz whatever the depth. With ssc_en low the code walks back to 16 at the same rate
and spread_centred rises when it is there. A start requested mid-sweep clears done at once and
waits for that walk, busy rises once the code is at 16, and the code stays there until the trim is
done. The logic bench checks both turnarounds at each depth, ssc_depth and ssc_en changed
mid-sweep, a trim requested mid-sweep, en falling and reset mid-sweep, and the ring's frequency at
each turnaround against the model's spread term.

trim_logic, which holds trim_sar and ssc_mod, routes with 0.955 ns of setup slack (the window
input's 1.5 ns bound, at slow) and 0.127 ns of hold slack (at fast), no routing violation, 626 cells
and 9310 um2 of cells, and its logic bench passes all 375 checks (294 of them trim_sar's), with no
unknown output after reset (the CI run above, as on commit d8558f9 before it).

Two records of the spread mode run outside CI. `make spread-steps` runs the whole macro at each
corner's trimmed code, 25 C and 3.3 V, with the spread code stepping every 16 cycles from 27 up to
31 and back to 28 (sources of commit 462bb0c, 2026-12-27): every gap lies within 1.43 to 1.47 ns
(typ), 1.63 to 1.66 ns (slow) and 1.28 to 1.33 ns (fast), and the phases never overlap. Its period
figure, each cycle within 0.05% beyond the settled periods of the two levels it lies between, reads
0.071% (typ), 0.049% (slow) and 0.21% (fast); at the run's reltol of 1e-3 and 0.08 ns single periods
scatter by about that much at fast, so the figure is not resolved, and it stands in the pending list.
`make spectrum` gives the reduction at every depth and corner, at the fundamental and the third
harmonic (see the datasheet's "Spread spectrum").

The mismatch rows run five fixed-seed samples at typ, as the specification asks. Each sample's
trials run on the frequency-setting blocks, and the bench reads all 580 mismatch draws of those
blocks back and finds them equal to the whole macro's in the same run (`draws_checked`). The same
five seeds were run once by hand at slow and fast on an earlier netlist ("Mismatch samples at the
slow and fast corners", doc/). Every corner and sample trims at least 25 positions from either
end of the ladder.

Planted faults (each a patch in tests/faults/ whose first lines say it is a deliberate test bug, applied
by signoff to a copy; figures from the 2-core run of 9c27764): latch_hold_tied_off ties the phase
latch's hold off, and power_up_hold catches it, a phase reaching 99.994% of vdd at slow and 99.993%
at fast on the 1 us ramp with en held low (at typ the faulty latch stays at 1.335%). ring_stage_load
draws one stage capacitor of the ring 6.0 um square in place of 7.2 um, and function_typ catches it
at 54.71 MHz against 47.5 to 52.5 MHz; the same patch moved the model's F0 at typ from 51.09 to 54.14 MHz (model
bench on a patched copy, `signoff sim`, 2026-12-26, before the LDO's new nulling resistor).
logic_window_high restarts trim_sar's window synchroniser low at start, so a trim started inside a
high window counts a partial window, and logic_bench catches it with 10 failed checks: 5 in that
case and 5 in the trim requested mid-sweep, which starts inside a high window once the walk back
ends (`signoff sim` logic on a patched copy of commit d8558f9, 2026-12-27). ring_short joins s0 and
s1 in the ring's layout, and signoff/ring.toml's LVS catches it. spread_feed_doubled
draws the nmos that feeds spread_dac's pmos unit diode with 16 units in place of 8, and spread_depth
catches it at 6.26% (typ), 5.68% (slow) and 6.85% (fast) against 3.0 to 5.0% (signoff sim of the
spread bench on a patched copy of commit 5a4cb45, 2026-12-27, not a CI run).

Figures that the review's cases need, printed beside the rows (the CI run of e4799a4):

- Ladder step at the trimmed code (R4, R28, R42): 0.80% at typ (range 1, fine 28 to 29), 0.71% at
  slow (range 2, fine 34 to 35), 0.94% at fast (range 0, fine 25 to 26); `step_pct` of the clock
  bench, own row trim_step. The ladder's steps are finest at the reset code and grow toward its
  ends, and the fast corner trims nearest the bottom. The samples' steps at their own codes run
  0.52% (range 1, fine 31 to 32, the major carry) to 0.79%.
- Trial to final offset (R31): the trials on the frequency-setting blocks read the whole macro's
  final frequency within 0.05% (`trial_offset_pct`: -0.025% at typ, -0.017% at slow, +0.013% at
  fast, -0.042% to -0.015% over the samples).
- Settling of the search's first step (B2): the frequency-setting blocks come within 0.05% of their
  settled frequency 0.226 to 0.312 us after the step from range 2 to range 1 or 3 at fine code 16,
  well inside trim_sar's 1 us between windows (`step_settle_us`, own row trim_step_settle).
- The core's own gap beside the pins' (R20): `core_gap_ns` 1.22 to 1.49 ns at typ, 1.31 to 1.63 ns at
  slow, 1.12 to 1.33 ns at fast, and the hv path's rise-fall skew, `path_skew_ns`, 0.07 to 0.21 ns.
- The resistor's own drift against 25 C (R1): -3.13% at 125 C and +3.62% at -40 C at typ, which
  the ring's slowing cancels; the split of the drift into I_R, ladder, ring and rail at each corner
  is in "Drift split by block" (doc/).
- Saturation margins (R3), smallest: 159 mV (bias_gen's I_R source, slow) and 241 mV (the LDO load
  mirror's output, fast), `sat_mv_*` of ldo_loop and bias_loop.
- Supply step at slow and cold (R21): the frequency in three windows after en and `step_pct`,
  0.008% at slow from 2.7 to 3.6 V, held to 0.5% (pushing bench; failure note "Supply pushing at
  the slow corner").
- Where the high-time difference comes from, and why its sigma is near 0.11 ns: "Where the high-time
  difference comes from" (doc/).

Each block's shortest bench was also run once at the crossings of the ranges (slow and cold; fast
and hot at 2.7 V; ss with bcs passives; ff with wcs passives), outside CI, by `make crossings`, and
the whole macro at the two ss crossings and the power-up bench at the two ff crossings by hand:
"Block benches at the crossings of the ranges" (doc/).

## Run time (R5, R19, R26)

CI's cost is counted in microseconds of whole-macro transient with the ring running, a microsecond
on the frequency-setting blocks alone (bias_gen, ldo, trim_dac and the ring) counting as half. The
parked parts of a run (ramps, and the 100 us ramps with the ring parked until en) cost seconds.
Every clock run makes its own trim search at 25 C and 3.3 V; no run reads another's results. The
lengths below were read from the ngspice logs of the CI run of 9f37e37, and the clock bench's again
from those of the 2-core run of 9c27764 below, with the same lengths.

| Bench | Runs | Ring running in each | Count |
|---|---|---|---|
| clock, trim points | 3 | 2.5, 3.1 and 2.9 us of trials on the frequency-setting blocks (typ, slow, fast), the 0.6 us watch of the first step among them, then 0.6 us of the whole macro | 6.1 us |
| clock, drift points | 12 | 1.9 (typ), 2.4 (slow) and 2.0 us (fast) of trials on the frequency-setting blocks, then 0.6 us of the whole macro | 19.8 us |
| clock, mismatch samples | 5 | 1.8 to 2.1 us of trials, then 0.6 us of the whole macro | 7.8 us |
| macro | 3 | 0.95 us (en at 1.5 us, window from 1.8 us) | 2.9 us |
| enable | 3 | 0.8 us from a settled start | 2.4 us |
| power_up | 21 | about 1.1, 0.95, 0.8 and 0.9 us in the four runs a corner that start the ring; none with vref absent or en held low | 11 us |
| pushing | 3 | 1 us at each of three supplies, on the frequency-setting blocks | 4.5 us |
| model | 3 | six transients a corner in parallel: 18.0, 19.5 and 16.7 us of trial windows on the frequency-setting blocks (typ, slow, fast), four of them at spread codes 8, 24, 0 and 31, and 0.55 us of those blocks with the non-overlap generator and level shifters | 27.9 us |
| ladder | 3 | none (32 operating points a corner) | 0 |
| ring.toml, ring_alone | 3 | 1.1 us of the ring alone | under 1 us |
| noise, ldo_loop, bias_loop, bias_start | 12 | none (AC, noise, or a ramp with no ring) | 0 |
| logic, flow | 1 each | none (Icarus, and the OpenROAD flow on 3 threads for about 4 minutes) | 0 |
| faults: latch_hold_tied_off, logic_window_high | 3, 1 | none (en held low; Icarus) | 0 |
| fault: ring_stage_load | 1 | the macro bench at typ, 0.95 us | 1 us |
| spread | 3 | 1.05 us of the frequency-setting blocks from a settled start, three spread codes | 1.6 us |
| fault: spread_feed_doubled | 3 | the spread bench, 1.05 us | 1.6 us |
| spectrum | 3 | none (Icarus, about 20 s a corner) | 0 |
| ring.toml fault: ring_short | 1 | none (LVS) | 0 |
| Whole run | | | about 86.5 us |

The count is the same from commit aa48371, but the clock bench's 0.6 us of the whole macro in each
run costs about two thirds of what it did, at reltol 1e-3 with a 0.08 ns bound. The six-bit
ladder's run counted about 64 us. The range added about 11 us: two range trials in
every clock run's search (clock 29 to 34 us), and longer settling of the model bench's codes with as
many codes as before (model 12 to 19 us; failure note "CI over 180 CPU minutes with the ranged
ladder"). The spread mode adds about 6 us: the spread bench and its fault about 3 us, and the model
bench's four spread points, with the supply step back to 3.3 V before them, about 3 us. The model
bench's points at both ends of the ladder at -40 and 125 C, and at position 150 at 25 C, add
about 5.5 us (failure note "Model missed the transistors by 2.2% at the top of the ladder").

**Measured.** The last CI run, of commit 452607e (clean clone, empty HOME, 8 cores; 2026-12-27,
19:51 to 21:20 UTC, nothing else running), took 88 min 46 s of wall time and 604.6 CPU minutes
(36119.8 s user and 158.0 s system), exited 0 with the verdicts of the run of 08ba065 below, and
read its figures. Every bench's runs took about 2.5 times as long as there, on the same benches: in
minutes of runs power_up 200.8, clock 178.3, model 80.8, macro 42.0, pushing 32.9, flow 12.9,
enable 11.2, logic 8.3 and spread 7.2. The run of 3182f66 before it, whose benches differed only in their
time-outs, took 539.9 CPU minutes and 82 min 6 s, and failed: the logic bench's Icarus run hit a
two-minute limit in seconds, since removed (failure note "Bench traps met while building the
benches"). Outside CI, two at a time at 18:16 UTC, the macro bench took 4.9 minutes at slow and
5.1 at fast, where the run of 08ba065 gave 5.9 a corner and that of 452607e 14.0, so the machine
ran slower under a full load that evening than in the run of 08ba065.

The CI run of commit 08ba065 (clean clone, empty HOME, 8 cores; 2026-12-27, 15:37 to
16:12 UTC, with one Icarus record run beside it at the lowest priority for its first 20 minutes)
took 34 min 53 s of wall time and 238.7 CPU minutes (14259.1 s user and 65.4 s system): 58.7 over
180. In minutes of runs: power_up 75.7, clock 70.3, model 31.6, macro 17.6, pushing 12.6, flow 5.3,
logic 5.0, enable 4.0 and spread 2.9. The CI run of 4317376 before it, with the same benches but
5.5 us less on the model bench, took 338.2 CPU minutes and 49 min 56 s, and every bench was slower
there (clock 104.8, power_up 117.4, macro 24.2, pushing 18.9 and model 38.8 minutes of runs), so
most of its excess over the run of aa48371 below came from the machine on that day. spread_dac's
own share was measured on that run's pushing deck at typ: 137.4 CPU seconds as it stands and 106.8
with spread_dac's instance removed, run side by side. The run of 08ba065 was not repeated on two
cores. At its CPU time two cores would need near 120 minutes of wall time (the two-core run of
9c27764 below took 116 min 38 s for 229.7 CPU minutes), at the limit that such a machine allows, an
estimate that stands beside `ci_cpu_time` in the pending list; on 8 cores it passes the 30 minutes
aimed for by 5.

The CI run of commit aa48371 (clean clone, empty HOME, 8 cores; 2026-12-27, 02:23 to
03:02 UTC) took 39 min 0 s of wall time for the whole .ci/run and 231.7 CPU minutes (13836.8 s user
and 63.6 s system, from `time`): 51.7 over the 180 CPU minutes that every landing must stay under.
Two helpers were editing and running short Icarus runs on the machine beside it, and no other
simulation. The CI run of e4799a4, before the clock bench's cheaper final run, took 276.5 CPU
minutes and 44 min 18 s on 8 cores with nothing else running, and the same sources on two cores
(`taskset -c 0,1`, so that signoff ran two jobs at a time, as on a machine of two cores, commit
9c27764) 229.7 CPU minutes and 116 min 38 s of wall time, under the 120 minutes that such a
machine allows. aa48371 was not run on two cores. Its clock bench's twenty runs took 76.6 CPU
minutes when run by themselves on 8 cores, where they had taken 103.9 minutes of runs in the CI run
of e4799a4 and 82.5 on two cores, so two cores would read near 210 CPU minutes, an estimate.
Every run ended SIGNOFF PASS for both configurations. The miss stands in the pending list as
`ci_cpu_time`, after three recorded attempts (failure note "CI over 180 CPU minutes with the ranged
ladder").

What a microsecond costs here depends on how many runs share the machine, and on the day: the
macro bench at typ took 137.7 and 137.5 s alone, 188.6 and 209.0 s as two runs at once, and 326 s
a run in the 8-core run of e4799a4, against 240 s a run in the 8-core run of 8115478 on the six-bit
ladder. The count is therefore the figure to compare between sources, and a CPU figure only between
runs of the same machine on the same day. Between hosts the same work has moved by about 12%
(188.5 CPU minutes on another host for commit bc12a1f, against 159.0 and 168.2 here for the same
work, commits 8115478 and 2618384).

In the 8-core run of aa48371 the runs' wall minutes were clock 84.3, power_up 81.2, model 21.7 (six
processes a run), macro 17.5, pushing 10.5, enable 6.5 and flow 5.1, with up to 22 processes on the
8 cores while the model bench ran, so these are not CPU minutes. By bench, in minutes of its runs
in the 2-core run of 9c27764 (each run from its folder's first file to its last; one process a run,
except the model's six a corner): clock 82.5 (3.4 to 5.2 minutes a run),
power_up 72.1 (its six 100 us ramps that start the ring 5.4 to 8.2 each, and the six 1 us ramps
with vref present or late 2.8 to 4.7), model 37.4, macro 13.0, pushing 5.7, enable
4.6, flow 3.2, and under a minute for each of the rest. The faults took 2.8 minutes and
signoff/ring.toml about 5. Against the count, the 100 us ramps' parked parts cost more than the
seconds assumed: their runs with vref absent, where the ring never runs, took 1.4 to 1.8 minutes.

The runs before these on the ranged ladder: commit adac37b failed after 289 CPU minutes and 44.9 min
(two power_up runs stopped with "timestep too small"), and commit 9f37e37 failed after 408 CPU
minutes and 67 min (the latch-hold fault's run stopped at slow; failure note "Trapezoidal
integration on the power-up bench"); the second shared its day with a slower machine, on which the
unchanged benches took 2.5 times their minutes of the 8115478 run.

The levers used: the trapezoidal rule at reltol 1e-3 with a 0.15 ns bound for the decks, which
costs less than the former gear settings and reads within 0.05% of a converged run; runs that
start from the settled operating point, except the macro and power-up benches; the trim search on
the frequency-setting blocks alone in every run, the mismatch samples' too, with their draws
compared; short windows for search steps that lie clear of their threshold, and full windows of
five cycles once the settle check passes; en toggles on the 1 us ramp with vref present or absent
only; power-up runs without the ring at a 1 ns bound; the stretch rows on the smallest netlist that
sets their figure; the model's fits on the frequency-setting blocks; the ladder's rows on operating
points; the planted faults aimed at short own rows; and, from commit aa48371, the clock bench's final
window of the whole macro at reltol 1e-3 with a 0.08 ns bound (a third less CPU time for that part,
within 0.022% of a converged run) and the fine step's two codes measured at the trim point only.
Tried and taken back: ngspice's KLU solver (no gain when timed alone, and it breaks `.noise`); the
100 us power-up ramps at reltol 1e-3 once the ramp is over (a third less CPU time, but three of
the six runs with the ring stopped with "timestep too small"); and, on the model bench, a looser
rail check (4% less) and the final run's settings (more CPU time, not less). The failure note "CI
over 180 CPU minutes with the ranged ladder" gives each attempt's runs. The macro and enable
benches can't share a deck, since the locked limits name `macro.*` and `enable.*` figures of two
benches, and a shared transient for the model's supply and 85 C runs was not tried.

## Drawn core

The ring cell is drawn in Magic by layout/ring.tcl from the kit's device generators, and `make layout`
writes build/layout/ring.gds. Every device size is a variable at the top of the script, and the rows,
ties, lines and capacitor array are placed in loops from those sizes, so a new size needs no other edit.

![Ring layout](doc/ring_layout.png)

The five stage rows are stacked from the bottom as s4, s0, s3, s1, s2, so that no ring link spans more
than two rows and s4 sits next to the six clock inverters it drives. Each row holds, from the left, the
pmos mirror (dummy, starving half, copy half, pbias diode, copy half, starving half, dummy), the pmos
switches, the nmos switches and the nmos mirror (dummy, starving half, nbias diode, starving half,
dummy). Each starving device is therefore common-centroid with the diode slices of its own stage, and
the stage node stays between the switches. The clock inverters sit below the rows, pmos above nmos. The
five stage capacitors (7.2 um x 7.2 um) are the middle column of a 3 x 7 cap_cmim array, and the other
16 are dummies with both plates on vss, so every stage capacitor has a neighbour on all four sides.
Each stage node runs on Metal5 to a landing beside the array and crosses the dummy column on
TopMetal2. Well and substrate ties run along both ends of each well and above every row.

signoff/ring.toml judges the ring alone, extracted with capacitance only, on 10 uA into pbias and a
1.2 V rail (benches/ring_alone.py, loads as in the macro). It has limits of its own, since no locked
file covers it. The figures below come from `signoff run signoff/ring.toml` and `make rules` in the
CI run of commit 8bf0fc3 (2026-12-26, 08:40 UTC, SIGNOFF PASS).

| Check or row | Limit | Figure |
|---|---|---|
| DRC, kit's KLayout deck | no error | none |
| LVS | match | 54 devices and 7 ports match |
| Area (ring.area_um2) | (own goal: the macro under 0.03 mm2) | 6222 um2 |
| LU.b, our script | at most 20 um | 6.1 um |
| Wide-metal spacing, our script | no violation | none |
| ring_frequency, typ / slow / fast | 40 to 60 MHz | 47.78 / 44.12 / 48.06 MHz |
| Planted short between s0 and s1 (tests/faults/ring_short.patch) | LVS fails | fails, s0 and s1 merged |

The extracted wiring on the stage nodes, the same at every corner:

| Node | s0 | s1 | s2 | s3 | s4 |
|---|---|---|---|---|---|
| Wiring (fF) | 15.6 | 13.0 | 13.0 | 13.4 | 17.0 |

s4 also drives the clock inverters, and s0's NAND has two pmos drains and larger devices. Magic gives
about 1.8 fF to a lone cap_cmim's top plate, and the plates' coupling across the array adds about
0.6 fF a side. The schematic no longer carries estimated wire loads on the stage nodes.

## Use

Tools the project needs, not installed by it: the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk),
xschem, ngspice (with its shared library, for the clock and model benches), Magic, Icarus Verilog 13
(iverilog and vvp), Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default
/opt/orfs/flow), Python 3, KLayout (its Python module is installed from requirements.txt; the program
is used by `make picture` only) and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed stands in the pending list (signoff/pending), and SIGNOFF FAIL
that something else failed.

    make sim        # the macro at typical, mid code: frequency, duty, gap and supply current
    make layout     # the ring's GDS from layout/ring.tcl
    make rules      # our own measure of LU.b and wide-metal spacing on the ring's GDS
    make picture    # doc/ring_layout.png from the GDS (layout/ring_picture.py)
    make crossings  # each block's shortest bench at the crossings of the ranges, outside CI
    make ladder-sweep  # the ladder's current at every code at the three corners and over five samples at typ, outside CI
    make -j3 accuracy  # the frequency benches under the sign-off's settings and converged ones, outside CI
    make laws       # the model bench at each corner, then model/corner_laws.json (model/write_laws.py)
    make model-sweep  # the model's frequency at every code at each corner
    make trim-sweep   # trim_sar on the model, 50 MHz placed on and between every code
    make plots      # doc/plots/ from the last whole sign-off run (doc/plots.py)
    make check      # every test, the rule script, then the whole signoff run of each configuration
    make pending    # the open items

`.ci/run` installs what it uses and calls `make check`, then prints the pending list.

## Departures from the architecture

- Phase path: each level shifter makes two short pull-down pulses, one at each core edge, into a
  cross-coupled set-reset latch on vdd (review case C2), in place of cross-coupled shifters feeding the
  latch directly.
- Ring stage loads are 78 fF (7.2 um x 7.2 um cap_cmim) with 13 to 17 fF of extracted wiring, not
  about 60 fF: the ring runs faster than I / (N C V) for a given C (failure note "Ring ran at 88 MHz
  instead of 49 MHz"), and the size was set on the extracted ring.
- Ring switches are 0.26 um long (2.5 um pmos and NAND nmos, 1.25 um nmos), twice the minimum, so
  that the ring's own temperature law has a term of each sign (failure note "Drift of the first ring
  over the corners"); Rsil/Rhigh is 0.56 to match it.
- The coarse range does not multiply one of the ladder's mirrors. It steers two more groups of the
  ladder's own units, 32 for range bit 0 and 64 for range bit 1, in the same array, so an 8-bit code
  sits at the ladder position n = 32 range + fine code (0 to 159) and the output is (160 + n) /
  (288 - n) in units. A range step is then worth 32 fine codes, x1.31 to x1.33, and range and fine
  code come from one array with one gate line, so they match and drift together (review R41 to R46).
  trim_sar holds the fine code at 16, not 18, during its range steps.
- The reset code, range 1 and fine code 32, is where both sides of the array hold as many units, so
  its steps are the finest there (0.85% at typ) and grow toward the ladder's ends to 1.04%. The fast
  corner trims 25 positions above the bottom and the slow corner 61 below the top (failure note
  "Fine ladder short of its span").
- The gap delay is a scaled ring stage with 3.7 um x 3.7 um loads (R20; failure note "Non-overlap gap
  of 0.87 ns").
- bias_ok also waits for a supply trip of about 1.2 V, and the phase latch's hold and q nodes carry MIM
  capacitors, so that both phases stay low through a fast ramp with en low (failure note "Both phases
  followed vdd at power-up").
- bias_ok compares a copy of I_R with an NMOS vgs over an rhigh resistor, not over the rsil and rhigh
  composite: the composite's rsil part would need some 10,000 squares at a few microamperes. The
  weak-inversion vgs falls with temperature about as fast as rhigh, and the resistor corners move the
  trip level by -4% to +6% (failure note "bias_ok threshold at the resistor crossings").
- The ldo_loop bench's ring-running case loads the rail with the measured running current of the lv
  blocks (75 uA, core bench at typ) as a DC sink, not by transient injection: the enabled ring's DC
  point is its metastable point, so the ring itself can't be the small-signal load.
- The clock bench's trials run on the frequency-setting blocks alone, the mismatch samples' too: the
  bench reads every mismatch draw of those blocks back and compares it with the whole macro's in the
  same run (``draws_checked``). The final figures are always from the whole macro.
- The decap's series resistance, 5 ohm, is an ideal resistor in the LDO cell with aluminium's
  temperature coefficient, an estimate of the wiring of a layout that is not drawn yet.
- The schematics give no junction areas (as, ad, ps, pd): the kit's device models compute them from w
  and ng when they are left at zero.
- The model's temperature terms are fitted at ladder positions 0, 20, 64, 108 and 150 and follow the
  quartic through them over the position, not one pair for every code: the drift after trim depends
  on the code, and fastest near the top of the ladder (failure notes "Model missed the transistors
  by 2.4% at code 56 and 125 C" and "Model missed the transistors by 2.2% at the top of the
  ladder"). Its ladder is exp(s x + c x^2) of the
  distance x from the reset code, not the array's unit ratio, because the ring's gain falls as its
  current rises over the x4.2 of the ranged ladder (failure note "Model's ladder law over the
  ranges"). The model is fitted on the blocks that set the frequency, which read within 0.05% of the
  whole macro.
- The trim logic's register-to-output and input paths are timed against clk_trim with bounds of our
  own (flow/trim_logic.sdc), since nothing on the chip captures code, spread and the status outputs on
  the ring clock.
- spread_dac's levels are about 0.139% of the trimmed current apart, not 0.125%. At the reset code and
  25 C the frequency follows the current by 0.87 (slow) to 0.98 (fast), but at the slow corner's trimmed
  code only by about 0.77, where 0.125% levels would leave a depth near 3.0%. The levels come from
  nmos units that sink from the ring's bias from code 16 up and pmos units on a bias line of their own
  that source into it below 16, so that no bias line has to slew when the code crosses 16.

## Repository

- xschem/: leaf schematics. spice/: the top level. benches/: decks, post-scripts, the clock bench and
  its trim search, the spread bench, the ladder bench, the model bench and the logic bench with their testbenches, the
  solver settings (benches/solver.inc), benches/crossings.toml (the crossings and the ladder's
  every-code sweep, run by `make crossings` and `make ladder-sweep` only) and
  benches/converged.toml with benches/solver_converged.inc and benches/accuracy.py (`make accuracy`).
- rtl/: trim_sar, ssc_mod and trim_logic, the block that holds both. model/: the real-number model
  with its parameter list (model/law_parameters.svh), the law's factors (model/law_terms.svh, which
  the logic bench includes too), its corner laws (generated by
  model/write_laws.py) and the records run on it. flow/: trim_logic's OpenROAD flow and timing.
- layout/: the ring's Magic script, its picture script and our rule script.
- signoff/: ishi_tick.toml (cells, benches, own rows), ishi_tick.limits.toml (the locked limits, a copy),
  ring.toml (the drawn ring alone), pending (open items).
- tests/: pytest tests of the measurement code, the trim search and the rule script; tests/cases/:
  their inputs; tests/faults/: planted faults.
- doc/: the datasheet and its plots (doc/plots/, made by doc/plots.py), the model's fitting and
  records, the review table, the drift split, the high-time analysis, the corner samples, the
  crossings, the solver's numerical accuracy, the ring's layout picture (made by `make picture`), and failures/ with one note a design
  failure.
