// Reset of the trim logic in Icarus: no output may be x or z after reset, with clk_trim stopped or running.
`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam real HALF_PERIOD_NS = 10.0;

    // inputs at known levels; rst_n leaves x at 1 ns
    logic       rst_n;
    logic       en_stopped = 1'b0;
    logic       en_running = 1'b1;
    logic       start = 1'b0;
    logic       window = 1'b0;
    logic       load = 1'b0;
    logic [7:0] code_in = 8'd0;
    logic       ssc_en_stopped = 1'b0;
    logic       ssc_en_running = 1'b1;
    logic [1:0] ssc_depth = 2'd3;

    // clk_trim is low whenever en is low
    logic clk_stopped = 1'b0;
    logic clk_running = 1'b0;

    always #(HALF_PERIOD_NS) clk_running = !clk_running;

    logic [7:0] code_stopped, code_running;
    logic       done_stopped, done_running;
    logic       busy_stopped, busy_running;
    logic [4:0] spread_stopped, spread_running;
    logic       centred_stopped, centred_running;

    trim_logic stopped (
        .clk_trim(clk_stopped), .rst_n, .en(en_stopped), .start, .window, .load, .code_in,
        .ssc_en(ssc_en_stopped), .ssc_depth, .code(code_stopped), .done(done_stopped), .busy(busy_stopped),
        .spread(spread_stopped), .spread_centred(centred_stopped)
    );

    trim_logic running (
        .clk_trim(clk_running), .rst_n, .en(en_running), .start, .window, .load, .code_in,
        .ssc_en(ssc_en_running), .ssc_depth, .code(code_running), .done(done_running), .busy(busy_running),
        .spread(spread_running), .spread_centred(centred_running)
    );

    int checks = 0;
    int unknowns = 0;

    function automatic int unknown_bits(input logic [15:0] outputs);
        int bits = 0;
        for (int index = 0; index < 16; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) bits++;
        return bits;
    endfunction

    task automatic check(input string name, input logic [7:0] code, input logic done, input logic busy,
                         input logic [4:0] spread, input logic centred);
        int    bits;
        string levels;
        bits = unknown_bits({code, done, busy, spread, centred});
        levels = $sformatf("code %b, done %b, busy %b, spread %b, centred %b", code, done, busy, spread, centred);
        checks++;
        unknowns += bits;
        if (bits == 0) $display("PASS %s: %s", name, levels);
        else $display("FAIL %s: %s, %0d unknown bits", name, levels, bits);
    endtask

    task automatic check_both(input string when);
        check({"clock stopped, ", when}, code_stopped, done_stopped, busy_stopped, spread_stopped, centred_stopped);
        check({"clock running, spread on, ", when}, code_running, done_running, busy_running, spread_running,
              centred_running);
    endtask

    initial begin
        #(1.0);
        rst_n = 1'b0;
        #(5.0 * HALF_PERIOD_NS);
        check_both("in reset");

        rst_n = 1'b1;
        #(20.0 * HALF_PERIOD_NS);
        check_both("after the release");

        #(80.0 * HALF_PERIOD_NS);
        check_both("after the first spread step");

        load = 1'b1;
        code_in = 8'd173;
        #(1.0);
        check_both("load high");
        load = 1'b0;
        #(1.0);
        check_both("load low");

        $display("summary: %0d checks, %0d unknown bits", checks, unknowns);
        $finish(0);
    end

endmodule
