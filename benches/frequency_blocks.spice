* the blocks that set the frequency, for the clock bench's trials and the stretch rows
.subckt frequency_blocks vdd vss vddd vref en range1 range0 code5 code4 code3 code2 code1 code0 spread4 spread3 spread2 spread1 spread0 clk_trim
xbias vdd vss vref ibias_dac ibias_ldo bias_ok bias_gen
xldo vdd vss vref ibias_ldo bias_ok vdd_int ldo
xdac vdd_int vss ibias_dac code0 code1 code2 code3 code4 code5 range0 range1 pbias trim_dac
xspread vdd_int vss pbias spread0 spread1 spread2 spread3 spread4 spread_dac
xring vdd_int vss pbias nbias en clk clk_trim ring
.ends frequency_blocks
