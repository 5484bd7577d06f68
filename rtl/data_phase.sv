// Data code from the edge code and the trained offset, the unwrapped data phase and the rx_deser write start rule.
module data_phase (
    input  logic              ck,
    input  logic              reset,
    input  logic [5:0]        edge_code,
    input  logic [4:0]        offset,
    input  logic [5:0]        dclk_phase,         // dclk after f0 at data code 0, less the tap delay, codes
    input  logic              start,              // write start now
    output logic [5:0]        data_code,
    output logic [7:0]        wraps,              // two's complement
    output logic [1:0]        wphase,             // write launch phase of the last start
    output logic [7:0]        start_entry,        // entries of the last start, two's complement
    output logic [7:0]        start_fill,         // fill of the last start, codes before the cell's delays
    output logic              moved_valid,        // a start has moved the output by moved entries
    output logic signed [7:0] moved
);
    logic [5:0]  data_code_next;
    logic [13:0] phase;                       // unwrapped dclk phase less 16 codes
    logic [7:0]  entry;
    logic        started;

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

    // START RULE
    // With u = theta - 16 unwrapped, P = (u mod 64) div 16 lets dclk sample the tap 16 to 31 codes after
    // it rises. The first read then takes the word written 144 - (u mod 64) codes earlier, so the output
    // moves one entry (4 bits) later each time u passes a multiple of 64: the entry count is u div 64.
    assign phase = {wraps, data_code} + {8'd0, dclk_phase} - 14'd16;
    assign entry = phase[13:6];

    always_ff @(posedge ck or posedge reset) begin
        if (reset) begin
            wphase <= 2'd0;
            start_entry <= 8'd0;
            start_fill <= 8'd0;
            started <= 1'b0;
            moved_valid <= 1'b0;
            moved <= 8'sd0;
        end else begin
            moved_valid <= 1'b0;
            if (start) begin
                wphase <= phase[5:4];
                start_entry <= entry;
                start_fill <= 8'd144 - {2'd0, phase[5:0]};
                started <= 1'b1;
                moved_valid <= started;
                moved <= $signed(entry - start_entry);
            end
        end
    end
endmodule
