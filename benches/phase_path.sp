* phase path: level_shifter, phase_latch and phase_buffer for both phases into 200 fF

* supplies
vsupply vdd 0 {vdd}
vinternal vdd_int 0 1.2
vbias bias_ok 0 {vdd}

* non-overlapping lv phases, 20 ns period, 8.55 ns high and 1.45 ns gap at 50%
vphase1 drive1 0 pulse(0 1.2 2n 80p 80p 8.47n 20n)
vphase2 drive2 0 pulse(0 1.2 12n 80p 80p 8.47n 20n)
rphase1 drive1 p1 500
rphase2 drive2 p2 500

* phase 1
xshift1 vdd vdd_int 0 p1 set1_n reset1_n level_shifter
xlatch1 vdd 0 vdd_int bias_ok set1_n reset1_n q1 hold1 phase_latch
xbuffer1 vdd 0 q1 ph1 phase_buffer
cload1 ph1 0 200f

* phase 2
xshift2 vdd vdd_int 0 p2 set2_n reset2_n level_shifter
xlatch2 vdd 0 vdd_int bias_ok set2_n reset2_n q2 hold2 phase_latch
xbuffer2 vdd 0 q2 ph2 phase_buffer
cload2 ph2 0 200f

.option method=gear reltol=1e-4
.tran 5p 82n

.control
save v(p1) v(p2) v(ph1) v(ph2) v(vdd) i(vsupply)
run
let supply = v(vdd)[0]
let mid = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply

* delays and edges on the third cycle of phase 1
meas tran t_in_rise when v(p1)=0.6 rise=3
meas tran t_in_fall when v(p1)=0.6 fall=3
meas tran t_out_rise when v(ph1)=$&mid rise=1 td=$&t_in_rise
meas tran t_out_fall when v(ph1)=$&mid fall=1 td=$&t_in_fall
meas tran t_edge_rise trig v(ph1) val=$&low rise=1 td=$&t_in_rise targ v(ph1) val=$&high rise=1 td=$&t_in_rise
meas tran t_edge_fall trig v(ph1) val=$&high fall=1 td=$&t_in_fall targ v(ph1) val=$&low fall=1 td=$&t_in_fall
meas tran t_out2_rise when v(ph2)=$&mid rise=1 td=$&t_out_fall
let t_before = t_in_rise - 5e-9
meas tran t_out2_fall when v(ph2)=$&mid fall=1 td=$&t_before
meas tran i_supply avg i(vsupply) from=42n to=62n

let delay_rise_ns = (t_out_rise - t_in_rise)*1e9
let delay_fall_ns = (t_out_fall - t_in_fall)*1e9
let skew_ns = delay_rise_ns - delay_fall_ns
let edge_rise_ns = t_edge_rise*1e9
let edge_fall_ns = t_edge_fall*1e9

* gap after ph1 falls and after ph2 falls
let gap_after_ph1 = t_out2_rise - t_out_fall
let gap_after_ph2 = t_out_rise - t_out2_fall
let gap_out_ns = 1e9*min(vecmin(gap_after_ph1), vecmin(gap_after_ph2))
let duty_pct = 100*(t_out_fall - t_out_rise)/20e-9
let idd_ua = -1e6*i_supply
print delay_rise_ns delay_fall_ns skew_ns edge_rise_ns edge_fall_ns gap_out_ns duty_pct idd_ua
.endc
.end
