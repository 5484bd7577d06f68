// Transmit register file: settings, overrides and the read port.
module tx_regs (
    input  logic        ck,
    input  logic        reset,
    input  logic        register_write,
    input  logic [5:0]  register_address,
    input  logic [15:0] register_write_data,
    output logic [15:0] register_read_data,

    // CONTROL AND SETTINGS
    output logic        restart_zcal,
    output logic        impedance_override,
    output logic        send_user_word,
    output logic        invert_dec,
    output logic        keep_parked,
    output logic        half_rate_setting,
    output logic [3:0]  zp_setting,
    output logic [3:0]  zn_setting,
    output logic [15:0] zcal_settle,
    output logic [15:0] clock_start,

    // STATUS
    input  logic [7:0]  status,
    input  logic [3:0]  zp,
    input  logic [3:0]  zn
);
    logic [15:0] read_value;
    logic [1:0]  mode;                       // half rate, idle enable

    assign half_rate_setting = mode[0];

    // WRITES
    always_ff @(posedge ck or posedge reset) begin
        if (reset) begin
            restart_zcal <= 1'b0;
            impedance_override <= 1'b0;
            send_user_word <= 1'b0;
            invert_dec <= 1'b0;
            keep_parked <= 1'b0;
            mode <= 2'd0;
            zp_setting <= 4'd8;
            zn_setting <= 4'd8;
            zcal_settle <= 16'd16;
            clock_start <= 16'd16;
        end else begin
            restart_zcal <= 1'b0;

            if (register_write) begin
                case (register_address)
                    6'h01: begin
                        restart_zcal <= register_write_data[0];
                        impedance_override <= register_write_data[1];
                        send_user_word <= register_write_data[2];
                        invert_dec <= register_write_data[3];
                        keep_parked <= register_write_data[4];
                    end
                    6'h02: mode <= register_write_data[1:0];
                    6'h03: {zn_setting, zp_setting} <= register_write_data[7:0];
                    6'h04: zcal_settle <= register_write_data;
                    6'h05: clock_start <= register_write_data;
                    default: ;
                endcase
            end
        end
    end

    // READS
    always_comb begin
        case (register_address)
            6'h00: read_value = {8'd0, status};
            6'h01: read_value = {11'd0, keep_parked, invert_dec, send_user_word, impedance_override, 1'b0};
            6'h02: read_value = {14'd0, mode};
            6'h03: read_value = {8'd0, zn, zp};
            6'h04: read_value = zcal_settle;
            6'h05: read_value = clock_start;
            default: read_value = 16'd0;
        endcase
    end

    always_ff @(posedge ck or posedge reset) begin
        if (reset)
            register_read_data <= 16'd0;
        else
            register_read_data <= read_value;
    end
endmodule
