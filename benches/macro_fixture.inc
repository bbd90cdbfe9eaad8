* supplies, reference, enable and code of the macro benches
* needs .param vsup ramp_us t_en_us code; ramp_us = 0 starts from the settled operating point

.param b7 = {floor(code/128)}
.param b6 = {floor(code/64) - 2*floor(code/128)}
.param b5 = {floor(code/32) - 2*floor(code/64)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}
.param settled = {ramp_us > 0 ? 0 : 1}
.param rise_us = {max(ramp_us, 1e-3)}

* supply through package and grid
vsupply supply 0 pwl(0 {settled*vsup} {rise_us*1u} {vsup})
rsupply supply vdd 0.5
vdigital digital 0 pwl(0 {settled*vddd} {rise_us*1u} {vddd})
rdigital digital vddd 1

* bandgap output
vreference reference 0 pwl(0 {settled*1.2} {rise_us*1u} 1.2)
rreference reference vref 2k

* enable and code from vddd gates
venable enable 0 pwl(0 0 {t_en_us*1u} 0 {t_en_us*1u + 100p} {vddd})
renable enable en 1k
vrange1 range1_drive 0 {b7*vddd}
vrange0 range0_drive 0 {b6*vddd}
vcode5 code5_drive 0 {b5*vddd}
vcode4 code4_drive 0 {b4*vddd}
vcode3 code3_drive 0 {b3*vddd}
vcode2 code2_drive 0 {b2*vddd}
vcode1 code1_drive 0 {b1*vddd}
vcode0 code0_drive 0 {b0*vddd}
rrange1 range1_drive range1 1k
rrange0 range0_drive range0 1k
rcode5 code5_drive code5 1k
rcode4 code4_drive code4 1k
rcode3 code3_drive code3 1k
rcode2 code2_drive code2 1k
rcode1 code1_drive code1 1k
rcode0 code0_drive code0 1k

* spread code 16, where the spread is off
vspread4 spread4_drive 0 {vddd}
vspread3 spread3_drive 0 0
vspread2 spread2_drive 0 0
vspread1 spread1_drive 0 0
vspread0 spread0_drive 0 0
rspread4 spread4_drive spread4 1k
rspread3 spread3_drive spread3 1k
rspread2 spread2_drive spread2 1k
rspread1 spread1_drive spread1 1k
rspread0 spread0_drive spread0 1k
