DRC and latch-up misses while drawing the ring
==============================================

Seen
  ``signoff run signoff/ring.toml --only drc,lvs`` on the first builds of layout/ring.tcl
  (2026-12-25): 12 M2.d errors (Metal2 area under 0.144 um2) at the gate pads of the 0.26 um
  switches, 92 M2.b errors (Metal2 space under 0.21 um) at the clock inverters, and after both were
  mended, 12 M2.b errors at the three 0.5/0.13 nmos inverters. A build with four fingers to each
  starving pmos half, made to check that the sizes can change, then gave 10 LU.a errors (P+ in the
  well over 20 um from a well tie) in the middle of the pmos mirror row.

Cause
  The generator's gate via on a short gate leaves a Metal2 pad of 0.058 um2. For gates under 0.42 um
  and widths of 0.58 um or more it also shortens the source and drain stripes by 0.105 um to clear
  that via, and the script had painted Metal2 over the whole stripe again. Below 0.58 um it gives up
  (its own comment says so) and draws the via too near the stripes. The well ties were only columns
  at the ends of each well, so a wider row moved its middle out of reach.

Fix
  Gate pads of short gates get 0.75 um more Metal2 away from the stripes, stripes are only extended
  beyond their ends, and a narrow short-gate device is contacted by a Metal1 riser to a via1 of its
  own. A row of well and substrate ties now runs above every stage row and above the clock
  inverters. The same run then reported no error, and the four-finger build and one with an 8.5 um
  cap side passed DRC as well.
