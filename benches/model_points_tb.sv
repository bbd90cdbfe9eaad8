// Runs the real-number model at a list of points (code, temperature, supply, spread) and writes the ph1
// frequency of each, measured over whole cycles after the run has started.
`timescale 1ns / 1fs

module model_points_tb;

    `include "law_parameters.svh"

    localparam int SKIPPED = 3;
    localparam int MEASURED = 40;

    real        vdd = 0.0;
    real        vref = 1.2;
    real        temperature = 25.0;
    logic       en = 1'b0;
    logic [7:0] code = 8'd96;
    logic [4:0] spread = 5'd16;
    logic       ph1, ph2, clk_trim;

    ishi_tick_model #(
        .F0_MHZ(F0_MHZ), `LAW_SHAPE
    ) dut (
        .vdd(vdd), .vref(vref), .temperature(temperature), .en(en), .code(code), .spread(spread),
        .ph1(ph1), .ph2(ph2), .clk_trim(clk_trim)
    );

    string   points_file, results_file;
    int      points, results, fields, point_code, point_spread;
    real     point_temperature, point_supply;
    realtime first_edge;

    initial begin
        if (!$value$plusargs("points=%s", points_file) || !$value$plusargs("results=%s", results_file))
            $fatal(1, "needs +points=FILE and +results=FILE");
        points = $fopen(points_file, "r");
        results = $fopen(results_file, "w");
        if (points == 0 || results == 0) $fatal(1, "can't open %s or %s", points_file, results_file);

        while (!$feof(points)) begin
            fields = $fscanf(points, "%d %f %f %d\n", point_code, point_temperature, point_supply, point_spread);
            if (fields != 4) $fatal(1, "unreadable point line in %s", points_file);
            if (point_code < 0 || point_code > 255)
                $fatal(1, "code %0d in %s is not an 8-bit code", point_code, points_file);
            if (point_spread < 0 || point_spread > 31)
                $fatal(1, "spread code %0d in %s is not a 5-bit code", point_spread, points_file);

            code = point_code[7:0];
            spread = point_spread[4:0];
            temperature = point_temperature;
            vdd = point_supply;
            #100 en = 1'b1;
            repeat (SKIPPED) @(posedge ph1);
            first_edge = $realtime;
            repeat (MEASURED) @(posedge ph1);
            $fwrite(results, "%0d %.3f %.3f %0d %.9e\n", point_code, point_temperature, point_supply, point_spread,
                    MEASURED * 1.0e3 / ($realtime - first_edge));

            en = 1'b0;
            @(negedge ph2);
            #100;
        end

        $fclose(results);
        $display("model points done");
        $finish;
    end

endmodule
