Phases' high times 0.68 ns apart
================================

Seen
  ``signoff sim signoff/ishi_tick.toml macro --corner typ`` (2026-12-24), 111 fF stage
  loads: high_diff_ns 0.67, duty 41.5% and 44.3%. The core bench showed the same 0.68 ns, so the
  shifters, latches and buffers were not the cause.

Cause
  The ring's clock had a 51.5% duty. The last ring node crosses 0.59 V at 50% duty, but the first
  output inverter (0.6 um PMOS, 0.3 um NMOS) switched at about 0.63 V; on a 0.22 V/ns ring edge
  that moves each clock edge by about 0.17 ns, in opposite directions, and the non-overlap
  generator passes the clock's high-low difference straight into the two phases.

Fix
  The first output inverter's NMOS widened to 0.45 um, which brings its threshold to the 50% point.
  Core bench (typ, 2026-12-24): clock duty 50.5%, high_diff_ns 0.17.

Still open
  The threshold moves with process and temperature while the ring's 50% point moves differently;
  the high_match row at the slow and fast corners shows how far.
