bias_gen start-up on a supply ramp

.param ramp_us = 1
.param settle_tail_us = 30
.csparam ramp_us = {ramp_us}

* supply ramps from zero, reference present throughout
vsup vdd 0 pwl(0 0 {ramp_us * 1u} {vdd})
vref vrs 0 1.2
rref vrs vref 1k

xdut vdd 0 vref idac ildo ok bias_gen

* next stages, with the DAC-side current taken through vdac
vdac idac idacm 0
xdacload idacm idacm 0 0 sg13_lv_nmos w=10u l=2u ng=1
xldoload ildo ildo 0 0 sg13_hv_nmos w=10u l=2u ng=1
cok ok 0 20f

* resistor string alone with the ideal reference across it
vstring sa 0 1.2
xstrsil sa sb 0 rsil w=0.5e-6 l=75.3e-6 m=1 b=9
xstrhigh sb 0 0 rhigh w=1e-6 l=13.25e-6 m=1 b=0

.option method=gear reltol=1e-4
.tran 10n {ramp_us * 1u + settle_tail_us * 1u} uic

.control
save i(vdac) i(vstring) ok
run

* DAC copy is a quarter of I_R
let expected = 0.25 * (-i(vstring))
let norm = i(vdac) / expected
wrdata bias_start.dat norm
meas tran ok_rise when v(ok)=1.5 rise=1
let ok_us = ok_rise * 1e6
echo "ok_rise_us = $&ok_us"
meas tran norm_end find norm at=$&ramp_us*1u+29u
echo "ramp_end_us = $&ramp_us"
.endc
.end
