Ring ran at 88 MHz instead of 49 MHz
====================================

Seen
  ``signoff sim signoff/ishi_tick.toml macro --corner typ`` (2026-12-24): 88.2 MHz at code 32
  with the first-cut stage loads of 6.3 um x 6.3 um cap_cmim (about 60 fF).

Cause
  The stage load was sized from f = I / (N C V) with the architecture's 60 fF, which leaves out
  that each stage switches at mid-swing and that the starved inverter's edge is set by its own
  current source only over part of the swing. The ring is faster than that formula for a given C.

First fix, and its own miss
  Scaling C by the ratio 88.2 / 49 gave 8.6 um (111 fF); the same bench then read 42.2 MHz,
  because f does not fall as 1/C: the fixed parasitic part of each node is small and the edge
  shape changes with C. f went as about C^-1.2 between the two points.

Fix
  8.1 um x 8.1 um (98 fF) from that power law. The core bench on an ideal 1.2 V rail and 10 uA
  (the core bench, typ, 2026-12-24) then read 48.7 MHz; the macro figure is in the README.
