// Reset synchroniser: asserts at once, releases on the second clock edge.
module reset_sync (
    input  logic ck,
    input  logic reset,
    output logic reset_synced
);
    logic first;

    always_ff @(posedge ck or posedge reset) begin
        if (reset) begin
            first <= 1'b1;
            reset_synced <= 1'b1;
        end else begin
            first <= 1'b0;
            reset_synced <= first;
        end
    end
endmodule
