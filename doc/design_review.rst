Design review
=============

The project's own table of the faults that the plan's design review (R1 to R17), its second reading (C1 to C4), the review of the corner and layout plan (R18 to R25), the review of the sign-off's cost, the fine ladder and the spread mode (R26 to R29, R31 to R33) and the review of the ladder as built (R41 to R46) found, in our words. The same review's case on the drawn macro (R30) enters the table with that part. They were found by working each case through headroom, range, stability, start-up, logic sequences and CPU time, not by simulation, and the plan carries each fix. The last column names the run that covers a case; where that run is not built or not met yet, the item stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With rsil/rhigh at 0.74 (zero drift at 27 C), the fast corner's resistor alone moves f by about -3% from 25 to 125 C, and with the ring and supply shares the drift row fails at -4.3%.
     - serious
     - Ratio 0.69, which spreads the curvature evenly between bcs 125 C and wcs -40 C (about -2% each). Drift is taken against the same run's trimmed 25 C frequency.
     - ``drift`` row at every corner; ``bias_loop`` prints ``r_drift_hot_pct`` and ``r_drift_cold_pct``
   * - R2
     - A cross-coupled shifter's slow rising edge adds about 0.9 ns of skew at 2.7 V, so the gap grows to 2.35 ns and the duty drops below 39%.
     - serious
     - Both edges of each phase come from pull-down events into a latch on vdd (see C2 for the form that works).
     - ``gap`` and ``duty`` rows at 2.7 and 3.6 V; ``phase_path`` bench prints ``skew_ns``
   * - R3
     - A PMOS input pair at 1.2 V common mode cannot let the LDO's first-stage output sit near vdd - abs(Vtp), so the pair drops into triode at 3.3 V.
     - serious
     - NMOS input pair, PMOS mirror load and NMOS tail in the LDO and in the bias op-amp.
     - ``ldo_stability`` and ``bias_stability`` rows at the slow corner; both loop benches print each device's saturation margin
   * - R4
     - A binary ratio ladder swaps 63 units at the 31 to 32 carry, so one mismatch sample in eight misses the 1% trim row.
     - serious
     - Upper three bits unary (7 groups of 8 units), lower three binary, so no carry swaps more than 15 units.
     - ``trim_mismatch`` row; the clock bench prints ``step_pct`` at the chosen code
   * - R5
     - Twenty clock runs of eight whole-macro transients each, plus faults, come to about 240 CPU minutes, twice the two-core limit.
     - serious
     - Short trial windows inside one transient (stop, change the code, resume), faults aimed at short benches, and one whole-macro transient timed early.
     - wall time of ``signoff run`` recorded in the README
   * - R6
     - Until the bias current exists the LDO's pass gate sits near 0 V, so vdd_int follows vdd to about 2.8 V on a fast ramp, or for good with vref absent.
     - serious
     - The pass gate is pulled to vdd until ``bias_ok``.
     - ``power_up_rail`` row, both ramps, vref present, late and absent
   * - R7
     - With vdd_int below the hv NMOS threshold the shifters are undriven and both phases can rise with vdd, shorting the pumps' flying capacitors.
     - serious
     - Phase latches are held reset until ``bias_ok`` and vdd_int are up.
     - ``power_up_overlap`` row, latches started in the unsafe state
   * - R8
     - The logic's only clock is the ring, which en stops, so a stored code can't be loaded before en and the phases start at the reset code.
     - serious
     - The code reaching the DAC is ``load ? code_in : sar_code`` with no clock in the path; start needs en.
     - ``logic_bench`` row: the case that loads two codes with en low and no ring edge, then starts the ring on the loaded code
   * - R9
     - On a 100 us ramp the bias current settles before the ramp ends, so a settle time taken after the ramp finds no crossing.
     - serious
     - Last exit from the 2% band over the whole run, printed as max(0, t - end of ramp).
     - ``bias_startup`` row; the settle measurement's pytest tests on waveforms that settle before and after the ramp ends, and on a missing file
   * - R10
     - The DC point of an enabled ring is its metastable point (about 125 uA against 38 uA running), so an AC loop gain with the ring on is meaningless.
     - minor
     - Loop gain with a measured running load, said so in the bench.
     - ``ldo_stability`` row at ``ring_running = 1``
   * - R11
     - A 38 uA load step against 35 uA in the pass device dips vdd_int by 4 to 6%, not the 1.5% first budgeted.
     - minor
     - Budget 5% and show that the 2 us settle still holds.
     - ``enable_settle`` row; the enable bench prints ``dip_pct``
   * - R12
     - With code 32 at 50 MHz the ladder leaves only 3.4% at the fast end.
     - minor
     - Aim code 32 at about 49 MHz at typical.
     - ``function_typ`` row and the trim row at the fast corner
   * - R13
     - At 63 the last compare's code+1 wraps to 0, and where every bit was dropped code 0 is never measured.
     - minor
     - Saturate at 63, signed distances, a window of its own for code 0.
     - ``logic_bench`` row (laws that put the trimmed code on 0 and 1, on 63 from the last compare, and on 63 from the steps); the test that trim_sar and the clock bench's search choose alike, both ends included
   * - R14
     - en falling mid-cycle leaves a runt phase shorter than the shifter's delay.
     - minor
     - en is resampled on the ring, so the phases stop after a whole ph2.
     - ``power_up_overlap`` and ``power_up_idle`` rows: on the 1 us ramp en is dropped at four points of the cycle
   * - R15
     - Every node swings rail to rail, so vdd_int enters f one for one and a cascode on the starving devices does not remove it.
     - minor
     - Hold the LDO's drift after trim within +-3 mV; a df/dvdd_int point in the core bench.
     - ``drift`` row at every corner. The df/dvdd_int point is not measured yet: the core bench runs at one vdd_int (1.2 V) only
   * - R16
     - 10 pF of decap is 6,670 um2, over the largest MIM device that MIM.g allows.
     - minor
     - Two devices or more.
     - LDO schematic; DRC once the LDO is drawn
   * - R17
     - Steps of about 0.8% can't span the corners in six bits.
     - minor
     - Steps of 1.14 to 1.18% with the reason stated in the README; after R18's wider ladder, 1.19% at slow's code, 1.34% at typ's and 1.57% at fast's, with the steps largest at the low end.
     - the clock bench prints ``step_pct`` at the code that the trim picks at each corner and sample; a sweep of the whole ladder is not built yet (it comes with the model)
   * - R22
     - vref ramps with vdd and vdd_int follows vref, so a detector against a fraction of vref lets the power-up clear go near 0.44 V of vdd_int, where a clear through lv devices does nothing.
     - serious
     - bias_ok needs I_R above about 80% of nominal against a threshold that does not come from vref (an NMOS vgs over rhigh), and the latch hold, which waits for bias_ok and int_ok, also clears the en resampler.
     - ``power_up_idle`` and ``power_up_hold`` rows at every corner; ``bias_trip`` bench prints the trip level of vref; at slow on the 100 us ramp the hold let go at 0.944 V of vdd_int (failure note "A phase pulse at power-up with en low")
   * - C1
     - The ring's NAND is gated by en itself, so when en falls the ring parks within half a period and the resampler never sees en low. A phase can then stay high for ever. At power-up with en low a resampler that wakes at 1 has no clock either.
     - serious
     - The ring runs on en OR the resampled enable until the resampler has stopped the phases, and the resampler starts at 0.
     - ``power_up_idle`` row: en dropped at four points of the cycle, and power-up with en low and the resampler forced to start at 1 by .ic; ``power_up_hold`` row (en held low). The resampler is now cleared by the latch hold (failure note "A phase pulse at power-up with en low")
   * - C2
     - A level-sensitive set-reset latch fed from the two nodes of one cross-coupled shifter sees both nodes low at each edge, so one edge always waits for the shifter's slow rise.
     - serious
     - Set and reset come from separate short pulses made at the two core edges, each through its own pull-down, and each node is high again before the other pulse starts.
     - ``gap`` and ``high_match`` rows; ``phase_path`` bench prints ``skew_ns``
   * - C3
     - A trim started while the window is already high takes the synchroniser's 0 to 1 as a window edge and counts a partial window as a full one, so bit 5 is kept wrongly.
     - serious
     - After start, the synchroniser must see the window low before the first rising edge is accepted.
     - ``logic_bench`` row, start inside a high window at each corner's law; the planted fault logic_window_high (the synchroniser restarted low) fails it
   * - C4
     - A generator stuck at zero current settles to its own leakage, so a band around the final value passes it, and the power-up bench checks only overlap and peak.
     - serious
     - The band is centred on the expected vref/R copy current, and the power-up bench requires both phases to run after each ramp and after a late vref.
     - ``bias_startup`` row (band on the expected current) and ``power_up_runs`` row
   * - R18
     - With the first ladder and code 32 at 48 MHz at typical, the slow corner needs code 63 and more, and the fast one code 1, so the trim row fails at slow with no code to spare.
     - serious
     - Ladder (103 + code) / (166 - code), x0.62 to x1.61 in current, and a ring whose own process spread is narrower (switches 0.26 um long and 1.25 times wider), so that slow trims near 54 and fast near 11 with code 32 near 50.7 MHz at typical.
     - ``trim`` and ``trim_mismatch`` rows at every corner; the clock bench prints ``code`` and ``step_pct``
   * - R19
     - Counted with every lever, the whole run comes to about 120 us of whole-macro transient, not 60 us, and a reduced netlist still costs half.
     - serious
     - Trials on the frequency-setting blocks alone (a fifth of the cost, measured), short settle-checked trials, en toggles on the 1 us ramp only, the stretch rows on the frequency-setting blocks, faults aimed at short own rows. A shared trim search for the four drift points of a corner was used for a while and is gone (R26).
     - the README's count, bench by bench, and the final CI run's CPU time
   * - R20
     - At slow, -40 C and 2.7 V the core's own gap is about 2.15 ns, because the gap delay ends at an ordinary inverter's threshold while each ring stage ends at a starved stage's trip point.
     - serious
     - The gap delay is a scaled ring stage (the same starved stage at 1/2.5 of its current, a MIM load, and a starved stage as the next one). Its load is 3.7 um x 3.7 um, after 3.9 um left the slow, cold, low-supply gap at 1.995 ns on the extracted ring (failure note "Non-overlap gap of 0.87 ns", second part).
     - ``gap`` and ``duty`` rows at every corner and point; the clock bench prints ``core_gap_ns`` and ``path_skew_ns``
   * - R21
     - The supply step at slow and cold is not headroom, so raising saturation margins would not remove it.
     - serious
     - Split into rail, ladder current and ring: the ladder's input current rose 2.2% at 3.6 V because bias_gen's start-up pull-up outgrew its sink at ss and -40 C and pulled the op-amp output. The pull-up is 60 um long now (failure note "Supply pushing at the slow corner").
     - ``pushing`` row (stretch) and its ``step_pct`` and ``window_mhz`` at every corner; ``drift`` row at slow; the clock bench's settle check on vdd_int
   * - R23
     - A 15-unit carry steps by 1 +- 0.13 to 0.20 LSB, which is 0.09 to 0.13% of trim error, not 0.05%.
     - minor
     - 0.13% in the trim budget.
     - ``trim_mismatch`` row
   * - R24
     - trim_sar's window is asynchronous to the ring, so a count can be one off (0.2%) and the last compare can pick the farther code.
     - minor
     - The last compare counts the code and code+1 over two windows each, 1024 target periods against 1024; the clock bench's search follows the same rule.
     - the trim search's pytest tests (two-window compare, ties, both ends); ``logic_bench`` row, with window edges 1 ps before and after a ring edge; the test that trim_sar and the clock bench's search choose alike, ties included
   * - R25
     - One common-centroid array of five starving devices round one diode stretches each stage's drain node across the array.
     - minor
     - The bias diodes are split into slices, one set beside each stage's devices.
     - LVS of the drawn ring (``signoff/ring.toml``) and the extracted capacitance of each stage node, printed by the ring's own bench
   * - R26
     - Each drift point running its own trim search, and the range's two more windows in every search, bring the run to about 70 us of whole-macro transient, near 300 CPU minutes, against 180.
     - serious
     - Trapezoidal integration at reltol 1e-3 with a 0.15 ns step bound, which also removes a 0.25% low reading of every frequency; runs that start from the settled operating point instead of a parked 1.5 us ramp, except the macro and power-up benches; the trials of mismatch samples on the frequency-setting blocks, with every mismatch draw of those blocks read back and compared with the whole macro's in the same run; every clock run searches for itself; short windows for search steps that are clear of their threshold; power-up runs without the ring at a 1 ns bound.
     - the README's count and the final CI run's CPU time; ``make accuracy`` (each frequency bench at three corners against converged settings, "Numerical accuracy"); the clock bench's ``draws_checked`` on every sample; the draw comparison's and the start check's pytest tests
   * - R27
     - The spread on top of the drift leaves the 4% hold: at full depth the instantaneous frequency reaches about 2% below the drift's low end, and no row of the specification would show it, since they are judged with the spread off.
     - serious
     - A depth select of 1, 2, 3 or 4% peak to peak (ssc_depth); every row judged at spread code 16, where spread_dac steers every unit to a dump; the datasheet's depth table gives, depth by depth and corner by corner, the instantaneous extremes from the drift rows and the spread's levels, and which depths keep every instant within 4%.
     - own row ``spread_depth`` at three corners, the drift rows, and the datasheet's depth table, which combines them
   * - R28
     - The ring follows its current with a sensitivity of 0.77 at slow and 1.02 at fast, so a fine ladder of 0.8% current steps gives frequency steps near 0.62% at slow and above 0.8% at fast.
     - serious
     - The fine-step band is judged in frequency at each corner's trimmed code. The ladder as built steps 0.71% at slow and 0.94% at fast there (R42), so our own row holds it to 0.6 to 1.0%, which keeps half a step under 0.5% of the 1% trim window.
     - own row ``trim_step`` (``step_pct`` of the clock bench) at three corners
   * - R29
     - The lines of a triangular sweep are not equal, so a 4% sweep of 0.125% levels at 49 kHz gives about 9.4 dB at the fundamental in a 120 kHz band, not the 12 dB of the ratio of the spread to the band.
     - serious
     - The sweep near 25 kHz at every depth (ssc_mod steps every 128, 64, 42 or 32 clk_trim cycles for depths of 8, 16, 24 and 31 levels), levels of about 0.139% of the trimmed current so that the slow corner's trimmed code keeps a depth near 3.3%, and the figure taken from ph1's line spectrum over eight sweep periods through a Hann window, with a rectangular 120 kHz band slid over the lines.
     - own row ``spread_reduction`` at three corners (the model at each corner's law and trimmed code); ``make spectrum`` for every depth and the third harmonic
   * - R31
     - Trials on the frequency-setting blocks read 0.09 to 0.14% below the whole macro, against 0.05% budgeted.
     - minor
     - 0.15% in the trim budget. Most of the offset was the solver: under the trapezoidal settings, and with the first cycle after each stop of the transient left out of the trials, the whole macro reads -0.021% against its trials at typ, -0.027% at slow and +0.015% at fast, and -0.053 to -0.027% over the five samples (CI run of commit 8bf0fc3).
     - ``trial_offset_pct`` of the clock bench at three corners and on every sample
   * - R32
     - A trim started mid-sweep counts its first window with the spread code away from 16, up to 0.3% fast.
     - serious
     - trim_sar takes a start while the sweep runs but holds ssc_mod, which walks the code back to 16 one level at a time; the search begins, and busy rises, only once the code is at 16, and the code stays there until done.
     - the logic bench's cases of a trim requested mid-sweep, and of ssc_en and ssc_depth changed mid-sweep, at each corner's law
   * - R33
     - Four ranges x1.3 apart on a ladder of x1.66 span x3.65, not x2.8, and 31 steps of 0.125% about spread code 16 span -2.0% to +1.875%, not +-2%.
     - minor
     - Ranges x1.25 apart in the plan. As built a range step is worth 32 fine codes, x1.31 to x1.33 in current, and the four ranges span x4.2 (R41 to R46). The spread code spans 16 levels below 16 and 15 above, which the depth figures and the datasheet take as built.
     - ``range_step_pct`` of the ladder bench at three corners

Review of the ranged ladder
---------------------------

The range was built differently from the plan, which multiplied one of the ladder's mirrors: the
range steers two more groups of the same units, 32 and 64, in the same array, so a range step is
worth 32 fine codes. One reviewer who had no part in it read the specification, the plan and a
short account of the ladder as built with its first measured figures, and worked each case by
reading and arithmetic. It found no failing case in the range search at the range boundaries and
both ends, in codes of equal position made from different units, in the total span with mismatch
at the worst corner, or in the settling of the DAC's gate line within trim_sar's 1 us gaps.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R41
     - The sign-off stood at 168 of 180 CPU minutes, so the range's two windows in every search and a 256-code ladder sweep at three corners leave almost nothing, and the drawn leaves and the assembled macro of later steps (about 18 and 13 CPU minutes) cannot follow without a cut.
     - serious
     - The ladder's CI bench measures the 32 codes that set its figures, both ends and the middle carry of each range (7 s a corner), and the every-code sweep is ``make ladder-sweep``. The fine search takes a short window's answer again where it tries a range trial's code once more. The cut for the later steps is still to be found before the spread mode is built. As built the count rose from about 64 to about 75 us, and .ci/run took 276.5 CPU minutes on 8 cores (commit e4799a4) and 229.7 on two (commit 9c27764), over 180: open in the pending list as ``ci_cpu_time`` (failure note "CI over 180 CPU minutes with the ranged ladder"). The clock bench's final run at reltol 1e-3 brought the 8-core run to 231.7 CPU minutes (commit aa48371); two other attempts gave nothing. With the spread mode the run took 338.2 (commit 4317376), much of the rise from spread_dac, which every bench of the macro holds.
     - the README's count and the final CI run's CPU time
   * - R42
     - The trim budget books half a step at 0.41%, but the fast corner steps 0.94% at its trimmed code, and a mismatch sample lower on the ladder about 0.95%.
     - minor
     - Restated with the measured terms: half a step 0.47%, count 0.10%, trial-to-final offset 0.05% (now measured within 0.03%), DNL 0.15%, 0.77% in the worst case.
     - ``trim`` and ``trim_mismatch`` rows, ``trial_offset_pct``, own row ``trim_step``
   * - R43
     - The steps run 0.83 to 1.04% over every code of the three corners, larger than the specification's "about 0.8%" toward the ladder's ends, while a span of +-25% in 63 steps needs at least 0.81% on average.
     - minor
     - No change to the circuit. The datasheet gives the measured steps as the finest that the span allows, and our own row holds them to 0.6 to 1.1% (failure note "Fine ladder short of its span").
     - own rows ``ladder_step`` and ``ladder_span``; ``make ladder-sweep``
   * - R44
     - Measured from the centre code instead of the midpoint of its ends, a range's lower side reaches only -25.0% in the ideal ladder and about -23.5% at fast.
     - minor
     - The row, the datasheet and this table give the reading used: half the span about the midpoint of a range's two end currents, (high - low) / (high + low).
     - own row ``ladder_span``
   * - R45
     - The ring's plan says that the reset code puts the slow and fast corners' codes equally far from the ladder's ends, but fast trims 25 positions above the bottom and slow 61 below the top.
     - minor
     - Text corrected; the datasheet gives the margin at each end.
     - ``position`` of the clock bench at three corners
   * - R46
     - With an 8-bit code, "code 32" is range 0 and fine code 32, 0.75 of the reset current, about 39 MHz at typ.
     - minor
     - Codes are named as range and fine code; the macro, enable, pushing and power-up benches run at the reset code, range 1 and fine code 32.
     - ``function_typ`` row (the macro bench at the reset code)

Faults found in the built design
--------------------------------

A review of the built macro and its sign-off found these, each with its failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - ``make sim``, the first command of the README, fails on a fresh clone, because the ring's GDS is not built before ``signoff sim``.
     - minor
     - ``make sim`` depends on ``make layout``, as ``make laws``, ``make accuracy`` and ``make signoff`` do.
     - the pytest test that every target simulating the macro builds the ring's GDS first (a dry run of make)
   * - B2
     - A mismatch sample stops the clock bench with "code 16 still settling after 4 windows", and its rows have no value.
     - serious
     - The settled circuit was read as still settling: the first cycle after each stop of the transient reads up to 7 ps long, and trials now leave it out. A trial waits at most as long as trim_sar's 1 us between windows, and each corner's trim point prints how long the search's first step takes to settle within 0.05% (failure note "Two mismatch samples stopped the clock bench").
     - ``trim_mismatch``, ``high_match_mismatch`` and ``gap_mismatch`` rows; the own row ``trim_step_settle`` at three corners; the pytest tests of the kept edges and of the settling time
   * - B3
     - The LDO's phase margin is 52.5 deg at fast with the ring off, 2.5 deg above the limit before the LDO is drawn.
     - serious
     - The nulling resistor is rppd, about 18 kohm, whose value holds over the corners, and the decap's 5 ohm of wiring sits in the cell (failure note "LDO phase margin of 52.5 deg at the fast corner").
     - ``ldo_stability`` row at three corners, ring off and running; ``make crossings`` with the ldo_loop bench at the four crossings, ring off and running
   * - B4
     - Four stage loads in the ring's schematic are labelled with a load and frequency of an earlier ring.
     - minor
     - Labels corrected.
     - none (labels only)
   * - B5
     - Two open items of our own: the whole macro was not run at ss with bcs passives, and bias_ok's detector had no mismatch run at the resistor crossing.
     - minor
     - The crossings configuration now simulates the extracted ring, which explains the core bench's high-time offset; the whole macro and five detector samples were run ("Block benches at the crossings of the ranges", failure note "bias_ok threshold at the resistor crossings").
     - ``make crossings`` and the crossing runs named there; the pending rows bias_ok_crossing and bias_ok_early_pulse; the ring schematic's finger counts, found on the way, now match the layout (LVS of ``signoff/ring.toml``)
   * - B6
     - The model reads 2.2% low at the top code at -40 or 125 C, beyond the parabola's nodes 20, 64 and 108.
     - serious
     - Quartic through positions 0, 20, 64, 108 and 150.
     - ``model_agreement`` with the top code at -40 and 125 C
   * - B7
     - The README and datasheet said vref drops out, the phases wait for the supply whatever en does, and gave the gap and start from en without their conditions.
     - minor
     - Each narrowed or withdrawn.
     - none (documents only)
