# ishi-tick

ishi-tick is a hard clock macro on IHP SG13G2 for the charge pumps and switched-capacitor converters of
a power-management chip. It gives two non-overlapping 50 MHz phases, ph1 and ph2, at the 2.7 to 3.6 V
supply with 200 fF on each, trimmed once at 25 C to 1% by a 6-bit code and held within 4% from -40 to
125 C. A constant current, made by forcing the reference across a resistor of two materials whose drifts
cancel, starves a five-stage ring loaded with MIM capacitors; the ring runs from its own 1.2 V LDO rail
made from the same reference, so the frequency is I / (N C V) = 1 / (N R C) and the reference drops out.

This is the first cut: every analog block on transistors, wired into the macro and running at the
typical corner. Corners, mismatch and layout are the next piece of work; the real-number model, the
trim logic and the datasheet the one after.

## Block diagram

```
 vref ──┬──────────────► ldo (hv, Miller) ──► vdd_int 1.2 V ─┬─ cmim decap (two devices)
        │                    ▲ bias_ok                        │
        └─► bias_gen (hv op-amp, rsil+rhigh) ─ iref ─► trim_dac (lv) ─► ring (NAND + 4 starved, cmim)
                 │ bias_ok                       ▲ code[5:0]                 │ clk
                 │                               │                           ├──► clk_trim ─► trim_sar (not built yet)
                 │                                                           ▼
                 └──────────────────────────► nonoverlap (lv) ─► 2 x level_shifter ─► 2 x phase_latch (hv) ─► 2 x phase_buffer ─► ph1, ph2
```

Ports of the top subcircuit `ishi_tick` (the hand-written top level): vdd, vss, vddd, vref, en, code5 to
code0, ph1, ph2, clk_trim. Leaf blocks are xschem schematics in xschem/, each size with its reason
beside the device; the build netlists them into build/xschem/.

## Results

Figures at the typical corner (tt, 3.3 V, 27 C unless the row says otherwise) on the schematics (no
layout yet), from the whole `signoff run signoff/ishi_tick.toml` of the CI run on a clean clone of
2026-12-25 (commit 9c1c1c8), which ended SIGNOFF OPEN; the phase_path skew, which `signoff run` does
not run as no row uses it, is from `signoff sim signoff/ishi_tick.toml phase_path --corner typ` (and
slow, fast) on 2026-12-24. The same CI run gave at the slow corner a trim of -9.24% with the code saturated
at 63 (the ladder's top gives 45.4 MHz), a gap of 2.26 ns at -40 C and 2.7 V, drift from -5.26% to
+6.16% against that trim, duty down to 39.64% and pushing of +2.03%/V (at -40 C); at the fast corner a
trim of +0.05% at code 1 and drift from -2.61% to -0.30%; overlap 0 ns in all 18 power_up runs. The
rows not met stand in the pending list with their figures.

The power-up change of 2026-12-25 (bias_ok against a threshold that does not come from vref, and the
latch hold clearing the en resampler) was followed by `signoff sim` of the power_up, bias_start,
bias_loop and enable benches at all three corners, on commit f864f32. The rows of those benches below
give the figures of those runs, with the slow and fast figures beside typ where they are the worst.
The macro bench was not rerun; bias_gen's bias_ok detector now carries one unit (5 uA) of I_R where it
carried half a unit, so the supply current figure is from before the change.

| Row | Limit | Figure at typ | Bench |
|---|---|---|---|
| function_typ (code 32, untrimmed) | 47.5 to 52.5 MHz | 48.30 MHz | macro |
| supply_current | at most 450 uA | 306 uA | macro |
| function (swing) | at least 95% | 101.5% | macro |
| trim (25 C, 3.3 V) | +-1% | +0.51% (code 36) | clock |
| trim_mismatch, 5 samples | +-1% | -0.06% to +0.39% (codes 34 to 38) | clock |
| drift (-40 and 125 C, 2.7 and 3.6 V) | +-4% | -4.01% to +2.73%: missed at -40 C, 2.7 V | clock |
| duty (-40 and 125 C, 2.7 and 3.6 V) | 39 to 47% | 40.3% to 42.4% | clock |
| high_match | +-0.5 ns | -0.01 to 0.31 ns | clock |
| gap | 1.0 to 2.0 ns | 1.47 to 1.88 ns | clock |
| duty (macro bench, code 32) | 39 to 47% | 41.3%, 42.1% | macro |
| high_match (macro bench) | +-0.5 ns | 0.17 ns | macro |
| gap (macro bench) | 1.0 to 2.0 ns | 1.72 ns, 1.73 ns | macro |
| enable_settle | at most 2 us | 0.092 us (vdd_int dip 3.9%); slow 0.081 us | enable |
| ldo_stability | at least 50 deg | 69.9 deg ring off, 90.6 deg ring running | ldo_loop |
| bias_stability | at least 50 deg | 70.9 deg; slow 71.8, fast 70.6 | bias_loop |
| bias_startup | at most 10 us | 0.042 us (1 us ramp), 0 (100 us ramp); slow 0.068 us | bias_start |
| jitter (stretch) | at most 20 ps | 15.4 ps | noise |
| pushing (stretch), 2.7 to 3.6 V | +-0.5%/V | +0.022%/V (slow, -40 C: +2.03%/V, missed) | pushing |
| power_up_overlap (own row) | 0 ns | 0 ns in all 6 runs (18 over the three corners) | power_up |
| power_up_rail (own row) | at most 1.32 V | 1.249 V; fast 1.288 V | power_up |
| power_up_runs (own row) | at least 20 cycles | 38 (vref present), 45 (vref late), 1 us ramp; 38 and 42, 100 us ramp; slow 24 to 26 | power_up |
| power_up_idle (own row) | at most 10% | 0.94% (1 us ramp), 0.89% (100 us ramp); fast 2.13% | power_up |
| power_up_hold (own row) | at most 10% | 0.94%; fast 2.13% | power_up |

Figures that the review's serious cases need, printed beside the rows (the same CI run, phase_path apart):
the resistor's own drift against 25 C, +1.68% at 125 C at the fast corner (bcs) and +2.26% at -40 C
at the slow corner (wcs), -0.02% and +1.49% at typ (bias_loop, R1);
the phase path's rise-fall skew, 0.114 ns (phase_path, R2); each amplifier device's saturation margin, smallest at the slow
corner 261 mV (LDO tail) and 160 mV (the PMOS that sources I_R in bias_gen) (ldo_loop and bias_loop print
`sat_mv_*`, R3); the ladder step at the trimmed code, 1.03% between codes 35 and 36
(clock, R4).

## Run time (R5)

On this machine (8 cores, `nproc` = 8): one whole-macro transient, the macro bench at typ (5.8 us, the
ring running for 3.3 us of it), took 10 min 36 s of CPU on one thread (2026-12-24). The ring's edges set
the step, so the cost is about 3 CPU minutes for each microsecond of running.
The whole `signoff run` in CI (clean clone, 2026-12-25, commit 9c1c1c8, 8 cores): 66 min 42 s of wall
time (01:09:50 to 02:16:32 UTC), over the 30 minutes that the issue expected; the whole of .ci/run
took 487 CPU minutes (`time`). The
clock bench dominates: its 20 runs (3 trims, 12 drift runs, 5 mismatch samples, each a trim of seven
trials and a final run) took 37.5 minutes; power_up's 18 runs, with their 100 us ramps, took 24
minutes; macro 12.5 and pushing 22 minutes, alongside. A second CI run on a clean clone of commit
3a69097 (README and pending list edits only) gave the same figures, SIGNOFF OPEN, in 68 min 28 s.

The power_up bench now keeps the ring parked until en and runs it for about 4 us a corner: at fast,
1.08 and 1.28 us on the 1 us ramp (vref present, late), 0.80 and 0.88 us on the 100 us ramp, none with
vref absent or en held low (ph1 edges of `signoff sim signoff/ishi_tick.toml power_up --corner fast`,
2026-12-25). The bench before the change ran its ring for 6.75 us at typ over its six runs (the same
measure on a copy of commit d2c4594, `signoff sim ... power_up --corner typ`), and its
100 us ramps at a 5 ns step bound. Its 21 runs (18 shared by the four older power_up rows, and
one a corner for power_up_hold) took 1229, 1396 and 1724 CPU seconds at typ, slow and fast in those
`signoff sim` runs. The machine was shared with other simulations, so CPU seconds moved by up to a
factor of 1.8 between runs: on one core under the same load, typ took 2197 s for the new bench's
seven runs and 3150 s for the old bench's six.

## Drawn core

The ring cell is drawn in Magic by layout/ring.tcl from the kit's device generators, and `make layout`
writes build/layout/ring.gds. Every device size is a variable at the top of the script, and the rows,
ties, lines and capacitor array are placed in loops from those sizes, so a new size needs no other edit.
We built it with other sizes as well (more fingers, a 7.0 um or 8.5 um cap side, wider switches) and
the kit's DRC deck stayed clean.

![Ring layout](doc/ring_layout.png)

The five stage rows are stacked from the bottom as s4, s0, s3, s1, s2, so that no ring link spans more
than two rows and s4 sits next to the six clock inverters it drives. Each row holds, from the left, the
pmos mirror (dummy, starving half, copy half, pbias diode, copy half, starving half, dummy), the pmos
switches, the nmos switches and the nmos mirror (dummy, starving half, nbias diode, starving half,
dummy). Each starving device is therefore common-centroid with the diode slices of its own stage, and
the stage node stays between the switches. The clock inverters sit below the rows, pmos above nmos. The
five stage capacitors are the middle column of a 3 x 7 cap_cmim array, and the other 16 are dummies
with both plates on vss, so every stage capacitor has a neighbour on all four sides. Each stage node
runs on Metal5 to a landing beside the array and crosses the dummy column on TopMetal2. Well and
substrate ties run along both ends of each well and above every row.

signoff/ring.toml judges the ring alone, extracted with capacitance only, on 10 uA into pbias and a
1.2 V rail (benches/ring_alone.py, loads as in the macro). It has limits of its own, since no locked
file covers it. The figures below come from `signoff run signoff/ring.toml` (2026-12-25, SIGNOFF
PASS) and `make rules RING_GDS=build/layout/ring.gds`.

| Check or row | Limit | Figure |
|---|---|---|
| DRC, kit's KLayout deck | no error | none |
| LVS | match | matched |
| Area (ring.area_um2) | (own goal: the macro under 0.03 mm2) | 6473 um2 |
| LU.b, our script | at most 20 um | 11.6 um |
| Wide-metal spacing, our script | no violation | none |
| ring_frequency, typ / slow / fast | 40 to 60 MHz | 44.35 / 40.77 / 45.03 MHz |
| Planted short between s0 and s1 | LVS fails | fails, s0 and s1 merged |

The extracted wiring on the stage nodes, the same at every corner:

| Node | s0 | s1 | s2 | s3 | s4 |
|---|---|---|---|---|---|
| Wiring (fF) | 15.8 | 13.2 | 13.3 | 13.7 | 16.9 |

s4 also drives the clock inverters, and s0's NAND has two pmos drains and larger devices. Magic gives
about 1.8 fF to a lone cap_cmim's top plate, and the plates' coupling across the array adds about
0.6 fF a side. The extracted ring is slower than the schematic with its old 3 fF estimates (failure
note "Extracted ring ran at 37.6 MHz at the slow corner"). ishi_tick.toml does not give the ring its
`layout` key yet, so the macro's benches still simulate the ring's schematic, which no longer carries
the estimated wire loads CP1 to CP22.

## Use

Tools the project needs, not installed by it: the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk),
xschem, ngspice (with its shared library, for the clock bench), Magic, Python 3, KLayout (for `make
picture` only) and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed stands in the pending list (signoff/pending).

    make sim      # the macro at typical, mid code: frequency, duty, gap and supply current
    make layout   # the ring's GDS from layout/ring.tcl
    make rules    # our own measure of LU.b and wide-metal spacing on the ring's GDS
    make picture  # doc/ring_layout.png from the GDS (layout/ring_picture.py)
    make check    # every test, then the whole signoff run of each configuration
    make pending  # the open items

`.ci/run` installs what it uses and calls `make check`, then prints the pending list.

## Departures from the architecture

- Phase path: each level shifter makes two short pull-down pulses, one at each core edge, into a
  cross-coupled set-reset latch on vdd (review case C2), in place of cross-coupled shifters feeding the
  latch directly.
- Ring stage loads are 98 fF (8.1 um x 8.1 um cap_cmim), not about 60 fF: the ring runs faster than
  I / (N C V) for a given C (failure note "Ring ran at 88 MHz instead of 49 MHz").
- bias_ok also waits for a supply trip of about 1.2 V, and the phase latch's hold and q nodes carry MIM
  capacitors, so that both phases stay low through a fast ramp (failure note "Both phases followed vdd at power-up").
- bias_ok compares a copy of I_R with an NMOS vgs over an rhigh resistor, not over the rsil and rhigh
  composite: the composite's rsil part would need some 10,000 squares at a few microamperes. The
  weak-inversion vgs falls with temperature about as fast as rhigh, and the resistor corners move the
  trip level by -4% to +6% (failure note "bias_ok threshold at the resistor crossings").
- The ldo_loop bench's ring-running case loads the rail with the measured running current of the lv
  blocks (75 uA, core bench at typ) as a DC sink, not by transient injection: the enabled ring's DC
  point is its metastable point, so the ring itself can't be the small-signal load.
- The schematics give no junction areas (as, ad, ps, pd): the kit's device models compute them from w
  and ng when they are left at zero.

## Repository

- xschem/: leaf schematics. spice/: the top level. benches/: decks, post-scripts and the clock bench.
- layout/: the ring's Magic script, its picture script and our rule script.
- signoff/: ishi_tick.toml (cells, benches, own rows), ishi_tick.limits.toml (the locked limits, a copy),
  ring.toml (the drawn ring alone), pending (open items).
- tests/: pytest tests of the measurement code; tests/cases/: their inputs; tests/faults/: planted faults.
- doc/: the review table, the ring's layout picture (made by `make picture`), and failures/ with one
  note a design failure.
