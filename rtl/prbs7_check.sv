// Self-synchronising PRBS7 checker
`timescale 1ns/1ps

module prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  bits,
    input  logic        count,
    output logic [11:0] errors,
    output logic [11:0] ones
);
    logic [6:0] history, history_next;
    logic [2:0] new_errors;
    logic [2:0] new_ones;

    // Check four bits, bits[0] first, each against the seven before it.  An
    // all-zero history counts as an error too, because a stuck-at-0 stream
    // obeys the recurrence.
    function automatic logic [12:0] check4(input logic [6:0] h, input logic [3:0] b);
        logic [2:0] e;
        logic [2:0] o;
        e = 3'd0;
        o = 3'd0;
        for (int i = 0; i < 4; i++) begin
            if (b[i] != (h[6] ^ h[5]) || h == 7'd0)
                e = e + 3'd1;
            if (b[i])
                o = o + 3'd1;
            h = {h[5:0], b[i]};
        end
        return {h, e, o};
    endfunction

    assign {history_next, new_errors, new_ones} = check4(history, bits);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= 7'd0;
            errors  <= 12'd0;
            ones    <= 12'd0;
        end else begin
            history <= history_next;
            if (count) begin
                errors <= (errors > 12'd4090) ? 12'd4095 : errors + {9'd0, new_errors};
                ones   <= (ones   > 12'd4090) ? 12'd4095 : ones   + {9'd0, new_ones};
            end
        end
    end
endmodule
