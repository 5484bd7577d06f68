// Two-flop synchroniser for a level from another clock domain.
module synchroniser (
    input  logic ck,
    input  logic reset,
    input  logic level,
    output logic level_synced
);
    logic first;

    always_ff @(posedge ck or posedge reset) begin
        if (reset) begin
            first <= 1'b0;
            level_synced <= 1'b0;
        end else begin
            first <= level;
            level_synced <= first;
        end
    end
endmodule
