// Both dies' logic in one top for the synthesis flow.
module acaphi_logic (
    // TRANSMIT
    input  logic        tx_ck1,
    input  logic        tx_ck2,
    input  logic        tx_reset,
    output logic [7:0]  tx_serial_data,
    output logic [15:0] tx_word_sent,
    input  logic [15:0] tx_user_word,
    input  logic        tx_pattern_request,
    output logic [3:0]  tx_zp,
    output logic [3:0]  tx_zn,
    output logic [3:0]  tx_zcal_zp,
    output logic [3:0]  tx_zcal_zn,
    output logic        tx_zcal_leg,
    output logic        tx_zcal_ck,
    input  logic        tx_zcal_dec,
    output logic        tx_clock_run,
    input  logic        tx_idle,
    output logic        tx_clock_parked,
    output logic        tx_half_rate,
    input  logic        tx_register_write,
    input  logic [5:0]  tx_register_address,
    input  logic [15:0] tx_register_write_data,
    output logic [15:0] tx_register_read_data,

    // RECEIVE
    input  logic        rx_ck1,
    input  logic        rx_ck2,
    input  logic        rx_reset,
    input  logic [15:0] rx_deser_q,
    output logic        rx_deser_wstart,
    output logic [1:0]  rx_deser_wphase,
    output logic        rx_divider_reset,
    output logic [17:0] rx_data_i,            // t15..t0, sq, si
    output logic [17:0] rx_data_q,
    output logic [17:0] rx_edge_i,
    output logic [17:0] rx_edge_q,
    output logic [5:0]  rx_data_code,
    output logic [5:0]  rx_edge_code,
    output logic [39:0] rx_trims,             // trim k in bits 5k+4:5k
    output logic        rx_amp_cal,
    output logic        rx_tail_enable,
    input  logic        rx_idle,
    output logic        rx_half_rate,
    output logic        rx_pattern_request,
    output logic [15:0] rx_word_received,
    output logic        rx_word_valid,
    output logic        rx_training_done,
    output logic        rx_training_error,
    input  logic        rx_register_write,
    input  logic [5:0]  rx_register_address,
    input  logic [15:0] rx_register_write_data,
    output logic [15:0] rx_register_read_data
);
    tx_logic tx (
        .ck1(tx_ck1), .ck2(tx_ck2), .reset(tx_reset),
        .serial_data(tx_serial_data), .word_sent(tx_word_sent), .user_word(tx_user_word),
        .pattern_request(tx_pattern_request),
        .zp(tx_zp), .zn(tx_zn), .zcal_zp(tx_zcal_zp), .zcal_zn(tx_zcal_zn),
        .zcal_leg(tx_zcal_leg), .zcal_ck(tx_zcal_ck), .zcal_dec(tx_zcal_dec),
        .clock_run(tx_clock_run), .idle(tx_idle), .clock_parked(tx_clock_parked), .half_rate(tx_half_rate),
        .register_write(tx_register_write), .register_address(tx_register_address),
        .register_write_data(tx_register_write_data), .register_read_data(tx_register_read_data)
    );

    rx_logic rx (
        .ck1(rx_ck1), .ck2(rx_ck2), .reset(rx_reset),
        .deser_q(rx_deser_q), .deser_wstart(rx_deser_wstart), .deser_wphase(rx_deser_wphase), .divider_reset(rx_divider_reset),
        .data_i_si(rx_data_i[0]), .data_i_sq(rx_data_i[1]), .data_i_t(rx_data_i[17:2]),
        .data_q_si(rx_data_q[0]), .data_q_sq(rx_data_q[1]), .data_q_t(rx_data_q[17:2]),
        .edge_i_si(rx_edge_i[0]), .edge_i_sq(rx_edge_i[1]), .edge_i_t(rx_edge_i[17:2]),
        .edge_q_si(rx_edge_q[0]), .edge_q_sq(rx_edge_q[1]), .edge_q_t(rx_edge_q[17:2]),
        .data_code(rx_data_code), .edge_code(rx_edge_code),
        .trim0(rx_trims[4:0]), .trim1(rx_trims[9:5]), .trim2(rx_trims[14:10]), .trim3(rx_trims[19:15]),
        .trim4(rx_trims[24:20]), .trim5(rx_trims[29:25]), .trim6(rx_trims[34:30]), .trim7(rx_trims[39:35]),
        .amp_cal(rx_amp_cal), .tail_enable(rx_tail_enable), .idle(rx_idle), .half_rate(rx_half_rate),
        .pattern_request(rx_pattern_request), .word_received(rx_word_received), .word_valid(rx_word_valid),
        .training_done(rx_training_done), .training_error(rx_training_error),
        .register_write(rx_register_write), .register_address(rx_register_address),
        .register_write_data(rx_register_write_data), .register_read_data(rx_register_read_data)
    );
endmodule
