// Receive gearbox: two 2 GHz samples to a raw 16-bit word on ck1, and the aligned word from a 64-bit window.
module rx_gearbox (
    input  logic        ck1,
    input  logic        ck2,
    input  logic        reset1,              // ck1 domain
    input  logic        reset2,              // ck2 domain
    input  logic [15:0] deser_q,             // q0..q7 data, q8..q15 edges
    input  logic [5:0]  alignment,           // 0..47
    output logic [15:0] raw_data,            // unaligned, bit 0 first
    output logic [15:0] raw_edge,            // edge bit n before data bit n
    output logic [55:0] window,              // three raw words, oldest in bits 15:0, and the next word's first sample
    output logic [15:0] word
);
    logic [15:0] sample_now;
    logic [15:0] sample_before;
    logic [15:0] raw_previous;
    logic [15:0] raw_oldest;

    // 2 GHz SAMPLES
    always_ff @(posedge ck2 or posedge reset2) begin
        if (reset2) begin
            sample_now <= 16'd0;
            sample_before <= 16'd0;
        end else begin
            sample_now <= deser_q;
            sample_before <= sample_now;
        end
    end

    // RAW WORDS
    // On the ck1 edge sample_now holds the mid-word sample and sample_before the one before it.
    always_ff @(posedge ck1 or posedge reset1) begin
        if (reset1) begin
            raw_data <= 16'd0;
            raw_edge <= 16'd0;
            raw_previous <= 16'd0;
            raw_oldest <= 16'd0;
        end else begin
            raw_data <= {sample_now[7:0], sample_before[7:0]};
            raw_edge <= {sample_now[15:8], sample_before[15:8]};
            raw_previous <= raw_data;
            raw_oldest <= raw_previous;
        end
    end

    // ALIGNED WORD
    // Alignments 32..47 reach into the samples that raw_data takes on this edge, a word clock
    // earlier than 16..31, so training uses 24..39 and a start's correction has room either way.
    logic [63:0] reach;

    assign reach = {sample_now[7:0], sample_before[7:0], raw_data, raw_previous, raw_oldest};
    assign window = reach[55:0];

    always_ff @(posedge ck1 or posedge reset1) begin
        if (reset1)
            word <= 16'd0;
        else
            word <= reach[(alignment > 6'd47 ? 6'd47 : alignment) +: 16];
    end
endmodule
