Drift split by block
====================

The trimmed frequency moves with temperature through four parts: the bias current I_R (the
resistor and the op-amp), the ladder's ratio at the trimmed code, the ring itself, and vdd_int. We
split the drift at each corner with the drift_parts bench, which runs the bias, the LDO and the
ladder as in the macro and, beside them, the drawn ring alone on a fixed current and a fixed 1.2 V
rail. Each corner is run at its trimmed code and at the ring current that this code gives at 25 C,
so the ring's column holds the current still and shows the ring alone.

The runs are ``signoff sim signoff/ishi_tick.toml drift_parts --corner CORNER --at temp=T --at
code=CODE --at iring=I`` on the extracted ring (2026-12-25), with code 31, 54 and 11 and 10.595,
12.048 and 10.148 uA at typ, slow and fast. Every figure is the change from 25 C.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - I_R
     - Ladder ratio
     - Ring alone
     - vdd_int
     - Sum, with f following the current as I^0.9
   * - typ, -40 C
     - -3.49%
     - +0.03%
     - +1.95%
     - -0.1 mV
     - -1.2%
   * - typ, 125 C
     - +3.22%
     - +0.47%
     - -3.53%
     - +0.1 mV
     - -0.2%
   * - slow, -40 C
     - -4.16%
     - -0.15%
     - +1.50%
     - -0.2 mV
     - -2.4%
   * - slow, 125 C
     - +4.35%
     - +0.61%
     - -2.67%
     - +0.1 mV
     - +1.8%
   * - fast, -40 C
     - -2.45%
     - +0.23%
     - +2.62%
     - -0.1 mV
     - +0.6%
   * - fast, 125 C
     - +1.53%
     - +0.76%
     - -4.75%
     - +0.1 mV
     - -2.7%

The two large parts are of opposite sign on purpose. The ring slows as it warms, because its
0.26 um switches need an overdrive that grows as the mobility falls, and Rsil/Rhigh of 0.56 makes
I_R rise with temperature by about the same amount. What is left is set by how the two parts spread
over the corners: the resistor's corners move rsil by 14% and rhigh by 25%, so at wcs the rhigh
share and the current's slope grow, while at ff the ring's own slope is steepest. The ratio was
chosen so that slow at -40 C and fast at 125 C, the two ends that pull apart, land near the same
magnitude. The ladder adds a few tenths of a percent at 125 C, from the leakage of its steering
switches, and vdd_int moves by 0.1 mV, so the rail's part is below 0.02%.

The clock bench's drift row, on the whole macro with the trim found by the search, gives the
figures in the README. The supply adds nothing measurable: the pushing bench reads the same
frequency at 2.7 and 3.6 V to within 0.01% at every corner.
