* enable: en rises with bias and LDO settled, period of every cycle after it
.include spice/ishi_tick.spice
.param vsup = {vdd} ramp_us = 1 vref_delay_us = 0 vref_on = 1 t_en_us = 2 t_off_us = 1e6 code = 32
.include benches/macro_fixture.inc
.include benches/macro_dut.inc
.csparam supply = {vdd}

* en 1 us after the ramp: at slow vdd_int still averages 1.156 V from 1.2 to 1.5 us, and 1.201 V from
* 1.5 to 2 us. 0.8 us after en hold 20 cycles or more at slow, code 32, near 37.8 MHz: ten to settle
* and the ten taken as final.
.tran 20p 2.8u 0 0.5n
.save v(ph1) v(xdut.vdd_int)

.control
run
meas tran vint_before avg v(xdut.vdd_int) from=1.5u to=2u
meas tran vint_low min v(xdut.vdd_int) from=2u to=2.8u
let dip = 100 * (vint_before - vint_low) / vint_before
echo "dip_pct = $&dip"
echo "enable_us = 2"
echo "supply_v = $&supply"
wrdata enable.dat v(ph1)
.endc
.end
