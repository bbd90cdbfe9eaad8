// Reset of trim_sar in Icarus: no output may be x or z after reset, with clk_trim stopped or running.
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

    // clk_trim is low whenever en is low
    logic clk_stopped = 1'b0;
    logic clk_running = 1'b0;

    always #(HALF_PERIOD_NS) clk_running = !clk_running;

    logic [7:0] code_stopped, code_running;
    logic       done_stopped, done_running;
    logic       busy_stopped, busy_running;

    trim_sar stopped (
        .clk_trim(clk_stopped), .rst_n, .en(en_stopped), .start, .window, .load, .code_in,
        .code(code_stopped), .done(done_stopped), .busy(busy_stopped)
    );

    trim_sar running (
        .clk_trim(clk_running), .rst_n, .en(en_running), .start, .window, .load, .code_in,
        .code(code_running), .done(done_running), .busy(busy_running)
    );

    int checks = 0;
    int unknowns = 0;

    function automatic int unknown_bits(input logic [9:0] outputs);
        int bits = 0;
        for (int index = 0; index < 10; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) bits++;
        return bits;
    endfunction

    task automatic check(input string name, input logic [7:0] code, input logic done, input logic busy);
        int bits;
        bits = unknown_bits({code, done, busy});
        checks++;
        unknowns += bits;
        if (bits == 0) $display("PASS %s: code %b, done %b, busy %b", name, code, done, busy);
        else $display("FAIL %s: code %b, done %b, busy %b, %0d unknown bits", name, code, done, busy, bits);
    endtask

    task automatic check_both(input string when);
        check({"clock stopped, ", when}, code_stopped, done_stopped, busy_stopped);
        check({"clock running, ", when}, code_running, done_running, busy_running);
    endtask

    initial begin
        #(1.0);
        rst_n = 1'b0;
        #(5.0 * HALF_PERIOD_NS);
        check_both("in reset");

        rst_n = 1'b1;
        #(20.0 * HALF_PERIOD_NS);
        check_both("after the release");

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
