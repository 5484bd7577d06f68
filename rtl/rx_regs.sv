// Receive register file: settings, overrides and the read port.
module rx_regs (
    input  logic        ck,
    input  logic        reset,
    input  logic        register_write,
    input  logic [5:0]  register_address,
    input  logic [15:0] register_write_data,
    output logic [15:0] register_read_data,

    // CONTROL AND SETTINGS
    output logic        restart,
    output logic        check_restart,
    output logic        hold,
    output logic        edge_override,
    output logic        offset_override,
    output logic        trim_override,
    output logic        alignment_override,
    output logic        half_rate_setting,
    output logic [5:0]  edge_setting,
    output logic [4:0]  offset_setting,
    output logic [1:0]  pairing_setting,
    output logic [5:0]  dclk_phase,
    output logic [5:0]  alignment_setting,
    output logic [15:0] bias_wait,
    output logic [15:0] round_trip,
    output logic [15:0] align_timeout,
    output logic [39:0] trim_setting,
    output logic [15:0][4:0] code_steps,    // interpolator step at each weight, eighths of a code

    // STATUS
    input  logic [15:0] status,
    input  logic [5:0]  edge_code,
    input  logic [7:0]  fraction,
    input  logic [4:0]  offset,
    input  logic [1:0]  pairing,
    input  logic [5:0]  data_code,
    input  logic [7:0]  wraps,
    input  logic [1:0]  wphase,
    input  logic [7:0]  start_entry,
    input  logic [7:0]  start_fill,
    input  logic [5:0]  alignment,
    input  logic [7:0]  cal_failed,
    input  logic [15:0] integral,
    input  logic [39:0] trims,
    input  logic [31:0] prbs_errors,
    input  logic [31:0] prbs_bits,
    input  logic [15:0] scan,
    input  logic [15:0] vote_balance,
    input  logic [15:0] scan_clean
);
    logic [15:0] read_value;
    logic [1:0]  mode;                       // half rate, idle enable

    assign half_rate_setting = mode[0];

    // WRITES
    always_ff @(posedge ck or posedge reset) begin
        if (reset) begin
            restart <= 1'b0;
            check_restart <= 1'b0;
            hold <= 1'b0;
            edge_override <= 1'b0;
            offset_override <= 1'b0;
            trim_override <= 1'b0;
            alignment_override <= 1'b0;
            mode <= 2'd0;
            edge_setting <= 6'd0;
            offset_setting <= 5'd8;
            pairing_setting <= 2'd0;
            dclk_phase <= 6'd0;
            alignment_setting <= 6'd24;
            bias_wait <= 16'd64;
            round_trip <= 16'd32;
            align_timeout <= 16'd128;
            for (int k = 0; k < 8; k++)
                trim_setting[5 * k +: 5] <= 5'd16;
            for (int w = 0; w < 16; w++)
                code_steps[w] <= 5'd8;
        end else begin
            restart <= 1'b0;
            check_restart <= 1'b0;

            if (register_write) begin
                case (register_address)
                    6'h01: begin
                        restart <= register_write_data[0];
                        hold <= register_write_data[1];
                        edge_override <= register_write_data[2];
                        offset_override <= register_write_data[3];
                        trim_override <= register_write_data[4];
                        alignment_override <= register_write_data[6];
                        check_restart <= register_write_data[7];
                    end
                    6'h02: mode <= register_write_data[1:0];
                    6'h03: edge_setting <= register_write_data[5:0];
                    6'h04: {pairing_setting, offset_setting} <= {register_write_data[9:8], register_write_data[4:0]};
                    6'h07: dclk_phase <= register_write_data[5:0];
                    6'h0A: alignment_setting <= register_write_data[5:0] > 6'd47 ? 6'd47 : register_write_data[5:0];
                    6'h0B: bias_wait <= register_write_data;
                    6'h0C: round_trip <= register_write_data;
                    6'h0D: align_timeout <= register_write_data;
                    6'h10, 6'h11, 6'h12, 6'h13, 6'h14, 6'h15, 6'h16, 6'h17:
                        trim_setting[5 * register_address[2:0] +: 5] <= register_write_data[4:0];
                    6'h20, 6'h21, 6'h22, 6'h23, 6'h24, 6'h25, 6'h26, 6'h27,
                    6'h28, 6'h29, 6'h2A, 6'h2B, 6'h2C, 6'h2D, 6'h2E, 6'h2F:
                        code_steps[register_address[3:0]] <= register_write_data[4:0];
                    default: ;
                endcase
            end
        end
    end

    // READS
    always_comb begin
        case (register_address)
            6'h00: read_value = status;
            6'h01: read_value = {9'd0, alignment_override, 1'b0, trim_override, offset_override,
                                 edge_override, hold, 1'b0};
            6'h02: read_value = {14'd0, mode};
            6'h03: read_value = {fraction, 2'd0, edge_code};
            6'h04: read_value = {6'd0, pairing, 3'd0, offset};
            6'h05: read_value = {wraps, 2'd0, data_code};
            6'h06: read_value = {6'd0, wphase, start_fill};
            6'h07: read_value = {10'd0, dclk_phase};
            6'h08: read_value = {8'd0, start_entry};
            6'h0A: read_value = {10'd0, alignment};
            6'h0B: read_value = bias_wait;
            6'h0C: read_value = round_trip;
            6'h0D: read_value = align_timeout;
            6'h0E: read_value = {8'd0, cal_failed};
            6'h0F: read_value = integral;
            6'h10, 6'h11, 6'h12, 6'h13, 6'h14, 6'h15, 6'h16, 6'h17:
                read_value = {11'd0, trims[5 * register_address[2:0] +: 5]};
            6'h18: read_value = prbs_errors[15:0];
            6'h19: read_value = prbs_errors[31:16];
            6'h1A: read_value = prbs_bits[15:0];
            6'h1B: read_value = prbs_bits[31:16];
            6'h1C: read_value = scan;
            6'h1D: read_value = vote_balance;
            6'h1E: read_value = scan_clean;
            6'h20, 6'h21, 6'h22, 6'h23, 6'h24, 6'h25, 6'h26, 6'h27,
            6'h28, 6'h29, 6'h2A, 6'h2B, 6'h2C, 6'h2D, 6'h2E, 6'h2F:
                read_value = {11'd0, code_steps[register_address[3:0]]};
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
