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

Gap of 1.995 ns at slow, -40 C, 2.7 V
=====================================

Seen
  ``signoff run signoff/ishi_tick.toml`` (2026-12-25, 12:34 UTC), extracted ring, gap delay a scaled
  ring stage with 3.9 um x 3.9 um loads (23 fF): the gap row was met with 5 ps to spare, 1.9953 ns
  at slow, -40 C, 2.7 V, against 1.346 ns at its fast end, and duty came to 39.67% at the same slow
  point. The crossing slow and cold (``make crossings``, core bench) gave 1.96 ns.

Cause
  The gap load was sized for a 1.45 ns core gap at typ, before the ring was drawn. Over the corners
  and points the gap spans 1.35 to 2.0 ns, centred 0.17 ns above the middle of the 1.0 to 2.0 ns
  window, and slow, cold and low supply is its top end, where the starved gap stage is slowest.

Fix
  3.7 um x 3.7 um (20.5 fF) on both delay nodes. ``signoff sim signoff/ishi_tick.toml clock``
  (2026-12-25, one point each, no mismatch): gap 1.83 ns and duty 40.48% at slow, -40 C, 2.7 V;
  gap 1.21 ns and duty 44.19% at fast, 125 C, 3.6 V. The whole run's figures are in the README.
