Numerical accuracy
==================

The ring's starved stages have slow edges, and ngspice integrates them with too large a step unless
the step is bounded. Under the first sign-off settings (gear, reltol 1e-4, a 0.5 ns bound) the macro
read 0.26% low at typ, 0.18% at slow and 0.31% at fast against a converged run. The settings now
are:

=========================================  =========  ======  ==========
Runs                                       Method     reltol  Step bound
=========================================  =========  ======  ==========
Decks: macro, enable, pushing              trap       1e-3    0.15 ns
Clock bench (trials and final run), model  trap       1e-4    0.12 ns
power_up, 1 us ramp                        trap, xmu  1e-3    0.3 ns, 1 ns without the ring
power_up, 100 us ramp                      gear       1e-4    20 ns
=========================================  =========  ======  ==========

The method and the decks' reltol are signoff/ishi_tick.toml's [spice] options, and the bounds and the
sessions' reltol come from benches/solver.inc, which every bench includes through the header. The
clock and model benches run tighter than the decks because they judge frequencies to a few
hundredths of a percent, and because at reltol 1e-3 single periods scatter by 0.09%, more than the
trials' settle checks allow (failure note "Trim trials at the sign-off's tolerance"). The power_up
bench keeps its own settings for the stiff supply node (failure note "Trapezoidal integration on the
power-up bench").

The converged reference is the trapezoidal rule at reltol 2e-5 with a 0.05 ns bound for every
transient (benches/converged.toml with benches/solver_converged.inc). On the macro bench at typ it
reads 51.0924 MHz, against 51.0925 MHz at reltol 1e-3 with the same bound and 51.086 MHz under
gear at reltol 2e-5, so it has stopped moving by 0.02%.

How each figure compares
------------------------

``make accuracy`` runs the frequency benches at each corner under both settings and prints each
figure beside its converged value (benches/accuracy.py). The runs here: the decks and power_up at
commit 5d0f133, the clock bench at commit 31a1a6f (its settings changed in that commit, the decks'
did not), 2026-12-26.

=================================  ================  ================  ================
Figure, against the converged run  typ               slow              fast
=================================  ================  ================  ================
macro.freq_mhz (code 32)           +0.018%           +0.002%           +0.016%
macro.idd_ua                       +0.76%            +0.30%            +0.89%
macro gap, high-time difference    -0.03, +0.01 ns   +0.01, -0.03 ns   -0.01, +0.02 ns
enable.final_mhz                   +0.031%           -0.005%           +0.041%
enable.settle_us                   0.0000 us         +0.0001 us        +0.0001 us
pushing.freq_mhz, three supplies   +0.020 to 0.026%  +0.019 to 0.039%  +0.021 to 0.026%
pushing.pct_per_v                  -0.002 %/V        -0.022 %/V        -0.005 %/V
clock code at 25 C                 same (30)         same (53)         same (9)
clock.freq_err_pct (25 C, 3.3 V)   -0.0005           -0.0007           -0.0018
clock.drift_pct at -40 C, 2.7 V    -0.0068           -0.0023           -0.0044
clock.drift_pct at 125 C, 3.6 V    +0.0261           +0.0078           +0.0413
clock gap, high-time difference    0.004 ns or less  0.004 ns or less  0.003 ns or less
power_up.run_cycles                0 and +1          +1                +1
power_up.vint_peak_v               +0.8 mV           +0.3 mV           +2.5 mV
power_up.overlap_ns                0                 0                 0
=================================  ================  ================  ================

The errors of the clock bench's percentages are in percentage points. Every frequency figure is
within 0.05% of its converged value. The supply current reads up to 0.9% high under the decks'
reltol of 1e-3; its row's limit (450 uA) lies 38% above it at typ.

What was not compared
---------------------

- The drift points at -40 C with 3.6 V and at 125 C with 2.7 V, and the five mismatch samples: they
  run the same netlists under the same settings as the points in the table.
- The model bench: its transistor frequencies are trial windows under the clock bench's session
  settings, which read 0.005% (typ) to 0.012% (fast) below a converged run at the trimmed code (from
  the clock bench's final frequencies and trial offsets above) and 0.029% below at code 32 at fast,
  near 70 MHz (a window run of the trial netlist). Its error against the transistors, up to 0.45%,
  is the law's, not the solver's.
- power_up's 100 us ramp runs, which keep the gear settings that they had, and its runs without the
  ring, whose figures are levels.
- The ring alone (signoff/ring.toml), whose deck runs gear at reltol 1e-4 with a 20 ps bound.
- The jitter, which comes from .noise, not from a transient.
