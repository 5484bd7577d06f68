// rx_deser capture select from the data phase, held with hysteresis.
module capture_select (
    input  logic       ck,
    input  logic       reset,
    input  logic [5:0] data_code,
    input  logic [5:0] sel_phase,            // d0 clock after f0 at data code 0, codes
    input  logic [5:0] clock_to_q,           // slicer clock-to-q, codes
    input  logic [5:0] guard,                // codes either side of the centre
    input  logic       freeze,
    input  logic       recentre,             // take the rule's sel now
    input  logic       override,
    input  logic [1:0] override_sel,
    output logic [1:0] sel,
    output logic       step_up,              // sel rose by one
    output logic       step_down             // sel fell by one
);
    logic [5:0] transition;                  // slicer output after f0, codes
    logic [1:0] rule_sel;
    logic [5:0] capture;                     // capture after the transition, codes
    logic [6:0] low_limit;
    logic [6:0] high_limit;
    logic       outside;
    logic [1:0] sel_next;
    logic [1:0] change;

    // Rule: capture 24 to 40 codes after the transition
    assign transition = data_code + sel_phase + clock_to_q;
    assign rule_sel = transition[5:4] + {1'b0, transition[3]} + 2'd2;

    assign capture = {sel, 4'd0} - transition;
    assign low_limit = 7'd32 - {1'b0, guard};
    assign high_limit = 7'd32 + {1'b0, guard};
    assign outside = {1'b0, capture} < low_limit || {1'b0, capture} > high_limit;

    always_comb begin
        if (override)
            sel_next = override_sel;
        else if (recentre || (outside && !freeze))
            sel_next = rule_sel;
        else
            sel_next = sel;
    end

    assign change = sel_next - sel;

    always_ff @(posedge ck or posedge reset) begin
        if (reset) begin
            sel <= 2'd0;
            step_up <= 1'b0;
            step_down <= 1'b0;
        end else begin
            sel <= sel_next;
            step_up <= change == 2'd1;
            step_down <= change == 2'd3;
        end
    end
endmodule
