// The law's factors against F0, for the model and for the logic bench, which sets F0 from them.
// Included after law_parameters.svh.

// ladder position of the reset code
localparam real RESET_POSITION = 64.0;

// temperature positions
localparam int TEMPERATURE_NODES = 5;

function automatic real node_position(input int node);
    case (node)
        0: return 0.0;
        1: return 20.0;
        2: return 64.0;
        3: return 108.0;
        default: return 150.0;
    endcase
endfunction

function automatic real node_tc1(input int node);
    case (node)
        0: return TC1_0;
        1: return TC1_20;
        2: return TC1_64;
        3: return TC1_108;
        default: return TC1_150;
    endcase
endfunction

function automatic real node_tc2(input int node);
    case (node)
        0: return TC2_0;
        1: return TC2_20;
        2: return TC2_64;
        3: return TC2_108;
        default: return TC2_150;
    endcase
endfunction

function automatic real ladder_factor(input real place);
    real offset;
    offset = place - RESET_POSITION;
    return $exp(LADDER_SLOPE * offset + LADDER_CURVE * offset * offset);
endfunction

// Lagrange weight of one node at this position
function automatic real node_weight(input int node, input real place);
    real weight;
    weight = 1.0;
    for (int other = 0; other < TEMPERATURE_NODES; other++)
        if (other != node)
            weight = weight * (place - node_position(other)) / (node_position(node) - node_position(other));
    return weight;
endfunction

function automatic real temperature_factor(input real place, input real t);
    real tc1, tc2, weight;
    tc1 = 0.0;
    tc2 = 0.0;
    for (int node = 0; node < TEMPERATURE_NODES; node++) begin
        weight = node_weight(node, place);
        tc1 = tc1 + node_tc1(node) * weight;
        tc2 = tc2 + node_tc2(node) * weight;
    end
    return 1.0 + tc1 * (t - 25.0) + tc2 * (t - 25.0) * (t - 25.0);
endfunction

function automatic real supply_factor(input real v);
    return 1.0 + SUPPLY_COEFF * (v - 3.3);
endfunction
