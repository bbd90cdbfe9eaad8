// Self-checking testbench of trim_sar around the real-number model of the macro, at one corner's law.
`timescale 1ns / 1fs

module trim_sar_tb;

    // corner law and trim point, from the corner laws file
    parameter real F0_MHZ = 50.9;
    parameter real LADDER_A = 103.0;
    parameter real LADDER_B = 166.0;
    parameter real TC1_10 = 0.0;
    parameter real TC1_32 = 0.0;
    parameter real TC1_56 = 0.0;
    parameter real TC2_10 = 0.0;
    parameter real TC2_32 = 0.0;
    parameter real TC2_56 = 0.0;
    parameter real SUPPLY_COEFF = 0.0;
    parameter real GAP_NS = 1.35;
    parameter real START_NS = 20.0;
    parameter real VDD = 3.3;
    parameter real TEMPERATURE = 25.0;

    // architecture
    localparam real WINDOW_NS = 10240.0;
    localparam int WINDOW_TARGET = 512;
    localparam int FINAL_TARGET = 1024;
    localparam int RESET_CODE = 32;

    // bench timing
    localparam real LOW_NS = 1000.0;
    localparam real START_PULSE_NS = 200.0;
    localparam real EDGE_MARGIN_NS = 0.001;
    localparam real COUNT_SLACK = 1.0e-3;
    localparam int WINDOW_LIMIT = 14;
    localparam real SIMULATION_LIMIT_NS = 2.0e7;

    // Laws near the ends of the ladder keep the corner's ladder and drift, and move F0 so that
    // an end code runs at the frequency given (at the trim point the temperature terms are 1).
    localparam real DRIFT = (1.0 + TC1_32 * (TEMPERATURE - 25.0) + TC2_32 * (TEMPERATURE - 25.0) * (TEMPERATURE - 25.0))
                          * (1.0 + SUPPLY_COEFF * (VDD - 3.3));
    localparam real RATIO_32 = (LADDER_A + 32.0) / (LADDER_B - 32.0);
    localparam real RATIO_0 = LADDER_A / LADDER_B / RATIO_32;
    localparam real RATIO_63 = (LADDER_A + 63.0) / (LADDER_B - 63.0) / RATIO_32;
    localparam real BOTTOM_F0 = 50.2 / RATIO_0 / DRIFT;
    localparam real ABOVE_BOTTOM_F0 = 49.5 / RATIO_0 / DRIFT;
    localparam real BELOW_TOP_F0 = 50.15 / RATIO_63 / DRIFT;
    localparam real TOP_F0 = 45.0 / RATIO_63 / DRIFT;

    localparam int LAW_CORNER = 0;
    localparam int LAW_BOTTOM = 1;
    localparam int LAW_ABOVE_BOTTOM = 2;
    localparam int LAW_BELOW_TOP = 3;
    localparam int LAW_TOP = 4;

    localparam int PHASE_FREE = 0;
    localparam int PHASE_RISE_BEFORE = 1;
    localparam int PHASE_RISE_AFTER = 2;
    localparam int PHASE_FALL_BEFORE = 3;
    localparam int PHASE_FALL_AFTER = 4;

    localparam int START_IN_LOW = 0;
    localparam int START_IN_HIGH = 1;

    // macro inputs
    real vdd = VDD;
    real vref = 1.2;
    real temperature = TEMPERATURE;

    logic       rst_n;
    logic       en = 1'b0;
    logic       start = 1'b0;
    logic       window = 1'b0;
    logic       load = 1'b0;
    logic [5:0] code_in = 6'd0;
    logic [5:0] code;
    logic       done;
    logic       busy;
    logic       clk_trim;

    int         law = LAW_CORNER;
    logic [4:0] law_en;
    logic [4:0] law_clk;
    logic [4:0] law_ph1;
    logic [4:0] law_ph2;

    // one model for each law; only the selected one runs
    always_comb
        for (int index = 0; index < 5; index++) law_en[index] = en && law == index;

    assign clk_trim = law_clk[law];

    ishi_tick_model #(
        .F0_MHZ(F0_MHZ), .LADDER_A(LADDER_A), .LADDER_B(LADDER_B), .TC1_10(TC1_10), .TC1_32(TC1_32), .TC1_56(TC1_56),
        .TC2_10(TC2_10), .TC2_32(TC2_32), .TC2_56(TC2_56),
        .SUPPLY_COEFF(SUPPLY_COEFF), .GAP_NS(GAP_NS), .START_NS(START_NS)
    ) corner_law (
        .vdd, .vref, .temperature, .en(law_en[LAW_CORNER]), .code,
        .ph1(law_ph1[LAW_CORNER]), .ph2(law_ph2[LAW_CORNER]), .clk_trim(law_clk[LAW_CORNER])
    );

    ishi_tick_model #(
        .F0_MHZ(BOTTOM_F0), .LADDER_A(LADDER_A), .LADDER_B(LADDER_B), .TC1_10(TC1_10), .TC1_32(TC1_32), .TC1_56(TC1_56),
        .TC2_10(TC2_10), .TC2_32(TC2_32), .TC2_56(TC2_56),
        .SUPPLY_COEFF(SUPPLY_COEFF), .GAP_NS(GAP_NS), .START_NS(START_NS)
    ) bottom_law (
        .vdd, .vref, .temperature, .en(law_en[LAW_BOTTOM]), .code,
        .ph1(law_ph1[LAW_BOTTOM]), .ph2(law_ph2[LAW_BOTTOM]), .clk_trim(law_clk[LAW_BOTTOM])
    );

    ishi_tick_model #(
        .F0_MHZ(ABOVE_BOTTOM_F0), .LADDER_A(LADDER_A), .LADDER_B(LADDER_B), .TC1_10(TC1_10), .TC1_32(TC1_32), .TC1_56(TC1_56),
        .TC2_10(TC2_10), .TC2_32(TC2_32), .TC2_56(TC2_56),
        .SUPPLY_COEFF(SUPPLY_COEFF), .GAP_NS(GAP_NS), .START_NS(START_NS)
    ) above_bottom_law (
        .vdd, .vref, .temperature, .en(law_en[LAW_ABOVE_BOTTOM]), .code,
        .ph1(law_ph1[LAW_ABOVE_BOTTOM]), .ph2(law_ph2[LAW_ABOVE_BOTTOM]), .clk_trim(law_clk[LAW_ABOVE_BOTTOM])
    );

    ishi_tick_model #(
        .F0_MHZ(BELOW_TOP_F0), .LADDER_A(LADDER_A), .LADDER_B(LADDER_B), .TC1_10(TC1_10), .TC1_32(TC1_32), .TC1_56(TC1_56),
        .TC2_10(TC2_10), .TC2_32(TC2_32), .TC2_56(TC2_56),
        .SUPPLY_COEFF(SUPPLY_COEFF), .GAP_NS(GAP_NS), .START_NS(START_NS)
    ) below_top_law (
        .vdd, .vref, .temperature, .en(law_en[LAW_BELOW_TOP]), .code,
        .ph1(law_ph1[LAW_BELOW_TOP]), .ph2(law_ph2[LAW_BELOW_TOP]), .clk_trim(law_clk[LAW_BELOW_TOP])
    );

    ishi_tick_model #(
        .F0_MHZ(TOP_F0), .LADDER_A(LADDER_A), .LADDER_B(LADDER_B), .TC1_10(TC1_10), .TC1_32(TC1_32), .TC1_56(TC1_56),
        .TC2_10(TC2_10), .TC2_32(TC2_32), .TC2_56(TC2_56),
        .SUPPLY_COEFF(SUPPLY_COEFF), .GAP_NS(GAP_NS), .START_NS(START_NS)
    ) top_law (
        .vdd, .vref, .temperature, .en(law_en[LAW_TOP]), .code,
        .ph1(law_ph1[LAW_TOP]), .ph2(law_ph2[LAW_TOP]), .clk_trim(law_clk[LAW_TOP])
    );

    trim_sar dut (
        .clk_trim, .rst_n, .en, .start, .window, .load, .code_in, .code, .done, .busy
    );

    // model frequencies and the counts a window can see

    function automatic real law_mhz(input int index, input int value);
        case (index)
            LAW_BOTTOM: return bottom_law.frequency_mhz(6'(value), TEMPERATURE, VDD);
            LAW_ABOVE_BOTTOM: return above_bottom_law.frequency_mhz(6'(value), TEMPERATURE, VDD);
            LAW_BELOW_TOP: return below_top_law.frequency_mhz(6'(value), TEMPERATURE, VDD);
            LAW_TOP: return top_law.frequency_mhz(6'(value), TEMPERATURE, VDD);
            default: return corner_law.frequency_mhz(6'(value), TEMPERATURE, VDD);
        endcase
    endfunction

    function automatic string law_name(input int index);
        case (index)
            LAW_BOTTOM: return "bottom law";
            LAW_ABOVE_BOTTOM: return "above-bottom law";
            LAW_BELOW_TOP: return "below-top law";
            LAW_TOP: return "top law";
            default: return "corner law";
        endcase
    endfunction

    // An asynchronous window of x ring periods holds floor(x) or floor(x) + 1 rising edges. Within
    // COUNT_SLACK of a whole number we allow one more either side, for the femtosecond rounding of
    // the model's delays.
    task automatic count_range(input int index, input int value, input real high_ns, output int low, output int high);
        real periods;
        periods = high_ns * law_mhz(index, value) / 1000.0;
        low = int'($floor(periods - COUNT_SLACK));
        high = int'($floor(periods + COUNT_SLACK)) + 1;
    endtask

    function automatic int magnitude(input int value);
        return value < 0 ? -value : value;
    endfunction

    task automatic distance_range(input int low, input int high, output int nearest, output int farthest);
        nearest = low <= 0 && high >= 0 ? 0 : (magnitude(low) < magnitude(high) ? magnitude(low) : magnitude(high));
        farthest = magnitude(low) > magnitude(high) ? magnitude(low) : magnitude(high);
    endtask

    // every code that the architecture's rule can choose from the model's counts
    function automatic logic [63:0] rule_choices(input int index, input real high_ns);
        logic [63:0] kept;
        logic [63:0] next;
        logic [63:0] choices;
        int trial, low, high;
        int lower_near, lower_far, upper_near, upper_far;

        kept = 64'd1;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            next = '0;
            for (int value = 0; value < 64; value++)
                if (kept[value]) begin
                    trial = value | 1 << bit_index;
                    count_range(index, trial, high_ns, low, high);
                    if (high <= WINDOW_TARGET) next[trial] = 1'b1;
                    else if (low > WINDOW_TARGET) next[value] = 1'b1;
                    else begin
                        next[trial] = 1'b1;
                        next[value] = 1'b1;
                    end
                end
            kept = next;
        end

        choices = '0;
        for (int value = 0; value < 64; value++)
            if (kept[value]) begin
                if (value == 63) choices[63] = 1'b1;
                else begin
                    count_range(index, value, high_ns, low, high);
                    distance_range(2 * low - FINAL_TARGET, 2 * high - FINAL_TARGET, lower_near, lower_far);
                    count_range(index, value + 1, high_ns, low, high);
                    distance_range(2 * low - FINAL_TARGET, 2 * high - FINAL_TARGET, upper_near, upper_far);
                    if (upper_far < lower_near) choices[value + 1] = 1'b1;
                    else if (upper_near >= lower_far) choices[value] = 1'b1;
                    else begin
                        choices[value] = 1'b1;
                        choices[value + 1] = 1'b1;
                    end
                end
            end
        return choices;
    endfunction

    function automatic string code_list(input logic [63:0] choices);
        string text;
        text = "";
        for (int value = 0; value < 64; value++)
            if (choices[value] && text == "") text = $sformatf("%0d", value);
            else if (choices[value]) text = $sformatf("%s or %0d", text, value);
        return text;
    endfunction

    // results
    int checks = 0;
    int failures = 0;

    task automatic report(input logic pass, input string name, input string reason);
        checks++;
        if (pass === 1'b1) $display("PASS %s: %s", name, reason);
        else begin
            failures++;
            $display("FAIL %s: %s", name, reason);
        end
    endtask

    // window generator
    real window_high_ns = WINDOW_NS;
    int  window_phase = PHASE_FREE;

    task automatic run_windows();
        real edge_time, period, rise_delay;
        int  periods;
        forever begin
            #(LOW_NS);
            if (window_phase != PHASE_FREE) begin
                @(posedge clk_trim) edge_time = $realtime;
                @(posedge clk_trim) period = $realtime - edge_time;
                periods = int'($ceil((window_high_ns + 10.0) / period));
                case (window_phase)
                    PHASE_RISE_BEFORE: rise_delay = period - EDGE_MARGIN_NS;
                    PHASE_RISE_AFTER: rise_delay = EDGE_MARGIN_NS;
                    PHASE_FALL_BEFORE: rise_delay = periods * period - window_high_ns - EDGE_MARGIN_NS;
                    default: rise_delay = periods * period - window_high_ns + EDGE_MARGIN_NS;
                endcase
                #(rise_delay);
            end
            window = 1'b1;
            #(window_high_ns);
            window = 1'b0;
        end
    endtask

    task automatic stop_windows();
        disable run_windows;
        window = 1'b0;
    endtask

    // window recorder: the DAC code, ring edges and status of each window begun after start
    logic recording = 1'b0;
    logic window_open = 1'b0;
    int   windows_seen = 0;
    int   edges = 0;
    int   window_code[WINDOW_LIMIT];
    int   window_count[WINDOW_LIMIT];
    logic window_steady[WINDOW_LIMIT];

    always @(posedge window)
        if (recording && windows_seen < WINDOW_LIMIT) begin
            window_open = 1'b1;
            edges = 0;
            window_code[windows_seen] = code;
            window_steady[windows_seen] = busy === 1'b1 && done === 1'b0 && !$isunknown(code);
        end

    always @(posedge clk_trim)
        if (window_open) edges++;

    always @(negedge window)
        if (window_open) begin
            window_open = 1'b0;
            window_count[windows_seen] = edges;
            window_steady[windows_seen] = window_steady[windows_seen] && code === 6'(window_code[windows_seen]);
            windows_seen++;
        end

    int busy_rises = 0;
    int law_edges = 0;

    always @(posedge busy) busy_rises++;

    always @(posedge clk_trim) law_edges++;

    // stimulus steps

    task automatic select_law(input int index);
        en = 1'b0;
        #(200.0);
        law = index;
        en = 1'b1;
        #(200.0);
    endtask

    task automatic pulse_start();
        start = 1'b1;
        #(START_PULSE_NS);
        start = 1'b0;
    endtask

    task automatic begin_trim(input real high_ns, input int phase, input int start_mode);
        window_high_ns = high_ns;
        window_phase = phase;
        windows_seen = 0;
        fork
            run_windows();
        join_none
        if (start_mode == START_IN_HIGH) begin
            @(posedge window);
            #(high_ns / 2.0);
        end else #(100.0);
        recording = 1'b1;
        pulse_start();

        // done stays high from the last trim until start reaches the search
        wait (busy === 1'b1 || windows_seen > 0);
    endtask

    task automatic end_trim();
        recording = 1'b0;
        window_open = 1'b0;
        stop_windows();
    endtask

    // the rule replayed on the counts that the windows saw, and the checks of one trim
    task automatic check_trim(input string name, input int index, input real high_ns);
        logic [63:0] choices;
        int    kept, trial, expected_windows, lower, upper, chosen, low, high, done_windows;
        logic  steps_ok, counts_ok;
        string why, trials;

        wait (done === 1'b1 || windows_seen >= WINDOW_LIMIT);
        done_windows = windows_seen;
        #(1.0);

        steps_ok = 1'b1;
        why = "";
        trials = "";
        kept = 0;
        for (int step = 0; step < 6 && steps_ok; step++) begin
            trial = kept | 1 << (5 - step);
            if (step >= done_windows) begin
                steps_ok = 1'b0;
                why = $sformatf("done after %0d windows, inside the steps", done_windows);
            end else if (window_code[step] != trial || !window_steady[step]) begin
                steps_ok = 1'b0;
                why = $sformatf("window %0d: DAC code %0d (busy and steady %b), the rule tries %0d",
                                step + 1, window_code[step], window_steady[step], trial);
            end else begin
                trials = $sformatf("%s %0d (%0d)", trials, trial, window_count[step]);
                if (window_count[step] <= WINDOW_TARGET) kept = trial;
            end
        end

        chosen = kept;
        expected_windows = 6;
        if (steps_ok && kept != 63) begin
            expected_windows = 10;
            for (int step = 6; step < 10 && steps_ok; step++)
                if (step >= done_windows) begin
                    steps_ok = 1'b0;
                    why = $sformatf("done after %0d windows, inside the last compare", done_windows);
                end else if (window_code[step] != kept + (step >= 8) || !window_steady[step]) begin
                    steps_ok = 1'b0;
                    why = $sformatf("window %0d: DAC code %0d (busy and steady %b), the last compare measures %0d",
                                    step + 1, window_code[step], window_steady[step], kept + (step >= 8));
                end
            if (steps_ok) begin
                lower = window_count[6] + window_count[7];
                upper = window_count[8] + window_count[9];
                if (magnitude(upper - FINAL_TARGET) < magnitude(lower - FINAL_TARGET)) chosen = kept + 1;
                trials = $sformatf("%s, then %0d (%0d) against %0d (%0d) over two windows each",
                                   trials, kept, lower, kept + 1, upper);
            end
        end

        if (steps_ok && done !== 1'b1) begin
            steps_ok = 1'b0;
            why = $sformatf("no done after %0d windows", done_windows);
        end else if (steps_ok && done_windows != expected_windows) begin
            steps_ok = 1'b0;
            why = $sformatf("done after %0d windows, the rule takes %0d", done_windows, expected_windows);
        end else if (steps_ok && busy !== 1'b0) begin
            steps_ok = 1'b0;
            why = "busy still high with done";
        end else if (steps_ok && code !== 6'(chosen)) begin
            steps_ok = 1'b0;
            why = $sformatf("code %0d, the rule picks %0d from these counts", code, chosen);
        end
        if (steps_ok) why = $sformatf("code %0d after %0d windows, trials%s", code, done_windows, trials);
        report(steps_ok, $sformatf("%s, sequence", name), why);

        // every counted window against the model's frequency
        counts_ok = 1'b1;
        why = $sformatf("%0d windows each within one count of the model's frequency times %.3f us",
                        done_windows, high_ns / 1000.0);
        for (int step = 0; step < done_windows && step < WINDOW_LIMIT; step++) begin
            count_range(index, window_code[step], high_ns, low, high);
            if (counts_ok && (window_count[step] < low || window_count[step] > high)) begin
                counts_ok = 1'b0;
                why = $sformatf("window %0d at code %0d counted %0d edges, the model gives %0d to %0d",
                                step + 1, window_code[step], window_count[step], low, high);
            end
        end
        report(counts_ok, $sformatf("%s, counts", name), why);

        // the rule on the model's frequencies over the actual window
        choices = rule_choices(index, high_ns);
        if (high_ns != WINDOW_NS) why = "count-based choice, ";
        else why = "";
        if ($countones(choices) == 1)
            why = $sformatf("%sthe rule picks %s from the model (%.3f MHz at code %s) over %.3f us windows",
                            why, code_list(choices), law_mhz(index, $clog2(choices)), code_list(choices),
                            high_ns / 1000.0);
        else
            why = $sformatf("%sthe rule picks %s from the model over %.3f us windows, one count from a boundary",
                            why, code_list(choices), high_ns / 1000.0);
        report(code < 64 && choices[code] === 1'b1 && done === 1'b1,
               $sformatf("%s, choice", name), $sformatf("code %0d, %s", code, why));
    endtask

    task automatic trim_case(input string name, input int index, input real high_ns, input int phase,
                             input int start_mode);
        select_law(index);
        begin_trim(high_ns, phase, start_mode);
        check_trim(name, index, high_ns);
        end_trim();
    endtask

    // cases

    task automatic load_with_en_low();
        int   previous, edges_before;
        real  edge_time, measured, expected;
        logic held;

        en = 1'b0;
        #(200.0);
        previous = code;
        edges_before = law_edges;
        load = 1'b1;
        code_in = 6'd45;
        #(10.0);
        held = code === 6'd45;
        code_in = 6'd19;
        #(10.0);
        held = held && code === 6'd19 && law_edges == edges_before;
        report(held, "load with en low, code", $sformatf(
               "code follows code_in (45, then 19) within 10 ns with en low and %0d ring edges", law_edges - edges_before));

        en = 1'b1;
        @(posedge clk_trim) edge_time = $realtime;
        @(posedge clk_trim) measured = 1000.0 / ($realtime - edge_time);
        expected = law_mhz(law, 19);
        report(measured > expected * 0.9999 && measured < expected * 1.0001, "load with en low, ring",
               $sformatf("the ring starts at %.4f MHz, the model's %.4f MHz at code 19", measured, expected));

        load = 1'b0;
        #(10.0);
        report(code == previous, "load with en low, release",
               $sformatf("code %0d once load falls, the search's %0d", code, previous));
    endtask

    task automatic reset_in_search();
        logic cleared;
        select_law(LAW_CORNER);
        begin_trim(WINDOW_NS, PHASE_FREE, START_IN_LOW);
        wait (windows_seen == 3);
        #(LOW_NS + WINDOW_NS / 2.0);
        rst_n = 1'b0;
        #(1.0);
        cleared = code === 6'(RESET_CODE) && busy === 1'b0 && done === 1'b0;
        report(cleared, "reset in a search", $sformatf(
               "inside window 4 at code %0d: code %0d, busy %b, done %b at once", window_code[3], code, busy, done));
        #(100.0);
        end_trim();
        rst_n = 1'b1;
        #(500.0);
        report(code === 6'(RESET_CODE) && busy === 1'b0 && done === 1'b0 && !window_open, "reset in a search, held",
               $sformatf("code %0d, busy %b, done %b after the release", code, busy, done));
        begin_trim(WINDOW_NS, PHASE_FREE, START_IN_LOW);
        check_trim("new start after the reset", LAW_CORNER, WINDOW_NS);
        end_trim();
    endtask

    task automatic start_with_en_low();
        int   previous, rises;
        logic was_done;
        en = 1'b0;
        #(200.0);
        previous = code;
        was_done = done;
        rises = busy_rises;
        pulse_start();
        #(200.0);
        en = 1'b1;
        window_high_ns = WINDOW_NS;
        window_phase = PHASE_FREE;
        fork
            run_windows();
        join_none
        #(3.0 * (LOW_NS + WINDOW_NS));
        stop_windows();
        report(busy_rises == rises && busy === 1'b0 && done === was_done && code == previous, "start with en low",
               $sformatf("busy rose %0d times over three windows after en, done %b, code %0d (was %0d)",
                         busy_rises - rises, done, code, previous));
    endtask

    // rst_n leaves x at 1 ns, so the flip-flops see a falling edge
    initial begin
        #(1.0);
        rst_n = 1'b0;
        #(100.0);
        rst_n = 1'b1;
        load_with_en_low();

        trim_case("corner law, 10.24 us window", LAW_CORNER, WINDOW_NS, PHASE_FREE, START_IN_LOW);
        trim_case("corner law, rise just before a ring edge", LAW_CORNER, WINDOW_NS, PHASE_RISE_BEFORE, START_IN_LOW);
        trim_case("corner law, rise just after a ring edge", LAW_CORNER, WINDOW_NS, PHASE_RISE_AFTER, START_IN_LOW);
        trim_case("corner law, fall just before a ring edge", LAW_CORNER, WINDOW_NS, PHASE_FALL_BEFORE, START_IN_LOW);
        trim_case("corner law, fall just after a ring edge", LAW_CORNER, WINDOW_NS, PHASE_FALL_AFTER, START_IN_LOW);
        trim_case("corner law, start inside a high window", LAW_CORNER, WINDOW_NS, PHASE_FREE, START_IN_HIGH);

        // A window of the wrong length must still give the count-based choice, so the ring lands
        // near 1024 edges per two windows of that length and not near 50 MHz.
        trim_case("corner law, 9.728 us window (5% short)", LAW_CORNER, 9728.0, PHASE_FREE, START_IN_LOW);
        trim_case("corner law, 10.752 us window (5% long)", LAW_CORNER, 10752.0, PHASE_FREE, START_IN_LOW);
        trim_case("corner law, 5.12 us window (half)", LAW_CORNER, 5120.0, PHASE_FREE, START_IN_LOW);
        trim_case("corner law, 20.48 us window (double)", LAW_CORNER, 20480.0, PHASE_FREE, START_IN_LOW);

        trim_case("bottom law (50.2 MHz at code 0)", LAW_BOTTOM, WINDOW_NS, PHASE_FREE, START_IN_LOW);
        trim_case("above-bottom law (49.5 MHz at code 0)", LAW_ABOVE_BOTTOM, WINDOW_NS, PHASE_FREE, START_IN_LOW);
        trim_case("below-top law (50.15 MHz at code 63)", LAW_BELOW_TOP, WINDOW_NS, PHASE_FREE, START_IN_LOW);
        trim_case("top law (45 MHz at code 63)", LAW_TOP, WINDOW_NS, PHASE_FREE, START_IN_LOW);

        reset_in_search();
        start_with_en_low();

        $display("summary: %0d checks, %0d failed", checks, failures);
        $finish(0);
    end

    // A hang ends the run without its summary line, which the bench script takes as a failed run.
    initial begin
        #(SIMULATION_LIMIT_NS);
        $display("watchdog: no summary after %.0f us", SIMULATION_LIMIT_NS / 1000.0);
        $finish(0);
    end

endmodule
