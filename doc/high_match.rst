Where the high-time difference comes from
=========================================

The two phases' high times differ when the ring clock's high and low halves differ, and when the
two gap delays differ. ph1 is high for the clock's high half less the gap after ph2, and ph2 for the
low half less the gap after ph1, so high_diff = (high half - low half) - (gap after ph2 - gap after
ph1). The hv path adds the same rise-fall skew to both phases and drops out (the clock bench prints
``core_high_diff_ns`` at the splitter's outputs beside ``high_diff_ns`` at the pins, and the two
agree within 0.01 ns).

The ring's nodes have slow edges, about 0.27 V/ns, and the clock's duty is read by the first clock
inverter on s4. A threshold error of dV there moves both clock edges, in opposite directions, by
dV over the slope, so high_diff moves by about four times that. Every stage's switches set where the
next stage takes over, so their thresholds enter the same way.

We measured the sensitivity of high_diff to a 10 mV threshold shift on each device in turn (a
source in series with its gate, core bench at typ, 10 uA, scratch runs of 2026-12-25), and took the
kit's mismatch of each device (delvto_mm of 3.9 mV um for lv NMOS and 2.2 mV um for lv PMOS, over
the square root of its area) to weigh it:

.. list-table::
   :header-rows: 1

   * - Devices
     - ns per 10 mV
     - Threshold sigma
     - Share of sigma
   * - first clock inverter NMOS (0.95/0.52 um)
     - 0.099
     - 5.6 mV
     - 0.055 ns
   * - first clock inverter PMOS (2.4/0.52 um)
     - 0.098
     - 2.0 mV
     - 0.019 ns
   * - ring switches NMOS, five stages (1.25/0.26 um)
     - 0.049 each
     - 6.8 mV
     - 0.075 ns
   * - ring switches PMOS, five stages (2.5/0.26 um)
     - 0.031 each
     - 2.7 mV
     - 0.019 ns
   * - starving NMOS, five stages (10/2 um)
     - 0.16 each
     - 0.9 mV
     - 0.031 ns
   * - starving PMOS, five stages (20/2 um)
     - 0.18 each
     - 0.35 mV
     - 0.014 ns
   * - gap stages' switches in the splitter (0.5/0.26 um)
     - 0.02 each
     - 11 mV
     - 0.034 ns
   * - the splitter's gates and clock inverters
     - 0.01 or less
     -
     - under 0.01 ns

Taken together these give 0.11 ns. The first cut, with a clock inverter of 0.6/0.13 um and
0.45/0.13 um, gave a sigma of 0.29 ns over another draw of five samples; that inverter is now
1.25 um2 on the PMOS side and 0.49 um2 on the NMOS side, and the ring's switches are 0.26 um long. The five samples of the trim_mismatch rows at typ, in ``signoff sim
signoff/ishi_tick.toml clock --corner typ --at temp=25 --at vdd=3.3`` on the extracted ring
(2026-12-25), gave a sigma of 0.117 ns (-0.159 to +0.128 ns), inside the 0.17 ns that three sigma
within the 0.5 ns limit asks for. The ring's NMOS switches are now the largest part. Widening them
would cut it further, but it also moves the ring's temperature law, which they set.
