A phase pulse at power-up with en low
=====================================

Seen
  power_up bench at typ, 1 us ramp, vref present (``signoff sim signoff/ishi_tick.toml power_up
  --corner typ``, 2026-12-24): with the phase latches and the en resampler's outputs started at
  0.5 V by .ic, ph2 was high for 21 ns at 0.55 us, while en was still low. Overlap stayed at 0.
  With vref late or absent the same start gave one ph1 and one ph2 pulse. Without the .ic on the
  resampler the phases stayed under 0.03 V (a scratch run of the same deck cut to 0.7 us). The CI
  signoff run of 2026-12-25 read power_up_idle at 58.1% at typ and 27.1% at fast on the 1 us ramp.

Cause
  The resampler (run1, run2) has no power-on clear: MIM capacitors bias it towards 0 during a ramp,
  which a forced start overrides. ring_en is en OR run1 OR run2, so a resampler that starts at 1
  runs the ring and then stops it the regular way, after a whole ph2 (review case C1). The latches'
  hold was already released then. A scratch run of the same deck with the resampler and the latch
  nodes saved showed bias_ok high at 0.28 us, at 0.9 V of supply: the detector's threshold sink was
  biased from vref (0.33 V at that point) and passed nothing, so only the supply trip held bias_ok.
  int_ok had tripped at 0.45 V of vdd_int, because its pull-up is weak at that supply.

Tried
  A clear of run1 and run2 from the latch's ready signal (an hv NMOS into a weak lv pull-up, a third
  input on each run NOR). It cleared nothing, because the clear acts through lv devices while vdd_int
  is still under 0.5 V, and ready came before vdd_int was up. Taken out again.

Fix
  bias_ok now needs I_R above about 80% of nominal, against a threshold that does not come from
  vref (failure note "bias_ok threshold at the resistor crossings" has the sizing). Until bias_ok
  rises the LDO's pass gate is pulled towards vdd, so vdd_int reaches vref only once the reference
  is about 0.95 V; before that it stayed at 0.77 V or less (typ, 1 us ramp). The latch hold (NAND
  of bias_ok and int_ok) now also clears the resampler. Latch 1's hold drives an hv NMOS onto an lv
  node, clear_n, and clear_n low forces rst1 and rst2 high, which resets run1 and run2 whatever the
  ring's clock does. The ring then stays parked until en.

  int_ok is unchanged. At full supply it trips at 0.79 to 1.09 V of vdd_int over the corners and
  both supply ends (DC sweeps of the latch alone), so the hold waits for the LDO to bring vdd_int
  most of the way to vref once bias_ok has freed it.

  In a run of the power_up deck at slow on the 100 us ramp with vref present, with the hold, clear_n
  and vdd_int saved (scratch copy of the deck, 2026-12-25), bias_ok rose at vref = 0.976 V and the
  hold and the clear let go at vdd_int = 0.944 V and 0.949 V. On the 1 us ramp, scratch runs of the
  same netlists gave 1.03 V (slow) and 1.08 V (typ).

  ``signoff sim signoff/ishi_tick.toml power_up --corner typ`` (and slow, fast), 2026-12-25:

  ======  ==============  ===============  =========
  Corner  idle, 1 us      idle, 100 us     hold row
  ======  ==============  ===============  =========
  typ     0.937%          0.892%           0.937%
  slow    1.176%          0.977%           1.176%
  fast    2.132%          2.009%           2.132%
  ======  ==============  ===============  =========

  The idle level is the same for all three vref cases of a ramp, because it is set during the
  ramp itself. At slow it is a bump of 26 to 32 mV on the phases at 0.66 to 0.83 V of supply, before
  the buffers are fully driven (the scratch runs above).
