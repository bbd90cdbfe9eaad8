* enable: en rises with bias and LDO settled, period of every cycle after it
.include spice/ishi_tick.spice
.param vsup = {vdd} ramp_us = 0 t_en_us = 0.05 code = 96
.include benches/macro_fixture.inc
.include benches/macro_dut.inc
.csparam supply = {vdd}

* The run starts from the settled operating point, so en finds the supply, LDO and bias settled.
* 0.8 us after en hold 20 cycles or more at slow, reset code, near 37.8 MHz: ten to settle and the ten
* taken as final.
.tran 20p 0.85u 0 {step_bound}
.save v(ph1) v(xdut.vdd_int)

.control
run
meas tran vint_before avg v(xdut.vdd_int) from=0 to=0.05u
meas tran vint_low min v(xdut.vdd_int) from=0.05u to=0.85u
let dip = 100 * (vint_before - vint_low) / vint_before
echo "vint_before_v = $&vint_before"
echo "dip_pct = $&dip"
echo "enable_us = 0.05"
echo "supply_v = $&supply"
wrdata enable.dat v(ph1)
.endc
.end
