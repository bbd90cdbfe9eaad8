bias_ok threshold at the resistor crossings
===========================================

The bias_ok detector copies one unit of I_R (M26, cascoded by M27) into an rhigh resistor R3, and
bias_ok rises once that drop turns on M28, a wide hv NMOS loaded by a 1/8-unit copy (M20). The
threshold current is then M28's vgs over R3, which comes from neither vref nor the supply. R3 is
rhigh alone, because the composite's rsil part would need some 10,000 squares at this current.
rhigh falls about 2300 ppm/K, so M28 runs in weak inversion, where its vgs falls about as fast.

Seen
  First sizing: M28 10 um / 1 um, loaded by 0.6 uA. A DC sweep of vref with bias_gen alone (the deck that
  became benches/bias_trip.sp, scratch runs of 2026-12-25) put the trip at vref = 0.96 V at typ,
  slow and fast, but at 1.21 V with ss transistors, bcs resistors, 125 C and 2.7 V. There bias_ok
  would never rise with a 1.2 V reference. ff with wcs at 125 C gave 0.79 V.

Cause
  rhigh against the composite moves by -5.6% to +3.7% between the resistor corners, and M28's vgs
  moved by about +-10% between ss and ff at 125 C at that current density. At ss and bcs both push
  the trip up.

Fix
  M28 20 um / 1 um (two fingers) at the same 0.6 uA load, so it sits deeper in weak inversion, and
  R3 93 um long. ``signoff sim signoff/ishi_tick.toml bias_trip`` (2026-12-25) gives the trip at
  0.954 V (typ), 0.968 V (slow) and 0.916 V (fast). At the crossings (scratch runs of the same
  deck, 2026-12-25):

  ============================  =========
  Transistors, resistors, T, V  Trip vref
  ============================  =========
  ss, bcs, -40 C, 2.7 V         1.072 V
  ss, bcs, 125 C, 2.7 V         1.167 V
  ff, wcs, -40 C, 3.6 V         0.822 V
  ff, wcs, 125 C, 3.6 V         0.749 V
  ff, bcs, 125 C, 2.7 V         0.923 V
  tt, -40 C, 2.7 V              0.937 V
  ============================  =========

  ss with bcs at 125 C still leaves only 3% below the 1.2 V reference, and mismatch has not been
  run on the detector. That crossing is listed in the pending list.
