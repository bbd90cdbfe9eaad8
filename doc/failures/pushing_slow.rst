Supply pushing at the slow corner (open)
========================================

Seen
  Whole ``signoff run signoff/ishi_tick.toml`` in CI (clean clone, 2026-12-25), pushing bench at the
  slow corner (-40 C): 31.93 MHz at 2.7 V and 32.51 MHz at 3.6 V at code 32, +2.03 %/V against the
  stretch limit of +-0.5 %/V. Typ gave +0.022 %/V and fast -0.053 %/V. The clock bench's slow drift
  runs at -40 C show the same step: -5.26% at 2.7 V, -3.58% at 3.6 V; at 125 C the two supplies agree
  (6.16%, 6.13%).

Cause
  Not found yet. The ring and its current copy run on the 1.2 V rail, so the supply can reach the
  frequency through an hv device whose drain follows vdd. The smallest saturation margin at the slow
  corner is 160 mV, on the PMOS that sources I_R in bias_gen (bias_loop ``sat_mv_source``, same run),
  a first suspect that no run has tested.

To do
  Corners are the next issue: a slow -40 C sweep of vdd with the current into trim_dac printed, then
  the fix at the device found. The row stands in the pending list (``stretch_pushing``) until then.
