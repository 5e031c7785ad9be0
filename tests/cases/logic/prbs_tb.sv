// Harness: words of the pattern generator
`timescale 1ns/1ps

module prbs_tb;
    reg clk = 0, rst_n = 0, advance = 0;
    wire [15:0] w7, w15, w10, w01, wframe;

    prbs u7     (.clk(clk), .rst_n(rst_n), .advance(advance), .mode(3'd0), .word(w7));
    prbs u15    (.clk(clk), .rst_n(rst_n), .advance(advance), .mode(3'd1), .word(w15));
    prbs u10    (.clk(clk), .rst_n(rst_n), .advance(advance), .mode(3'd2), .word(w10));
    prbs u01    (.clk(clk), .rst_n(rst_n), .advance(advance), .mode(3'd3), .word(w01));
    prbs uframe (.clk(clk), .rst_n(rst_n), .advance(advance), .mode(3'd4), .word(wframe));

    always #2 clk = ~clk;

    // advance every second cycle, as the TX gearbox's load, and read the
    // word at each edge where it is taken
    integer k;
    initial begin
        #5 rst_n = 1;
        k = 0;
        while (k < 12) begin
            @(negedge clk);
            advance = ~advance;
            if (advance) begin
                $display("word %0d %h %h %h %h %h", k, w7, w15, w10, w01, wframe);
                k = k + 1;
            end
        end
        $finish;
    end
endmodule
