// trim_sar fed from tables of counts: every window holds exactly the count that the table gives its DAC code.
`timescale 1ns / 1ps

module trim_sar_counts_harness;

    localparam int CODES = 256;
    localparam int MAX_CASES = 512;
    localparam real HALF_PERIOD_NS = 5.0;
    localparam int LOW_EDGES = 8;
    localparam int STEP_WINDOWS = 8;
    localparam int WINDOW_LIMIT = 16;

    logic       clk_trim = 1'b0;
    logic       rst_n;
    logic       en = 1'b1;
    logic       start = 1'b0;
    logic       window = 1'b0;
    logic       load = 1'b0;
    logic [7:0] code_in = 8'd0;
    logic [7:0] code;
    logic       done;
    logic       busy;

    always #(HALF_PERIOD_NS) clk_trim = !clk_trim;

    trim_sar dut (
        .clk_trim, .rst_n, .en, .start, .window, .load, .code_in, .spread_centred(1'b1), .code, .done, .busy,
        .spread_hold()
    );

    // each case: one-window counts of codes 0 to 255, then their two-window counts
    logic [12:0] counts[2 * CODES * MAX_CASES];

    task automatic edges(input int number);
        repeat (number) @(posedge clk_trim);
    endtask

    // The window changes on the falling clock, so exactly `number` rising edges sample it high.
    task automatic window_of(input int number);
        @(negedge clk_trim) window = 1'b1;
        repeat (number) @(posedge clk_trim);
        @(negedge clk_trim) window = 1'b0;
        edges(LOW_EDGES);
    endtask

    string table_file;
    int    cases, base, windows, trial_code, number;

    initial begin
        if (!$value$plusargs("table=%s", table_file) || !$value$plusargs("cases=%d", cases)
            || cases < 1 || cases > MAX_CASES)
            $fatal(1, "needs +table=FILE and +cases=N, N from 1 to %0d", MAX_CASES);
        $readmemh(table_file, counts, 0, 2 * CODES * cases - 1);

        #(1.0);
        for (int index = 0; index < cases; index++) begin
            base = 2 * CODES * index;
            rst_n = 1'b0;
            edges(2);
            rst_n = 1'b1;
            edges(4);
            start = 1'b1;
            edges(3);
            start = 1'b0;
            edges(LOW_EDGES);

            // two range and six fine steps of one window, then pairs for the last compare
            windows = 0;
            while (done !== 1'b1 && windows < WINDOW_LIMIT) begin
                trial_code = code;
                if (windows < STEP_WINDOWS) begin
                    number = counts[base + trial_code];
                    window_of(number);
                    windows++;
                    $display("trial %0d %0d 1 %0d", index, trial_code, number);
                end else begin
                    number = counts[base + CODES + trial_code];
                    window_of(number / 2);
                    if (code != trial_code) $display("moved %0d %0d %0d", index, trial_code, code);
                    window_of(number - number / 2);
                    windows += 2;
                    $display("trial %0d %0d 2 %0d", index, trial_code, number);
                end
            end
            $display("result %0d %0d %b %b", index, code, done, busy);
        end
        $display("end %0d", cases);
        $finish(0);
    end

endmodule
