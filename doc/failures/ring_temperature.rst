Drift of the first ring over the corners
========================================

Seen
  The first ring drifted by -5.26% to +6.16% at the slow corner and -4.01% at typ, -40 C and 2.7 V
  after trim (CI ``signoff run``, 2026-12-25). The slow corner's span alone was wider than the 8% window.

Split
  The ring alone, with the ladder and the splitter, on an ideal 10 uA and an ideal 1.2 V rail (core
  bench in scratch runs, 2026-12-25) rose from 27 to 125 C by +2.4% at tt and +4.9% at ss, and
  fell to -40 C by -2.8% at tt and -3.6% at ss, while at ff it was flat. The resistor's own drift
  (bias_loop ``r_drift_*``) added the rest: at wcs the rhigh share grows, so I_R rises with
  temperature. The two added up at the slow corner.

Cause
  With 0.13 um switches the starved stages hand over at a threshold-like level, so the period
  follows Vth, which falls with temperature and sits higher at ss. The ring had no term of the
  other sign.

Fix
  The switches are 0.26 um long and 1.25 times wider. A longer switch needs more overdrive to carry
  the stage current, and that overdrive grows with temperature as the mobility falls, which cancels
  most of the threshold's drift. The same scratch runs gave, from 27 C to -40 C and 125 C, +1.3% and
  -2.7% at tt, +0.8% and -2.2% at ss, +2.5% and -2.2% at ff, and the ring's own process spread
  shrank from x0.87 to x1.06 of typ per microampere to x0.92 to x0.99. Rsil/Rhigh then went from
  0.66 to 0.56, which balances the fast corner at 125 C against the slow one at -40 C. The figures
  after the change are in the README.
