Both phases followed vdd at power-up
====================================

Seen
  ``signoff sim signoff/ishi_tick.toml power_up --corner typ --at ramp_us=1 --at vref_case=0``
  (2026-12-24), latches started set by .ic: ph1 and ph2 both rose with vdd from 0.21 us to the
  end of the ramp, 314 ns of overlap and an idle level of 56% of vdd.

Cause
  bias_ok went high at 0.83 V of supply. During start-up the start-up device pulls pg low, so the
  bias_ok detector's copy current flows at once, while its threshold sink is biased from vref,
  which was itself still ramping; every device being in weak inversion, the detector's ratio
  decided nothing. With bias_ok high and vdd_int following vdd, the latches' hold was released
  before it had ever cleared the state that the ramp left, and the set latch drove both buffers.
  Below about 0.7 V hold and q also sat where the gate capacitances put them (hold at 40% of vdd,
  q pushed above vdd by the buffer's PMOS gate), so even a correct bias_ok came too late.

Fix
  * bias_gen: a supply trip (one PMOS diode into a long NMOS, then an NMOS against a long PMOS)
    and bias_ok as NOR of the detector and the trip, so bias_ok stays low until about 1.2 V at typ;
    37 fF from the trip node to vdd keeps it high during a 1 us ramp.
  * phase_latch: 20 fF from hold to vdd and 20 fF from q to vss, so a 1 us ramp carries hold up
    and q down before the devices conduct; in a slow ramp the leakage ratios do the same.

  Same bench after the fix, cut to the first 0.35 us (a scratch run of that deck, 2026-12-24):
  ph1 peak 0.02 V, hold released at 0.9 V of supply with q low.
