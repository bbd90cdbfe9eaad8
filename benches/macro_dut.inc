* the whole macro with the pumps' inputs and the trim logic as loads
xdut vdd 0 vddd vref en range1 range0 code5 code4 code3 code2 code1 code0 spread4 spread3 spread2 spread1 spread0 ph1 ph2 clk_trim ishi_tick
cph1 ph1 0 200f
cph2 ph2 0 200f
ctrim clk_trim 0 10f
