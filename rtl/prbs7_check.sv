// Self-synchronising PRBS7 checker
`timescale 1ns/1ps

module prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  bits,
    input  logic        count,
    output logic [11:0] errors,
    output logic [11:0] ones,
    output logic [11:0] errors_next,
    output logic [11:0] ones_next
);
    logic [6:0] history, history_next;
    logic [3:0] predicted, predicted_next;
    logic [3:0] quiet, quiet_next;
    logic [3:0] wrong;
    logic [2:0] new_errors, new_errors_r;
    logic [2:0] new_ones, new_ones_r;
    logic       count_r;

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

    assign new_errors = {2'b00, wrong[0]} + {2'b00, wrong[1]} + {2'b00, wrong[2]} + {2'b00, wrong[3]};
    assign new_ones   = {2'b00, bits[0]} + {2'b00, bits[1]} + {2'b00, bits[2]} + {2'b00, bits[3]};

    // Register the check before the saturating add.  The counts then lag
    // the bits by one cycle more, so the sums due at the next edge are
    // given too.
    assign errors_next = !count_r ? errors : (errors > 12'd4090) ? 12'd4095 : errors + {9'd0, new_errors_r};
    assign ones_next   = !count_r ? ones   : (ones   > 12'd4090) ? 12'd4095 : ones   + {9'd0, new_ones_r};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history      <= 7'd0;
            predicted    <= 4'd0;
            quiet        <= 4'hF;
            new_errors_r <= 3'd0;
            new_ones_r   <= 3'd0;
            count_r      <= 1'b0;
            errors       <= 12'd0;
            ones         <= 12'd0;
        end else begin
            history      <= history_next;
            predicted    <= predicted_next;
            quiet        <= quiet_next;
            new_errors_r <= new_errors;
            new_ones_r   <= new_ones;
            count_r      <= count;
            errors       <= errors_next;
            ones         <= ones_next;
        end
    end
endmodule
