// ck250 side of the training: the checkers' compare and count, framing,
// gearbox_rx, and the received words, which leave the macro on ck250
`timescale 1ns/1ps

module rx_meter (
    input  logic        ck250,
    input  logic        por_n,
    input  logic        hold,
    input  logic [7:0]  q,
    input  logic [7:0]  window,
    input  logic [3:0]  slip,
    input  logic        run,
    input  logic        req,
    output logic        ack,
    output logic        ck_toggle,
    output logic [11:0] err0,
    output logic [11:0] err1,
    output logic [11:0] ones0,
    output logic [11:0] ones1,
    output logic [7:0]  frame_run,
    output logic [15:0] rx_word,
    output logic        rx_valid
);
    localparam logic [8:0] FILL = 9'd4;
    // The RX gearbox is not cleared by hold, and a word holds bytes taken up
    // to five cycles before it.  The framing count opens this many cycles
    // after the checkers' count, so that no word it takes reaches further
    // back than the checkers' history (two bytes).
    localparam logic [8:0] FRAME_LAG = 9'd3;

    logic       rst_n;
    logic       clear_n;
    logic [7:0] q_r;
    logic [8:0] cycle;
    logic       counting;
    logic       framing;
    logic       window_done;
    logic       req_s;
    logic       run_s;
    logic [8:0] count_last;
    logic [1:0] toggle_div;

    logic [11:0] count_err0, count_err1, count_ones0, count_ones1;
    logic [1:0]  done_late;
    logic        answer_ready;
    logic [7:0]  match_now, match_best;
    logic [15:0] word;
    logic        word_valid;
    logic        frame_hit, frame_seen;
    logic        run_ahead, run_full;

    // Reset the counters with hold, the handshake with power-on reset only.
    // An answer is then never taken from a counter that hold has just
    // cleared, and both toggles start equal on both sides.
    reset_sync u_rst   (.clk(ck250), .arst_n(por_n),         .rst_n(rst_n));
    reset_sync u_clear (.clk(ck250), .arst_n(por_n & ~hold), .rst_n(clear_n));

    sync2 u_req (.clk(ck250), .rst_n(rst_n), .d(req), .q(req_s));
    sync2 u_run (.clk(ck250), .rst_n(rst_n), .d(run), .q(run_s));

    // Capture q (it changes on ck250's fall).  The clock-presence toggle
    // changes every fourth cycle (16 ns a level): a change every cycle would
    // be a 125 MHz wave that cw samples at one fixed phase and never sees move.
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            q_r         <= 8'h00;
            toggle_div  <= 2'd0;
            ck_toggle   <= 1'b0;
        end else begin
            q_r         <= q;
            toggle_div  <= toggle_div + 2'd1;
            if (toggle_div == 2'd3)
                ck_toggle <= ~ck_toggle;
        end
    end

    // Take the window's last cycle in ck250.  The window changes only while
    // hold keeps the counters cleared, so it has settled before they count.
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n)
            count_last <= FILL - 9'd1;
        else
            count_last <= FILL + {1'b0, window} - 9'd1;
    end

    // Count for window cycles once FILL cycles have loaded the checkers
    // (cycles FILL to FILL + window - 1), and answer from FILL + window.
    // Framing counts from FILL + FRAME_LAG to the same end.  The cycle only
    // rises from 0, so each flag is set a cycle ahead by an equality.
    always_ff @(posedge ck250 or negedge clear_n) begin
        if (!clear_n) begin
            cycle       <= 9'd0;
            counting    <= 1'b0;
            framing     <= 1'b0;
            window_done <= 1'b0;
        end else if (!window_done) begin
            cycle <= cycle + 9'd1;
            if (cycle == count_last) begin
                counting    <= 1'b0;
                framing     <= 1'b0;
                window_done <= 1'b1;
            end else begin
                if (cycle == FILL - 9'd1)
                    counting <= 1'b1;
                if (cycle == FILL + FRAME_LAG - 9'd1)
                    framing <= 1'b1;
            end
        end
    end

    // Check each sampler's bits (S0 took q0 q2 q4 q6, S1 q1 q3 q5 q7)
    prbs7_check u_check0 (
        .clk(ck250), .rst_n(clear_n),
        .bits({q_r[6], q_r[4], q_r[2], q_r[0]}), .count(counting),
        .errors(count_err0), .ones(count_ones0)
    );
    prbs7_check u_check1 (
        .clk(ck250), .rst_n(clear_n),
        .bits({q_r[7], q_r[5], q_r[3], q_r[1]}), .count(counting),
        .errors(count_err1), .ones(count_ones1)
    );

    gearbox_rx u_gearbox (
        .clk(ck250), .rst_n(rst_n), .q(q_r), .slip(slip),
        .word(word), .valid(word_valid)
    );

    // Count the longest run of words equal to 16'h00FF, one cycle after the
    // word.  A word comes every second cycle, so the run comparisons are
    // taken a cycle ahead from counts that cannot change in between.
    always_ff @(posedge ck250 or negedge clear_n) begin
        if (!clear_n) begin
            frame_hit  <= 1'b0;
            frame_seen <= 1'b0;
            run_ahead  <= 1'b1;
            run_full   <= 1'b0;
            match_now  <= 8'd0;
            match_best <= 8'd0;
        end else begin
            frame_hit  <= word == 16'h00FF;
            frame_seen <= framing && word_valid;
            run_ahead  <= match_now >= match_best;
            run_full   <= match_now == 8'hFF;
            if (frame_seen) begin
                if (frame_hit) begin
                    if (!run_full)
                        match_now <= match_now + 8'd1;
                    // match_now + 1 > match_best
                    if (run_ahead && !run_full)
                        match_best <= match_now + 8'd1;
                end else begin
                    match_now <= 8'd0;
                end
            end
        end
    end

    // Answer a request from the registered counts.  The checkers' counts
    // are whole three edges after the one that sets window_done (the framing
    // run takes its last word one edge after it); answer_ready is set at that
    // third edge, so the answer, taken at the next, holds whole counts, and
    // nothing adds after it.
    always_ff @(posedge ck250 or negedge clear_n) begin
        if (!clear_n) begin
            done_late    <= 2'b00;
            answer_ready <= 1'b0;
        end else begin
            done_late    <= {done_late[0], window_done};
            answer_ready <= done_late[1];
        end
    end

    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            ack       <= 1'b0;
            err0      <= 12'd0;
            err1      <= 12'd0;
            ones0     <= 12'd0;
            ones1     <= 12'd0;
            frame_run <= 8'd0;
        end else if (req_s != ack && answer_ready) begin
            ack       <= req_s;
            err0      <= count_err0;
            err1      <= count_err1;
            ones0     <= count_ones0;
            ones1     <= count_ones1;
            frame_run <= match_best;
        end
    end

    // Pass words out in run
    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            rx_word  <= 16'h0;
            rx_valid <= 1'b0;
        end else begin
            rx_word  <= word;
            rx_valid <= word_valid & run_s;
        end
    end
endmodule
