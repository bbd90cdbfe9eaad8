// Real-number model of the ishi-tick clock macro, in place of its transistors. The frequency is
//   f = F0 * r(code) / r(32) * (1 + tc1 (T - 25) + tc2 (T - 25)^2) * (1 + SUPPLY_COEFF (vdd - 3.3))
// with the ladder's ratio r(code) = (LADDER_A + code) / (LADDER_B - code). The temperature terms
// tc1 and tc2 are fitted at codes 10, 32 and 56 and interpolated over the code by a parabola. Every
// parameter comes from block runs at one process corner. Each phase is high for half a period less
// the gap. The gap delay is a scaled ring stage, so the gap and the start from en, both measured at
// code 32, 25 C and 3.3 V, are scaled with the period.
`timescale 1ns / 1fs

module ishi_tick_model #(
    parameter real F0_MHZ = 50.0,
    parameter real LADDER_A = 103.0,
    parameter real LADDER_B = 166.0,
    parameter real TC1_10 = 0.0,
    parameter real TC1_32 = 0.0,
    parameter real TC1_56 = 0.0,
    parameter real TC2_10 = 0.0,
    parameter real TC2_32 = 0.0,
    parameter real TC2_56 = 0.0,
    parameter real SUPPLY_COEFF = 0.0,
    parameter real GAP_NS = 1.4,
    parameter real START_NS = 20.0
) (
    input  real        vdd,
    input  real        vref,
    input  real        temperature,
    input  logic       en,
    input  logic [5:0] code,
    output logic       ph1,
    output logic       ph2,
    output logic       clk_trim
);

    // supply range and the bias detector's release, both held at every corner
    localparam real VDD_MIN = 2.7;
    localparam real VREF_MIN = 1.0;

    function automatic real ladder_ratio(input logic [5:0] value);
        return (LADDER_A + value) / (LADDER_B - value);
    endfunction

    function automatic real across_code(input logic [5:0] value, input real at10, input real at32,
                                        input real at56);
        real c;
        c = value;
        return at10 * (c - 32.0) * (c - 56.0) / ((10.0 - 32.0) * (10.0 - 56.0))
             + at32 * (c - 10.0) * (c - 56.0) / ((32.0 - 10.0) * (32.0 - 56.0))
             + at56 * (c - 10.0) * (c - 32.0) / ((56.0 - 10.0) * (56.0 - 32.0));
    endfunction

    function automatic real frequency_mhz(input logic [5:0] value, input real t, input real v);
        real tc1, tc2, drift_t, drift_v;
        tc1 = across_code(value, TC1_10, TC1_32, TC1_56);
        tc2 = across_code(value, TC2_10, TC2_32, TC2_56);
        drift_t = 1.0 + tc1 * (t - 25.0) + tc2 * (t - 25.0) * (t - 25.0);
        drift_v = 1.0 + SUPPLY_COEFF * (v - 3.3);
        return F0_MHZ * ladder_ratio(value) / ladder_ratio(6'd32) * drift_t * drift_v;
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
        #(START_NS * F0_MHZ / frequency_mhz(code, temperature, vdd));
        while (en && ready) begin
            period_ns = 1.0e3 / frequency_mhz(code, temperature, vdd);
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
