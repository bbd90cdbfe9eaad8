// ph1's edges over whole modulation periods of the spread, from ssc_mod driving the real-number model.
`timescale 1ns / 1fs

module spectrum_tb;

    `include "law_parameters.svh"
    parameter int CODE = 96;
    parameter int DEPTH = 3;
    parameter int SPREAD_ON = 1;
    parameter int PERIODS = 8;
    parameter real VDD = 3.3;
    parameter real TEMPERATURE = 25.0;

    // clk_trim cycles of one modulation period at each depth: two spans of steps, N cycles a step
    function automatic int period_cycles(input int depth);
        case (depth)
            0: return 2 * 8 * 128;
            1: return 2 * 16 * 64;
            2: return 2 * 24 * 42;
            default: return 2 * 31 * 32;
        endcase
    endfunction

    real        vdd = VDD;
    real        vref = 1.2;
    real        temperature = TEMPERATURE;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic [4:0] spread;
    logic       centred, ph1, ph2, clk_trim;

    ishi_tick_model #(
        .F0_MHZ(F0_MHZ), `LAW_SHAPE
    ) macro (
        .vdd, .vref, .temperature, .en, .code(CODE[7:0]), .spread, .ph1, .ph2, .clk_trim
    );

    ssc_mod sweep (
        .clk_trim, .rst_n, .ssc_en(SPREAD_ON != 0), .ssc_depth(DEPTH[1:0]), .hold(1'b0), .spread, .centred
    );

    string edges_file;
    int    edges;
    int    cycles;

    always @(posedge ph1) if (edges != 0 && cycles > 0) $fwrite(edges, "r %.6f\n", $realtime);
    always @(negedge ph1) if (edges != 0 && cycles > 0) $fwrite(edges, "f %.6f\n", $realtime);

    initial begin
        edges = 0;
        cycles = 0;
        if (!$value$plusargs("edges=%s", edges_file)) $fatal(1, "needs +edges=FILE");

        #10 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        #50 en = 1'b1;

        // one whole period to leave the centre, then from the sweep's lowest code
        repeat (period_cycles(DEPTH)) @(posedge clk_trim);
        if (SPREAD_ON != 0) wait (spread == 5'(16 - 4 * (DEPTH + 1)));
        @(posedge clk_trim);

        edges = $fopen(edges_file, "w");
        if (edges == 0) $fatal(1, "can't open %s", edges_file);
        $fwrite(edges, "start %.6f\n", $realtime);
        cycles = 1;
        repeat (PERIODS * period_cycles(DEPTH)) @(posedge clk_trim);
        $fwrite(edges, "stop %.6f\n", $realtime);
        $fclose(edges);
        edges = 0;
        $display("spectrum record done: %0d cycles at depth %0d, spread %s", PERIODS * period_cycles(DEPTH),
                 DEPTH, SPREAD_ON != 0 ? "on" : "off");
        $finish;
    end

endmodule
