// Training sequencer: write start, bias wait, offset calibration, CDR acquisition, offset scan and its centre in time, pairing check, write start and word alignment, each with a time-out.
module training (
    input  logic        ck,
    input  logic        reset,
    input  logic        restart,

    // SETTINGS
    input  logic [15:0] bias_wait,
    input  logic [15:0] round_trip,          // worst request round trip, words
    input  logic [15:0] align_timeout,       // words after the round trip
    input  logic [4:0]  offset_setting,      // data offset when not scanned
    input  logic [1:0]  pairing_setting,     // phase detector pairing with it
    input  logic [15:0][4:0] code_steps,     // time from weight w to w + 1, eighths of a code
    input  logic        skip_offset_cal,
    input  logic        skip_acquire,
    input  logic        skip_scan,
    input  logic        skip_align,

    // OFFSET CALIBRATION
    output logic        cal_start,
    input  logic        cal_done,
    input  logic [7:0]  cal_failed,

    // CDR AND CODES
    input  logic        reversal,
    input  logic [3:0]  edge_weight,         // of the edge code, held through the scan
    input  logic [2:0][5:0] balances,        // early minus late votes of the last word, each pairing
    output logic        cdr_hold,
    output logic        cdr_tracking,
    output logic        cdr_clear,
    output logic [4:0]  offset,
    output logic [5:0]  probe,               // codes added to the held edge code, two's complement
    output logic        keep_probe,          // the probe moves the edge phase
    output logic [1:0]  pairing,
    output logic        buffer_start,        // rx_deser write start at the current data code

    // PRBS CHECK
    input  logic [4:0]  word_errors,
    output logic        check_seed,
    output logic        check_count,
    output logic        check_clear,

    // ALIGNMENT
    input  logic        align_found,
    input  logic [5:0]  align_position,
    input  logic        alignment_kept,      // trained before and corrected at every start since
    input  logic [5:0]  kept_alignment,
    output logic        pattern_request,
    output logic        alignment_load,
    output logic [5:0]  alignment_value,
    output logic        aligned,

    // STATUS
    output logic [3:0]  state,
    output logic [3:0]  error_code,
    output logic        done,
    output logic        failed,
    output logic        word_valid,
    output logic [15:0] scan_clean,          // error-free offsets
    output logic [4:0]  scan_first,
    output logic [4:0]  scan_last,
    output logic        scan_found
);
    // STATES
    localparam logic [3:0] START = 4'd1;
    localparam logic [3:0] BIAS = 4'd2;
    localparam logic [3:0] OFFSET = 4'd3;
    localparam logic [3:0] ACQUIRE = 4'd4;
    localparam logic [3:0] SCAN = 4'd5;
    localparam logic [3:0] ALIGN = 4'd6;
    localparam logic [3:0] TRACK = 4'd7;
    localparam logic [3:0] STOPPED = 4'd8;
    localparam logic [3:0] PAIR = 4'd9;
    localparam logic [3:0] CENTRE = 4'd10;

    // ERROR CODES
    localparam logic [3:0] ERROR_START = 4'd1;
    localparam logic [3:0] ERROR_BIAS = 4'd2;
    localparam logic [3:0] ERROR_OFFSET_TIMEOUT = 4'd3;
    localparam logic [3:0] ERROR_SLICER = 4'd4;
    localparam logic [3:0] ERROR_ACQUIRE = 4'd5;
    localparam logic [3:0] ERROR_SCAN_TIMEOUT = 4'd6;
    localparam logic [3:0] ERROR_NO_EYE = 4'd7;
    localparam logic [3:0] ERROR_ALIGN = 4'd8;

    // PAIRINGS, as in cdr
    localparam logic [1:0] PAIR_NORMAL = 2'd0;
    localparam logic [1:0] PAIR_EARLIER = 2'd1;
    localparam logic [1:0] PAIR_LATER = 2'd2;

    // COUNTS AND LIMITS IN WORDS
    localparam int START_WORDS = 4;
    localparam int START_LIMIT = 16;
    localparam int OFFSET_LIMIT = 256;
    localparam int ACQUIRE_REVERSALS = 8;
    localparam int ACQUIRE_LIMIT = 128;
    localparam int SCAN_LIMIT = 1024;
    localparam int SCAN_STEPS = 16;          // offset 16 is offset 0 a bit later
    localparam int TRACK_SETTLE = 64;       // tracking gain before the hold, to shed the acquisition dither
    localparam int STEP_SETTLE = 6;          // offset to the checker through pi, slicers, rx_deser and gearbox
    localparam int STEP_SEED = 2;
    localparam int STEP_WORDS = 32;
    localparam int ALIGN_MATCHES = 4;
    localparam int ALIGN_START = 3;          // words into align: the trained offset has reached the data code
    localparam int ALIGN_FIRST = 8;          // words into align: the start's output and correction have settled
    localparam int PROBE_CODES = 4;          // past the crossing, well inside the eye
    localparam int PROBE_SETTLE = 8;
    localparam int PROBE_WORDS = 32;
    localparam int PROBE_VOTES = 64;         // a clear majority, 4 sigma of random votes
    localparam int PROBE_END = 2 * (PROBE_SETTLE + PROBE_WORDS);
    localparam int SEARCH_CODES = 4;         // between edge positions, so four cover a UI

    logic [16:0] words;                      // words in this state
    logic [3:0]  reversals;
    logic        acquire_retried;
    logic [4:0]  step;
    logic [4:0]  step_word;
    logic        settling;
    logic        step_clean;
    logic [2:0]  match_count;
    logic [5:0]  match_position;
    logic [5:0]  align_choice;
    logic [16:0] align_limit;

    logic [4:0]  run_start;                  // error-free offsets so far
    logic [4:0]  run_length;
    logic [4:0]  best_start;
    logic [4:0]  best_length;
    logic [4:0]  head_length;                // the run from offset 0
    logic [2:0][11:0] late_sums;             // early less late votes of each pairing, edge code probed late
    logic [2:0][11:0] early_sums;            // and early
    logic [6:0]  probe_word;
    logic [1:0]  position;                   // edge position of the search
    logic [5:0]  moved;                      // its codes
    logic [1:0]  found;                      // the first pairing whose votes turn late, then early; 3 none
    logic [3:0]  walk_index;                 // offsets from the run's start
    logic        walking;                    // second pass of the centre
    logic [9:0]  run_time;                   // run's first to last offset, eighths of a code
    logic [9:0]  walked_time;                // first offset to the walk's
    logic [4:0]  centre;                     // the run's middle in time

    assign moved = {2'd0, position, 2'd0};

    always_comb begin
        found = 2'd3;
        for (int p = 2; p >= 0; p--)
            if ($signed(late_sums[p]) < -12'(PROBE_VOTES) && $signed(early_sums[p]) > 12'(PROBE_VOTES))
                found = 2'(p);
    end

    assign align_limit = {1'b0, round_trip} + {1'b0, align_timeout};

    // LONGEST ERROR-FREE RUN ON THE CIRCLE OF OFFSETS
    // Kept step by step, so no long chain is left for the word after the scan.
    // At the last step a run that reaches offset 15 joins the run from offset 0.
    logic       clean;
    logic [4:0] run_length_next;
    logic [4:0] run_start_next;
    logic [4:0] joined_length;
    logic       last_step;

    assign clean = step_clean && word_errors == 5'd0;
    assign run_length_next = clean ? run_length + 5'd1 : 5'd0;
    assign run_start_next = run_length == 5'd0 ? step : run_start;
    assign last_step = step == 5'(SCAN_STEPS - 1);
    assign joined_length = run_length_next + (run_start_next != 5'd0 ? head_length : 5'd0);

    logic [4:0] last;

    assign last = {1'b0, 4'(best_start + best_length - 5'd1)};

    // MIDDLE OF THE BEST RUN IN TIME
    // The interpolator's codes are uneven (3 to 6 ps at tt), so the middle offset of the run is not
    // the middle of its time. One pass sums the steps over the run, a second walks to the offset
    // nearest half of it, the earlier of two; with equal steps this is the middle offset.
    logic [3:0] walk_weight;
    logic [4:0] walk_step;
    logic       walk_last;

    assign walk_weight = edge_weight + best_start[3:0] + walk_index;
    assign walk_step = code_steps[walk_weight];
    assign walk_last = {1'b0, walk_index} + 5'd1 >= best_length;

    // CONTROLS BY STATE
    assign cdr_hold = state != ACQUIRE && state != TRACK && !(state == SCAN && settling);
    assign cdr_tracking = state != ACQUIRE;
    // A kept alignment 16 bits from the match keeps the trained latency
    assign align_choice = alignment_kept && kept_alignment[3:0] == align_position[3:0] ? kept_alignment : align_position;
    assign pattern_request = state == ALIGN;
    assign check_count = state == TRACK && word_valid && !check_seed;
    assign done = state == TRACK;
    assign failed = state == STOPPED;

    always_ff @(posedge ck or posedge reset) begin
        if (reset) begin
            state <= START;
            error_code <= 4'd0;
            words <= 17'd0;
            reversals <= 4'd0;
            acquire_retried <= 1'b0;
            step <= 5'd0;
            step_word <= 5'd0;
            step_clean <= 1'b1;
            settling <= 1'b0;
            match_count <= 3'd0;
            match_position <= 6'd24;
            offset <= 5'd8;
            probe <= 6'd0;
            keep_probe <= 1'b0;
            pairing <= PAIR_NORMAL;
            cal_start <= 1'b0;
            cdr_clear <= 1'b0;
            buffer_start <= 1'b0;
            check_seed <= 1'b0;
            check_clear <= 1'b0;
            alignment_load <= 1'b0;
            alignment_value <= 6'd24;
            aligned <= 1'b0;
            word_valid <= 1'b0;
            scan_clean <= 16'd0;
            scan_first <= 5'd0;
            scan_last <= 5'd0;
            scan_found <= 1'b0;
            run_start <= 5'd0;
            run_length <= 5'd0;
            best_start <= 5'd0;
            best_length <= 5'd0;
            head_length <= 5'd0;
            late_sums <= '0;
            early_sums <= '0;
            probe_word <= 7'd0;
            position <= 2'd0;
            walk_index <= 4'd0;
            walking <= 1'b0;
            run_time <= 10'd0;
            walked_time <= 10'd0;
            centre <= 5'd8;
        end else begin
            words <= words + 17'd1;
            cal_start <= 1'b0;
            cdr_clear <= 1'b0;
            keep_probe <= 1'b0;
            if (keep_probe)
                probe <= 6'd0;
            buffer_start <= 1'b0;
            check_seed <= 1'b0;
            check_clear <= 1'b0;
            alignment_load <= 1'b0;

            if (restart) begin
                state <= START;
                error_code <= 4'd0;
                words <= 17'd0;
                aligned <= 1'b0;
                word_valid <= 1'b0;
            end else begin
                case (state)
                    START: begin
                        offset <= offset_setting;
                        pairing <= pairing_setting;
                        probe <= 6'd0;
                        acquire_retried <= 1'b0;
                        cdr_clear <= 1'b1;
                        check_clear <= 1'b1;
                        // The write side starts before the slicer decisions are used
                        if (words == 17'(START_WORDS - 1)) begin
                            buffer_start <= 1'b1;
                            state <= BIAS;
                            words <= 17'd0;
                        end else if (words >= 17'(START_LIMIT)) begin
                            state <= STOPPED;
                            error_code <= ERROR_START;
                        end
                    end

                    BIAS: begin
                        if (words + 17'd1 >= {1'b0, bias_wait}) begin
                            words <= 17'd0;
                            reversals <= 4'd0;
                            if (skip_offset_cal) begin
                                state <= ACQUIRE;
                            end else begin
                                state <= OFFSET;
                                cal_start <= 1'b1;
                            end
                        end else if (words >= {1'b0, bias_wait} + 17'd16) begin
                            state <= STOPPED;
                            error_code <= ERROR_BIAS;
                        end
                    end

                    OFFSET: begin
                        // The calibration's done lags its start by a word
                        if (cal_done && words != 17'd0) begin
                            words <= 17'd0;
                            if (cal_failed != 8'd0) begin
                                state <= STOPPED;
                                error_code <= ERROR_SLICER;
                            end else begin
                                state <= ACQUIRE;
                            end
                        end else if (words >= 17'(OFFSET_LIMIT)) begin
                            state <= STOPPED;
                            error_code <= ERROR_OFFSET_TIMEOUT;
                        end
                    end

                    ACQUIRE: begin
                        if (reversal)
                            reversals <= reversals + 4'd1;

                        if (skip_acquire || reversals == 4'(ACQUIRE_REVERSALS)) begin
                            words <= 17'd0;
                            if (skip_scan) begin
                                state <= ALIGN;
                            end else begin
                                state <= SCAN;
                                settling <= 1'b1;
                                step <= 5'd0;
                                step_word <= 5'd0;
                                step_clean <= 1'b1;
                                scan_clean <= 16'd0;
                                run_start <= 5'd0;
                                run_length <= 5'd0;
                                best_start <= 5'd0;
                                best_length <= 5'd0;
                                head_length <= 5'd0;
                            end
                        end else if (words >= 17'(ACQUIRE_LIMIT)) begin
                            // Data samples near the next edge samples carry the code along
                            // without a reversal, so the offset half a UI away is tried once
                            if (!acquire_retried) begin
                                acquire_retried <= 1'b1;
                                offset <= {1'b0, 4'(offset + 5'd8)};
                                cdr_clear <= 1'b1;
                                words <= 17'd0;
                                reversals <= 4'd0;
                            end else begin
                                state <= STOPPED;
                                error_code <= ERROR_ACQUIRE;
                            end
                        end
                    end

                    SCAN: begin
                        // The votes need the data samples at the set offset while settling
                        if (settling) begin
                            if (words == 17'(TRACK_SETTLE - 1)) begin
                                settling <= 1'b0;
                                offset <= 5'd0;
                            end
                        end else begin
                            step_word <= step_word + 5'd1;
                            check_seed <= step_word >= 5'(STEP_SETTLE) && step_word < 5'(STEP_SETTLE + STEP_SEED);
                            if (step_word >= 5'(STEP_SETTLE + STEP_SEED) + 5'd1 && word_errors != 5'd0)
                                step_clean <= 1'b0;

                            if (step_word == 5'(STEP_WORDS - 1)) begin
                                scan_clean[step[3:0]] <= clean;
                                run_length <= run_length_next;
                                run_start <= run_start_next;
                                if (clean && run_start_next == 5'd0)
                                    head_length <= run_length_next;
                                // A joined run wins only when longer, so the first of equal runs stays
                                if (clean && last_step && joined_length > run_length_next && joined_length > best_length) begin
                                    best_length <= joined_length;
                                    best_start <= run_start_next;
                                end else if (clean && run_length_next > best_length) begin
                                    best_length <= run_length_next;
                                    best_start <= run_start_next;
                                end
                                step_clean <= 1'b1;
                                step <= step + 5'd1;
                                offset <= step + 5'd1;
                                if (last_step) begin
                                    state <= CENTRE;
                                    words <= 17'd0;
                                    walk_index <= 4'd0;
                                    walking <= 1'b0;
                                    run_time <= 10'd0;
                                    walked_time <= 10'd0;
                                end
                            end
                        end

                        if (words >= 17'(SCAN_LIMIT)) begin
                            state <= STOPPED;
                            error_code <= ERROR_SCAN_TIMEOUT;
                        end
                    end

                    CENTRE: begin
                        // A circle clean all round keeps offset 8; no run leaves the pair state to stop
                        if (best_length == 5'(SCAN_STEPS) || best_length == 5'd0) begin
                            centre <= 5'd8;
                            state <= PAIR;
                            words <= 17'd0;
                        end else if (!walking) begin
                            if (walk_last) begin
                                walking <= 1'b1;
                                walk_index <= 4'd0;
                            end else begin
                                run_time <= run_time + 10'(walk_step);
                                walk_index <= walk_index + 4'd1;
                            end
                        end else if ({walked_time, 1'b0} + 11'(walk_step) >= {1'b0, run_time} || walk_last) begin
                            centre <= {1'b0, 4'(best_start[3:0] + walk_index)};
                            state <= PAIR;
                            words <= 17'd0;
                        end else begin
                            walked_time <= walked_time + 10'(walk_step);
                            walk_index <= walk_index + 4'd1;
                        end
                    end

                    PAIR: begin
                        // Centre of the scan, then a search for the crossing with the data code kept:
                        // at each of four edge positions 4 codes apart the held edge code is probed
                        // 4 codes late and 4 early, and the first pairing whose votes turn late, then
                        // early, is taken with that position (review D3). An edge on the eye's centre
                        // or a data sample a bit off both show as the wrong votes here.
                        probe_word <= probe_word + 7'd1;
                        if (words == 17'd0) begin
                            scan_found <= best_length != 5'd0;
                            scan_first <= best_start;
                            scan_last <= last;
                            offset <= centre;
                            pairing <= PAIR_NORMAL;
                            position <= 2'd0;
                            probe <= 6'(PROBE_CODES);
                            probe_word <= 7'd1;
                            late_sums <= '0;
                            early_sums <= '0;
                            if (best_length == 5'd0) begin
                                state <= STOPPED;
                                error_code <= ERROR_NO_EYE;
                            end
                        end else if (probe_word < 7'(PROBE_END)) begin
                            for (int p = 0; p < 3; p++) begin
                                if (probe_word >= 7'(PROBE_SETTLE) && probe_word < 7'(PROBE_SETTLE + PROBE_WORDS))
                                    late_sums[p] <= late_sums[p] + 12'($signed(balances[p]));
                                if (probe_word >= 7'(2 * PROBE_SETTLE + PROBE_WORDS))
                                    early_sums[p] <= early_sums[p] + 12'($signed(balances[p]));
                            end
                            if (probe_word == 7'(PROBE_SETTLE + PROBE_WORDS - 1))
                                probe <= moved - 6'(PROBE_CODES);
                        end else if (found != 2'd3) begin
                            // The move is kept and the data code stays where the scan put it
                            pairing <= found;
                            probe <= moved;
                            keep_probe <= position != 2'd0;
                            state <= ALIGN;
                            words <= 17'd0;
                        end else if (position != 2'd3) begin
                            position <= position + 2'd1;
                            offset <= {1'b0, 4'(offset - 5'(SEARCH_CODES))};
                            probe <= moved + 6'(SEARCH_CODES + PROBE_CODES);
                            probe_word <= 7'd1;
                            late_sums <= '0;
                            early_sums <= '0;
                        end else begin
                            // No crossing found: the scan's centre, and an offset past 8 puts the data samples late
                            probe <= 6'd0;
                            offset <= centre;
                            pairing <= centre >= 5'd8 ? PAIR_EARLIER : PAIR_LATER;
                            state <= ALIGN;
                            words <= 17'd0;
                        end
                    end

                    ALIGN: begin
                        // The write side starts again at the trained offset, after the pair state's moves
                        buffer_start <= words == 17'(ALIGN_START);
                        match_count <= 3'd0;

                        if (skip_align) begin
                            if (words >= 17'(ALIGN_FIRST)) begin
                                state <= TRACK;
                                words <= 17'd0;
                            end
                        end else if (words >= {1'b0, round_trip} && words >= 17'(ALIGN_FIRST) && align_found) begin
                            match_position <= align_position;
                            match_count <= (match_count != 3'd0 && align_position == match_position) ? match_count + 3'd1 : 3'd1;
                            if (match_count == 3'(ALIGN_MATCHES - 1) && align_position == match_position) begin
                                alignment_load <= 1'b1;
                                alignment_value <= align_choice;
                                aligned <= 1'b1;
                                state <= TRACK;
                                words <= 17'd0;
                            end
                        end else if (words >= align_limit) begin
                            state <= STOPPED;
                            error_code <= ERROR_ALIGN;
                        end
                    end

                    TRACK: begin
                        // The TX is back on PRBS one round trip after the request falls
                        if (!word_valid && words >= {1'b0, round_trip}) begin
                            check_seed <= 1'b1;
                            check_clear <= 1'b1;
                            word_valid <= 1'b1;
                        end
                        if (words == 17'h1FFFF)
                            words <= words;
                    end

                    default: begin
                        words <= 17'd0;
                    end
                endcase
            end
        end
    end
endmodule
