// TX gearbox 16:8
`timescale 1ns/1ps

module gearbox_tx (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [15:0] word,
    output logic [7:0]  d
);
    logic [7:0] upper;

    // Send byte 0 (word bits 0..7) in the cycle where load is high, then
    // byte 1 in the next.  load comes once a cw cycle, every second clk250
    // cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            upper <= 8'h00;
            d     <= 8'h00;
        end else if (load) begin
            d     <= word[7:0];
            upper <= word[15:8];
        end else begin
            d <= upper;
        end
    end
endmodule
