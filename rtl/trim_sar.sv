// Trim logic of the ishi-tick ring, on vddd and clocked by clk_trim. We count ring cycles while the
// reference window (512 target periods, asynchronous) is high, and eight successive-approximation
// steps keep a trial bit while one window counts at most 512: two for the range code[7:6], with the
// fine code held at 16, then six for the fine code[5:0]. Unless the fine code saturated at 63, a last
// compare counts the code and the next fine code over two windows each and keeps the nearer.
// A start clears done at once but waits for the spread code to rest at 16, and the spread is held
// there until the trim ends.

module trim_sar (
    input  logic       clk_trim,
    input  logic       rst_n,
    input  logic       en,
    input  logic       start,
    input  logic       window,
    input  logic       load,
    input  logic [7:0] code_in,
    input  logic       spread_centred,
    output logic [7:0] code,
    output logic       done,
    output logic       busy,
    output logic       spread_hold
);

    localparam logic [11:0] WINDOW_TARGET = 12'd512;
    localparam logic [12:0] FINAL_TARGET = 13'd1024;
    localparam logic [7:0] RESET_CODE = {2'd1, 6'd32};
    localparam logic [5:0] RANGE_FINE = 6'd16;
    localparam logic [5:0] TOP_FINE = 6'd63;

    typedef enum logic [1:0] {
        IDLE,
        STEPS,
        FINAL_LOWER,
        FINAL_UPPER
    } phase_t;

    // reset, asserted at once and released on the ring clock
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk_trim or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // start and en, on the free-running clock
    logic [1:0] start_sync;
    logic [1:0] en_sync;
    logic       start_last;
    logic       start_request;

    always_ff @(posedge clk_trim or negedge reset_n)
        if (!reset_n) begin
            start_sync <= 2'b00;
            en_sync    <= 2'b00;
            start_last <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], start};
            en_sync    <= {en_sync[0], en};
            start_last <= start_sync[1];
        end

    assign start_request = start_sync[1] && !start_last && en_sync[1];

    // A start taken while idle waits here until the spread code is at 16.
    logic start_pending;
    logic launch;

    always_ff @(posedge clk_trim or negedge reset_n)
        if (!reset_n) start_pending <= 1'b0;
        else if (launch) start_pending <= 1'b0;
        else if (start_request && !busy) start_pending <= 1'b1;

    assign launch = start_pending && spread_centred;
    assign spread_hold = start_pending || busy;

    // clock gate: the search registers see clk_trim only while busy or starting
    logic gated_clk;

    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clk),
        .CLK (clk_trim),
        .GATE(busy || start_pending)
    );

    // search state
    phase_t      phase;
    logic [7:0]  sar_code;
    logic [2:0]  bit_index;
    logic [1:0]  window_sync;
    logic        armed;
    logic        counting;
    logic        second_window;
    logic [11:0] count;
    logic [11:0] lower_count;

    logic        window_high;
    logic        window_end;
    logic        last_window;
    logic signed [13:0] lower_distance;
    logic signed [13:0] upper_distance;
    logic        upper_nearer;
    logic [7:0]  kept_code;
    logic [7:0]  next_trial;

    assign window_high = window_sync[1];
    assign window_end = counting && !window_high;
    assign last_window = phase == STEPS || second_window;

    assign lower_distance = $signed({2'b0, lower_count}) - $signed({1'b0, FINAL_TARGET});
    assign upper_distance = $signed({2'b0, count}) - $signed({1'b0, FINAL_TARGET});
    assign upper_nearer = (upper_distance < 0 ? -upper_distance : upper_distance)
                        < (lower_distance < 0 ? -lower_distance : lower_distance);
    assign kept_code = count <= WINDOW_TARGET ? sar_code : sar_code & ~(8'd1 << bit_index);

    // The fine code leaves 16 for its own first trial once both range bits are settled.
    assign next_trial = bit_index == 3'd6 ? {kept_code[7:6], 6'b100000}
                                          : kept_code | 8'd1 << (bit_index - 1'b1);

    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            phase         <= IDLE;
            sar_code      <= RESET_CODE;
            bit_index     <= 3'd7;
            window_sync   <= 2'b11;
            armed         <= 1'b0;
            counting      <= 1'b0;
            second_window <= 1'b0;
            count         <= '0;
            lower_count   <= '0;
            busy          <= 1'b0;
            done          <= 1'b0;
        end else if (launch) begin
            // The synchroniser restarts high, so a window already high when start arrives is
            // taken only from its next rising edge, after a low has come through both stages.
            phase         <= STEPS;
            sar_code      <= {2'b10, RANGE_FINE};
            bit_index     <= 3'd7;
            window_sync   <= 2'b11;
            armed         <= 1'b0;
            counting      <= 1'b0;
            second_window <= 1'b0;
            count         <= '0;
            busy          <= 1'b1;
            done          <= 1'b0;
        end else if (phase == IDLE) begin
            // start taken, spread code still walking
            done <= 1'b0;
        end else begin
            window_sync <= {window_sync[0], window};

            if (!armed) begin
                armed <= !window_high;
            end else if (window_high) begin
                counting <= 1'b1;
                if (count != '1) count <= count + 1'b1;
            end else if (window_end && !last_window) begin
                counting      <= 1'b0;
                second_window <= 1'b1;
            end else if (window_end) begin
                counting      <= 1'b0;
                second_window <= 1'b0;
                count         <= '0;

                case (phase)
                    STEPS: begin
                        if (bit_index != 3'd0) begin
                            sar_code  <= next_trial;
                            bit_index <= bit_index - 1'b1;
                        end else if (kept_code[5:0] == TOP_FINE) begin
                            sar_code <= kept_code;
                            phase    <= IDLE;
                            busy     <= 1'b0;
                            done     <= 1'b1;
                        end else begin
                            sar_code <= kept_code;
                            phase    <= FINAL_LOWER;
                        end
                    end

                    FINAL_LOWER: begin
                        lower_count <= count;
                        sar_code    <= sar_code + 1'b1;
                        phase       <= FINAL_UPPER;
                    end

                    default: begin
                        if (!upper_nearer) sar_code <= sar_code - 1'b1;
                        phase <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end
                endcase
            end
        end

    // A stored code goes straight to the DAC, with no clock in its path, so that it is in place
    // while en, and so the ring, is still low.
    assign code = load ? code_in : sar_code;

endmodule
