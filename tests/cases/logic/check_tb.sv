// Harness: one PRBS7 checker fed four bits a cycle from +bits=FILE
`timescale 1ns/1ps

module check_tb;
    reg clk = 0, rst_n = 0, count = 0;
    reg [3:0] bits = 0;
    reg stream [0:4095];
    wire [11:0] errors, ones;
    integer n, k, fill;
    reg [8*256-1:0] path;

    prbs7_check u_check (.clk(clk), .rst_n(rst_n), .bits(bits), .count(count),
                         .errors(errors), .ones(ones));

    always #2 clk = ~clk;

    initial begin
        if (!$value$plusargs("bits=%s", path)) $fatal(1, "check_tb: +bits=FILE");
        if (!$value$plusargs("n=%d", n)) $fatal(1, "check_tb: +n=BITS");
        $readmemb(path, stream);
        #5 rst_n = 1;
        for (k = 0; k < n / 4; k = k + 1) begin
            @(negedge clk);
            bits  = {stream[4*k + 3], stream[4*k + 2], stream[4*k + 1], stream[4*k]};
            count = (k >= 2);
        end
        @(negedge clk);
        count = 0;
        // the counts are whole three edges after count falls
        @(negedge clk);
        @(negedge clk);
        @(negedge clk);
        $display("errors %0d ones %0d counted %0d", errors, ones, 4 * (n / 4 - 2));
        $finish;
    end
endmodule
