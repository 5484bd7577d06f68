// Transmit logic: PRBS7 or alignment words through the 2:1 gearbox, impedance calibration and the forwarded-clock start.
module tx_logic (
    input  logic        ck1,                  // TX word clock, 1 GHz
    input  logic        ck2,                  // TX 2 GHz, rises with ck1
    input  logic        reset,                // asynchronous, active high

    // SERIAL DATA
    output logic [7:0]  serial_data,          // ck2, bit k leaves in slot k
    output logic [15:0] word_sent,            // ck1, word now in the gearbox
    input  logic [15:0] user_word,            // ck1, sent when control bit 2 is set

    // PATTERN REQUEST
    input  logic        pattern_request,      // asynchronous, from the controller

    // IMPEDANCE
    output logic [3:0]  zp,                   // driver pull-up code
    output logic [3:0]  zn,                   // driver pull-down code
    output logic [3:0]  zcal_zp,              // replica pull-up code
    output logic [3:0]  zcal_zn,              // replica pull-down code
    output logic        zcal_leg,             // replica leg select
    output logic        zcal_ck,              // replica slicer clock
    input  logic        zcal_dec,             // replica decision

    // FORWARDED CLOCK, IDLE AND MODE
    output logic        clock_run,            // forwarded clock on, word boundary
    input  logic        idle,                 // asynchronous, from the controller
    output logic        clock_parked,         // report to the controller
    output logic        half_rate,            // mode bit to the TX div2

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

    // SYNCHRONISERS
    logic request_seen;
    logic idle_seen;                         // idle is reserved: status only
    logic dec_seen;

    synchroniser request_synchroniser (.ck(ck1), .reset(reset1), .level(pattern_request), .level_synced(request_seen));
    synchroniser idle_synchroniser (.ck(ck1), .reset(reset1), .level(idle), .level_synced(idle_seen));
    synchroniser dec_synchroniser (.ck(ck1), .reset(reset1), .level(zcal_dec), .level_synced(dec_seen));

    // REGISTERS
    logic        restart_zcal;
    logic        impedance_override;
    logic        send_user_word;
    logic        invert_dec;
    logic        keep_parked;
    logic        half_rate_setting;
    logic [3:0]  zp_setting;
    logic [3:0]  zn_setting;
    logic [15:0] zcal_settle;
    logic [15:0] clock_start;
    logic [7:0]  status;

    tx_regs regs (
        .ck(ck1), .reset(reset1),
        .register_write, .register_address, .register_write_data, .register_read_data,
        .restart_zcal, .impedance_override, .send_user_word, .invert_dec, .keep_parked, .half_rate_setting,
        .zp_setting, .zn_setting, .zcal_settle, .clock_start,
        .status, .zp, .zn
    );

    // WORDS
    logic [15:0] prbs_word;
    logic [15:0] word;
    logic        sending_alignment;

    prbs_gen prbs_gen (.ck(ck1), .reset(reset1), .word(prbs_word));

    always_comb begin
        if (request_seen)
            word = ALIGN_WORD;
        else if (send_user_word)
            word = user_word;
        else
            word = prbs_word;
    end

    always_ff @(posedge ck1 or posedge reset1) begin
        if (reset1) begin
            word_sent <= 16'd0;
            sending_alignment <= 1'b0;
        end else begin
            word_sent <= word;
            sending_alignment <= request_seen;
        end
    end

    tx_gearbox gearbox (.ck1, .ck2, .reset1, .reset2, .word, .serial_data);

    // IMPEDANCE CALIBRATION
    logic started;
    logic zcal_busy;
    logic zcal_done;
    logic zcal_rail;

    always_ff @(posedge ck1 or posedge reset1) begin
        if (reset1)
            started <= 1'b0;
        else
            started <= 1'b1;
    end

    zcal zcal (
        .ck(ck1), .reset(reset1), .start(!started || restart_zcal), .dec(dec_seen), .invert(invert_dec),
        .settle(zcal_settle), .zp_code(zcal_zp), .zn_code(zcal_zn), .leg(zcal_leg), .zcal_ck,
        .busy(zcal_busy), .done(zcal_done), .rail(zcal_rail)
    );

    // The driver keeps code 8 until both legs are calibrated
    always_ff @(posedge ck1 or posedge reset1) begin
        if (reset1) begin
            zp <= 4'd8;
            zn <= 4'd8;
        end else if (impedance_override) begin
            zp <= zp_setting;
            zn <= zn_setting;
        end else if (zcal_done) begin
            zp <= zcal_zp;
            zn <= zcal_zn;
        end
    end

    // FORWARDED CLOCK
    logic [15:0] start_words;
    logic        clock_ready;

    always_ff @(posedge ck1 or posedge reset1) begin
        if (reset1) begin
            start_words <= 16'd0;
            clock_ready <= 1'b0;
            clock_run <= 1'b0;
            clock_parked <= 1'b1;
            half_rate <= 1'b0;
        end else begin
            if (zcal_done && !clock_ready) begin
                start_words <= start_words + 16'd1;
                clock_ready <= start_words + 16'd1 >= clock_start;
            end
            clock_run <= clock_ready && !keep_parked;
            clock_parked <= !(clock_ready && !keep_parked);
            half_rate <= half_rate_setting;
        end
    end

    assign status = {idle_seen, clock_parked, clock_run, sending_alignment, request_seen, zcal_rail, zcal_busy, zcal_done};
endmodule
