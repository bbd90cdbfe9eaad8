ldo loop gain and saturation margins

* The loop closes inside the cell, so it is not cut here. vref drives the
* error amplifier's other input, vout = G (vref - vout), and G = H / (1 - H)
* with H = vout / vref. This holds where the amplifier's common-mode gain is
* small against G.

.param ring_running = 0
* i_running is the measured current of the running lv blocks, DAC included:
* 75.4 uA on the core bench at typ, code 32 (benches/core.sp, 2026-12-24).
* The enabled ring's DC point is its metastable point, so the ring itself is
* not used as the load.
.param i_running = 75u
.param i_dac = 20u

* supply and references
* bias_gen gets its own DC reference, so that the AC drive reaches the LDO only
vsup vdd 0 {vdd}
vrefbias vrb 0 1.2
rrefbias vrb vrefb 1k
vref vrs 0 dc 1.2 ac 1
rref vrs vref 1k

xbias vdd 0 vrefb idac ildo ok bias_gen
xdacload idac idac 0 0 sg13_lv_nmos w=10u l=2u ng=1
xdut vdd 0 vref ildo ok vout ldo

* rail load
iload vout 0 {i_dac + ring_running * (i_running - i_dac)}

* threshold replicas
* Each replica has its amplifier device's W, L and fingers, its source held at
* that device's source voltage by a buffer, and 100 nA x W/L through it as a
* diode. Its gate-source voltage is taken as vth (constant-current definition,
* body effect included).
etail rtail 0 xdut.tail 0 1
xrin rin rin rtail 0 sg13_hv_nmos w=20u l=1u ng=2
iin vdd rin 2u
xrtail rt rt 0 0 sg13_hv_nmos w=20u l=2u ng=2
irt vdd rt 1u
xrload rl rl vdd vdd sg13_hv_pmos w=4u l=1u ng=1
irl rl 0 400n
xrpass rp rp vdd vdd sg13_hv_pmos w=40u l=0.5u ng=8
irp rp 0 8u

.option method=gear reltol=1e-4

.control
op
let vth_in = v(rin) - v(rtail)
let vth_tail = v(rt)
let vth_load = v(vdd) - v(rl)
let vth_pass = v(vdd) - v(rp)
let vtail = v(xdut.tail)
let vog = v(xdut.og)
let vmd = v(xdut.md)
let vnb = v(ildo)
let vo = v(vout)
let vsup = v(vdd)
let vin = v(vref)

* margin = vds - (vgs - vth), in mV
let sat_ref = 1000 * ((vog - vtail) - (vin - vtail - vth_in))
let sat_fb = 1000 * ((vmd - vtail) - (vo - vtail - vth_in))
let sat_diode = 1000 * ((vsup - vmd) - (vsup - vmd - vth_load))
let sat_out = 1000 * ((vsup - vog) - (vsup - vmd - vth_load))
let sat_tl = 1000 * (vtail - (vnb - vth_tail))
let sat_ps = 1000 * ((vsup - vo) - (vsup - vog - vth_pass))
let offset = 1000 * (vo - vin)
echo "sat_mv_input_vref = $&sat_ref"
echo "sat_mv_input_fb = $&sat_fb"
echo "sat_mv_load_diode = $&sat_diode"
echo "sat_mv_load_out = $&sat_out"
echo "sat_mv_tail = $&sat_tl"
echo "sat_mv_pass = $&sat_ps"
echo "vout_v = $&vo"
echo "offset_mv = $&offset"

ac dec 40 1k 1g
let h = v(vout) / v(vref)
let g = h / (1 - h)
let gdb = db(g)
let gph = 180 / pi * cph(g)
meas ac ugf_hz when gdb=0
meas ac ph_ugf find gph at=ugf_hz
meas ac dc_gain_db find gdb at=1k
let pm = 180 + ph_ugf
echo "pm_deg = $&pm"
.endc
.end
