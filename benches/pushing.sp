* pushing: frequency at the mid code at 2.7 V and 3.6 V, and at the corner's own supply
.include spice/ishi_tick.spice
.param vsup = {vdd} ramp_us = 1 vref_delay_us = 0 vref_on = 1 t_en_us = 1.5 t_off_us = 1e6 code = 32
.include benches/macro_fixture.inc

* en 0.5 us after the ramp (bias and rail settle within 0.1 us); 30 cycles from 0.5 us after en,
* which take 0.94 us at the slow corner's 31.9 MHz
.tran 20p 3.2u 0 0.5n
.save v(clk_trim)

.control
* each run's figures go into shell variables: the next run's plot hides the measures of the last
run
meas tran own_first when v(clk_trim)=0.6 rise=1 td=2u
meas tran own_last when v(clk_trim)=0.6 rise=31 td=2u
let own = 30 / (own_last - own_first) / 1e6
set own_mhz = "$&own"
alterparam vsup = 2.7
reset
run
meas tran low_first when v(clk_trim)=0.6 rise=1 td=2u
meas tran low_last when v(clk_trim)=0.6 rise=31 td=2u
let low = 30 / (low_last - low_first) / 1e6
set low_mhz = "$&low"
alterparam vsup = 3.6
reset
run
meas tran high_first when v(clk_trim)=0.6 rise=1 td=2u
meas tran high_last when v(clk_trim)=0.6 rise=31 td=2u
let high = 30 / (high_last - high_first) / 1e6
let low = $low_mhz
let pushing = 100 * (high - low) / ((high + low) / 2) / 0.9
echo "freq_mhz_own_vdd = $own_mhz"
echo "freq_mhz_2v7 = $&low"
echo "freq_mhz_3v6 = $&high"
echo "pct_per_v = $&pushing"
.endc
.end
