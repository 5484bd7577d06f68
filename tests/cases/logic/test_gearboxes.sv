// Unit test: tx_gearbox bit order and rx_gearbox raw words and all 48 alignments.
`timescale 1ps / 1ps
module test_gearboxes;
    logic        ck1 = 1'b0, ck2 = 1'b1;
    logic        reset = 1'b1;
    logic [15:0] tx_word = 16'd0;
    wire  [7:0]  serial_data;
    logic [15:0] deser_q = 16'd0;
    logic [5:0]  alignment = 6'd0;
    wire  [15:0] raw_data, raw_edge, word;
    wire  [55:0] window;

    // ck1 and ck2 rise together, as the tops require: both first rise at 500 ps
    always #250 ck2 = ~ck2;
    always #500 ck1 = ~ck1;

    tx_gearbox tx (.ck1, .ck2, .reset1(reset), .reset2(reset), .word(tx_word), .serial_data);
    rx_gearbox rx (.ck1, .ck2, .reset1(reset), .reset2(reset), .deser_q, .alignment,
                   .raw_data, .raw_edge, .window, .word);

    localparam int WORDS = 64;
    logic [15:0] sent [WORDS];
    logic        stream [WORDS * 16 + 64];   // serial bits seen at the TX, in order
    int          stream_length = 0;
    logic        data_bits [8192];
    logic        edge_bits [8192];
    logic [15:0] raw_words [480];
    logic [15:0] raw_edges [480];
    logic [15:0] aligned_words [480];
    logic [5:0]  alignments [480];
    int          found;
    int          random_state = 7;          // fixed seed
    logic        matched;

    initial begin
        // TX: a word after each ck1 edge, the serial bits after each ck2 edge
        for (int w = 0; w < WORDS; w++)
            sent[w] = 16'($random(random_state));
        #1200 reset = 1'b0;
        fork
            for (int w = 0; w < WORDS; w++) begin
                @(posedge ck1); #1;
                tx_word = sent[w];
            end
            repeat (2 * WORDS + 4) begin
                @(posedge ck2); #1;
                for (int i = 0; i < 8; i++)
                    stream[stream_length + i] = serial_data[i];
                stream_length += 8;
            end
        join

        // The words must appear whole and in order at one offset of the stream. Word 0 is set
        // after the ck1 rise at 1500 ps and registered at 2500 ps, and tx_ser2 samples before
        // each ck2 rise, so its low half must be on serial_data from that rise: offset 16, the
        // third ck2 rise recorded (24 would leave it a ck2 cycle later).
        found = -1;
        for (int start = 0; start < 64 && found < 0; start++) begin
            matched = 1'b1;
            for (int w = 0; w < WORDS - 4; w++)
                for (int i = 0; i < 16; i++)
                    if (stream[start + 16 * w + i] !== sent[w][i])
                        matched = 1'b0;
            if (matched)
                found = start;
        end
        if (found >= 0)
            $display("pass: logic_tx_gearbox_order (words at serial offset %0d)", found);
        else
            $display("fail: logic_tx_gearbox_order: the words are not in the serial stream in order");
        if (found == 16)
            $display("pass: logic_tx_gearbox_register_to_serial (low half from the registering ck2 rise)");
        else
            $display("fail: logic_tx_gearbox_register_to_serial: words at serial offset %0d, not 16", found);

        // RX: eight data and eight edge bits after each ck2 edge, alignment moved every 8 words
        for (int n = 0; n < 8192; n++) begin
            data_bits[n] = 1'($random(random_state) >> 5);
            edge_bits[n] = 1'($random(random_state) >> 5);
        end
        @(posedge ck1);
        fork
            for (int s = 0; s < 1000; s++) begin
                #1;
                for (int i = 0; i < 8; i++) begin
                    deser_q[i] = data_bits[8 * s + i];
                    deser_q[8 + i] = edge_bits[8 * s + i];
                end
                @(posedge ck2);
            end
            for (int w = 0; w < 480; w++) begin
                #2;
                raw_words[w] = raw_data;
                raw_edges[w] = raw_edge;
                aligned_words[w] = word;
                alignments[w] = alignment;
                alignment = 6'((w + 1) / 8 % 48);
                @(posedge ck1);
            end
        join

        // Raw words are consecutive 16-bit pieces, data and edges at one offset
        found = -1;
        for (int start = 0; start < 200 && found < 0; start++) begin
            matched = 1'b1;
            for (int w = 8; w < 400; w++)
                for (int i = 0; i < 16; i++)
                    if (raw_words[w][i] !== data_bits[start + 16 * (w - 8) + i]
                        || raw_edges[w][i] !== edge_bits[start + 16 * (w - 8) + i])
                        matched = 1'b0;
            if (matched)
                found = start;
        end
        if (found >= 0 && found % 8 == 0)
            $display("pass: logic_rx_gearbox_raw_words");
        else
            $display("fail: logic_rx_gearbox_raw_words: offset %0d", found);

        // Word w at alignment a is stream bits 16w + a - lag onward, one lag for every a
        found = -1;
        for (int lag = 0; lag < 200 && found < 0; lag++) begin
            matched = 1'b1;
            for (int w = 16; w < 480 && matched; w++)
                if (w % 8 >= 3)
                    for (int i = 0; i < 16; i++)
                        if (16 * w + alignments[w] - lag + i < 0
                            || aligned_words[w][i] !== data_bits[16 * w + alignments[w] - lag + i])
                            matched = 1'b0;
            if (matched)
                found = lag;
        end
        if (found >= 0)
            $display("pass: logic_rx_gearbox_alignments (0..47, lag %0d bits)", found);
        else
            $display("fail: logic_rx_gearbox_alignments: no single lag fits every alignment");
        $finish;
    end
endmodule
