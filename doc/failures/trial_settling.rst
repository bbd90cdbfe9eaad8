Trial windows that opened too early
===================================

Seen
  First run of the reworked clock bench (``signoff sim signoff/ishi_tick.toml clock --corner typ
  --at temp=25 --at vdd=3.3``, 2026-12-25), 50 ns settle and 100 ns windows: two mismatch samples
  read a final frequency 0.29% and 0.31% away from their own trial at the same code, against the
  0.05% that the trim budget allows, and three samples stopped on the bench's vdd_int check.

Cause
  After a code change the ladder's output moves the gates of every starving device in the ring and
  the splitter, a few picofarads on the diodes' transconductance, which settles with a time
  constant near 50 ns. A window that opens 50 ns after the change sees the period still moving. The
  vdd_int check averaged samples rather than time, so the dense samples at each edge weighed in and
  it failed on ripple alone.

Fix
  100 ns of settling after each code change, then a window of 120 ns that counts only when its first
  and last periods agree within 0.03% and vdd_int, averaged over whole clock cycles, moves by less
  than 0.15 mV across it; otherwise the window repeats, up to four times. The same run then gave a
  trial-to-final offset of 0.018% at typ and at most 0.01% over the five samples.
