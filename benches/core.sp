* core: trim_dac, ring and nonoverlap on an ideal vdd_int

.param vint = 1.2
.param code = 96
.param ton = 100n
.param toff = 1.2u
.param tstop = 1.5u

* supplies
vinternal vdd_int 0 {vint}
vsupply vdd 0 {vdd}

* 10 uA from a high-impedance source, as bias_gen's cascoded output
ibias vdd iin_src 10u
rbias iin_src 0 10meg
cbias iin_src 0 20f
vsense iin_src iin 0

* code bits at vddd level
.param range0 = {floor(code/64) - 2*floor(code/128)}
.param range1 = {floor(code/128)}
.param bit0 = {floor(code/1) - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
vrange0 r0s 0 {vddd*range0}
vrange1 r1s 0 {vddd*range1}
vcode0 c0s 0 {vddd*bit0}
vcode1 c1s 0 {vddd*bit1}
vcode2 c2s 0 {vddd*bit2}
vcode3 c3s 0 {vddd*bit3}
vcode4 c4s 0 {vddd*bit4}
vcode5 c5s 0 {vddd*bit5}
rrange0 r0s range0 1k
rrange1 r1s range1 1k
rcode0 c0s code0 1k
rcode1 c1s code1 1k
rcode2 c2s code2 1k
rcode3 c3s code3 1k
rcode4 c4s code4 1k
rcode5 c5s code5 1k

* enable with real edges
ven en_src 0 pwl(0 0 {ton} 0 {ton+100p} {vddd} {toff} {vddd} {toff+100p} 0)
ren en_src en 1k

* the core
xdac vdd_int 0 iin code0 code1 code2 code3 code4 code5 range0 range1 pbias trim_dac
xring vdd_int 0 pbias nbias ring_en clk clk_trim ring
xsplit vdd_int 0 clk en pbias nbias ring_en p1 p2 0 nonoverlap

* loads: two level-shifter input inverters a phase, trim logic on clk_trim
xload1p o1 p1 vdd_int vdd_int sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xload1n o1 p1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xload1pb o1b p1 vdd_int vdd_int sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xload1nb o1b p1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xload2p o2 p2 vdd_int vdd_int sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xload2n o2 p2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xload2pb o2b p2 vdd_int vdd_int sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xload2nb o2b p2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cload o1 0 5f
cloadb o1b 0 5f
cload2 o2 0 5f
cload2b o2b 0 5f
ctrim clk_trim 0 10f

.ic v(xsplit.run1)=0 v(xsplit.run2)=0
.csparam quiet_from = {toff + 100n}
.csparam clock_from = {toff + 150n}
.csparam end = {tstop}
.option method=gear reltol=1e-4
.tran 20p {tstop} 0 0.5n

.control
save v(clk_trim) v(p1) v(p2) v(en) i(vinternal) i(vsense)
run

* frequency over 40 cycles after start-up
meas tran t_a when v(clk_trim)=0.6 rise=10
meas tran t_b when v(clk_trim)=0.6 rise=50
let freq = 40/(t_b - t_a)/1e6
echo "freq_mhz = $&freq"

* gaps and duty on the twentieth cycle of the phases
meas tran t_p1r when v(p1)=0.6 rise=20
meas tran t_p1f when v(p1)=0.6 fall=20
meas tran t_p2r when v(p2)=0.6 rise=20
meas tran t_p2f when v(p2)=0.6 fall=20
meas tran t_p1r2 when v(p1)=0.6 rise=21
meas tran t_p2r2 when v(p2)=0.6 rise=21
let gap_rise = (t_p2r - t_p1f)*1e9
let gap_fall = (t_p1r2 - t_p2f)*1e9
let duty1 = 100*(t_p1f - t_p1r)/(t_p1r2 - t_p1r)
let duty2 = 100*(t_p2f - t_p2r)/(t_p2r2 - t_p2r)
let high_diff = (t_p1f - t_p1r - t_p2f + t_p2r)*1e9
echo "gap_rise_ns = $&gap_rise"
echo "gap_fall_ns = $&gap_fall"
echo "duty_p1_pct = $&duty1"
echo "duty_p2_pct = $&duty2"
echo "high_diff_ns = $&high_diff"

* supply current while running, and the DAC output
meas tran i_int avg i(vinternal) from=t_a to=t_b
let ivint = -i_int*1e6
echo "ivint_ua = $&ivint"

* start and stop: a whole p1 first, a whole p2 last, both low after
meas tran t_first1 when v(p1)=0.6 rise=1
meas tran t_first2 when v(p2)=0.6 rise=1
meas tran w_first1 trig v(p1) val=0.6 rise=1 targ v(p1) val=0.6 fall=1
meas tran w_last1 trig v(p1) val=0.6 rise=last targ v(p1) val=0.6 fall=last
meas tran w_last2 trig v(p2) val=0.6 rise=last targ v(p2) val=0.6 fall=last
meas tran t_last1 when v(p1)=0.6 fall=last
meas tran t_last2 when v(p2)=0.6 fall=last
meas tran p1_end max v(p1) from=$&quiet_from to=$&end
meas tran p2_end max v(p2) from=$&quiet_from to=$&end
meas tran clk_end pp v(clk_trim) from=$&clock_from to=$&end
let first_order = (t_first2 - t_first1)*1e9
let last_order = (t_last2 - t_last1)*1e9
let first_p1 = w_first1*1e9
let last_p1 = w_last1*1e9
let last_p2 = w_last2*1e9
echo "first_p1_ns = $&first_p1"
echo "last_p1_ns = $&last_p1"
echo "last_p2_ns = $&last_p2"
echo "p2_after_p1_first_ns = $&first_order"
echo "p2_after_p1_last_ns = $&last_order"
echo "p1_end_v = $&p1_end"
echo "p2_end_v = $&p2_end"
echo "clk_end_v = $&clk_end"
.endc
.end
