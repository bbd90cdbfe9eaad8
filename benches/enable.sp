* enable: en rises with bias and LDO settled, period of every cycle after it
.include spice/ishi_tick.spice
.param vsup = {vdd} ramp_us = 1 vref_delay_us = 0 vref_on = 1 t_en_us = 2 t_off_us = 1e6 code = 32
.include benches/macro_fixture.inc
.include benches/macro_dut.inc
.csparam supply = {vdd}

.tran 20p 3.4u 0 0.5n
.save v(ph1) v(xdut.vdd_int)

.control
run
meas tran vint_before avg v(xdut.vdd_int) from=1.5u to=2u
meas tran vint_low min v(xdut.vdd_int) from=2u to=3.4u
let dip = 100 * (vint_before - vint_low) / vint_before
echo "dip_pct = $&dip"
echo "enable_us = 2"
echo "supply_v = $&supply"
wrdata enable.dat v(ph1)
.endc
.end
