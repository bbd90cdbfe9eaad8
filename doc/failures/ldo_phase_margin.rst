LDO phase margin of 52.5 deg at the fast corner
================================================

The LDO is a two-stage Miller amplifier. The error amplifier drives the gate of the sg13_hv pass
device M8, and the Miller capacitor C1 (about 2 pF) with its nulling resistor R1 runs from that gate
to vdd_int. The output pole is gm8 over the decap, two cap_cmim devices of 5.26 pF each. The pass
device carries the bleed (M7, twice the bias diode's current) and the load, so the output pole is
lowest with the ring off, when the load is the DAC's 20 uA alone.

Seen
  ``signoff sim signoff/ishi_tick.toml ldo_loop --corner fast`` (2026-12-26, 05:55 UTC) read 52.5 deg
  with the ring off and 71.9 deg with it running, against 69.9 / 90.6 deg at typ and 83.8 / 99.7 deg
  at slow. ``signoff sim benches/crossings.toml ldo_loop --corner fast_hot_low --at ring_running=0,1``
  (same time) read 52.5 / 71.8 deg, so the supply has no part in it. That is 2.5 deg above the row's
  50 deg limit, too little to absorb what extraction will add.

Cause
  R1 was rhigh, 12.0 kohm at typ. rhigh falls with temperature and at bcs, and at ff, bcs and 125 C
  it was 7.2 kohm. With the ring off M8 carries 33 uA there, gm8 is 0.30 mS, and with the bcs decap
  (9.5 pF) the output pole sits near 5 MHz, below the 5.5 MHz crossover. The compensation zero,
  1 / (2 pi Cc (R1 - 1/gm8)), was then near 23 MHz and gave little phase back at the crossover. At
  slow, where rhigh rises to 17.4 kohm, the same zero sat low and the margin was large, which hid
  the problem at the other corners.

Fix
  R1 is now rppd, 1 um x 70 um, about 18 kohm at typ, 16.6 kohm at fast and 19.7 kohm at slow. The
  zero stays at about 4 to 7 MHz at every corner and crossing, near the output pole at the lightest
  load (3.7 to 6.4 MHz with the ring off). C1, the bias currents and the pass device are unchanged,
  so the DC point and the saturation margins are exactly as before.

  The cell also holds the decap's series resistance now, R2 of 5 ohm between vout and the decap's
  top plates. It stands for the wiring of a layout that has not been drawn yet (the via stack from
  the pass drain to TopMetal1, the vss return and the plates, 4.3 ohm in all), with the aluminium
  TC of the kit's Rparasitic. Every bench that instantiates the cell sees it. At 5 ohm the series
  zero sits near 3 GHz, far above the loop's crossover, so it moves the margin by about 0.2 deg.

  Phase margin, ring off / running, from ``signoff sim signoff/ishi_tick.toml ldo_loop --corner
  CORNER`` and ``signoff sim benches/crossings.toml ldo_loop --corner CORNER --at
  ring_running=0,1`` on 2026-12-26. The runs with rhigh and 5 ohm used the new netlist with R1 put
  back to rhigh.

  ============  ===================  ===================  =================  =================
  Corner        rhigh, no R2         rhigh, 5 ohm         rppd, 5 ohm        rppd, 0 ohm
                (05:55 UTC)          (06:07 UTC)          (06:05 UTC)        (06:07 UTC)
  ============  ===================  ===================  =================  =================
  typ           69.9 / 90.6 deg      70.0 / 90.7 deg      82.6 / 96.4 deg    82.5 / 96.2 deg
  slow          83.8 / 99.7 deg      83.9 / 99.9 deg      86.9 / 98.3 deg    86.8 / 98.1 deg
  fast          52.5 / 71.9 deg      52.6 / 72.0 deg      76.6 / 93.3 deg    76.5 / 93.1 deg
  slow_cold     83.8 / 99.7 deg      83.9 / 99.9 deg      86.9 / 98.3 deg    86.8 / 98.1 deg
  fast_hot_low  52.5 / 71.8 deg      52.6 / 71.9 deg      76.5 / 93.2 deg    76.4 / 93.1 deg
  ss_bcs        69.5 / 88.4 deg      69.6 / 88.5 deg      82.1 / 92.1 deg    82.0 / 91.9 deg
  ff_wcs        65.0 / 86.8 deg      65.1 / 86.8 deg      81.3 / 99.9 deg    81.3 / 99.8 deg
  ============  ===================  ===================  =================  =================

  The crossover rose with the zero, from 3.7 to 11.1 MHz before to 4.5 to 17.3 MHz now (ss_bcs with
  the ring running is the highest). Scratch runs of the same decks put the gain margin at 28.6 dB or
  more (it was 30.6 dB or more), and 50 fF more on the pass gate, as a long gate line would add, took
  the smallest margin to 74.6 deg. ``signoff sim signoff/ishi_tick.toml enable --corner typ`` and
  ``--corner fast`` (2026-12-26, 05:56 UTC before, 06:06 UTC after) read a settle time of 0.106 us at
  both corners, before and after, and the rail's dip at enable fell from 4.2% to 3.6% at typ and
  from 6.9% to 5.3% at fast.

Power-up runs
  ``signoff sim signoff/ishi_tick.toml power_up`` at fast, typ and slow (2026-12-26, 06:08 to
  06:48 UTC) stopped in one run at each corner with "timestep too small" on vdd: at fast the 1 us
  ramp with vref present (1.51 us, just after en), at typ the 100 us ramp with vref present (80.6 us)
  and at slow the 100 us ramp with vref late (100.99 us). The other eighteen runs went through, and
  their vdd_int peaks are 1.267 V at fast, 1.246 V at typ and 1.234 V at slow. The old netlist ran the
  fast and slow cases through, but with R1 made 1% longer the old netlist stopped in the fast case
  too, and the slow case ran through with rppd alone and with R2 alone (scratch runs of the same
  decks). The stops follow small changes anywhere in the LDO, so they are the bench's numerical
  traps and not the loop. Under gear at reltol 1e-4 the fast case runs through with a peak of
  1.265 V. The bench's settings were changed for them (failure note "Trapezoidal integration on the
  power-up bench", second part).
