// Loop test: tx_logic and rx_logic trained over an ideal behavioural link with slicer offsets.
`timescale 1ps / 1ps
module test_training_loop;
    // LINK
    localparam real UI = 62.5;
    localparam real CODE_STEP = 250.0 / 64.0;
    localparam real CLOCK_PHASE = 70.0;      // d0 clock at code 0 after f0
    localparam real CLOCK_TO_Q = 30.0;
    localparam real SETUP = 20.0;
    localparam real TRIM_STEP = 2.7;         // mV
    localparam int  REQUEST_DELAY = 12;      // words each way through the controller
    localparam int  JITTER = 12;             // ps either way, uniform, so the eye is 37.5 ps wide

    logic tx_ck1 = 1'b0, tx_ck2 = 1'b0, rx_ck1 = 1'b0, rx_ck2 = 1'b0;
    logic reset = 1'b1;

    // TX clocks rise at 0 mod 500; RX ck2 50 ps after f0, whose edges are at 0 mod 250
    always #250 tx_ck2 = ~tx_ck2;
    always #500 tx_ck1 = ~tx_ck1;
    initial begin
        #50;
        forever #250 rx_ck2 = ~rx_ck2;
    end
    initial begin
        #50;
        forever #500 rx_ck1 = ~rx_ck1;
    end

    wire [7:0]  serial_data;
    wire [15:0] word_sent;
    wire [3:0]  zp, zn, zcal_zp, zcal_zn;
    wire        zcal_leg, zcal_ck, clock_run, clock_parked, tx_half_rate;
    wire [15:0] tx_read_data;
    logic       tx_request = 1'b0;
    logic       tx_register_write = 1'b0;
    logic [5:0] tx_register_address = 6'd0;
    logic [15:0] tx_register_write_data = 16'd0;
    logic [15:0] user_word = 16'd0;
    int         user_seed = 3;

    tx_logic tx (
        .ck1(tx_ck1), .ck2(tx_ck2), .reset, .serial_data, .word_sent, .user_word,
        .pattern_request(tx_request), .zp, .zn, .zcal_zp, .zcal_zn, .zcal_leg, .zcal_ck,
        .zcal_dec(1'b0), .clock_run, .idle(1'b0), .clock_parked, .half_rate(tx_half_rate),
        .register_write(tx_register_write), .register_address(tx_register_address),
        .register_write_data(tx_register_write_data), .register_read_data(tx_read_data)
    );

    logic [15:0] deser_q = 16'd0;
    wire         deser_wstart;
    wire  [1:0]  deser_wphase;
    wire         divider_reset;
    wire         data_i_si, data_i_sq, data_q_si, data_q_sq, edge_i_si, edge_i_sq, edge_q_si, edge_q_sq;
    wire  [15:0] data_i_t, data_q_t, edge_i_t, edge_q_t;
    wire  [5:0]  data_code, edge_code;
    wire  [4:0]  trim [8];
    wire         amp_cal, tail_enable, rx_half_rate, rx_request;
    wire  [15:0] word_received;
    wire         word_valid, training_done, training_error;
    wire  [15:0] rx_read_data;
    logic        register_write = 1'b0;
    logic [5:0]  register_address = 6'd0;
    logic [15:0] register_write_data = 16'd0;

    rx_logic rx (
        .ck1(rx_ck1), .ck2(rx_ck2), .reset, .deser_q, .deser_wstart, .deser_wphase, .divider_reset,
        .data_i_si, .data_i_sq, .data_i_t, .data_q_si, .data_q_sq, .data_q_t,
        .edge_i_si, .edge_i_sq, .edge_i_t, .edge_q_si, .edge_q_sq, .edge_q_t,
        .data_code, .edge_code,
        .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]),
        .trim4(trim[4]), .trim5(trim[5]), .trim6(trim[6]), .trim7(trim[7]),
        .amp_cal, .tail_enable, .idle(1'b0), .half_rate(rx_half_rate),
        .pattern_request(rx_request), .word_received, .word_valid, .training_done, .training_error,
        .register_write, .register_address, .register_write_data, .register_read_data(rx_read_data)
    );

    // TX BITS: bit 8i + k of the run leaves in slot k after TX ck2 edge i
    logic tx_bits [200000];
    int   tx_bit_count = 0;

    always @(posedge tx_ck2) begin
        #1;
        if (!reset) begin
            for (int k = 0; k < 8; k++)
                tx_bits[tx_bit_count + k] = serial_data[k];
            tx_bit_count += 8;
        end
    end

    real tx_start = -1.0;                    // time of the first collected ck2 edge
    real pad_delay = 1500.7;                 // TX slot of bit 0 to the RX pad
    always @(posedge tx_ck2)
        if (!reset && tx_start < 0.0)
            tx_start = $realtime;

    function automatic logic pad_bit(input real time_ps);
        int index = $floor((time_ps - tx_start - pad_delay) / UI);
        return (index < 0 || index >= tx_bit_count) ? 1'b0 : tx_bits[index];
    endfunction

    // SLICERS AND RX_DESER
    real offsets_mv [8] = '{3.1, -7.9, 12.4, 0.6, -1.5, 22.0, -18.3, 5.2};
    int  jitter_seed = 5;

    function automatic logic slicer_output(input int slicer, input real capture_time);
        real phase = (slicer < 4 ? data_code : edge_code) * CODE_STEP + CLOCK_PHASE;
        int  k = slicer % 4;
        int  cycle = $floor((capture_time - SETUP - CLOCK_TO_Q - k * UI - phase) / 250.0);
        real sample_time = cycle * 250.0 + k * UI + phase;
        if (amp_cal)
            return offsets_mv[slicer] + (int'(trim[slicer]) - 16) * TRIM_STEP > 0.0;
        return pad_bit(sample_time + $dist_uniform(jitter_seed, -JITTER, JITTER));
    endfunction

    // RX_DESER ELASTIC STAGE, as doc/notes/rx_deser-elastic.md describes it, with no delays of its own
    // (tap, write and read ideal): retiming on dclk and dclkb, three entries, start chain and tap.
    localparam int READ_START_CYCLES = 4;

    logic [3:0] held_data, held_edge;        // {r3, r0, r1, r2} after the last dclk edge, bit 0 first
    logic [3:0] entry_data [3], entry_edge [3];
    logic [3:0] ra_data, ra_edge, rb_data, rb_edge, rb_prev_data, rb_prev_edge;
    logic [3:0] start_chain = 4'd0;          // start0..start3
    logic       launch = 1'b0, write_run = 1'b0;
    int         write_pointer = 0, read_pointer = 0, read_count = 0;

    // One group's word after a dclk edge at time t: slicer 3 and 0 through dclkb half a cycle earlier
    function automatic logic [3:0] retimed(input int group, input real t);
        return {slicer_output(group + 2, t), slicer_output(group + 1, t), slicer_output(group, t - 125.0),
                slicer_output(group + 3, t - 125.0)};
    endfunction

    // dclk: the d0 clock at the present data code; the next edge at least half a cycle after the last
    real last_dclk = 0.0;
    initial begin
        real phase, next;
        forever begin
            phase = CLOCK_PHASE + data_code * CODE_STEP;
            next = phase + 250.0 * $ceil((last_dclk + 125.0 - phase) / 250.0);
            #(next - $realtime);
            last_dclk = next;
            if (write_run) begin
                entry_data[write_pointer] = held_data;
                entry_edge[write_pointer] = held_edge;
                write_pointer = (write_pointer + 1) % 3;
            end else begin
                write_pointer = 0;
            end
            write_run = launch;
            launch = start_chain[deser_wphase];
            held_data = retimed(0, next);
            held_edge = retimed(4, next);
        end
    end

    // Fixed clocks f0, f90, f180, f270 at 0, 62.5, 125 and 187.5 ps of each 250 ps cycle. Each wait is
    // to an absolute time, because a 1 ps timescale rounds every delay.
    initial begin
        real cycle_start = 0.0;
        forever begin
            start_chain[0] = deser_wstart;
            ra_data = entry_data[read_pointer];
            ra_edge = entry_edge[read_pointer];
            #(cycle_start + 62.5 - $realtime) start_chain[1] = start_chain[0];
            #(cycle_start + 125.0 - $realtime);
            rb_prev_data = rb_data;
            rb_prev_edge = rb_edge;
            rb_data = deser_wphase < 2'd2 ? ra_data : entry_data[read_pointer];
            rb_edge = deser_wphase < 2'd2 ? ra_edge : entry_edge[read_pointer];
            read_count = start_chain[2] ? read_count + 1 : 0;
            read_pointer = read_count >= READ_START_CYCLES ? (read_pointer + 1) % 3 : 0;
            start_chain[2] = start_chain[1];
            #(cycle_start + 187.5 - $realtime) start_chain[3] = start_chain[2];
            cycle_start += 250.0;
            #(cycle_start - $realtime);
        end
    end

    always @(posedge rx_ck2) begin
        #1;
        deser_q = {rb_edge, rb_prev_edge, rb_data, rb_prev_data};
    end

    // CONTROLLER: the pattern request crosses to the TX and back with a delay
    logic [REQUEST_DELAY-1:0] request_line = '0;
    always @(posedge rx_ck1) begin
        request_line <= {request_line[REQUEST_DELAY-2:0], rx_request};
        tx_request <= request_line[REQUEST_DELAY-1];
    end

    task automatic set_user_words(input logic on);
        @(negedge tx_ck1);
        tx_register_address = 6'h01;
        tx_register_write_data = on ? 16'h0004 : 16'h0000;
        tx_register_write = 1'b1;
        @(negedge tx_ck1);
        tx_register_write = 1'b0;
    endtask

    task automatic write_register(input logic [5:0] address, input logic [15:0] value);
        @(negedge rx_ck1);
        register_address = address;
        register_write_data = value;
        register_write = 1'b1;
        @(negedge rx_ck1);
        register_write = 1'b0;
    endtask

    int   words;
    int   latency;
    int   mismatches;
    int   wraps_moved, last_wrong;

    logic [15:0] sent_history [64];
    int   sent_count = 0;

    // Random user words after training, because a PRBS7 word stream one bit off equals
    // the same stream eight words later (127 bits are 8 words less one bit)
    always @(posedge tx_ck1) begin
        #2;
        sent_history[sent_count % 64] = word_sent;
        sent_count++;
        user_word = 16'($random(user_seed));
    end

    // Moves the pad delay a step each RX word and compares every word at the latency
    task automatic drift(input int count, input real step, output int wraps_moved, output int wrong,
                         output int last);
        logic [7:0] wraps_before = rx.wraps;
        wrong = 0;
        last = -1;
        for (int w = 0; w < count; w++) begin
            @(posedge rx_ck1);
            #3;
            pad_delay += step;
            if (word_received != sent_history[(sent_count - latency) % 64]) begin
                wrong++;
                last = w;
            end
        end
        wraps_moved = int'($signed(rx.wraps - wraps_before));
    endtask

    // Training again from the kept phase, the TX on PRBS for the scan and on user words after it
    task automatic retrain(output int trained_words);
        set_user_words(1'b0);
        write_register(6'h01, 16'h0001);
        trained_words = 0;
        repeat (4) @(posedge rx_ck1);
        while (!word_valid && !training_error && trained_words < 4000) begin
            @(posedge rx_ck1);
            trained_words++;
        end
        set_user_words(1'b1);
        repeat (40) @(posedge rx_ck1);
        #3;
    endtask

    // The words after a restart at the first training's latency
    task automatic check_latency(input string name, input int trained_words);
        int wrong = 0;
        for (int w = 0; w < 100; w++) begin
            @(posedge rx_ck1);
            #3;
            if (word_received != sent_history[(sent_count - latency) % 64])
                wrong++;
        end
        if (word_valid && wrong == 0)
            $display("pass: logic_loop_restart_%s (trained in %0d words, start entry %0d, alignment %0d)", name,
                     trained_words, $signed(rx.start_entry), rx.alignment);
        else
            $display("fail: logic_loop_restart_%s: valid %b, %0d of 100 words differ at latency %0d, alignment %0d",
                     name, word_valid, wrong, latency, rx.alignment);
    endtask

    initial begin
        #3200 reset = 1'b0;
        repeat (3) @(posedge rx_ck1);

        // dclk phase from the link: d0 at code 0 after f0, the ideal tap without delay
        write_register(6'h07, 16'(int'($floor(CLOCK_PHASE / CODE_STEP + 0.5))));
        write_register(6'h0C, 16'(2 * REQUEST_DELAY + 8));
        write_register(6'h01, 16'h0001);

        words = 0;
        while (!training_done && !training_error && words < 4000) begin
            @(posedge rx_ck1);
            words++;
        end
        $display("training: state %0d error %0d after %0d words; edge %0d data %0d offset %0d wphase %0d alignment %0d scan %0d..%0d",
                 rx.state, rx.error_code, words, edge_code, data_code, rx.offset, deser_wphase, rx.alignment,
                 rx.scan_first, rx.scan_last);
        $display("trims %0d %0d %0d %0d %0d %0d %0d %0d", trim[0], trim[1], trim[2], trim[3], trim[4], trim[5],
                 trim[6], trim[7]);
        if (training_done && !training_error && rx.offset >= 7 && rx.offset <= 9)
            $display("pass: logic_loop_training (%0d words, data offset %0d)", words, rx.offset);
        else
            $display("fail: logic_loop_training: state %0d error %0d offset %0d", rx.state, rx.error_code, rx.offset);

        // Every trim leaves its slicer within one step
        mismatches = 0;
        for (int k = 0; k < 8; k++)
            if (offsets_mv[k] + (int'(trim[k]) - 16) * TRIM_STEP > TRIM_STEP
                || offsets_mv[k] + (int'(trim[k]) - 16) * TRIM_STEP < -TRIM_STEP)
                mismatches++;
        if (mismatches == 0)
            $display("pass: logic_loop_trims");
        else
            $display("fail: logic_loop_trims: %0d slicers off by more than a step", mismatches);

        // PRBS clean, and the received words equal the sent ones at one latency
        while (!word_valid && words < 6000) begin
            @(posedge rx_ck1);
            words++;
        end
        repeat (300) @(posedge rx_ck1);
        #3;
        if (word_valid && rx.prbs_errors == 0 && rx.prbs_bits >= 4000)
            $display("pass: logic_loop_prbs (%0d bits)", rx.prbs_bits);
        else
            $display("fail: logic_loop_prbs: %0d errors in %0d bits, valid %b", rx.prbs_errors, rx.prbs_bits, word_valid);

        set_user_words(1'b1);
        repeat (40) @(posedge rx_ck1);
        #3;

        latency = -1;
        for (int lag = 1; lag < 40 && latency < 0; lag++)
            if (word_received == sent_history[(sent_count - lag) % 64])
                latency = lag;
        mismatches = 0;
        for (int w = 0; w < 100; w++) begin
            @(posedge rx_ck1);
            #3;
            if (latency < 0 || word_received != sent_history[(sent_count - latency) % 64])
                mismatches++;
        end
        if (latency > 0 && mismatches == 0)
            $display("pass: logic_loop_words_at_latency (%0d TX words)", latency);
        else
            $display("fail: logic_loop_words_at_latency: latency %0d, %0d of 100 words differ", latency, mismatches);

        // DRIFT: the pad delay moves 0.25 ps a word, 250 ps (a full turn of the code) each way. The
        // buffer's fill takes it, so every word stays right at the latency. A restart from the kept
        // phase after each drift re-centres the fill, and the gearbox correction keeps the latency.
        drift(1000, 0.25, wraps_moved, mismatches, last_wrong);
        if (mismatches == 0 && wraps_moved >= 1)
            $display("pass: logic_loop_later_data (wraps %0d, no word wrong at latency %0d)", wraps_moved, latency);
        else
            $display("fail: logic_loop_later_data: wraps %0d, %0d of 1000 words wrong, the last at %0d",
                     wraps_moved, mismatches, last_wrong);
        retrain(words);
        check_latency("after_later", words);

        drift(1000, -0.25, wraps_moved, mismatches, last_wrong);
        if (mismatches == 0 && wraps_moved <= -1)
            $display("pass: logic_loop_earlier_data (wraps %0d, no word wrong at latency %0d)", wraps_moved, latency);
        else
            $display("fail: logic_loop_earlier_data: wraps %0d, %0d of 1000 words wrong, the last at %0d",
                     wraps_moved, mismatches, last_wrong);
        retrain(words);
        check_latency("after_earlier", words);

        set_user_words(1'b0);
        // CALIBRATION CAN'T SUCCEED: data slicer 2 sits 80 mV off, past the trim's reach.
        // The TX is back on PRBS for the scan.
        offsets_mv[2] = 80.0;
        write_register(6'h01, 16'h0001);
        words = 0;
        repeat (4) @(posedge rx_ck1);
        while (!training_done && !training_error && words < 1000) begin
            @(posedge rx_ck1);
            words++;
        end
        #3;
        if (training_error && rx.error_code == 4'd4 && rx.cal_failed == 8'b0000_0100 && !word_valid)
            $display("pass: logic_loop_calibration_fails (error 4 after %0d words)", words);
        else
            $display("fail: logic_loop_calibration_fails: error %b code %0d failures %b", training_error,
                     rx.error_code, rx.cal_failed);
        offsets_mv[2] = 12.4;

        // NO ANSWER TO THE PATTERN REQUEST: the alignment search times out after the round trip
        force tx_request = 1'b0;
        write_register(6'h01, 16'h0001);
        words = 0;
        repeat (4) @(posedge rx_ck1);
        while (!training_done && !training_error && words < 3000) begin
            @(posedge rx_ck1);
            words++;
        end
        #3;
        if (training_error && rx.error_code == 4'd8)
            $display("pass: logic_loop_alignment_timeout (error 8 after %0d words)", words);
        else
            $display("fail: logic_loop_alignment_timeout: error %b code %0d state %0d", training_error,
                     rx.error_code, rx.state);
        release tx_request;
        $finish;
    end
endmodule
