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

    // Settings reach the lane settings_ns after the logic's pins, the whole
    // of the cw cycle that the flow allows them (+settings_ps=N to change it)
    real       settings_ns;
    integer    settings_ps;
    reg  [7:0] dl_lane;
    reg  [4:0] s0c_lane, s1c_lane;
    reg        en_b_lane, en_rx_lane, deser_rst_lane;
    initial begin
        if (!$value$plusargs("settings_ps=%d", settings_ps))
            settings_ps = 8000;
        settings_ns = settings_ps / 1000.0;
        dl_lane = 8'd0; s0c_lane = 5'd16; s1c_lane = 5'd16;
        en_b_lane = 1'b1; en_rx_lane = 1'b0; deser_rst_lane = 1'b1;
    end
    always @(dl)        dl_lane        <= #(settings_ns) dl;
    always @(s0c)       s0c_lane       <= #(settings_ns) s0c;
    always @(s1c)       s1c_lane       <= #(settings_ns) s1c;
    always @(en_b)      en_b_lane      <= #(settings_ns) en_b;
    always @(en_rx)     en_rx_lane     <= #(settings_ns) en_rx;
    always @(deser_rst) deser_rst_lane <= #(settings_ns) deser_rst;

    lane_model lane (
        .clk250(clk250), .cw(cw), .d(d), .en_b(en_b_lane), .en_rx(en_rx_lane), .deser_rst(deser_rst_lane),
        .dl(dl_lane), .s0c(s0c_lane), .s1c(s1c_lane), .q(q), .ck250(ck250)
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

    // The settle: every decision that a count uses, the checkers' history
    // included, is sampled at least SETTLE_NS after the last change of a
    // lane setting at the lane, and no setting changes from that decision
    // to the count's end.  The lane tags each byte on q with its oldest
    // decision's sampling time.  This block follows the tags through
    // rx_meter: the byte in q_r and the two before it (the checkers'
    // history at the count's opening), and the bytes of each word that the
    // framing count takes.  It runs at ck250's rise and reads the logic's
    // registers before they update.
    localparam real SETTLE_NS = 64.0;
    localparam integer RING = 16;
    real    change_ns [0:RING-1];
    integer change_next;
    real    tag0, tag1, tag2;
    real    gear_tag [0:3];
    real    word_pre_tag, word_tag, frame_tag;
    real    count_oldest, count_settle, count_end_ns;
    reg     count_open;
    real    settle_least_ns, settle_least_at_ns;
    integer settle_violations, settle_windows, settle_moved;

    initial begin : settle_start
        integer k;
        for (k = 0; k < RING; k = k + 1)
            change_ns[k] = -1.0e9;
        change_next = 0;
        tag0 = 0.0; tag1 = 0.0; tag2 = 0.0;
        for (k = 0; k < 4; k = k + 1)
            gear_tag[k] = 0.0;
        word_pre_tag = 0.0; word_tag = 0.0; frame_tag = 0.0;
        count_open = 1'b0;
        count_oldest = 0.0;
        count_settle = 1.0e9;
        count_end_ns = 0.0;
        settle_least_ns = 1.0e9;
        settle_least_at_ns = 0.0;
        settle_violations = 0;
        settle_windows = 0;
        settle_moved = 0;
    end

    // Keep the last changes at the lane
    always @(dl_lane or s0c_lane or s1c_lane or en_b_lane or en_rx_lane or deser_rst_lane) begin
        change_ns[change_next] = $realtime;
        change_next = (change_next + 1) % RING;
    end

    function automatic real last_change_by(input real t);
        integer k;
        real    latest;
        begin
            latest = -1.0e9;
            for (k = 0; k < RING; k = k + 1)
                if (change_ns[k] <= t && change_ns[k] > latest)
                    latest = change_ns[k];
            last_change_by = latest;
        end
    endfunction

    function automatic integer changes_within(input real from_ns, input real to_ns);
        integer k, n;
        begin
            n = 0;
            for (k = 0; k < RING; k = k + 1)
                if (change_ns[k] > from_ns && change_ns[k] <= to_ns)
                    n = n + 1;
            changes_within = n;
        end
    endfunction

    function automatic real least(input real a, input real b);
        least = (a < b) ? a : b;
    endfunction

    // Take a decision into the count and its settle
    task take_oldest(input real t);
        begin
            if (t < count_oldest) begin
                count_oldest = t;
                count_settle = t - last_change_by(t);
            end
        end
    endtask

    always @(negedge dut.u_meter.counting or negedge dut.u_meter.frame_seen)
        count_end_ns = $realtime;

    always @(posedge ck250) begin : settle_follow
        integer k, first, last;
        real    gear_next [0:3];
        real    oldest;

        // Close a count once neither flag counts
        if (count_open && !dut.u_meter.counting && !dut.u_meter.frame_seen) begin
            count_open = 1'b0;
            if (changes_within(count_oldest, count_end_ns) > 0)
                settle_moved = settle_moved + 1;
            if (count_settle < settle_least_ns) begin
                settle_least_ns = count_settle;
                settle_least_at_ns = count_oldest;
            end
            if (count_settle < SETTLE_NS)
                settle_violations = settle_violations + 1;
        end

        // Open one: the counted byte in q_r and the checkers' history
        if (dut.u_meter.counting && !count_open) begin
            count_open = 1'b1;
            settle_windows = settle_windows + 1;
            count_oldest = 1.0e18;
            count_settle = 1.0e9;
            take_oldest(least(tag0, least(tag1, tag2)));
        end
        if (count_open && dut.u_meter.frame_seen)
            take_oldest(frame_tag);

        // Follow the bytes into the RX gearbox: bit b of its history is in
        // byte b / 8, byte 3 the newest
        for (k = 0; k < 3; k = k + 1)
            gear_next[k] = gear_tag[k + 1];
        gear_next[3] = tag0;
        first = dut.u_meter.slip / 8;
        last = (dut.u_meter.slip + 15) / 8;
        frame_tag <= word_tag;
        if (dut.u_meter.u_gearbox.phase_r)
            word_tag <= word_pre_tag;
        oldest = gear_next[first];
        for (k = first + 1; k <= last; k = k + 1)
            oldest = least(oldest, gear_next[k]);
        word_pre_tag <= oldest;
        for (k = 0; k < 4; k = k + 1)
            gear_tag[k] <= gear_next[k];
        tag2 <= tag1;
        tag1 <= tag0;
        tag0 <= lane.q_oldest_ns;
    end

    // Log every word taken while log_tx is set and every word received while
    // log_rx is set to +words=FILE: "T ns hex" at cw, "R ns hex" at ck250
    integer words_fd;
    string  words_path;
    reg     log_tx, log_rx;
    initial begin
        words_fd = 0;
        log_tx = 1'b0;
        log_rx = 1'b0;
        if ($value$plusargs("words=%s", words_path)) begin
            words_fd = $fopen(words_path, "w");
            if (words_fd == 0)
                $fatal(1, "tb_top: cannot write %0s", words_path);
        end
    end

    always @(posedge cw) begin
        if (words_fd != 0 && log_tx && tx_ready)
            $fwrite(words_fd, "T %0.3f %04h\n", $realtime, tx_word);
    end

    always @(posedge ck250) begin
        if (words_fd != 0 && log_rx && rx_valid)
            $fwrite(words_fd, "R %0.3f %04h\n", $realtime, rx_word);
    end

    always @(negedge log_rx) begin
        if (words_fd != 0)
            $fflush(words_fd);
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
