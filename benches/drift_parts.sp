* drift parts: bias current, ladder ratio and rail at the run's temperature, and the ring alone on a fixed current and rail
.param code = 96
.param iring = 10u

* supply and reference
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.5
vreference reference 0 pwl(0 0 1u 1.2)
rreference reference vref 2k

* bias, rail and ladder as in the macro; the parked ring is the ladder's load
xbias vdd 0 vref ibias_dac ibias_ldo bias_ok bias_gen
xldo vdd 0 vref ibias_ldo bias_ok vdd_int ldo
vsense_in ibias_dac dac_in 0
xdac vdd_int 0 dac_in code0 code1 code2 code3 code4 code5 range0 range1 dac_out trim_dac
vsense_out dac_out pbias 0
xring vdd_int 0 pbias nbias 0 clk clk_trim ring
* The running lv blocks draw about 60 uA from the rail; a sink stands in for them.
iload vdd_int 0 60u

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

* the ring alone on a fixed current, drawn from its diode as the ladder does, and a fixed 1.2 V rail
vfixed fixed_rail 0 pwl(0 0 1u 1.2)
rfixed fixed_rail rail_alone 1
ialone feed 0 {iring}
rfeed feed 0 10meg
xalone rail_alone 0 feed nbias_alone en_alone clk_alone trim_alone ring
ven en_src 0 pwl(0 0 1.2u 0 1.2001u {vddd})
ren en_src en_alone 1k
xload_p load clk_alone rail_alone rail_alone sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xload_n load clk_alone 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
ctrim trim_alone 0 10f

.option method=gear reltol=1e-4

.control
* A supply ramp starts the self-biased blocks, which an operating point alone failed to do.
tran 20p 1.8u 0 0.5n
meas tran dac_in avg i(vsense_in) from=1.7u to=1.8u
meas tran dac_out avg i(vsense_out) from=1.7u to=1.8u
meas tran rail avg v(vdd_int) from=1.7u to=1.8u
meas tran first when v(trim_alone)=0.6 rise=1 td=1.4u
meas tran last when v(trim_alone)=0.6 rise=11 td=1.4u
let dac_in_ua = 1e6 * dac_in
let dac_out_ua = -1e6 * dac_out
let dac_ratio = -dac_out / dac_in
let ring = 10 / (last - first) / 1e6
echo "dac_in_ua = $&dac_in_ua"
echo "dac_out_ua = $&dac_out_ua"
echo "dac_ratio = $&dac_ratio"
echo "vdd_int_v = $&rail"
echo "ring_mhz = $&ring"
.endc
.end
