// Harness: TX gearbox, a bit delay of 0..15, RX gearbox at every slip
`timescale 1ns/1ps

module gearbox_tb;
    reg clk = 0, rst_n = 0;
    reg [15:0] word;
    reg load;
    wire [7:0] d;
    reg [7:0] history [0:3];
    wire [31:0] stream = {d, history[0], history[1], history[2]};

    gearbox_tx u_tx (.clk(clk), .rst_n(rst_n), .load(load), .word(word), .d(d));

    function [15:0] successor(input [15:0] x);
        reg [15:0] y;
        begin
            y = x ^ (x << 7);
            y = y ^ (y >> 9);
            y = y ^ (y << 8);
            successor = y;
        end
    endfunction

    always #2 clk = ~clk;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word <= 16'hACE1;
            load <= 1'b1;
            history[0] <= 0; history[1] <= 0; history[2] <= 0; history[3] <= 0;
        end else begin
            // a word is loaded every second cycle, as cw's phase gives it
            load <= ~load;
            if (load) word <= successor(word);
            history[0] <= d;
            history[1] <= history[0];
            history[2] <= history[1];
        end
    end

    genvar delay, slip;
    generate
        for (delay = 0; delay < 16; delay = delay + 1) begin : g_delay
            // delay bits later: the byte seen is bits [8+delay .. 15+delay] counted back
            wire [7:0] q = stream[24 - delay +: 8];
            for (slip = 0; slip < 16; slip = slip + 1) begin : g_slip
                wire [15:0] rx_word;
                wire rx_valid;
                reg [15:0] last;
                integer good, seen;
                gearbox_rx u_rx (.clk(clk), .rst_n(rst_n), .q(q), .slip(slip[3:0]),
                                 .word(rx_word), .valid(rx_valid));
                initial begin good = 0; seen = 0; last = 0; end
                always @(posedge clk) begin
                    if (rx_valid) begin
                        seen = seen + 1;
                        if (seen > 4 && rx_word == successor(last)) good = good + 1;
                        last = rx_word;
                    end
                end
                initial begin
                    #400;
                    $display("delay %0d slip %0d consistent %0d of %0d", delay, slip, good, seen - 4);
                end
            end
        end
    endgenerate

    initial begin
        #5 rst_n = 1;
        #400 $finish;
    end
endmodule
