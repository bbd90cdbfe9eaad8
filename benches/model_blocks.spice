* the blocks that set the frequency and the gap, for the model's fitting and comparison runs
.subckt model_blocks vdd vss vddd vref en range1 range0 code5 code4 code3 code2 code1 code0 spread4 spread3 spread2 spread1 spread0 p1 p2 clk_trim
xbias vdd vss vref ibias_dac ibias_ldo bias_ok bias_gen
xldo vdd vss vref ibias_ldo bias_ok vdd_int ldo
xdac vdd_int vss ibias_dac code0 code1 code2 code3 code4 code5 range0 range1 pbias trim_dac
xspread vdd_int vss pbias spread0 spread1 spread2 spread3 spread4 spread_dac
xring vdd_int vss pbias nbias ring_en clk clk_trim ring
xsplit vdd_int vss clk en pbias nbias ring_en p1 p2 vss nonoverlap

* the level shifters load the phases as in the macro; their outputs drive nothing
xshift1 vdd vdd_int vss p1 set1_n reset1_n level_shifter
xshift2 vdd vdd_int vss p2 set2_n reset2_n level_shifter
.ends model_blocks
