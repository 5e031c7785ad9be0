// TX gearbox 16:8
`timescale 1ns/1ps

module gearbox_tx (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] word,
    output logic        take,
    output logic [7:0]  d
);
    logic       phase;
    logic [7:0] upper;

    assign take = ~phase;

    // Send byte 0 (word bits 0..7) of the word taken, then byte 1
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= 1'b0;
            upper <= 8'h00;
            d     <= 8'h00;
        end else begin
            phase <= ~phase;
            if (!phase) begin
                d     <= word[7:0];
                upper <= word[15:8];
            end else begin
                d <= upper;
            end
        end
    end
endmodule
