// Sequencer and training points (cw, 125 MHz)
`timescale 1ns/1ps

module seq (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [7:0]  bias_wait,
    input  logic [7:0]  ladder_wait,
    input  logic [7:0]  settle,
    input  logic [7:0]  ack_margin,

    input  logic        cmd_start,
    input  logic        cmd_frame,
    input  logic        manual,
    input  logic        ctrl_en_b,
    input  logic [7:0]  manual_dl,
    input  logic [4:0]  manual_v0,
    input  logic [4:0]  manual_v1,
    input  logic [2:0]  run_source,

    output logic        train_start,
    output logic        train_frame,
    input  logic        train_finish,

    input  logic        pt_go,
    input  logic [7:0]  pt_code,
    input  logic [4:0]  pt_v0,
    input  logic [4:0]  pt_v1,
    input  logic [2:0]  pt_pattern,
    input  logic [7:0]  pt_window,
    input  logic [3:0]  pt_slip,
    output logic        pt_done,
    output logic        pt_timeout,
    output logic [11:0] pt_err0,
    output logic [11:0] pt_err1,
    output logic [11:0] pt_ones0,
    output logic [11:0] pt_ones1,
    output logic [7:0]  pt_frame,

    output logic        hold,
    output logic        req,
    input  logic        ack_s,
    input  logic [11:0] res_err0,
    input  logic [11:0] res_err1,
    input  logic [11:0] res_ones0,
    input  logic [11:0] res_ones1,
    input  logic [7:0]  res_frame,
    output logic [7:0]  window,
    output logic [3:0]  slip,
    output logic        run,

    output logic        en_b,
    output logic        en_rx,
    output logic        deser_rst,
    output logic [7:0]  dl,
    output logic [4:0]  s0c,
    output logic [4:0]  s1c,
    output logic [2:0]  pattern,
    output logic        use_words,
    output logic [2:0]  state
);
    localparam logic [2:0] SQ_RESET  = 3'd0;
    localparam logic [2:0] SQ_BIAS   = 3'd1;
    localparam logic [2:0] SQ_LADDER = 3'd2;
    localparam logic [2:0] SQ_TRAIN  = 3'd3;
    localparam logic [2:0] SQ_RUN    = 3'd4;
    localparam logic [2:0] SQ_DRAIN  = 3'd5;

    localparam logic [2:0] PT_IDLE   = 3'd0;
    localparam logic [2:0] PT_HOLD   = 3'd1;
    localparam logic [2:0] PT_SETTLE = 3'd2;
    localparam logic [2:0] PT_WAIT   = 3'd3;
    localparam logic [2:0] PT_DRAIN  = 3'd4;

    localparam logic [2:0] PAT_CLK10 = 3'd2;

    // The counters are released this many cw cycles before the settle ends.
    // The count opens more than 20 ns after the release, and the checkers'
    // history reaches 14 ns further back, so with SETTLE at 10 every decision
    // that a count uses is sampled more than 78 ns after the settings change
    // at their registers: over 64 ns at the lane even where the settings take
    // the 8 ns that the flow allows them to the pins.
    localparam logic [7:0] EARLY = 8'd1;

    // A command in run first drains the words in flight.  tx_ready falls at
    // once, and run stays high towards ck250 for DRAIN - DRAIN_TAIL cycles
    // (224 ns, where the logic bench's words take 62 to 70 ns from tx_word
    // to rx_word).  run falls DRAIN_TAIL cycles before the strobe receiver
    // and the deserialiser are reset, so that rx_valid falls while ck250
    // still runs.
    localparam logic [7:0] DRAIN      = 8'd32;
    localparam logic [7:0] DRAIN_TAIL = 8'd4;

    logic [2:0] pt_state;
    logic [7:0] wait_count;
    logic [9:0] timer;
    logic       wait_over, timer_over;
    logic [7:0] settle_early;
    logic       drain_frame;

    logic [7:0] code_r;
    logic       en_b_r;
    logic [4:0] v0_r, v1_r;
    logic [2:0] pattern_r;

    logic [7:0] next_code;
    logic [4:0] next_v0, next_v1;
    logic [2:0] next_pattern;
    logic [7:0] next_window;
    logic [3:0] next_slip;

    assign settle_early = (settle > EARLY) ? settle - EARLY : 8'd0;

    // Drive the codes in force, or the register codes in run when manual
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_b      <= 1'b1;
            dl        <= 8'd0;
            s0c       <= 5'd16;
            s1c       <= 5'd16;
            pattern   <= PAT_CLK10;
            use_words <= 1'b0;
        end else if (state == SQ_RUN || state == SQ_DRAIN) begin
            en_b      <= en_b_r;
            dl        <= manual ? manual_dl : code_r;
            s0c       <= manual ? manual_v0 : v0_r;
            s1c       <= manual ? manual_v1 : v1_r;
            pattern   <= run_source - 3'd1;
            use_words <= (state == SQ_RUN) && (run_source == 3'd0);
        end else begin
            en_b      <= en_b_r;
            dl        <= code_r;
            s0c       <= v0_r;
            s1c       <= v1_r;
            pattern   <= pattern_r;
            use_words <= 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SQ_RESET;
            pt_state     <= PT_IDLE;
            wait_count   <= 8'd0;
            timer        <= 10'd0;
            wait_over    <= 1'b1;
            timer_over   <= 1'b1;
            en_rx        <= 1'b0;
            deser_rst    <= 1'b1;
            hold         <= 1'b1;
            req          <= 1'b0;
            window       <= 8'd4;
            slip         <= 4'd0;
            code_r       <= 8'd0;
            en_b_r       <= 1'b1;
            v0_r         <= 5'd16;
            v1_r         <= 5'd16;
            pattern_r    <= PAT_CLK10;
            next_code    <= 8'd0;
            next_v0      <= 5'd16;
            next_v1      <= 5'd16;
            next_pattern <= PAT_CLK10;
            next_window  <= 8'd4;
            next_slip    <= 4'd0;
            train_start  <= 1'b0;
            train_frame  <= 1'b0;
            pt_done      <= 1'b0;
            pt_timeout   <= 1'b0;
            pt_err0      <= 12'd0;
            pt_err1      <= 12'd0;
            pt_ones0     <= 12'd0;
            pt_ones1     <= 12'd0;
            pt_frame     <= 8'd0;
            run          <= 1'b0;
            drain_frame  <= 1'b0;
        end else begin
            train_start <= 1'b0;
            train_frame <= 1'b0;
            pt_done     <= 1'b0;
            pt_timeout  <= 1'b0;

            case (state)
                // Strobe receiver off, deserialiser in reset, segment B
                // from CTRL
                SQ_RESET: begin
                    run        <= 1'b0;
                    en_b_r     <= ctrl_en_b;
                    en_rx      <= 1'b0;
                    deser_rst  <= 1'b1;
                    hold       <= 1'b1;
                    wait_count <= bias_wait;
                    wait_over  <= bias_wait == 8'd0;
                    state      <= SQ_BIAS;
                end

                // Bias the strobe receiver, then release the deserialiser
                SQ_BIAS: begin
                    en_rx <= 1'b1;
                    if (wait_over) begin
                        deser_rst  <= 1'b0;
                        code_r     <= 8'd0;
                        v0_r       <= 5'd16;
                        v1_r       <= 5'd16;
                        wait_count <= ladder_wait;
                        wait_over  <= ladder_wait == 8'd0;
                        state      <= SQ_LADDER;
                    end else begin
                        wait_count <= wait_count - 8'd1;
                        wait_over  <= wait_count == 8'd1;
                    end
                end

                // Let both taps settle at mid-ladder
                SQ_LADDER: begin
                    if (wait_over) begin
                        train_start <= 1'b1;
                        pt_state    <= PT_IDLE;
                        state       <= SQ_TRAIN;
                    end else begin
                        wait_count <= wait_count - 8'd1;
                        wait_over  <= wait_count == 8'd1;
                    end
                end

                // Serve training points.  Hold the ck250 counters in reset,
                // change the codes one cycle later, settle, release (EARLY
                // cycles before the settle ends), then ask with a toggle of
                // req and take only the answer whose ack equals it.  Every
                // wait ends in a time-out.
                SQ_TRAIN: begin
                    if (train_finish)
                        state <= SQ_RUN;

                    case (pt_state)
                        // Take a request.  A request left unanswered when
                        // ck250 stopped is drained first.
                        PT_IDLE: begin
                            if (pt_go) begin
                                next_code    <= pt_code;
                                next_v0      <= pt_v0;
                                next_v1      <= pt_v1;
                                next_pattern <= pt_pattern;
                                next_window  <= pt_window;
                                next_slip    <= pt_slip;
                                if (ack_s != req) begin
                                    hold       <= 1'b0;
                                    timer      <= {3'b000, window[7:1]} + {2'b00, ack_margin};
                                    timer_over <= window[7:1] == 7'd0 && ack_margin == 8'd0;
                                    pt_state   <= PT_DRAIN;
                                end else begin
                                    hold     <= 1'b1;
                                    pt_state <= PT_HOLD;
                                end
                            end
                        end

                        // Let ck250 answer the stale request with the window
                        // in force and drop the answer.  The counters must
                        // be out of reset for it, because an answer is only
                        // taken from a finished count.
                        PT_DRAIN: begin
                            if (ack_s == req) begin
                                hold     <= 1'b1;
                                pt_state <= PT_HOLD;
                            end else if (timer_over) begin
                                pt_timeout <= 1'b1;
                                pt_state   <= PT_IDLE;
                            end else begin
                                timer      <= timer - 10'd1;
                                timer_over <= timer == 10'd1;
                            end
                        end

                        // Change the codes with the counters already held.
                        // en_b is taken from CTRL here and in SQ_RESET only.
                        PT_HOLD: begin
                            code_r     <= next_code;
                            en_b_r     <= ctrl_en_b;
                            v0_r       <= next_v0;
                            v1_r       <= next_v1;
                            pattern_r  <= next_pattern;
                            window     <= next_window;
                            slip       <= next_slip;
                            wait_count <= settle_early;
                            wait_over  <= settle_early == 8'd0;
                            pt_state   <= PT_SETTLE;
                        end

                        // Settle, then release and ask.  The window counts
                        // ck250 cycles, two to a cw cycle.
                        PT_SETTLE: begin
                            if (wait_over) begin
                                hold       <= 1'b0;
                                req        <= ~req;
                                timer      <= {3'b000, window[7:1]} + {2'b00, ack_margin};
                                timer_over <= window[7:1] == 7'd0 && ack_margin == 8'd0;
                                pt_state   <= PT_WAIT;
                            end else begin
                                wait_count <= wait_count - 8'd1;
                                wait_over  <= wait_count == 8'd1;
                            end
                        end

                        // Take the answer to this request only
                        PT_WAIT: begin
                            if (ack_s == req) begin
                                pt_err0  <= res_err0;
                                pt_err1  <= res_err1;
                                pt_ones0 <= res_ones0;
                                pt_ones1 <= res_ones1;
                                pt_frame <= res_frame;
                                pt_done  <= 1'b1;
                                pt_state <= PT_IDLE;
                            end else if (timer_over) begin
                                pt_timeout <= 1'b1;
                                pt_state   <= PT_IDLE;
                            end else begin
                                timer      <= timer - 10'd1;
                                timer_over <= timer == 10'd1;
                            end
                        end

                        default: pt_state <= PT_IDLE;
                    endcase
                end

                // Pass words until a command, which drains the words in
                // flight first
                SQ_RUN: begin
                    run <= 1'b1;
                    if (cmd_start || cmd_frame) begin
                        drain_frame <= !cmd_start;
                        wait_count  <= DRAIN - 8'd1;
                        wait_over   <= 1'b0;
                        state       <= SQ_DRAIN;
                    end
                end

                // Let the last words reach rx_word, then end run towards
                // ck250 and start the command.  A start wins over framing.
                SQ_DRAIN: begin
                    if (cmd_start)
                        drain_frame <= 1'b0;
                    if (wait_count == DRAIN_TAIL)
                        run <= 1'b0;
                    if (wait_over) begin
                        if (drain_frame) begin
                            train_frame <= 1'b1;
                            pt_state    <= PT_IDLE;
                            state       <= SQ_TRAIN;
                        end else begin
                            state <= SQ_RESET;
                        end
                    end else begin
                        wait_count <= wait_count - 8'd1;
                        wait_over  <= wait_count == 8'd1;
                    end
                end

                default: state <= SQ_RESET;
            endcase
        end
    end
endmodule
