A phase pulse at power-up with en low (open)
============================================

Seen
  power_up bench at typ, 1 us ramp, vref present (``signoff sim signoff/ishi_tick.toml power_up
  --corner typ``, 2026-12-24): with the phase latches and the en resampler's outputs started at
  0.5 V by .ic, ph2 was high for 21 ns at 0.55 us, while en was still low. Overlap stayed at 0.
  With vref late or absent the same start gave one ph1 and one ph2 pulse. Without the .ic on the
  resampler the phases stayed under 0.03 V (a scratch run of the same deck cut to 0.7 us).

Cause
  The resampler (run1, run2) has no power-on clear: MIM capacitors bias it towards 0 during a ramp,
  which a forced start overrides. ring_en is en OR run1 OR run2, so a resampler that starts at 1
  runs the ring and then stops it the regular way, after a whole ph2 (review case C1). The latches'
  hold is already released then: int_ok trips at about 0.45 V of vdd_int, below what the lv core
  needs, and bias_ok does not need vref, because the detector's threshold sink is biased from vref
  and passes any current when vref is missing.

Tried
  A clear of run1 and run2 from the latch's ready signal (an hv NMOS into a weak lv pull-up, a third
  input on each run NOR). It cleared nothing, because the clear acts through lv devices while vdd_int
  is still under 0.5 V, and ready came before vdd_int was up. Taken out again.

To do
  int_ok against a fraction of vref rather than an NMOS threshold, bias_ok that needs vref, and the
  clear kept on until then. The power_up_idle row stands in the pending list until this is done.
