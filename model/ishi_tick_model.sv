// Real-number model of the ishi-tick clock macro, in place of its transistors. The frequency is
//   f = F0 * exp(LADDER_SLOPE x + LADDER_CURVE x^2) * (1 + tc1 (T - 25) + tc2 (T - 25)^2)
//         * (1 + SUPPLY_COEFF (vdd - 3.3)) * (1 + SPREAD_STEP (spread - 16))
// at the ladder position n = 32 code[7:6] + code[5:0], with x = n - 64. F0 is the frequency at the
// reset code (range 1, fine code 32, position 64), and the ladder's gain falls along the ladder as
// the ring's current rises, hence the curvature term. tc1 and tc2 are fitted at positions 0, 20, 64,
// 108 and 150 and follow the quartic through them over the position (law_terms.svh). Every
// parameter comes from block runs at one process corner. Each phase is high for half a period less
// the gap. The gap delay is a scaled ring stage, so the gap and the start from en, both measured at
// the reset code, 25 C and 3.3 V, are scaled with the period.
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

    `include "law_terms.svh"

    function automatic real frequency_mhz(input logic [7:0] value, input real t, input real v);
        real place;
        place = 32.0 * value[7:6] + value[5:0];
        return F0_MHZ * ladder_factor(place) * temperature_factor(place, t) * supply_factor(v);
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
