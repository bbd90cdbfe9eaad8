bias_gen: the reference level at which bias_ok rises

* vref swept slowly up from zero at the corner's supply
vsupply vdd 0 {vdd}
vreference reference 0 0
rreference reference vref 1k

xdut vdd 0 vref idac ildo ok bias_gen

* next stages, as in bias_start
xdacload idac idac 0 0 sg13_lv_nmos w=10u l=2u ng=1
xldoload ildo ildo 0 0 sg13_hv_nmos w=10u l=2u ng=1
cok ok 0 20f

.csparam half = {vdd/2}

.control
dc vreference 0 1.25 0.005
meas dc trip when v(ok)=$&half rise=1
meas dc sense find v(xdut.sense) at=1.2
echo "trip_vref_v = $&trip"
echo "sense_v = $&sense"
.endc
.end
