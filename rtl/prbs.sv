// Pattern generator
`timescale 1ns/1ps

module prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        advance,
    input  logic [2:0]  mode,
    output logic [15:0] word
);
    localparam logic [2:0] PAT_PRBS7  = 3'd0;
    localparam logic [2:0] PAT_PRBS15 = 3'd1;
    localparam logic [2:0] PAT_CLK10  = 3'd2;
    localparam logic [2:0] PAT_CLK01  = 3'd3;
    localparam logic [2:0] PAT_FRAME  = 3'd4;

    logic [6:0]  state7, state7_next;
    logic [14:0] state15, state15_next;
    logic [15:0] bits7, bits15;
    logic [15:0] word_now;

    // Step PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1) by one word,
    // bit 0 first, new bit shifted in at bit 0 as in wendqs/prbs.py
    function automatic logic [22:0] step7(input logic [6:0] s);
        logic [15:0] w;
        for (int i = 0; i < 16; i++) begin
            w[i] = s[6] ^ s[5];
            s    = {s[5:0], w[i]};
        end
        return {s, w};
    endfunction

    function automatic logic [30:0] step15(input logic [14:0] s);
        logic [15:0] w;
        for (int i = 0; i < 16; i++) begin
            w[i] = s[14] ^ s[13];
            s    = {s[13:0], w[i]};
        end
        return {s, w};
    endfunction

    assign {state7_next, bits7}   = step7(state7);
    assign {state15_next, bits15} = step15(state15);

    always_comb begin
        case (mode)
            PAT_PRBS7:  word_now = bits7;
            PAT_PRBS15: word_now = bits15;
            PAT_CLK10:  word_now = 16'h5555;
            PAT_CLK01:  word_now = 16'hAAAA;
            PAT_FRAME:  word_now = 16'h00FF;
            default:    word_now = 16'h0000;
        endcase
    end

    // The state steps where a word is taken (every second cycle), and the
    // word is registered in the cycle between, so the gearbox takes it from
    // a register.  A change of mode shows one word later.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state7  <= 7'h7F;
            state15 <= 15'h7FFF;
            word    <= 16'h0000;
        end else begin
            if (advance) begin
                state7  <= state7_next;
                state15 <= state15_next;
            end
            word <= word_now;
        end
    end
endmodule
