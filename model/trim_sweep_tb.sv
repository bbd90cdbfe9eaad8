// One trim by trim_sar on the real-number model at one law, with a free-running reference window.
`timescale 1ns / 1fs

module trim_sweep_tb;

    `include "law_parameters.svh"
    parameter real WINDOW_PHASE_NS = 0.0;

    localparam real WINDOW_NS = 10240.0;
    localparam real LOW_NS = 1000.0;
    localparam int WINDOW_LIMIT = 16;

    real        vdd = 3.3;
    real        vref = 1.2;
    real        temperature = 25.0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       start = 1'b0;
    logic       window = 1'b0;
    logic [7:0] code;
    logic       done, busy, clk_trim, ph1, ph2;

    ishi_tick_model #(
        .F0_MHZ(F0_MHZ), `LAW_SHAPE
    ) macro (
        .vdd, .vref, .temperature, .en, .code, .spread(5'd16), .ph1, .ph2, .clk_trim
    );

    trim_sar dut (
        .clk_trim, .rst_n, .en, .start, .window, .load(1'b0), .code_in(8'd0), .spread_centred(1'b1), .code, .done,
        .busy, .spread_hold()
    );

    initial begin
        #(LOW_NS + WINDOW_PHASE_NS);
        repeat (WINDOW_LIMIT) begin
            window = 1'b1;
            #(WINDOW_NS) window = 1'b0;
            #(LOW_NS);
        end
    end

    initial begin
        #10 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        #50 en = 1'b1;
        #200 start = 1'b1;
        #200 start = 1'b0;
        fork
            wait (done);
            #(WINDOW_LIMIT * (WINDOW_NS + LOW_NS));
        join_any
        if (done !== 1'b1) $fatal(1, "no trim after %0d windows", WINDOW_LIMIT);
        $display("trimmed code %0d (position %0d) at %.6f MHz", code, 32 * code[7:6] + code[5:0],
                 macro.frequency_mhz(code, 25.0, 3.3));
        $finish;
    end

endmodule
