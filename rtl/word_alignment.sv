// Gearbox alignment: loaded by training, then moved 4 bits for each entry a write start moves the output.
module word_alignment (
    input  logic              ck,
    input  logic              reset,
    input  logic              load,
    input  logic [5:0]        load_value,
    input  logic              forget,             // training stopped
    input  logic              correct,
    input  logic signed [7:0] entries,            // entries the output moved, later positive
    output logic [5:0]        alignment,
    output logic              kept,               // trained and corrected since
    output logic              slip                // a correction left 0..47, so the latency was lost
);
    logic signed [9:0] corrected;

    // A later output sits higher in the window
    assign corrected = $signed({4'd0, alignment}) + 10'(entries) * 10'sd4;

    always_ff @(posedge ck or posedge reset) begin
        if (reset) begin
            alignment <= 6'd24;
            kept <= 1'b0;
            slip <= 1'b0;
        end else if (load) begin
            alignment <= load_value;
            kept <= 1'b1;
            slip <= 1'b0;
        end else if (forget) begin
            kept <= 1'b0;
        end else if (correct && kept) begin
            if (corrected < 10'sd0 || corrected > 10'sd47) begin
                kept <= 1'b0;
                slip <= 1'b1;
            end else begin
                alignment <= 6'(corrected);
            end
        end
    end
endmodule
