// Self-checking testbench of the trim logic, trim_sar and ssc_mod, around the real-number model of the
// macro, at one corner's law.
`timescale 1ns / 1fs

module trim_sar_tb;

    // corner law and trim point, from the corner laws file
    `include "law_parameters.svh"
    parameter real VDD = 3.3;
    parameter real TEMPERATURE = 25.0;

    // architecture
    localparam real WINDOW_NS = 10240.0;
    localparam int WINDOW_TARGET = 512;
    localparam int FINAL_TARGET = 1024;
    localparam int CODES = 256;
    localparam int FINE_CODES = 64;
    localparam int TOP_FINE = 63;
    localparam int RANGE_FINE = 16;
    localparam int RESET_CODE = 96;
    localparam int STEP_WINDOWS = 8;
    localparam int TRIM_WINDOWS = 12;
    localparam int CENTRE = 16;

    // bench timing
    localparam real LOW_NS = 1000.0;
    localparam real START_PULSE_NS = 200.0;
    localparam real EDGE_MARGIN_NS = 0.001;
    localparam real COUNT_SLACK = 1.0e-3;
    localparam int WINDOW_LIMIT = TRIM_WINDOWS + 4;
    localparam real SIMULATION_LIMIT_NS = 2.0e7;

    // laws
    // Every law but the corner's keeps the corner's ladder and drift and moves F0, so that the
    // ladder position given (a fraction places it between two codes) runs at the frequency given.
    localparam int LAWS = 16;
    localparam int LAW_CORNER = 0;
    localparam int LAW_BOTTOM = 1;
    localparam int LAW_ABOVE_BOTTOM = 2;
    localparam int LAW_BELOW_TOP = 3;
    localparam int LAW_TOP = 4;
    localparam int LAW_RANGE_0 = 5;
    localparam int LAW_RANGE_1 = 6;
    localparam int LAW_RANGE_2 = 7;
    localparam int LAW_RANGE_3 = 8;
    localparam int LAW_FAST_AT_48 = 9;
    localparam int LAW_SLOW_AT_48 = 10;
    localparam int LAW_FAST_AT_80 = 11;
    localparam int LAW_SLOW_AT_80 = 12;
    localparam int LAW_FAST_AT_112 = 13;
    localparam int LAW_SLOW_AT_112 = 14;
    localparam int LAW_ON_80 = 15;

    // Just fast or just slow at a range trial is a count of 513.5 or 510.5 periods, one clear
    // count from the keep rule's 512 either way.
    localparam real JUST_FAST_MHZ = 50.15;
    localparam real JUST_SLOW_MHZ = 49.85;

    function automatic real law_place(input int index);
        case (index)
            LAW_BOTTOM, LAW_ABOVE_BOTTOM: return 0.0;
            LAW_BELOW_TOP, LAW_TOP: return 159.0;
            LAW_RANGE_0: return 24.5;
            LAW_RANGE_1: return 64.5;
            LAW_RANGE_2: return 96.5;
            LAW_RANGE_3: return 136.5;
            LAW_FAST_AT_48, LAW_SLOW_AT_48: return 48.0;
            LAW_FAST_AT_80, LAW_SLOW_AT_80, LAW_ON_80: return 80.0;
            LAW_FAST_AT_112, LAW_SLOW_AT_112: return 112.0;
            default: return 64.0;
        endcase
    endfunction

    function automatic real law_place_mhz(input int index);
        case (index)
            LAW_BOTTOM: return 50.2;
            LAW_ABOVE_BOTTOM: return 49.5;
            LAW_BELOW_TOP: return 50.15;
            LAW_TOP: return 45.0;
            LAW_FAST_AT_48, LAW_FAST_AT_80, LAW_FAST_AT_112: return JUST_FAST_MHZ;
            LAW_SLOW_AT_48, LAW_SLOW_AT_80, LAW_SLOW_AT_112: return JUST_SLOW_MHZ;
            default: return 50.0;
        endcase
    endfunction

    function automatic string law_name(input int index);
        string kind;
        case (index)
            LAW_CORNER: return "corner law";
            LAW_BOTTOM: kind = "bottom law";
            LAW_ABOVE_BOTTOM: kind = "above-bottom law";
            LAW_BELOW_TOP: kind = "below-top law";
            LAW_TOP: kind = "top law";
            LAW_RANGE_0, LAW_RANGE_1, LAW_RANGE_2, LAW_RANGE_3: kind = $sformatf("range %0d law", law_range(index));
            LAW_FAST_AT_48, LAW_FAST_AT_80, LAW_FAST_AT_112: kind = "just fast at a range trial";
            LAW_SLOW_AT_48, LAW_SLOW_AT_80, LAW_SLOW_AT_112: kind = "just slow at a range trial";
            default: kind = "on a range trial";
        endcase
        return $sformatf("%s (%.2f MHz at position %0.1f)", kind, law_place_mhz(index), law_place(index));
    endfunction

    // the range that the law must trim to, or -1 where either side of a boundary is right
    function automatic int law_range(input int index);
        case (index)
            LAW_BOTTOM, LAW_ABOVE_BOTTOM, LAW_RANGE_0, LAW_FAST_AT_48: return 0;
            LAW_RANGE_1, LAW_SLOW_AT_48, LAW_FAST_AT_80: return 1;
            LAW_RANGE_2, LAW_SLOW_AT_80, LAW_FAST_AT_112: return 2;
            LAW_BELOW_TOP, LAW_TOP, LAW_RANGE_3, LAW_SLOW_AT_112: return 3;
            default: return -1;
        endcase
    endfunction

    // the code that the law must trim to, or -1 where the rule's choice is judged alone
    function automatic int law_code(input int index);
        case (index)
            LAW_BOTTOM: return 0;
            LAW_TOP: return CODES - 1;
            default: return -1;
        endcase
    endfunction

    `include "law_terms.svh"

    function automatic real law_f0(input int index);
        real place;
        if (index == LAW_CORNER) return F0_MHZ;
        place = law_place(index);
        return law_place_mhz(index)
             / (ladder_factor(place) * temperature_factor(place, TEMPERATURE) * supply_factor(VDD));
    endfunction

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
    logic [7:0] code_in = 8'd0;
    logic [7:0] code;
    logic       done;
    logic       busy;
    logic       ssc_en = 1'b0;
    logic [1:0] ssc_depth = 2'd3;
    logic [4:0] spread;
    logic       spread_centred;
    logic       clk_trim;

    int              law = LAW_CORNER;
    logic [LAWS-1:0] law_en;
    logic [LAWS-1:0] law_clk;
    logic [LAWS-1:0] law_ph1;
    logic [LAWS-1:0] law_ph2;

    // model frequency of every law and code at the trim point, filled at time 0
    real law_table[LAWS * CODES];

    // one model for each law; only the selected one runs
    always_comb
        for (int index = 0; index < LAWS; index++) law_en[index] = en && law == index;

    assign clk_trim = law_clk[law];

    for (genvar index = 0; index < LAWS; index++) begin : laws
        ishi_tick_model #(
            .F0_MHZ(law_f0(index)), `LAW_SHAPE
        ) model (
            .vdd, .vref, .temperature, .en(law_en[index]), .code, .spread,
            .ph1(law_ph1[index]), .ph2(law_ph2[index]), .clk_trim(law_clk[index])
        );

        initial
            for (int value = 0; value < CODES; value++)
                law_table[index * CODES + value] = model.frequency_mhz(8'(value), TEMPERATURE, VDD);
    end

    trim_logic dut (
        .clk_trim, .rst_n, .en, .start, .window, .load, .code_in, .ssc_en, .ssc_depth, .code, .done, .busy,
        .spread, .spread_centred
    );

    // model frequencies and the counts a window can see

    function automatic real law_mhz(input int index, input int value);
        return law_table[index * CODES + value];
    endfunction

    function automatic string code_name(input int value);
        return $sformatf("%0d (%0d/%0d)", value, value / FINE_CODES, value % FINE_CODES);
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
    function automatic logic [CODES-1:0] rule_choices(input int index, input real high_ns);
        logic [3:0]       ranges;
        logic [3:0]       next_ranges;
        logic [CODES-1:0] kept;
        logic [CODES-1:0] next;
        logic [CODES-1:0] choices;
        int trial, low, high;
        int lower_near, lower_far, upper_near, upper_far;

        // range steps, fine code 16
        ranges = 4'b0001;
        for (int bit_index = 1; bit_index >= 0; bit_index--) begin
            next_ranges = '0;
            for (int value = 0; value < 4; value++)
                if (ranges[value]) begin
                    trial = value | 1 << bit_index;
                    count_range(index, trial * FINE_CODES + RANGE_FINE, high_ns, low, high);
                    if (high <= WINDOW_TARGET) next_ranges[trial] = 1'b1;
                    else if (low > WINDOW_TARGET) next_ranges[value] = 1'b1;
                    else begin
                        next_ranges[trial] = 1'b1;
                        next_ranges[value] = 1'b1;
                    end
                end
            ranges = next_ranges;
        end

        // fine steps within each range kept
        kept = '0;
        for (int value = 0; value < 4; value++)
            if (ranges[value]) kept[value * FINE_CODES] = 1'b1;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            next = '0;
            for (int value = 0; value < CODES; value++)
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

        // last compare
        choices = '0;
        for (int value = 0; value < CODES; value++)
            if (kept[value]) begin
                if (value % FINE_CODES == TOP_FINE) choices[value] = 1'b1;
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

    function automatic string code_list(input logic [CODES-1:0] choices);
        string text;
        text = "";
        for (int value = 0; value < CODES; value++)
            if (choices[value] && text == "") text = code_name(value);
            else if (choices[value]) text = $sformatf("%s or %s", text, code_name(value));
        return text;
    endfunction

    function automatic int first_choice(input logic [CODES-1:0] choices);
        for (int value = 0; value < CODES; value++)
            if (choices[value]) return value;
        return -1;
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
            window_steady[windows_seen] = window_steady[windows_seen] && code === 8'(window_code[windows_seen]);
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
        logic [CODES-1:0] choices;
        int    range_code, fine, kept, trial, step, expected_windows, lower, upper, chosen, low, high, done_windows;
        logic  steps_ok, counts_ok;
        string why, trials;

        wait (done === 1'b1 || windows_seen >= WINDOW_LIMIT);
        done_windows = windows_seen;
        #(1.0);

        steps_ok = 1'b1;
        why = "";
        trials = "";

        // range steps, then fine steps
        range_code = 0;
        fine = 0;
        for (step = 0; step < STEP_WINDOWS && steps_ok; step++) begin
            if (step < 2) trial = (range_code | 1 << (1 - step)) * FINE_CODES + RANGE_FINE;
            else trial = range_code * FINE_CODES + (fine | 1 << (STEP_WINDOWS - 1 - step));
            if (step >= done_windows) begin
                steps_ok = 1'b0;
                why = $sformatf("done after %0d windows, inside the steps", done_windows);
            end else if (window_code[step] != trial || !window_steady[step]) begin
                steps_ok = 1'b0;
                why = $sformatf("window %0d: DAC code %s (busy and steady %b), the rule tries %s",
                                step + 1, code_name(window_code[step]), window_steady[step], code_name(trial));
            end else begin
                trials = $sformatf("%s %0d (%0d)", trials, trial, window_count[step]);
                if (window_count[step] <= WINDOW_TARGET && step < 2) range_code = trial / FINE_CODES;
                else if (window_count[step] <= WINDOW_TARGET) fine = trial % FINE_CODES;
            end
        end

        kept = range_code * FINE_CODES + fine;
        chosen = kept;
        expected_windows = STEP_WINDOWS;
        if (steps_ok && fine != TOP_FINE) begin
            expected_windows = TRIM_WINDOWS;
            for (step = STEP_WINDOWS; step < TRIM_WINDOWS && steps_ok; step++)
                if (step >= done_windows) begin
                    steps_ok = 1'b0;
                    why = $sformatf("done after %0d windows, inside the last compare", done_windows);
                end else if (window_code[step] != kept + (step >= STEP_WINDOWS + 2) || !window_steady[step]) begin
                    steps_ok = 1'b0;
                    why = $sformatf("window %0d: DAC code %s (busy and steady %b), the last compare measures %s",
                                    step + 1, code_name(window_code[step]), window_steady[step],
                                    code_name(kept + (step >= STEP_WINDOWS + 2)));
                end
            if (steps_ok) begin
                lower = window_count[STEP_WINDOWS] + window_count[STEP_WINDOWS + 1];
                upper = window_count[STEP_WINDOWS + 2] + window_count[STEP_WINDOWS + 3];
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
        end else if (steps_ok && code !== 8'(chosen)) begin
            steps_ok = 1'b0;
            why = $sformatf("code %0d, the rule picks %s from these counts", code, code_name(chosen));
        end
        if (steps_ok) why = $sformatf("code %s after %0d windows, trials%s", code_name(code), done_windows, trials);
        report(steps_ok, $sformatf("%s, sequence", name), why);

        // every counted window against the model's frequency
        counts_ok = 1'b1;
        why = $sformatf("%0d windows each within one count of the model's frequency times %.3f us",
                        done_windows, high_ns / 1000.0);
        for (step = 0; step < done_windows && step < WINDOW_LIMIT; step++) begin
            count_range(index, window_code[step], high_ns, low, high);
            if (counts_ok && (window_count[step] < low || window_count[step] > high)) begin
                counts_ok = 1'b0;
                why = $sformatf("window %0d at code %s counted %0d edges, the model gives %0d to %0d",
                                step + 1, code_name(window_code[step]), window_count[step], low, high);
            end
        end
        report(counts_ok, $sformatf("%s, counts", name), why);

        // the rule on the model's frequencies over the actual window
        choices = rule_choices(index, high_ns);
        if (high_ns != WINDOW_NS) why = "count-based choice, ";
        else why = "";
        if ($countones(choices) == 1)
            why = $sformatf("%sthe rule picks %s from the model (%.3f MHz) over %.3f us windows",
                            why, code_list(choices), law_mhz(index, first_choice(choices)), high_ns / 1000.0);
        else
            why = $sformatf("%sthe rule picks %s from the model over %.3f us windows, one count from a boundary",
                            why, code_list(choices), high_ns / 1000.0);
        report(!$isunknown(code) && choices[code] === 1'b1 && done === 1'b1,
               $sformatf("%s, choice", name), $sformatf("code %0d, %s", code, why));
    endtask

    // the range, or the code, where the law places the target, checked apart from the rule
    task automatic check_place(input string name, input int index);
        int expected_range, expected_code;
        expected_range = law_range(index);
        expected_code = law_code(index);
        if (expected_code >= 0)
            report(code === 8'(expected_code), $sformatf("%s, place", name),
                   $sformatf("code %s, the law places 50 MHz beyond that end of the ladder", code_name(code)));
        else if (expected_range >= 0)
            report(!$isunknown(code) && code[7:6] == expected_range, $sformatf("%s, place", name),
                   $sformatf("code %s, the law places 50 MHz in range %0d", code_name(code), expected_range));
    endtask

    task automatic trim_case(input string name, input int index, input real high_ns, input int phase,
                             input int start_mode);
        select_law(index);
        begin_trim(high_ns, phase, start_mode);
        check_trim(name, index, high_ns);
        if (high_ns == WINDOW_NS) check_place(name, index);
        end_trim();
    endtask

    task automatic law_case(input int index);
        trim_case(law_name(index), index, WINDOW_NS, PHASE_FREE, START_IN_LOW);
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
        code_in = 8'd173;
        #(10.0);
        held = code === 8'd173;
        code_in = 8'd211;
        #(10.0);
        held = held && code === 8'd211 && law_edges == edges_before;
        report(held, "load with en low, code", $sformatf(
               "code follows code_in (173, then 211) within 10 ns with en low and %0d ring edges", law_edges - edges_before));

        en = 1'b1;
        @(posedge clk_trim) edge_time = $realtime;
        @(posedge clk_trim) measured = 1000.0 / ($realtime - edge_time);
        expected = law_mhz(law, 211);
        report(measured > expected * 0.9999 && measured < expected * 1.0001, "load with en low, ring",
               $sformatf("the ring starts at %.4f MHz, the model's %.4f MHz at code 211", measured, expected));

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
        cleared = code === 8'(RESET_CODE) && busy === 1'b0 && done === 1'b0;
        report(cleared, "reset in a search", $sformatf(
               "inside window 4 at code %0d: code %0d, busy %b, done %b at once", window_code[3], code, busy, done));
        #(100.0);
        end_trim();
        rst_n = 1'b1;
        #(500.0);
        report(code === 8'(RESET_CODE) && busy === 1'b0 && done === 1'b0 && !window_open, "reset in a search, held",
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

    // spread code: span and clk_trim cycles a level of each depth
    function automatic int depth_bottom(input int depth);
        return CENTRE - 4 * (depth + 1);
    endfunction

    function automatic int depth_top(input int depth);
        return CENTRE + 4 * (depth + 1) > 31 ? 31 : CENTRE + 4 * (depth + 1);
    endfunction

    function automatic int depth_cycles(input int depth);
        case (depth)
            0: return 128;
            1: return 64;
            2: return 42;
            default: return 32;
        endcase
    endfunction

    // A level away from 16 is first reached within one full-depth period, whichever way the sweep starts.
    localparam int SWEEP_LIMIT = 64 * 32;

    function automatic real spread_mhz(input int index, input int value, input int level);
        return law_mhz(index, value) * (1.0 + SPREAD_STEP * (level - CENTRE));
    endfunction

    // spread recorder: every change of the code with the ring edges and time since the one before
    int  trace_count = 0;
    int  trace_level[$];
    int  trace_cycles[$];
    real trace_time[$];
    int  last_change_edges = 0;
    int  previous_spread = CENTRE;
    int  spread_jumps = 0;
    int  flag_errors = 0;

    // A change by more than one level counts as a jump unless reset is asserted.
    always @(spread)
        if ($isunknown(spread)) spread_jumps++;
        else begin
            if (rst_n === 1'b1 && magnitude(int'(spread) - previous_spread) != 1) spread_jumps++;
            trace_level.push_back(spread);
            trace_cycles.push_back(law_edges - last_change_edges);
            trace_time.push_back($realtime);
            trace_count++;
            last_change_edges = law_edges;
            previous_spread = spread;
        end

    always @(negedge clk_trim)
        if (spread_centred !== (spread == 5'(CENTRE))) flag_errors++;

    // Each ring cycle runs at the level that the code held at its rising edge, before the code moves.
    real level_mhz[32];
    real last_rise = 0.0;
    int  last_rise_level = -1;

    always @(posedge clk_trim) begin
        if (last_rise_level >= 0 && $realtime - last_rise < 1000.0)
            level_mhz[last_rise_level] = 1000.0 / ($realtime - last_rise);
        last_rise = $realtime;
        last_rise_level = $isunknown(spread) ? -1 : int'(spread);
    end

    task automatic trace_begin();
        trace_level.delete();
        trace_cycles.delete();
        trace_time.delete();
        trace_count = 0;
        spread_jumps = 0;
        flag_errors = 0;
        foreach (level_mhz[level]) level_mhz[level] = 0.0;
    endtask

    // waits on the ring's falling edges, after the code has moved on a rising one
    task automatic wait_spread(input int level, input int limit_edges, output logic arrived);
        arrived = spread === 5'(level);
        for (int count = 0; count < limit_edges && !arrived; count++) begin
            @(negedge clk_trim);
            arrived = spread === 5'(level);
        end
    endtask

    task automatic wait_changes(input int number, input int limit_edges, output logic arrived);
        arrived = trace_count >= number;
        for (int count = 0; count < limit_edges && !arrived; count++) begin
            @(negedge clk_trim);
            arrived = trace_count >= number;
        end
    endtask

    function automatic string level_list(input int first, input int last);
        string text;
        text = "";
        for (int index = first; index < last && index < trace_count; index++)
            if (index == first) text = $sformatf("%0d", trace_level[index]);
            else text = $sformatf("%s %0d", text, trace_level[index]);
        return text;
    endfunction

    // the changes from first on each one level on from the one before, toward 16 or away as told
    function automatic logic single_steps(input int first, input int last, input int from);
        int level;
        level = from;
        for (int index = first; index < last; index++) begin
            if (index >= trace_count || magnitude(trace_level[index] - level) != 1) return 1'b0;
            level = trace_level[index];
        end
        return 1'b1;
    endfunction

    function automatic logic even_steps(input int first, input int last, input int cycles);
        for (int index = first; index < last; index++)
            if (index >= trace_count || trace_cycles[index] != cycles) return 1'b0;
        return 1'b1;
    endfunction

    function automatic logic walks_to(input int first, input int last, input int from, input int target);
        int level;
        level = from;
        for (int index = first; index < last; index++) begin
            if (index >= trace_count) return 1'b0;
            if (trace_level[index] != (level < target ? level + 1 : level - 1)) return 1'b0;
            level = trace_level[index];
        end
        return level == target;
    endfunction

    task automatic park_spread();
        logic arrived;
        ssc_en = 1'b0;
        wait_spread(CENTRE, 40 * 128, arrived);
        repeat (4) @(negedge clk_trim);
    endtask

    function automatic logic near(input real measured, input real expected);
        return measured > expected * 0.9999 && measured < expected * 1.0001;
    endfunction

    // two whole triangles from 16 at one depth
    task automatic sweep_case(input int depth);
        int    bottom, top, cycles, period_steps, level, total;
        logic  rising, arrived, levels_ok, times_ok;
        real   top_mhz, bottom_mhz, rate_khz;
        string name, why;

        bottom = depth_bottom(depth);
        top = depth_top(depth);
        cycles = depth_cycles(depth);
        period_steps = 2 * (top - bottom);
        total = 2 * period_steps + 1;
        name = $sformatf("spread depth %0d (levels %0d to %0d)", depth, bottom, top);

        park_spread();
        ssc_depth = 2'(depth);
        repeat (4) @(negedge clk_trim);
        trace_begin();
        ssc_en = 1'b1;
        wait_changes(total, (total + 2) * cycles, arrived);
        top_mhz = level_mhz[top];
        bottom_mhz = level_mhz[bottom];

        // the bench's own triangle from the first step's direction
        levels_ok = trace_count >= total && magnitude(trace_level[0] - CENTRE) == 1 && spread_jumps == 0;
        rising = levels_ok && trace_level[0] > CENTRE;
        level = levels_ok ? trace_level[0] : CENTRE;
        for (int index = 1; index < total && levels_ok; index++) begin
            if (rising && level == top) rising = 1'b0;
            else if (!rising && level == bottom) rising = 1'b1;
            level = rising ? level + 1 : level - 1;
            levels_ok = trace_level[index] == level;
        end
        if (levels_ok)
            why = $sformatf("%0d steps of one level from 16, turning at %0d and %0d twice each", total, top, bottom);
        else
            why = $sformatf("%0d jumps, %0d steps: %s", spread_jumps, trace_count, level_list(0, total));
        report(levels_ok && flag_errors == 0, $sformatf("%s, triangle", name),
               $sformatf("%s, %0d flag errors", why, flag_errors));

        // step time and rate, the first step aside for the synchroniser
        times_ok = even_steps(1, total, cycles);
        rate_khz = trace_count > period_steps ? 1.0e6 / (trace_time[period_steps] - trace_time[0]) : 0.0;
        why = $sformatf("%0d cycles a level, %0d a period, %.1f kHz at 50 MHz, %.1f kHz on the ring at %.3f MHz",
                        cycles, period_steps * cycles, 5.0e4 / (period_steps * cycles), rate_khz, law_mhz(law, code));
        if (!times_ok) why = {"uneven steps, ", why};
        report(times_ok, $sformatf("%s, rate", name), why);

        report(near(top_mhz, spread_mhz(law, code, top)) && near(bottom_mhz, spread_mhz(law, code, bottom)),
               $sformatf("%s, ring at the turnarounds", name), $sformatf(
               "%.4f MHz at %0d and %.4f MHz at %0d, the model's %.4f and %.4f MHz at code %0d", top_mhz, top,
               bottom_mhz, bottom, spread_mhz(law, code, top), spread_mhz(law, code, bottom), code));
        park_spread();
    endtask

    task automatic depth_change_case();
        int   first, turned;
        logic arrived, narrowed, widened;

        park_spread();
        ssc_depth = 2'd3;
        repeat (4) @(negedge clk_trim);
        trace_begin();
        ssc_en = 1'b1;

        // full depth to 28 on the way up, then 1%: the code walks down to 20 and sweeps 12 to 20
        wait_spread(28, SWEEP_LIMIT, arrived);
        ssc_depth = 2'd0;
        first = trace_count;
        wait_spread(20, 10 * 128, arrived);
        turned = trace_count;
        wait_changes(turned + 17, 19 * 128, arrived);
        narrowed = arrived && spread_jumps == 0 && walks_to(first, turned, 28, 20)
                && even_steps(first + 1, turned + 17, 128) && single_steps(turned, turned + 17, 20);
        for (int index = turned; index < turned + 17 && narrowed; index++)
            narrowed = trace_level[index] >= 12 && trace_level[index] <= 20;
        narrowed = narrowed && trace_level[turned + 7] == 12 && trace_level[turned + 15] == 20;
        report(narrowed && flag_errors == 0, "spread depth narrowed mid-sweep, 4% to 1% at 28", $sformatf(
               "levels %s, %0d jumps, %0d flag errors", level_list(first, turned + 17), spread_jumps, flag_errors));

        // back to full depth on the way down at 13: on down to 0, then up to 31
        wait_spread(13, 10 * 128, arrived);
        ssc_depth = 2'd3;
        first = trace_count;
        wait_spread(31, 46 * 128, arrived);
        widened = arrived && spread_jumps == 0 && walks_to(first, first + 13, 13, 0)
               && walks_to(first + 13, trace_count, 0, 31) && even_steps(first + 2, trace_count, 32);
        report(widened && flag_errors == 0, "spread depth widened mid-sweep, 1% to 4% at 13", $sformatf(
               "levels %s, %0d jumps, %0d flag errors", level_list(first, trace_count), spread_jumps, flag_errors));
        park_spread();
    endtask

    task automatic enable_case();
        int   dropped, raised, parked, rest;
        logic arrived, walked, resumed, held;

        park_spread();
        ssc_depth = 2'd3;
        repeat (4) @(negedge clk_trim);
        trace_begin();
        ssc_en = 1'b1;

        wait_spread(26, SWEEP_LIMIT, arrived);
        ssc_en = 1'b0;
        dropped = trace_count;
        wait_spread(21, 7 * 32, arrived);
        walked = arrived && walks_to(dropped, trace_count, 26, 21) && even_steps(dropped, trace_count, 32)
              && !spread_centred;
        report(walked && spread_jumps == 0 && flag_errors == 0, "ssc_en dropped mid-sweep, walk", $sformatf(
               "levels %s at 32 cycles each, %0d jumps, %0d flag errors", level_list(dropped, trace_count),
               spread_jumps, flag_errors));

        ssc_en = 1'b1;
        raised = trace_count;
        wait_spread(10, 13 * 32, arrived);
        resumed = arrived && walks_to(raised, trace_count, 21, 10) && even_steps(raised, trace_count, 32);
        report(resumed && spread_jumps == 0 && flag_errors == 0, "ssc_en raised again mid-walk", $sformatf(
               "levels %s at 32 cycles each, %0d jumps, %0d flag errors", level_list(raised, trace_count),
               spread_jumps, flag_errors));

        ssc_en = 1'b0;
        parked = trace_count;
        wait_spread(CENTRE, 8 * 32, arrived);
        rest = trace_count;
        repeat (10 * 32) @(negedge clk_trim);
        held = arrived && walks_to(parked, rest, 10, CENTRE) && trace_count == rest && spread_centred === 1'b1;
        report(held && spread_jumps == 0 && flag_errors == 0, "ssc_en dropped mid-sweep, at 16", $sformatf(
               "levels %s, then %0d changes in 320 cycles, centred %b, %0d jumps, %0d flag errors",
               level_list(parked, rest), trace_count - rest, spread_centred, spread_jumps, flag_errors));
    endtask

    // A start while the code is away from 16 waits for the walk back, and the trim holds it there.
    task automatic trim_in_sweep_case();
        int   requested, launched, finished;
        logic arrived, waited, resumed;
        int   level_at_busy, rises, done_edges;
        logic done_at_request, busy_at_request;

        select_law(LAW_CORNER);
        park_spread();
        ssc_depth = 2'd3;
        repeat (4) @(negedge clk_trim);
        trace_begin();
        ssc_en = 1'b1;
        wait_spread(28, SWEEP_LIMIT, arrived);

        window_high_ns = WINDOW_NS;
        window_phase = PHASE_FREE;
        windows_seen = 0;
        fork
            run_windows();
        join_none
        requested = trace_count;
        rises = busy_rises;
        pulse_start();
        repeat (4) @(negedge clk_trim);
        done_at_request = done;
        busy_at_request = busy;
        for (int count = 0; count < 16 * 32 && busy !== 1'b1; count++) @(negedge clk_trim);
        launched = trace_count;
        level_at_busy = spread;
        recording = 1'b1;

        waited = done_at_request === 1'b0 && busy_at_request === 1'b0 && busy === 1'b1
              && busy_rises == rises + 1 && level_at_busy == CENTRE
              && walks_to(requested, launched, 28, CENTRE) && even_steps(requested, launched, 32);
        report(waited && spread_jumps == 0 && flag_errors == 0, "trim requested mid-sweep at 28, wait", $sformatf(
               "done %b and busy %b after the start, busy %b at spread %0d after levels %s, %0d jumps, %0d flag errors",
               done_at_request, busy_at_request, busy, level_at_busy, level_list(requested, launched), spread_jumps,
               flag_errors));

        check_trim("trim requested mid-sweep", LAW_CORNER, WINDOW_NS);
        finished = trace_count;
        done_edges = law_edges;
        end_trim();
        report(finished == launched && spread === 5'(CENTRE) && spread_centred === 1'b1,
               "trim requested mid-sweep, hold", $sformatf("%0d spread changes while busy, spread %0d at done",
                                                          finished - launched, spread));

        wait_changes(finished + 1, 2 * 32, arrived);
        resumed = arrived && magnitude(trace_level[finished] - CENTRE) == 1 && law_edges - done_edges <= 34;
        report(resumed, "trim requested mid-sweep, resume", $sformatf(
               "the sweep goes on to %0d, %0d cycles after done", trace_level[finished], law_edges - done_edges));
        park_spread();
    endtask

    task automatic en_case();
        int   level, stopped_edges, held_changes;
        logic arrived;

        park_spread();
        ssc_depth = 2'd3;
        repeat (4) @(negedge clk_trim);
        trace_begin();
        ssc_en = 1'b1;
        wait_spread(25, SWEEP_LIMIT, arrived);
        #(100.0);
        en = 1'b0;
        #(100.0);
        level = spread;
        stopped_edges = law_edges;
        held_changes = trace_count;
        #(5000.0);
        report(spread === 5'(level) && law_edges == stopped_edges && trace_count == held_changes,
               "en falling mid-sweep, held", $sformatf("spread %0d, then %0d after 5 us with %0d ring edges",
                                                       level, spread, law_edges - stopped_edges));

        en = 1'b1;
        wait_changes(held_changes + 1, 2 * 32, arrived);
        report(arrived && trace_level[held_changes] == level + 1 && trace_cycles[held_changes] == 32
               && spread_jumps == 0, "en falling mid-sweep, resume", $sformatf(
               "next level %0d, 32 ring cycles after the one before (%0d), %0d jumps", trace_level[held_changes],
               trace_cycles[held_changes], spread_jumps));
        park_spread();
    endtask

    task automatic reset_in_sweep_case();
        logic arrived;
        int   first;

        park_spread();
        ssc_depth = 2'd3;
        repeat (4) @(negedge clk_trim);
        trace_begin();
        ssc_en = 1'b1;
        wait_spread(27, SWEEP_LIMIT, arrived);
        #(100.0);
        rst_n = 1'b0;
        #(1.0);
        report(spread === 5'(CENTRE) && spread_centred === 1'b1 && busy === 1'b0, "reset mid-sweep at 27", $sformatf(
               "spread %0d, centred %b, busy %b at once", spread, spread_centred, busy));
        #(100.0);
        first = trace_count;
        rst_n = 1'b1;
        wait_changes(first + 2, 3 * 32, arrived);
        report(arrived && trace_level[first] == CENTRE + 1 && trace_level[first + 1] == CENTRE + 2
               && trace_cycles[first + 1] == 32, "reset mid-sweep, restart", $sformatf(
               "after the release the sweep starts up from 16: %s", level_list(first, first + 2)));
        park_spread();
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

        // every code too fast or too slow, and the ends of the ladder
        for (int index = LAW_BOTTOM; index <= LAW_TOP; index++) law_case(index);

        // a target in each range, then either side of each range trial and on one
        for (int index = LAW_RANGE_0; index < LAWS; index++) law_case(index);

        reset_in_search();
        start_with_en_low();

        // spread code
        select_law(LAW_CORNER);
        for (int depth = 0; depth < 4; depth++) sweep_case(depth);
        depth_change_case();
        enable_case();
        trim_in_sweep_case();
        en_case();
        reset_in_sweep_case();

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
