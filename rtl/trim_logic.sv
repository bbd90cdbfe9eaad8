// Trim and spread logic of the ishi-tick ring, one standard-cell block on vddd.

module trim_logic (
    input  logic       clk_trim,
    input  logic       rst_n,
    input  logic       en,
    input  logic       start,
    input  logic       window,
    input  logic       load,
    input  logic [7:0] code_in,
    input  logic       ssc_en,
    input  logic [1:0] ssc_depth,
    output logic [7:0] code,
    output logic       done,
    output logic       busy,
    output logic [4:0] spread,
    output logic       spread_centred
);

    logic spread_hold;

    trim_sar search (
        .clk_trim, .rst_n, .en, .start, .window, .load, .code_in, .spread_centred,
        .code, .done, .busy, .spread_hold
    );

    ssc_mod sweep (
        .clk_trim, .rst_n, .ssc_en, .ssc_depth, .hold(spread_hold), .spread, .centred(spread_centred)
    );

endmodule
