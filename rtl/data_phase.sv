// Data code from the edge code and the trained offset, with the wrap count of the unwrapped data phase.
module data_phase (
    input  logic       ck,
    input  logic       reset,
    input  logic [5:0] edge_code,
    input  logic [4:0] offset,
    output logic [5:0] data_code,
    output logic [7:0] wraps                 // two's complement
);
    logic [5:0] data_code_next;

    assign data_code_next = edge_code + {1'b0, offset};

    // A step between the top and bottom quarters of the code is a wrap
    always_ff @(posedge ck or posedge reset) begin
        if (reset) begin
            data_code <= 6'd8;
            wraps <= 8'd0;
        end else begin
            data_code <= data_code_next;
            if (data_code[5:4] == 2'd3 && data_code_next[5:4] == 2'd0)
                wraps <= wraps + 8'd1;
            else if (data_code[5:4] == 2'd0 && data_code_next[5:4] == 2'd3)
                wraps <= wraps - 8'd1;
        end
    end
endmodule
