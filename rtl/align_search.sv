// Finds the alignment word at alignments 16..31 of the gearbox window, the half that gives the least latency.
module align_search (
    input  logic [47:0] window,
    output logic        found,
    output logic [5:0]  position
);
    import acaphi_logic_pkg::*;

    // A repeated word matches at a and a + 16, so exactly one match lies in 16..31
    always_comb begin
        found = 1'b0;
        position = 6'd24;
        for (int a = 31; a >= 16; a--) begin
            if (window[a +: 16] == ALIGN_WORD) begin
                found = 1'b1;
                position = 6'(a);
            end
        end
    end
endmodule
