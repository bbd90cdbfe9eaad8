* noise: period jitter of the ring estimated from .noise of its starving currents and of vdd_int

* steady supplies and the reference as the noise input
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vreference reference 0 dc 1.2 ac 1
rreference reference vref 2k
vdigital vddd 0 {vddd}

* the blocks that set the period, as in the macro, with the ring parked at the reset code (range 1, code 32) and spread code 16
xbias vdd 0 vref ibias_dac ibias_ldo bias_ok bias_gen
xldo vdd 0 vref ibias_ldo bias_ok vdd_int ldo
xdac vdd_int 0 ibias_dac 0 0 0 0 0 vddd vddd 0 pbias trim_dac
xspread vdd_int 0 pbias 0 0 0 0 vddd spread_dac
xring vdd_int 0 pbias nbias 0 clk clk_trim ring
ctrim clk_trim 0 10f

* replicas of one PMOS and one NMOS starving device, read as currents
xreplica_p replica_p pbias vdd_int vdd_int sg13_lv_pmos w=20u l=2u ng=1 m=1
vsense_p replica_p replica_p_bias 0
vbias_p replica_p_bias 0 0.6
xreplica_n replica_n nbias 0 0 sg13_lv_nmos w=10u l=2u ng=1 m=1
vsense_n replica_n_bias replica_n 0
vbias_n replica_n_bias 0 0.6

* currents as volts, 1 V per uA
hcurrent_p current_p 0 vsense_p 1e6
hcurrent_n current_n 0 vsense_n 1e6

.control
op
let current_p = abs(i(vsense_p))
let current_n = abs(i(vsense_n))
let rail = v(vdd_int)
let starving_p = current_p * 1e6
let starving_n = current_n * 1e6
echo "starving_p_ua = $&starving_p"
echo "starving_n_ua = $&starving_n"

* from 1 kHz to half the clock frequency
noise v(current_p) vreference dec 20 1k 25meg
setplot noise2
let relative_p = onoise_total / (op1.current_p * 1e6)
noise v(current_n) vreference dec 20 1k 25meg
setplot noise4
let relative_n = onoise_total / (op1.current_n * 1e6)
noise v(vdd_int) vreference dec 20 1k 25meg
setplot noise6
let relative_rail = onoise_total / op1.rail

* Half the stage delays follow each current. Their shares are summed as if fully correlated,
* and the rail's share in quadrature, so the figure leans high.
let current_share = 0.5 * (noise2.relative_p + noise4.relative_n)
let jitter = 20000 * sqrt(current_share^2 + noise6.relative_rail^2)
let current_ppm = current_share * 1e6
let rail_ppm = noise6.relative_rail * 1e6
echo "current_noise_ppm = $&current_ppm"
echo "rail_noise_ppm = $&rail_ppm"
echo "jitter_ps = $&jitter"
.endc
.end
