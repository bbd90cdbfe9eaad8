* macro: power-up, en, mid code, 200 fF on each phase
.include spice/ishi_tick.spice
.param vsup = {vdd} ramp_us = 1 t_en_us = 1.5 code = 96
.include benches/macro_fixture.inc
.include benches/macro_dut.inc
.csparam supply = {vdd}
.csparam half = {vdd/2}

.tran 20p 2.45u 0 {step_bound}
.save v(ph1) v(ph2) i(vsupply) i(vdigital)

.control
run
* window: from 0.3 us after en (enable_settle is near 0.1 us at every corner), 20 cycles; at slow,
* the reset code gives about 37.5 MHz, so the 21st rise comes by 2.39 us
meas tran ph1_max max v(ph1) from=1.8u to=2.45u
meas tran ph1_min min v(ph1) from=1.8u to=2.45u
meas tran ph2_max max v(ph2) from=1.8u to=2.45u
meas tran ph2_min min v(ph2) from=1.8u to=2.45u
meas tran first when v(ph1)=$&half rise=1 td=1.8u
meas tran last when v(ph1)=$&half rise=21 td=1.8u
meas tran supply_avg avg i(vsupply) from=$&first to=$&last
meas tran digital_avg avg i(vdigital) from=$&first to=$&last
let swing1 = 100 * (ph1_max - ph1_min) / supply
let swing2 = 100 * (ph2_max - ph2_min) / supply
let frequency = 20 / (last - first) / 1e6
let current = -(supply_avg + digital_avg) * 1e6
echo "swing_pct = $&swing1"
echo "swing_pct = $&swing2"
echo "freq_mhz = $&frequency"
echo "idd_ua = $&current"
echo "supply_v = $&supply"
wrdata macro.dat v(ph1) v(ph2)
.endc
.end
