Supply pushing at the slow corner
=================================

Seen
  Whole ``signoff run signoff/ishi_tick.toml`` in CI (clean clone, 2026-12-25), pushing bench at the
  slow corner (-40 C): 31.93 MHz at 2.7 V and 32.51 MHz at 3.6 V at code 32, +2.03 %/V against the
  stretch limit of +-0.5 %/V. Typ gave +0.022 %/V and fast -0.053 %/V. The clock bench's slow drift
  runs at -40 C showed the same step: -5.26% at 2.7 V, -3.58% at 3.6 V.

Split
  The frequency-setting blocks alone, at ss, wcs, -40 C and code 32, en 0.5 us after a 1 us ramp,
  frequency in nine windows of 0.5 us (scratch runs, 2026-12-25): 31.88 MHz at 2.7 V and 32.46 MHz at
  3.6 V, the same in every window, so nothing was still settling. vdd_int read 1.2006 V at both
  supplies, and pbias 0.5761 V against 0.5744 V, so the step came in with the ladder's input current.
  A DC sweep of bias_gen alone then showed the feedback node fb at 1.1996 V up to 3.5 V and 1.2257 V at
  3.6 V: I_R itself rose 2.2%.

Cause
  The start-up leg. Its pull-up M18 (0.3 um by 20 um, gate at vss) has the whole supply as gate drive,
  and at ss and -40 C its current reached the 2.5 uA that the sink M17 can take. okn then rose above
  the threshold of M19, which pulled the op-amp's output pg down and forced extra current into the
  resistor. Saturation margins were not the cause.

Fix
  M18 lengthened to 60 um, about 0.4 uA. The same sweep gives fb within 0.1 mV from 2.7 to 3.6 V at
  ss, tt and ff, -40 and 125 C, and the pushing bench now reads the figures in the README.
