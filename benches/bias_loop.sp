bias_gen loop gain, saturation margins and resistor drift

* The loop closes inside the cell, so it is not cut here. vref drives the
* op-amp's other input, fb = G (vref - fb), and G = H / (1 - H) with H = fb / vref.
* This holds where the op-amp's common-mode gain is small against G.

* supply and reference
vsup vdd 0 {vdd}
vref vrefs 0 dc 1.2 ac 1
rref vrefs vref 1k

xdut vdd 0 vref idac ildo ok bias_gen

* next stages: the DAC's input diode and the LDO's bias diode
xdacload idac idac 0 0 sg13_lv_nmos w=10u l=2u ng=1
xldoload ildo ildo 0 0 sg13_hv_nmos w=10u l=2u ng=1
cok ok 0 20f

* threshold replicas
* Each replica has its amplifier device's W, L and fingers, its source held at
* that device's source voltage by a buffer, and 100 nA x W/L through it as a
* diode. Its gate-source voltage is taken as vth (constant-current definition,
* body effect included).
etail rtail 0 xdut.tail 0 1
xrin rin rin rtail 0 sg13_hv_nmos w=20u l=2u ng=2
iin vdd rin 1u
xrtail rt rt 0 0 sg13_hv_nmos w=10u l=2u ng=1
irt vdd rt 500n
xrload rl rl vdd vdd sg13_hv_pmos w=4u l=2u ng=1
irl rl 0 200n
xrsource rs rs vdd vdd sg13_hv_pmos w=32u l=2u ng=8
irs rs 0 1.6u
ex0 rx0 0 xdut.x0 0 1
xrcas rc rc rx0 vdd sg13_hv_pmos w=16u l=1u ng=4
irc rc 0 1.6u

* resistor string alone, for its own drift
vstring sa 0 1
xstrsil sa sb 0 rsil w=0.5e-6 l=75.3e-6 m=1 b=9
xstrhigh sb 0 0 rhigh w=1e-6 l=13.25e-6 m=1 b=0

.option method=gear reltol=1e-4

.control
op
let vth_in = v(rin) - v(rtail)
let vth_tail = v(rt)
let vth_load = v(vdd) - v(rl)
let vth_source = v(vdd) - v(rs)
let vth_cas = v(rx0) - v(rc)
let vtail = v(xdut.tail)
let vpg = v(xdut.pg)
let vmir = v(xdut.mir)
let vfb = v(xdut.fb)
let vx0 = v(xdut.x0)
let vnb = v(xdut.nb)
let vpc = v(xdut.pc)
let vsup = v(vdd)
let vin = v(vref)

* margin = vds - (vgs - vth), in mV
let sat_ref = 1000 * ((vpg - vtail) - (vin - vtail - vth_in))
let sat_fb = 1000 * ((vmir - vtail) - (vfb - vtail - vth_in))
let sat_diode = 1000 * ((vsup - vmir) - (vsup - vmir - vth_load))
let sat_out = 1000 * ((vsup - vpg) - (vsup - vmir - vth_load))
let sat_tl = 1000 * (vtail - (vnb - vth_tail))
let sat_src = 1000 * ((vsup - vx0) - (vsup - vpg - vth_source))
let sat_cs = 1000 * ((vx0 - vfb) - (vx0 - vpc - vth_cas))
let rstring = 1 / (-i(vstring))
let ir_ua = 1e6 * vfb / rstring
echo "sat_mv_input_vref = $&sat_ref"
echo "sat_mv_input_fb = $&sat_fb"
echo "sat_mv_load_diode = $&sat_diode"
echo "sat_mv_load_out = $&sat_out"
echo "sat_mv_tail = $&sat_tl"
echo "sat_mv_source = $&sat_src"
echo "sat_mv_cascode = $&sat_cs"
echo "ir_ua = $&ir_ua"
echo "offset_mv = $&vfb"

ac dec 40 1k 1g
let h = v(xdut.fb) / v(vref)
let g = h / (1 - h)
let gdb = db(g)
let gph = 180 / pi * cph(g)
meas ac ugf_hz when gdb=0
meas ac ph_ugf find gph at=ugf_hz
let pm = 180 + ph_ugf
meas ac dc_gain_db find gdb at=1k
echo "pm_deg = $&pm"

dc temp -40 125 5
let rt = 1 / (-i(vstring))
meas dc r25 find rt at=25
meas dc rhot find rt at=125
meas dc rcold find rt at=-40
let hot = 100 * (rhot / r25 - 1)
let cold = 100 * (rcold / r25 - 1)
echo "r_drift_hot_pct = $&hot"
echo "r_drift_cold_pct = $&cold"
.endc
.end
