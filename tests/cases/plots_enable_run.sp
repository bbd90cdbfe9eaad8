* enable start at tt
.param vdd=3.3
.param vsup = {vdd} ramp_us = 1 vref_delay_us = 0 t_en_us = 2 t_off_us = 1e6 code = 32
venable enable 0 pwl(0 0 {t_en_us*1u} 0 {t_en_us*1u + 100p} {vddd})
.tran 20p 2.8u 0 0.5n
.end
