* the blocks that set the gap too, for the model's gap and start
.include benches/model_blocks.spice
xdut vdd 0 vddd vref en range1 range0 code5 code4 code3 code2 code1 code0 spread4 spread3 spread2 spread1 spread0 p1 p2 clk_trim model_blocks
ctrim clk_trim 0 10f
