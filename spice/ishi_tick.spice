* ishi-tick clock macro, top level

.subckt ishi_tick vdd vss vddd vref en range1 range0 code5 code4 code3 code2 code1 code0 spread4 spread3 spread2 spread1 spread0 ph1 ph2 clk_trim

* reference current and rail
xbias vdd vss vref ibias_dac ibias_ldo bias_ok bias_gen
xldo vdd vss vref ibias_ldo bias_ok vdd_int ldo

* trimmed current, spread and ring
xdac vdd_int vss ibias_dac code0 code1 code2 code3 code4 code5 range0 range1 pbias trim_dac
xspread vdd_int vss pbias spread0 spread1 spread2 spread3 spread4 spread_dac
xring vdd_int vss pbias nbias ring_en clk clk_trim ring

* phases in the core domain; latch 1's hold also clears the en resampler until the rail is up
xsplit vdd_int vss clk en pbias nbias ring_en p1 p2 hold1 nonoverlap

* phase 1 to vdd
xshift1 vdd vdd_int vss p1 set1_n reset1_n level_shifter
xlatch1 vdd vss vdd_int bias_ok set1_n reset1_n q1 hold1 phase_latch
xbuffer1 vdd vss q1 ph1 phase_buffer

* phase 2 to vdd
xshift2 vdd vdd_int vss p2 set2_n reset2_n level_shifter
xlatch2 vdd vss vdd_int bias_ok set2_n reset2_n q2 hold2 phase_latch
xbuffer2 vdd vss q2 ph2 phase_buffer

.ends ishi_tick
