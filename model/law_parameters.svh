// The law's parameters, the keys of model/corner_laws.json; every module that takes a corner's law
// declares them from here, and the instances pass them on with `LAW_SHAPE.

parameter real F0_MHZ = 50.0;
parameter real LADDER_SLOPE = 0.008;
parameter real LADDER_CURVE = 0.0;
parameter real TC1_0 = 0.0;
parameter real TC1_20 = 0.0;
parameter real TC1_64 = 0.0;
parameter real TC1_108 = 0.0;
parameter real TC1_150 = 0.0;
parameter real TC2_0 = 0.0;
parameter real TC2_20 = 0.0;
parameter real TC2_64 = 0.0;
parameter real TC2_108 = 0.0;
parameter real TC2_150 = 0.0;
parameter real SUPPLY_COEFF = 0.0;
parameter real GAP_NS = 1.4;
parameter real START_NS = 20.0;

// the design's nominal spread step, 0.125% of the current times the ring's typical sensitivity of 0.9;
// the corner laws carry the fitted one
parameter real SPREAD_STEP = 0.001125;

// every parameter but F0_MHZ, which the logic bench moves law by law
`ifndef LAW_SHAPE
`define LAW_SHAPE \
    .LADDER_SLOPE(LADDER_SLOPE), .LADDER_CURVE(LADDER_CURVE), \
    .TC1_0(TC1_0), .TC1_20(TC1_20), .TC1_64(TC1_64), .TC1_108(TC1_108), .TC1_150(TC1_150), \
    .TC2_0(TC2_0), .TC2_20(TC2_20), .TC2_64(TC2_64), .TC2_108(TC2_108), .TC2_150(TC2_150), \
    .SUPPLY_COEFF(SUPPLY_COEFF), .GAP_NS(GAP_NS), .START_NS(START_NS), .SPREAD_STEP(SPREAD_STEP)
`endif
