Spread reduction at the slow corner
===================================

Seen
  The spectrum bench (``signoff sim signoff/ishi_tick.toml spectrum``, sources of commit 462bb0c
  with the laws fitted on them, 2026-12-27) reads the highest 120 kHz band at the fundamental
  10.29 dB lower with the spread on at full depth at typ, 10.49 dB at fast and 9.86 dB at slow,
  against the 10 dB that our own row asks for. The model's step a level is 0.126% at typ, 0.114% at
  slow and 0.133% at fast.

Cause
  The ring follows its current with the smallest gain at the slow corner, so the same levels in
  current give the narrowest sweep there, about 3.5% peak to peak at the trimmed code. The lines of
  a triangular sweep are not equal, and a sweep that narrow at 25 kHz leaves a band 9.9 dB below the
  steady line. The first cut of spread_dac, with levels of 0.125% of the current, read 9.5 dB at
  slow's reset code before the bench moved to the trimmed code; the levels were raised to 0.139% to
  keep slow's depth row clear of 3.0%.

Analysis
  Summing the line spectrum of the same 62-step sweep at 50.18 MHz (benches/spectrum.py on edges
  written by hand): 9.86 dB at 0.1138% a level and 32 cycles a level, which matches the bench;
  10.16 dB at 40 cycles a level (20.2 kHz); 10.19 dB at 48; 10.21 dB at 0.125% a level; 10.37 dB at
  0.130%. Either a slower sweep or levels about 10% larger reach 10 dB. Larger levels would put the
  fast corner's depth near 4.9% at the reset code, against the depth row's 5.0%.

Open
  The row stands in the pending list after this one attempt. Not tried yet: N of 40 at full depth
  (a sweep near 20 kHz, which the logic bench's turnaround cases would follow), and spread_dac's
  units raised by about 10% with the fast corner's depth measured at its trimmed code.
