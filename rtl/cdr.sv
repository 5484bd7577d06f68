// Bang-bang CDR: votes on the raw word, proportional step and a vote-gated integral into the phase accumulator.
module cdr (
    input  logic        ck,
    input  logic        reset,
    input  logic [15:0] raw_data,            // bit 0 first
    input  logic [15:0] raw_edge,            // edge bit n before data bit n
    input  logic        hold,
    input  logic        tracking,            // 1/8 code a word, else 1 code
    input  logic        clear,               // clear the integral
    input  logic        load,                // phase to load_code
    input  logic [5:0]  load_code,
    input  logic [5:0]  probe,               // codes added to the code, two's complement, for the pairing check
    input  logic        keep,                // the probe moves the phase
    input  logic [1:0]  pairing,             // data samples paired with each edge sample
    output logic [5:0]  code,
    output logic [7:0]  fraction,
    output logic [15:0] integral,            // 1/4096 code a unit
    output logic signed [5:0] balance,       // early minus late votes of the last word
    output logic [2:0][5:0] balances,        // the same for each pairing, two's complement
    output logic        voted,               // the last word held a vote
    output logic        reversal             // the last step opposed the one before
);
    // Phase in 1/4096 code: 6 code bits, 8 fraction bits, 4 bits for the integral's remainder
    logic [17:0] phase;
    logic        last_direction;             // 1 up

    // PAIRINGS
    // Edge n lies between data n-1 and n; after a scan far from offset 8 the data
    // samples can sit a bit later or earlier than that, and the pairing follows.
    localparam logic [1:0] PAIR_EARLIER = 2'd1;  // edge n between data n-2 and n-1
    localparam logic [1:0] PAIR_LATER = 2'd2;    // edge n between data n and n+1

    logic [1:0]  previous_data;              // last two data bits of the word before
    logic        previous_edge;              // last edge bit of the word before
    logic [17:0] data_bits;                  // data bit j-2 in bit j
    logic [16:0] edge_bits;                  // edge bit j-1 in bit j
    logic [2:0]  edge_sample, earlier_bit, later_bit;
    logic [2:0][4:0] early_by, late_by;      // votes of each pairing
    logic [4:0]  early_votes;
    logic [4:0]  late_votes;
    logic signed [5:0] net;
    logic signed [16:0] integral_sum;
    logic signed [15:0] integral_next;
    logic [17:0] proportional;
    logic [17:0] phase_next;

    assign data_bits = {raw_data, previous_data};
    assign edge_bits = {raw_edge, previous_edge};

    // VOTES
    always_comb begin
        early_by = '0;
        late_by = '0;
        edge_sample = 3'd0;
        earlier_bit = 3'd0;
        later_bit = 3'd0;
        for (int n = 0; n < 16; n++) begin
            {edge_sample[0], earlier_bit[0], later_bit[0]} = {edge_bits[n + 1], data_bits[n + 1], data_bits[n + 2]};
            {edge_sample[PAIR_EARLIER], earlier_bit[PAIR_EARLIER], later_bit[PAIR_EARLIER]} =
                {edge_bits[n + 1], data_bits[n], data_bits[n + 1]};
            {edge_sample[PAIR_LATER], earlier_bit[PAIR_LATER], later_bit[PAIR_LATER]} =
                {edge_bits[n], data_bits[n + 1], data_bits[n + 2]};
            for (int p = 0; p < 3; p++) begin
                if (earlier_bit[p] != later_bit[p]) begin
                    if (edge_sample[p] == earlier_bit[p])
                        early_by[p] = early_by[p] + 5'd1;
                    else
                        late_by[p] = late_by[p] + 5'd1;
                end
            end
        end
        early_votes = pairing == PAIR_EARLIER || pairing == PAIR_LATER ? early_by[pairing] : early_by[0];
        late_votes = pairing == PAIR_EARLIER || pairing == PAIR_LATER ? late_by[pairing] : late_by[0];
        net = $signed({1'b0, early_votes}) - $signed({1'b0, late_votes});
    end

    // LOOP FILTER
    always_comb begin
        integral_sum = $signed({integral[15], integral}) + 17'(net);
        if (integral_sum > 17'sd32767)
            integral_next = 16'sh7FFF;
        else if (integral_sum < -17'sd32768)
            integral_next = 16'sh8000;
        else
            integral_next = integral_sum[15:0];

        if (net > 6'sd0)
            proportional = tracking ? 18'd512 : 18'd4096;
        else if (net < 6'sd0)
            proportional = tracking ? -18'd512 : -18'd4096;
        else
            proportional = 18'd0;

        // The integral moves the phase only in a word that holds a vote
        phase_next = phase + proportional;
        if (early_votes != 5'd0 || late_votes != 5'd0)
            phase_next = phase_next + {{2{integral_next[15]}}, integral_next};
    end

    always_ff @(posedge ck or posedge reset) begin
        if (reset) begin
            phase <= 18'd0;
            integral <= 16'd0;
            previous_data <= 2'd0;
            previous_edge <= 1'b0;
            last_direction <= 1'b0;
            balance <= 6'sd0;
            balances <= '0;
            voted <= 1'b0;
            reversal <= 1'b0;
        end else begin
            previous_data <= raw_data[15:14];
            previous_edge <= raw_edge[15];
            balance <= net;
            for (int p = 0; p < 3; p++)
                balances[p] <= {1'b0, early_by[p]} - {1'b0, late_by[p]};
            voted <= early_votes != 5'd0 || late_votes != 5'd0;
            reversal <= 1'b0;

            if (load) begin
                phase <= {load_code, 12'd0};
                integral <= 16'd0;
            end else if (keep) begin
                phase <= phase + {probe, 12'd0};
            end else if (clear) begin
                integral <= 16'd0;
            end else if (!hold) begin
                phase <= phase_next;
                integral <= early_votes != 5'd0 || late_votes != 5'd0 ? integral_next : integral;
                if (net != 6'sd0) begin
                    last_direction <= net > 6'sd0;
                    reversal <= (net > 6'sd0) != last_direction;
                end
            end
        end
    end

    assign code = phase[17:12] + probe;
    assign fraction = phase[11:4];
endmodule
