// RX gearbox 8:16 with bit slip
`timescale 1ns/1ps

module gearbox_rx (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  q,
    input  logic [3:0]  slip,
    output logic [15:0] word,
    output logic        valid
);
    logic [31:0] history;
    logic [31:0] history_next;
    logic        phase, phase_r;
    logic [15:0] word_pre;

    // Keep the last four bytes, oldest bit at 0.  A word starts at bit slip,
    // so slip 0..15 reaches every alignment.  The selection is registered at
    // every cycle (word_pre) and taken as the word a cycle later, so no
    // enable follows the 16:1 selection.
    assign history_next = {q, history[31:8]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history  <= 32'h0;
            phase    <= 1'b0;
            phase_r  <= 1'b0;
            word_pre <= 16'h0;
            word     <= 16'h0;
            valid    <= 1'b0;
        end else begin
            history  <= history_next;
            phase    <= ~phase;
            phase_r  <= phase;
            word_pre <= history_next[slip +: 16];
            valid    <= phase_r;
            if (phase_r)
                word <= word_pre;
        end
    end
endmodule
