// Spread code of the ishi-tick ring, on vddd and clocked by clk_trim. With ssc_en high the code steps
// by one every N cycles through a triangle about 16 whose span ssc_depth sets (8, 16, 24 or 32
// levels), and N is 128, 64, 42 or 32 cycles a level so that the sweep stays near 25 kHz at 50 MHz
// at every depth. With ssc_en low, or while hold is high, the code walks back to 16 at the same
// rate and stays there, and centred says when it is there. The code only ever moves by one step,
// whatever ssc_en, ssc_depth or hold do.

module ssc_mod (
    input  logic       clk_trim,
    input  logic       rst_n,
    input  logic       ssc_en,
    input  logic [1:0] ssc_depth,
    input  logic       hold,
    output logic [4:0] spread,
    output logic       centred
);

    localparam logic [4:0] CENTRE = 5'd16;

    // reset, asserted at once and released on the ring clock
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk_trim or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ssc_en, on the free-running clock
    logic [1:0] enable_sync;
    logic       sweeping;

    always_ff @(posedge clk_trim or negedge reset_n)
        if (!reset_n) enable_sync <= 2'b00;
        else enable_sync <= {enable_sync[0], ssc_en};

    assign sweeping = enable_sync[1] && !hold;

    // clock gate: idle once the code rests at 16 with its step count cleared
    logic       gated_clk;
    logic [6:0] count;

    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clk),
        .CLK (clk_trim),
        .GATE(sweeping || !centred || count != '0)
    );

    // depth and its span
    // A depth bit caught mid-change can give a neighbouring depth for a cycle. The span and the
    // step time only decide where the next single step goes, so no jump can follow.
    logic [1:0] depth_first;
    logic [1:0] depth;
    logic [4:0] bottom;
    logic [4:0] top;
    logic [6:0] last_count;

    always_comb
        case (depth)
            2'd0: begin bottom = 5'd12; top = 5'd20; last_count = 7'd127; end
            2'd1: begin bottom = 5'd8;  top = 5'd24; last_count = 7'd63;  end
            2'd2: begin bottom = 5'd4;  top = 5'd28; last_count = 7'd41;  end
            default: begin bottom = 5'd0; top = 5'd31; last_count = 7'd31; end
        endcase

    // direction of the next step
    // Outside a span that was just narrowed the code walks in before it turns.
    logic       rising;
    logic       upward;
    logic       step;
    logic       moving;
    logic [4:0] next_spread;

    always_comb
        if (!sweeping) upward = spread < CENTRE;
        else if (spread > top) upward = 1'b0;
        else if (spread < bottom) upward = 1'b1;
        else if (rising) upward = spread != top;
        else upward = spread == bottom;

    assign step = count >= last_count;
    assign moving = step && (sweeping || !centred);
    assign next_spread = !moving ? spread : upward ? spread + 1'b1 : spread - 1'b1;

    // triangle
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            depth_first <= 2'd0;
            depth       <= 2'd0;
            count       <= '0;
            rising      <= 1'b1;
            spread      <= CENTRE;
            centred     <= 1'b1;
        end else begin
            depth_first <= ssc_depth;
            depth       <= depth_first;

            if (step || (!sweeping && centred)) count <= '0;
            else count <= count + 1'b1;

            // centred gets a flip-flop of its own so that the chip's controller sees no decoding glitch
            spread  <= next_spread;
            centred <= next_spread == CENTRE;
            if (moving) rising <= upward;
        end

endmodule
