* the frequency-setting blocks alone, with the trim logic as load
.include benches/frequency_blocks.spice
xdut vdd 0 vddd vref en range1 range0 code5 code4 code3 code2 code1 code0 spread4 spread3 spread2 spread1 spread0 clk_trim frequency_blocks
ctrim clk_trim 0 10f
