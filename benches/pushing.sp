* pushing: frequency at the mid code, vdd 2.7 V and 3.6 V
.include spice/ishi_tick.spice
.param vsup = 2.7 ramp_us = 1 vref_delay_us = 0 vref_on = 1 t_en_us = 2.5 t_off_us = 1e6 code = 32
.include benches/macro_fixture.inc

.tran 20p 4.8u 0 0.5n
.save v(clk_trim)

.control
run
meas tran low_first when v(clk_trim)=0.6 rise=1 td=4u
meas tran low_last when v(clk_trim)=0.6 rise=31 td=4u
alterparam vsup = 3.6
reset
run
meas tran high_first when v(clk_trim)=0.6 rise=1 td=4u
meas tran high_last when v(clk_trim)=0.6 rise=31 td=4u
let low = 30 / (low_last - low_first)
let high = 30 / (high_last - high_first)
let pushing = 100 * (high - low) / ((high + low) / 2) / 0.9
echo "pct_per_v = $&pushing"
.endc
.end
