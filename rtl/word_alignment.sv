// Gearbox alignment: loaded by training, then moved one bit with each sel step.
module word_alignment (
    input  logic       ck,
    input  logic       reset,
    input  logic       load,
    input  logic [4:0] load_value,
    input  logic       follow,
    input  logic       step_up,
    input  logic       step_down,
    input  logic [2:0] step_delay,           // words from a sel change to the words it moves, 1..7
    output logic [4:0] alignment,
    output logic       slip                  // left 0..31, a word repeated or lost
);
    logic [7:1] up_delayed;
    logic [7:1] down_delayed;
    logic       up;
    logic       down;

    assign up = step_delay != 3'd0 && up_delayed[step_delay];
    assign down = step_delay != 3'd0 && down_delayed[step_delay];

    always_ff @(posedge ck or posedge reset) begin
        if (reset) begin
            up_delayed <= '0;
            down_delayed <= '0;
            alignment <= 5'd16;
            slip <= 1'b0;
        end else begin
            up_delayed <= {up_delayed[6:1], step_up && follow};
            down_delayed <= {down_delayed[6:1], step_down && follow};

            if (load) begin
                alignment <= load_value;
                slip <= 1'b0;
            end else if (up) begin
                alignment <= alignment == 5'd31 ? 5'd16 : alignment + 5'd1;
                slip <= slip || alignment == 5'd31;
            end else if (down) begin
                alignment <= alignment == 5'd0 ? 5'd15 : alignment - 5'd1;
                slip <= slip || alignment == 5'd0;
            end
        end
    end
endmodule
