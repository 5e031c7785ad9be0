// Bench top: logic on the behavioural lane
`timescale 1ns/1ps

module tb_top;
    reg         rst_n;
    reg  [5:0]  reg_addr;
    reg         reg_wr;
    reg  [15:0] reg_wdata;
    wire [15:0] reg_rdata;
    reg         word_clear;

    wire        clk250, cw, ck250;
    wire [7:0]  d, dl, q;
    wire [4:0]  s0c, s1c;
    wire        en_b, en_rx, deser_rst;
    wire        tx_ready, rx_valid, done;
    wire [15:0] rx_word;
    wire [2:0]  status;
    reg  [15:0] tx_word;

    lane_model lane (
        .clk250(clk250), .cw(cw), .d(d), .en_b(en_b), .en_rx(en_rx), .deser_rst(deser_rst),
        .dl(dl), .s0c(s0c), .s1c(s1c), .q(q), .ck250(ck250)
    );

    wendqs_logic dut (
        .clk250(clk250), .cw(cw), .rst_n(rst_n),
        .d(d), .en_b(en_b), .en_rx(en_rx), .deser_rst(deser_rst),
        .dl(dl), .s0c(s0c), .s1c(s1c), .ck250(ck250), .q(q),
        .tx_word(tx_word), .tx_ready(tx_ready), .rx_word(rx_word), .rx_valid(rx_valid),
        .reg_addr(reg_addr), .reg_wr(reg_wr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .done(done), .status(status)
    );

    function automatic [15:0] successor(input [15:0] x);
        reg [15:0] y;
        begin
            y = x ^ (x << 7);
            y = y ^ (y >> 9);
            y = y ^ (y << 8);
            successor = y;
        end
    endfunction

    // Send a 16-bit xorshift sequence on the word side (cw)
    reg [15:0] sent [0:255];
    reg [7:0]  sent_at;
    always @(posedge cw or negedge rst_n) begin
        if (!rst_n) begin
            tx_word <= 16'hACE1;
            sent_at <= 8'd0;
        end else if (tx_ready) begin
            sent[sent_at] <= tx_word;
            sent_at       <= sent_at + 8'd1;
            tx_word       <= successor(tx_word);
        end
    end

    // Check received words.  The first must be among the last 256 sent, each
    // later one the successor of the one before
    integer    words_good, words_bad, words_seen;
    reg        locked_on;
    reg [15:0] expect_word;
    always @(posedge ck250 or posedge word_clear) begin : check
        integer k;
        if (word_clear) begin
            words_good  = 0;
            words_bad   = 0;
            words_seen  = 0;
            locked_on   = 1'b0;
            expect_word = 16'h0;
        end else if (rx_valid) begin
            words_seen = words_seen + 1;
            if (!locked_on) begin
                for (k = 0; k < 256; k = k + 1)
                    if (sent[k] === rx_word && rx_word != 16'h0)
                        locked_on = 1'b1;
                if (locked_on)
                    words_good = words_good + 1;
                else
                    words_bad = words_bad + 1;
            end else if (rx_word === expect_word) begin
                words_good = words_good + 1;
            end else begin
                words_bad = words_bad + 1;
            end
            expect_word = successor(rx_word);
        end
    end

    // The settle: a counting window must not open within SETTLE_NS of a
    // change of any lane setting at the logic's pins: the lane's 64 ns, and
    // the 8 ns (one cw cycle) that the flow's constraints allow the settings
    // from cw's edge to the pins.  settle_violations counts the windows that
    // opened sooner; settle_least_ns is the shortest time from a change to
    // the opening of a window (a large number if no window opened).
    localparam real SETTLE_NS = 72.0;
    real    last_change_ns, settle_least_ns;
    integer settle_violations, settle_windows;
    initial begin
        last_change_ns = -1.0e9;
        settle_least_ns = 1.0e9;
        settle_violations = 0;
        settle_windows = 0;
    end
    always @(dl or s0c or s1c or en_b or en_rx or deser_rst)
        last_change_ns = $realtime;
    always @(posedge dut.u_meter.counting) begin
        settle_windows = settle_windows + 1;
        if ($realtime - last_change_ns < settle_least_ns)
            settle_least_ns = $realtime - last_change_ns;
        if ($realtime - last_change_ns < SETTLE_NS)
            settle_violations = settle_violations + 1;
    end

    // Write one line a training point to +trace=FILE
    integer trace_fd;
    string  trace_path;
    initial begin
        trace_fd = 0;
        words_good = 0; words_bad = 0; words_seen = 0; locked_on = 1'b0;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace_fd = $fopen(trace_path, "w");
            if (trace_fd == 0)
                $fatal(1, "tb_top: cannot write %0s", trace_path);
            $fwrite(trace_fd, "# time_ns step code vref0 vref1 pattern slip err0 err1 ones0 ones1 frame\n");
        end
    end

    always @(posedge cw) begin
        if (trace_fd != 0 && dut.u_seq.pt_done)
            $fwrite(trace_fd, "%0.1f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
                    $realtime, dut.u_train.step, dut.u_seq.code_r, dut.u_seq.v0_r, dut.u_seq.v1_r,
                    dut.u_seq.pattern_r, dut.u_seq.slip, dut.u_seq.pt_err0, dut.u_seq.pt_err1,
                    dut.u_seq.pt_ones0, dut.u_seq.pt_ones1, dut.u_seq.pt_frame);
    end

    // Flush the trace at the end of a training
    always @(posedge cw) begin
        if (trace_fd != 0 && dut.u_train.finish)
            $fflush(trace_fd);
    end
endmodule
