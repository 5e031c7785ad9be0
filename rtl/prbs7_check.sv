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
    logic [3:0] predicted, predicted_next;
    logic [3:0] quiet, quiet_next;
    logic [3:0] wrong;
    logic [2:0] new_errors, new_errors_r;
    logic [2:0] new_ones, new_ones_r;
    logic [3:0] wrong_r, bits_r;
    logic       count_r, count_rr;
    logic [4:0] errors_low_next, ones_low_next;
    logic       errors_carry, ones_carry;

    // Check four bits, bits[0] first, each against the seven before it.  An
    // all-zero history counts as an error too, because a stuck-at-0 stream
    // obeys the recurrence.  The part of each check that needs only the
    // history (the predicted bit, and whether the history bits it sees are
    // all zero) is registered with the history.
    assign history_next = {history[2:0], bits[0], bits[1], bits[2], bits[3]};

    always_comb begin
        for (int i = 0; i < 4; i++) begin
            predicted_next[i] = history_next[6 - i] ^ history_next[5 - i];
            quiet_next[i]     = (history_next << i) == 7'd0;
        end
    end

    assign wrong[0] = (bits[0] != predicted[0]) || quiet[0];
    assign wrong[1] = (bits[1] != predicted[1]) || (quiet[1] && !bits[0]);
    assign wrong[2] = (bits[2] != predicted[2]) || (quiet[2] && bits[1:0] == 2'b00);
    assign wrong[3] = (bits[3] != predicted[3]) || (quiet[3] && bits[2:0] == 3'b000);

    // The mismatch bits and the bits are registered, then summed and
    // registered again, then added: each count keeps its low four bits and
    // its high eight apart, and the carry out of the low bits is registered
    // and added to the high bits a cycle later.  A count is whole three
    // cycles after the last bits it counts.  A window holds at most 255
    // cycles of four bits (1,020), so a 12-bit count never wraps and needs no
    // saturation.
    assign new_errors = {2'b00, wrong_r[0]} + {2'b00, wrong_r[1]} + {2'b00, wrong_r[2]} + {2'b00, wrong_r[3]};
    assign new_ones   = {2'b00, bits_r[0]} + {2'b00, bits_r[1]} + {2'b00, bits_r[2]} + {2'b00, bits_r[3]};

    assign errors_low_next = {1'b0, errors[3:0]} + {2'b00, count_rr ? new_errors_r : 3'd0};
    assign ones_low_next   = {1'b0, ones[3:0]}   + {2'b00, count_rr ? new_ones_r   : 3'd0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history      <= 7'd0;
            predicted    <= 4'd0;
            quiet        <= 4'hF;
            wrong_r      <= 4'd0;
            bits_r       <= 4'd0;
            count_r      <= 1'b0;
            new_errors_r <= 3'd0;
            new_ones_r   <= 3'd0;
            count_rr     <= 1'b0;
            errors       <= 12'd0;
            ones         <= 12'd0;
            errors_carry <= 1'b0;
            ones_carry   <= 1'b0;
        end else begin
            history      <= history_next;
            predicted    <= predicted_next;
            quiet        <= quiet_next;
            wrong_r      <= wrong;
            bits_r       <= bits;
            count_r      <= count;
            new_errors_r <= new_errors;
            new_ones_r   <= new_ones;
            count_rr     <= count_r;
            errors[3:0]  <= errors_low_next[3:0];
            errors_carry <= errors_low_next[4];
            errors[11:4] <= errors[11:4] + {7'd0, errors_carry};
            ones[3:0]    <= ones_low_next[3:0];
            ones_carry   <= ones_low_next[4];
            ones[11:4]   <= ones[11:4] + {7'd0, ones_carry};
        end
    end
endmodule
