// Slicer offset calibration: successive approximation of all eight trims at once, 64 decisions a bit.
module offset_cal (
    input  logic        ck,
    input  logic        reset,
    input  logic        start,
    input  logic [15:0] raw_data,            // bit 0 first
    input  logic [15:0] raw_edge,
    input  logic [1:0]  sel,
    output logic [39:0] trims,               // trim k in bits 5k+4:5k
    output logic        busy,
    output logic        done,
    output logic [7:0]  failed
);
    localparam int FIRST_SETTLE = 10;        // the amplifier input switch settles too
    localparam int SETTLE = 6;               // trim to decision through the output register, rx_deser and the gearbox
    localparam int DECISION_WORDS = 16;      // four decisions of each slicer a word

    logic [2:0]      pass;                   // 0..4 trim bits 4..0, 5 the check
    logic [4:0]      word_count;
    logic            counting;
    logic [6:0]      ones [8];
    logic [2:0]      ones_in_word [8];
    logic [4:0]      settle_words;
    logic [2:0]      bit_index;

    assign settle_words = pass == 3'd0 ? 5'(FIRST_SETTLE) : 5'(SETTLE);
    assign bit_index = 3'd4 - pass;

    // DECISIONS OF EACH SLICER
    // Bit j of the raw word came from slicer (j + 1 - sel) mod 4 of its group.
    logic [1:0] position;

    always_comb begin
        position = 2'd0;
        for (int k = 0; k < 4; k++) begin
            position = 2'(k) + sel + 2'd3;
            ones_in_word[k] = 3'd0;
            ones_in_word[k + 4] = 3'd0;
            for (int m = 0; m < 4; m++) begin
                ones_in_word[k] = ones_in_word[k] + {2'd0, raw_data[{m[1:0], position}]};
                ones_in_word[k + 4] = ones_in_word[k + 4] + {2'd0, raw_edge[{m[1:0], position}]};
            end
        end
    end

    // SEQUENCE
    always_ff @(posedge ck or posedge reset) begin
        if (reset) begin
            pass <= 3'd0;
            word_count <= 5'd0;
            counting <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            failed <= 8'd0;
            for (int k = 0; k < 8; k++) begin
                trims[5 * k +: 5] <= 5'd16;
                ones[k] <= 7'd0;
            end
        end else if (start) begin
            pass <= 3'd0;
            word_count <= 5'd0;
            counting <= 1'b0;
            busy <= 1'b1;
            done <= 1'b0;
            failed <= 8'd0;
            for (int k = 0; k < 8; k++) begin
                trims[5 * k +: 5] <= 5'd16;
                ones[k] <= 7'd0;
            end
        end else if (busy) begin
            word_count <= word_count + 5'd1;

            if (!counting) begin
                if (word_count == settle_words - 5'd1) begin
                    counting <= 1'b1;
                    word_count <= 5'd0;
                end
            end else begin
                for (int k = 0; k < 8; k++)
                    ones[k] <= ones[k] + {4'd0, ones_in_word[k]};

                if (word_count == 5'(DECISION_WORDS - 1)) begin
                    counting <= 1'b0;
                    word_count <= 5'd0;
                    pass <= pass + 3'd1;

                    // Half or more of the decisions high: the trim is too high
                    for (int k = 0; k < 8; k++) begin
                        ones[k] <= 7'd0;
                        if (pass < 3'd5) begin
                            if ({1'b0, ones[k]} + {5'd0, ones_in_word[k]} >= 8'd32)
                                trims[5 * k + 32'(bit_index)] <= 1'b0;
                            if (pass < 3'd4)
                                trims[5 * k + 32'(bit_index) - 1] <= 1'b1;
                        end else begin
                            failed[k] <= (trims[5 * k +: 5] == 5'd0 && ones[k] + {4'd0, ones_in_word[k]} == 7'd64)
                                      || (trims[5 * k +: 5] == 5'd31 && ones[k] + {4'd0, ones_in_word[k]} == 7'd0);
                        end
                    end

                    if (pass == 3'd5) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                end
            end
        end
    end
endmodule
