// Real-number model of the ishi-tick clock macro, in place of its transistors. The frequency is
//   f = F0 * exp(LADDER_SLOPE x + LADDER_CURVE x^2) * (1 + tc1 (T - 25) + tc2 (T - 25)^2)
//         * (1 + SUPPLY_COEFF (vdd - 3.3)) * (1 + SPREAD_STEP (spread - 16))
// at the ladder position n = 32 code[7:6] + code[5:0], with x = n - 64. F0 is the frequency at the
// reset code (range 1, fine code 32, position 64), and the ladder's gain falls along the ladder as
// the ring's current rises, hence the curvature term. The temperature terms tc1 and tc2 are fitted at positions 20, 64 and 108 and
// interpolated over the position by a parabola. Every parameter but SPREAD_STEP, still the design's
// nominal step, comes from block runs at one process corner. Each phase is high for half a period
// less the gap. The gap delay is a scaled ring stage, so
// the gap and the start from en, both measured at the reset code, 25 C and 3.3 V, are scaled with
// the period.
`timescale 1ns / 1fs

module ishi_tick_model (
    input  real        vdd,
    input  real        vref,
    input  real        temperature,
    input  logic       en,
    input  logic [7:0] code,
    input  logic [4:0] spread,
    output logic       ph1,
    output logic       ph2,
    output logic       clk_trim
);

    `include "law_parameters.svh"

    // supply range and the bias detector's release, both held at every corner
    localparam real VDD_MIN = 2.7;
    localparam real VREF_MIN = 1.0;

    // ladder position of the reset code
    localparam real RESET_POSITION = 64.0;

    function automatic real ladder_position(input logic [7:0] value);
        return 32.0 * value[7:6] + value[5:0];
    endfunction

    function automatic real ladder_factor(input real place);
        real offset;
        offset = place - RESET_POSITION;
        return $exp(LADDER_SLOPE * offset + LADDER_CURVE * offset * offset);
    endfunction

    function automatic real across_position(input real place, input real at20, input real at64,
                                            input real at108);
        return at20 * (place - 64.0) * (place - 108.0) / ((20.0 - 64.0) * (20.0 - 108.0))
             + at64 * (place - 20.0) * (place - 108.0) / ((64.0 - 20.0) * (64.0 - 108.0))
             + at108 * (place - 20.0) * (place - 64.0) / ((108.0 - 20.0) * (108.0 - 64.0));
    endfunction

    function automatic real frequency_mhz(input logic [7:0] value, input real t, input real v);
        real place, tc1, tc2, drift_t, drift_v;
        place = ladder_position(value);
        tc1 = across_position(place, TC1_20, TC1_64, TC1_108);
        tc2 = across_position(place, TC2_20, TC2_64, TC2_108);
        drift_t = 1.0 + tc1 * (t - 25.0) + tc2 * (t - 25.0) * (t - 25.0);
        drift_v = 1.0 + SUPPLY_COEFF * (v - 3.3);
        return F0_MHZ * ladder_factor(place) * drift_t * drift_v;
    endfunction

    function automatic real spread_factor(input logic [4:0] value);
        return 1.0 + SPREAD_STEP * (real'(value) - 16.0);
    endfunction

    logic ready;
    real  period_ns, gap_ns;

    assign ready = vdd >= VDD_MIN && vref >= VREF_MIN;

    initial begin
        ph1 = 1'b0;
        ph2 = 1'b0;
        clk_trim = 1'b0;
    end

    // en is resampled on the ring, so a run starts with a whole ph1 and ends after a whole ph2
    always begin
        wait (en && ready);
        #(START_NS * F0_MHZ / (frequency_mhz(code, temperature, vdd) * spread_factor(spread)));
        while (en && ready) begin
            period_ns = 1.0e3 / (frequency_mhz(code, temperature, vdd) * spread_factor(spread));
            gap_ns = GAP_NS * F0_MHZ * period_ns / 1.0e3;
            clk_trim = 1'b1;
            #(gap_ns) ph1 = ready;
            #(period_ns / 2.0 - gap_ns) ph1 = 1'b0;
            clk_trim = 1'b0;
            #(gap_ns) ph2 = ready;
            #(period_ns / 2.0 - gap_ns) ph2 = 1'b0;
        end
    end

    // losing the supply or the reference drops both phases at once
    always @(negedge ready) begin
        ph1 = 1'b0;
        ph2 = 1'b0;
    end

endmodule
