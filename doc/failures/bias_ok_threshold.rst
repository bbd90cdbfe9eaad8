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
  R3 93 um long. The first figures for this sizing (0.954 V at typ, 1.167 V with ss transistors and
  bcs resistors at 125 C) were taken before the composite resistor went from Rsil/Rhigh 0.69 to 0.56.
  A scratch copy of the crossing's deck with the old lengths gives 1.167 V again. With the present
  composite the trip comes out as follows (2026-12-26). The three corners come from ``signoff sim
  signoff/ishi_tick.toml bias_trip --corner typ`` (slow, fast), the crossings from ``signoff sim
  benches/crossings.toml bias_trip --corner NAME``, and the points off a named corner from the same
  commands with ``--at temp=`` or ``--at vdd=``.

  ============================  ==============  =========  =============
  Transistors, resistors, T, V  Corner          Trip vref  Share of 1.2 V
  ============================  ==============  =========  =============
  tt, typ, 27 C, 3.3 V          typ             0.953 V    79%
  ss, wcs, -40 C, 2.7 V         slow            0.993 V    83%
  ff, bcs, 125 C, 3.6 V         fast            0.879 V    73%
  ss, bcs, -40 C, 2.7 V         ss_bcs          1.087 V    91%
  ss, bcs, 125 C, 2.7 V         ss_bcs_hot      1.119 V    93%
  ss, bcs, 125 C, 3.6 V         ss_bcs_hot      1.113 V    93%
  ff, wcs, -40 C, 3.6 V         ff_wcs          0.843 V    70%
  ff, wcs, 125 C, 3.6 V         ff_wcs          0.732 V    61%
  ff, bcs, 125 C, 2.7 V         fast_hot_low    0.887 V    74%
  tt, typ, -40 C, 2.7 V         typ             0.957 V    80%
  ============================  ==============  =========  =============

  I_R follows vref at a given corner, so the last column is also the share of that corner's own I_R
  at which bias_ok rises.

Mismatch at ss with bcs resistors, 125 C
  Five fixed-seed mismatch samples of bias_gen at that crossing, ``signoff sim
  benches/crossings.toml bias_trip --corner ss_bcs_hot --samples 5`` (2026-12-26):

  ======  =========
  Sample  Trip vref
  ======  =========
  1       1.110 V
  2       1.107 V
  3       1.102 V
  4       1.114 V
  5       1.128 V
  ======  =========

  The five give a sigma of 9.7 mV about a mean of 1.112 V. The highest sample leaves 72 mV (6.0%)
  under the 1.2 V reference, and the nominal trip plus three of these sigmas (1.148 V) leaves 52 mV
  (4.3%). That margin is what the bandgap's own error may take, which the specification does not
  give. The supply moves the trip by 6 mV from 2.7 V to 3.6 V, as expected for a threshold that does
  not come from the supply.

  At the other end the trip falls to 0.732 V with ff transistors and wcs resistors at 125 C, so
  bias_ok can rise with I_R at 61% of its value there, well under the 80% of the typical corner.
  The latch hold waits for int_ok as well, which trips at 0.79 to 1.09 V of vdd_int (failure note
  "A phase pulse at power-up with en low"). The power_up bench was not run at the crossings, and
  mismatch was run at ss_bcs_hot only.
