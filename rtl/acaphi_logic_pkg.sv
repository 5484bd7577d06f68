// Constants and the PRBS7 step shared by the transmit and receive logic.
package acaphi_logic_pkg;
    // Alignment word, bit 0 first; its 16 rotations all differ
    localparam logic [15:0] ALIGN_WORD = 16'h1ACF;

    // PRBS7 seed
    localparam logic [6:0] PRBS_SEED = 7'h7F;

    // Sixteen PRBS7 bits after a history of seven (b[n-7] in bit 0), b[n] = b[n-6] ^ b[n-7]
    function automatic logic [15:0] prbs_extend(input logic [6:0] history);
        logic [22:0] bits;
        bits = {16'd0, history};
        for (int i = 0; i < 16; i++)
            bits[i + 7] = bits[i + 1] ^ bits[i];
        return bits[22:7];
    endfunction

    // Ones in a word
    function automatic logic [4:0] count_ones(input logic [15:0] word);
        logic [4:0] total;
        total = 5'd0;
        for (int i = 0; i < 16; i++)
            total = total + {4'd0, word[i]};
        return total;
    endfunction
endpackage
