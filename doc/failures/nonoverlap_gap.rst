Non-overlap gap of 0.87 ns
==========================

Seen
  ``signoff sim signoff/ishi_tick.toml macro --corner typ`` (2026-12-24), first cut: both gaps
  0.87 ns, under the 1.0 ns floor of the gap row.

Cause
  The gap capacitors (3.5 um x 3.5 um cap_cmim, about 20 fF) were sized for the 1.45 ns core gap
  without the wire and gate load on the delay nodes, and the starved delay's threshold crossing
  comes earlier than the C V / I estimate.

Fix
  4.6 um x 4.6 um (32 fF) on both delay nodes. Core bench (typ, 2026-12-24): 1.63 and 1.62 ns.
