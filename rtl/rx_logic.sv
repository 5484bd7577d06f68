// Receive logic on the fixed clocks: CDR, interpolator decode, slicer trims, gearbox, PRBS check and training.
module rx_logic (
    input  logic        ck1,                  // RX fixed 1 GHz from rx_deser
    input  logic        ck2,                  // RX fixed 2 GHz from rx_deser
    input  logic        reset,                // asynchronous, active high

    // DESERIALISER
    input  logic [15:0] deser_q,              // ck2, q0..q7 data, q8..q15 edges
    output logic        deser_wstart,         // ck2, write start of both buffer sides, low holds them
    output logic [1:0]  deser_wphase,         // write launch phase, wphase0 is bit 0
    output logic        divider_reset,        // div2 and rx_deser rst

    // INTERPOLATORS
    output logic        data_i_si,
    output logic        data_i_sq,
    output logic [15:0] data_i_t,
    output logic        data_q_si,
    output logic        data_q_sq,
    output logic [15:0] data_q_t,
    output logic        edge_i_si,
    output logic        edge_i_sq,
    output logic [15:0] edge_i_t,
    output logic        edge_q_si,
    output logic        edge_q_sq,
    output logic [15:0] edge_q_t,
    output logic [5:0]  data_code,
    output logic [5:0]  edge_code,

    // SLICERS AND ANALOG CONTROL
    output logic [4:0]  trim0,                // data slicers 0..3
    output logic [4:0]  trim1,
    output logic [4:0]  trim2,
    output logic [4:0]  trim3,
    output logic [4:0]  trim4,                // edge slicers 0..3
    output logic [4:0]  trim5,
    output logic [4:0]  trim6,
    output logic [4:0]  trim7,
    output logic        amp_cal,
    output logic        tail_enable,
    input  logic        idle,                 // asynchronous, from the controller
    output logic        half_rate,            // mode bit to div2

    // TRAINING AND WORDS
    output logic        pattern_request,      // ck1, to the controller
    output logic [15:0] word_received,        // ck1, aligned, bit 0 earliest
    output logic        word_valid,
    output logic        training_done,
    output logic        training_error,

    // REGISTERS
    input  logic        register_write,
    input  logic [5:0]  register_address,
    input  logic [15:0] register_write_data,
    output logic [15:0] register_read_data
);

    import acaphi_logic_pkg::*;

    // RESETS
    logic reset1;
    logic reset2;

    reset_sync reset_sync1 (.ck(ck1), .reset(reset), .reset_synced(reset1));
    reset_sync reset_sync2 (.ck(ck2), .reset(reset), .reset_synced(reset2));

    // Idle is reserved: its request only shows in the status register
    logic idle_seen;

    synchroniser idle_synchroniser (.ck(ck1), .reset(reset1), .level(idle), .level_synced(idle_seen));

    // REGISTERS
    logic        restart;
    logic        check_restart;
    logic        hold;
    logic        edge_override;
    logic        offset_override;
    logic        trim_override;
    logic        alignment_override;
    logic        half_rate_setting;
    logic [5:0]  edge_setting;
    logic [4:0]  offset_setting;
    logic [1:0]  pairing_setting;
    logic [5:0]  dclk_phase;
    logic [5:0]  alignment_setting;
    logic [15:0] bias_wait;
    logic [15:0] round_trip;
    logic [15:0] align_timeout;
    logic [39:0] trim_setting;
    logic [15:0][4:0] code_steps;
    logic [15:0] status;

    // Signals between the blocks
    logic [15:0] raw_data;
    logic [15:0] raw_edge;
    logic [55:0] window;
    logic [5:0]  alignment;
    logic        alignment_kept;
    logic        slip;
    logic [5:0]  edge_code_next;
    logic [7:0]  fraction;
    logic [15:0] integral;
    logic signed [5:0] balance;
    logic [2:0][5:0] balances;
    logic        voted;
    logic        reversal;
    logic [4:0]  offset;
    logic [4:0]  trained_offset;
    logic [1:0]  pairing;
    logic [1:0]  trained_pairing;
    logic [5:0]  probe;
    logic        keep_probe;
    logic [5:0]  data_code_next;
    logic [7:0]  wraps;
    logic [1:0]  wphase;
    logic [7:0]  start_entry;
    logic [7:0]  start_fill;
    logic        moved_valid;
    logic signed [7:0] moved;
    logic [39:0] cal_trims;
    logic [39:0] trims;
    logic        cal_busy;
    logic        cal_done;
    logic [7:0]  cal_failed;
    logic [4:0]  word_errors;
    logic [31:0] prbs_errors;
    logic [31:0] prbs_bits;
    logic        align_found;
    logic [5:0]  align_position;
    logic [15:0] vote_balance;

    // Training outputs
    logic        cal_start;
    logic        cdr_hold;
    logic        cdr_tracking;
    logic        cdr_clear;
    logic        buffer_start;
    logic        check_seed;
    logic        check_count;
    logic        check_clear;
    logic        request;
    logic        alignment_load;
    logic [5:0]  alignment_value;
    logic        aligned;
    logic [3:0]  state;
    logic [3:0]  error_code;
    logic        done;
    logic        failed;
    logic        valid;
    logic [15:0] scan_clean;
    logic [4:0]  scan_first;
    logic [4:0]  scan_last;
    logic        scan_found;

    rx_regs regs (
        .ck(ck1), .reset(reset1),
        .register_write, .register_address, .register_write_data, .register_read_data,
        .restart, .check_restart, .hold, .edge_override, .offset_override, .trim_override,
        .alignment_override, .half_rate_setting, .edge_setting, .offset_setting, .pairing_setting,
        .dclk_phase, .alignment_setting, .bias_wait, .round_trip,
        .align_timeout, .trim_setting, .code_steps,
        .status, .edge_code(edge_code_next), .fraction, .offset, .pairing, .data_code(data_code_next), .wraps,
        .wphase, .start_entry, .start_fill, .alignment, .cal_failed, .integral, .trims, .prbs_errors, .prbs_bits,
        .scan({scan_found, 2'd0, scan_last, 3'd0, scan_first}), .vote_balance, .scan_clean
    );

    assign status = {1'b0, idle_seen, request, slip, cdr_tracking, aligned, failed, done, error_code, state};

    // GEARBOX AND ALIGNMENT
    rx_gearbox gearbox (
        .ck1, .ck2, .reset1, .reset2, .deser_q, .alignment,
        .raw_data, .raw_edge, .window, .word(word_received)
    );

    word_alignment word_alignment (
        .ck(ck1), .reset(reset1),
        .load(alignment_override || alignment_load),
        .load_value(alignment_override ? alignment_setting : alignment_value),
        .forget(failed), .correct(moved_valid), .entries(moved),
        .alignment, .kept(alignment_kept), .slip
    );

    align_search align_search (.window, .found(align_found), .position(align_position));

    // CDR AND CODES
    cdr cdr (
        .ck(ck1), .reset(reset1), .raw_data, .raw_edge,
        .hold(cdr_hold || hold), .tracking(cdr_tracking), .clear(cdr_clear),
        .load(edge_override), .load_code(edge_setting), .probe, .keep(keep_probe), .pairing,
        .code(edge_code_next), .fraction, .integral, .balance, .balances, .voted, .reversal
    );

    assign offset = offset_override ? offset_setting : trained_offset;
    assign pairing = offset_override ? pairing_setting : trained_pairing;

    data_phase data_phase (
        .ck(ck1), .reset(reset1), .edge_code(edge_code_next), .offset, .dclk_phase, .start(buffer_start),
        .data_code(data_code_next), .wraps, .wphase, .start_entry, .start_fill, .moved_valid, .moved
    );

    // WRITE START
    // wstart falls with a start for two words, so both buffer sides stop and empty, and rises again.
    // wphase changes only in the word after wstart fell, so it is static around both edges.
    logic [1:0] start_low;
    logic       start_level;

    always_ff @(posedge ck1 or posedge reset1) begin
        if (reset1) begin
            start_low <= 2'd0;
            start_level <= 1'b0;
            deser_wphase <= 2'd0;
        end else begin
            if (buffer_start) begin
                start_low <= 2'd2;
                start_level <= 1'b0;
            end else if (start_low != 2'd0) begin
                start_low <= start_low - 2'd1;
                start_level <= start_low == 2'd1;
            end
            if (start_low == 2'd2)
                deser_wphase <= wphase;
        end
    end

    always_ff @(posedge ck2 or posedge reset2) begin
        if (reset2)
            deser_wstart <= 1'b0;
        else
            deser_wstart <= start_level;
    end

    // Early minus late votes since training reached track, saturating
    always_ff @(posedge ck1 or posedge reset1) begin
        if (reset1) begin
            vote_balance <= 16'd0;
        end else if (!done) begin
            vote_balance <= 16'd0;
        end else if (voted) begin
            if ($signed(vote_balance) > 16'sd32000 && balance > 6'sd0)
                vote_balance <= 16'sh7FFF;
            else if ($signed(vote_balance) < -16'sd32000 && balance < 6'sd0)
                vote_balance <= 16'sh8000;
            else
                vote_balance <= vote_balance + 16'(balance);
        end
    end

    // SLICER TRIMS
    // rx_deser writes slicers 3, 0, 1, 2 of a cycle as one entry, the order of the former select 2
    offset_cal offset_cal (
        .ck(ck1), .reset(reset1), .start(cal_start), .raw_data, .raw_edge, .sel(2'd2),
        .trims(cal_trims), .busy(cal_busy), .done(cal_done), .failed(cal_failed)
    );

    assign trims = trim_override ? trim_setting : cal_trims;

    // PRBS CHECK
    prbs_check prbs_check (
        .ck(ck1), .reset(reset1), .word(word_received),
        .seed(check_seed || check_restart), .count(check_count), .clear(check_clear || check_restart),
        .word_errors, .errors(prbs_errors), .bits(prbs_bits)
    );

    // TRAINING
    training training (
        .ck(ck1), .reset(reset1), .restart,
        .bias_wait, .round_trip, .align_timeout, .offset_setting, .pairing_setting, .code_steps,
        .skip_offset_cal(trim_override), .skip_acquire(edge_override), .skip_scan(offset_override),
        .skip_align(alignment_override),
        .cal_start, .cal_done, .cal_failed,
        .reversal, .edge_weight(edge_code_next[3:0]), .balances, .cdr_hold, .cdr_tracking, .cdr_clear, .offset(trained_offset), .probe, .keep_probe,
        .pairing(trained_pairing), .buffer_start,
        .word_errors, .check_seed, .check_count, .check_clear,
        .align_found, .align_position, .alignment_kept, .kept_alignment(alignment),
        .pattern_request(request), .alignment_load, .alignment_value, .aligned,
        .state, .error_code, .done, .failed, .word_valid(valid),
        .scan_clean, .scan_first, .scan_last, .scan_found
    );

    // OUTPUT REGISTERS
    // The codes leave with the mixer lines that carry them.
    logic        data_i_si_next, data_i_sq_next, data_q_si_next, data_q_sq_next;
    logic        edge_i_si_next, edge_i_sq_next, edge_q_si_next, edge_q_sq_next;
    logic [15:0] data_i_t_next, data_q_t_next, edge_i_t_next, edge_q_t_next;

    pi_decode data_i (.code(data_code_next), .si(data_i_si_next), .sq(data_i_sq_next), .t(data_i_t_next));
    pi_decode data_q (.code(data_code_next + 6'd16), .si(data_q_si_next), .sq(data_q_sq_next), .t(data_q_t_next));
    pi_decode edge_i (.code(edge_code_next), .si(edge_i_si_next), .sq(edge_i_sq_next), .t(edge_i_t_next));
    pi_decode edge_q (.code(edge_code_next + 6'd16), .si(edge_q_si_next), .sq(edge_q_sq_next), .t(edge_q_t_next));

    always_ff @(posedge ck1 or posedge reset1) begin
        if (reset1) begin
            {data_i_si, data_i_sq, data_i_t} <= {1'b0, 1'b0, 16'h00FF};
            {data_q_si, data_q_sq, data_q_t} <= {1'b1, 1'b0, 16'h00FF};
            {edge_i_si, edge_i_sq, edge_i_t} <= {1'b0, 1'b0, 16'hFFFF};
            {edge_q_si, edge_q_sq, edge_q_t} <= {1'b1, 1'b0, 16'h0000};
            data_code <= 6'd8;
            edge_code <= 6'd0;
            {trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0} <= {8{5'd16}};
            amp_cal <= 1'b0;
            half_rate <= 1'b0;
            pattern_request <= 1'b0;
            word_valid <= 1'b0;
            training_done <= 1'b0;
            training_error <= 1'b0;
        end else begin
            {data_i_si, data_i_sq, data_i_t} <= {data_i_si_next, data_i_sq_next, data_i_t_next};
            {data_q_si, data_q_sq, data_q_t} <= {data_q_si_next, data_q_sq_next, data_q_t_next};
            {edge_i_si, edge_i_sq, edge_i_t} <= {edge_i_si_next, edge_i_sq_next, edge_i_t_next};
            {edge_q_si, edge_q_sq, edge_q_t} <= {edge_q_si_next, edge_q_sq_next, edge_q_t_next};
            data_code <= data_code_next;
            edge_code <= edge_code_next;
            {trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0} <= trims;
            amp_cal <= cal_busy;
            half_rate <= half_rate_setting;
            pattern_request <= request;
            word_valid <= valid;
            training_done <= done;
            training_error <= failed;
        end
    end

    // Idle is not built: the tails stay on and only reset holds the dividers
    assign tail_enable = 1'b1;
    assign divider_reset = reset;
endmodule
