* supplies, reference, enable and code of the macro benches
* needs .param vsup ramp_us vref_delay_us vref_on t_en_us t_off_us code

.param b5 = {floor(code/32)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}

* supply through package and grid
vsupply supply 0 pwl(0 0 {ramp_us*1u} {vsup})
rsupply supply vdd 0.5
vdigital digital 0 pwl(0 0 {ramp_us*1u} {vddd})
rdigital digital vddd 1

* bandgap output, late or absent on request
vreference reference 0 pwl(0 0 {vref_delay_us*1u} 0 {vref_delay_us*1u + ramp_us*1u} {1.2*vref_on})
rreference reference vref 2k

* enable and code from vddd gates
venable enable 0 pwl(0 0 {t_en_us*1u} 0 {t_en_us*1u + 100p} {vddd} {t_off_us*1u} {vddd} {t_off_us*1u + 100p} 0)
renable enable en 1k
vcode5 code5_drive 0 {b5*vddd}
vcode4 code4_drive 0 {b4*vddd}
vcode3 code3_drive 0 {b3*vddd}
vcode2 code2_drive 0 {b2*vddd}
vcode1 code1_drive 0 {b1*vddd}
vcode0 code0_drive 0 {b0*vddd}
rcode5 code5_drive code5 1k
rcode4 code4_drive code4 1k
rcode3 code3_drive code3 1k
rcode2 code2_drive code2 1k
rcode1 code1_drive code1 1k
rcode0 code0_drive code0 1k
