// wendqs word-side logic.  Three clocks (doc/logic.md):
//   cw, 125 MHz (tx_clkgen's /8): control (regs, seq, train2d), the register
//     port and tx_word;
//   clk250, c4 of the same divider chain: the pattern generator and the TX
//     gearbox, which feed d every 4 ns;
//   ck250, the deserialiser's clock (mesochronous): the checkers, framing,
//     gearbox_rx and the received words.
`timescale 1ns/1ps

module wendqs_logic (
    input  logic        clk250,
    input  logic        cw,
    input  logic        rst_n,

    output logic [7:0]  d,
    output logic        en_b,
    output logic        en_rx,
    output logic        deser_rst,
    output logic [7:0]  dl,
    output logic [4:0]  s0c,
    output logic [4:0]  s1c,
    input  logic        ck250,
    input  logic [7:0]  q,

    input  logic [15:0] tx_word,
    output logic        tx_ready,
    output logic [15:0] rx_word,
    output logic        rx_valid,

    input  logic [5:0]  reg_addr,
    input  logic        reg_wr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic        done,
    output logic [2:0]  status
);
    logic rstw_n, rst250_n;
    logic [15:0] tx_word_r;
    logic        word_taken, cw_phase, phase_seen, phase_last, load;
    logic [15:0] next_word, word_c;
    logic        taken_c;
    logic [2:0]  pattern_c;

    logic        cmd_start, cmd_frame, manual, ctrl_en_b;
    logic [2:0]  run_source;
    logic [7:0]  manual_dl;
    logic [4:0]  manual_v0, manual_v1;
    logic [7:0]  bias_wait, ladder_wait, settle, ack_margin;
    logic [7:0]  win_cross, win_prbs, win_frame, clock_timeout;
    logic [2:0]  win_trim_log2;

    logic        train_start, train_frame, train_finish;
    logic        pt_go, pt_done, pt_timeout;
    logic [7:0]  pt_code, pt_window;
    logic [4:0]  pt_v0, pt_v1;
    logic [2:0]  pt_pattern;
    logic [3:0]  pt_slip;
    logic [11:0] pt_err0, pt_err1, pt_ones0, pt_ones1;
    logic [7:0]  pt_frame;

    logic        hold, req, ack, ack_s, ck_toggle, ck_toggle_s, run;
    logic [7:0]  window;
    logic [3:0]  slip;
    logic [11:0] res_err0, res_err1, res_ones0, res_ones1;
    logic [7:0]  res_frame;

    logic [2:0]  pattern, seq_state;
    logic        use_words;
    logic [15:0] pattern_word;

    logic        busy, locked;
    logic [4:0]  step;
    logic [63:0] cross0, cross1;
    logic [3:0]  n_cross0, n_cross1, slip_lock;
    logic [7:0]  pitch, eye_lo, eye_hi, edge_lo, edge_hi;
    logic [7:0]  edge0_lo, edge0_hi, edge1_lo, edge1_hi;
    logic [7:0]  trim_code0, trim_code1, centre;
    logic [4:0]  vref0, vref1;
    logic [11:0] final_err0, final_err1;

    reset_sync u_rst_w   (.clk(cw),     .arst_n(rst_n), .rst_n(rstw_n));
    reset_sync u_rst_250 (.clk(clk250), .arst_n(rst_n), .rst_n(rst250_n));

    // cw side of the crossings from ck250
    sync2 u_ack    (.clk(cw), .rst_n(rstw_n), .d(ack),       .q(ack_s));
    sync2 u_toggle (.clk(cw), .rst_n(rstw_n), .d(ck_toggle), .q(ck_toggle_s));

    regs u_regs (
        .clk(cw), .rst_n(rstw_n),
        .addr(reg_addr), .wr(reg_wr), .wdata(reg_wdata), .rdata(reg_rdata),
        .cmd_start(cmd_start), .cmd_frame(cmd_frame), .ctrl_en_b(ctrl_en_b), .manual(manual),
        .run_source(run_source), .manual_dl(manual_dl), .manual_v0(manual_v0), .manual_v1(manual_v1),
        .bias_wait(bias_wait), .ladder_wait(ladder_wait), .settle(settle), .ack_margin(ack_margin),
        .win_cross(win_cross), .win_prbs(win_prbs), .win_trim_log2(win_trim_log2),
        .win_frame(win_frame), .clock_timeout(clock_timeout),
        .status(status), .done(done), .step(step), .seq_state(seq_state),
        .dl_now(dl), .v0_now(s0c), .v1_now(s1c),
        .err0(pt_err0), .err1(pt_err1), .ones0(pt_ones0), .ones1(pt_ones1),
        .slip(slip), .locked(locked), .frame_run(pt_frame),
        .eye_lo(eye_lo), .eye_hi(eye_hi), .edge_lo(edge_lo), .edge_hi(edge_hi),
        .edge0_lo(edge0_lo), .edge0_hi(edge0_hi), .edge1_lo(edge1_lo), .edge1_hi(edge1_hi),
        .trim_code0(trim_code0), .trim_code1(trim_code1), .pitch(pitch),
        .n_cross0(n_cross0), .n_cross1(n_cross1), .cross0(cross0), .cross1(cross1),
        .final_err0(final_err0), .final_err1(final_err1)
    );

    seq u_seq (
        .clk(cw), .rst_n(rstw_n),
        .bias_wait(bias_wait), .ladder_wait(ladder_wait), .settle(settle), .ack_margin(ack_margin),
        .cmd_start(cmd_start), .cmd_frame(cmd_frame), .manual(manual), .ctrl_en_b(ctrl_en_b),
        .manual_dl(manual_dl), .manual_v0(manual_v0), .manual_v1(manual_v1), .run_source(run_source),
        .train_start(train_start), .train_frame(train_frame), .train_finish(train_finish),
        .pt_go(pt_go), .pt_code(pt_code), .pt_v0(pt_v0), .pt_v1(pt_v1),
        .pt_pattern(pt_pattern), .pt_window(pt_window), .pt_slip(pt_slip),
        .pt_done(pt_done), .pt_timeout(pt_timeout),
        .pt_err0(pt_err0), .pt_err1(pt_err1), .pt_ones0(pt_ones0), .pt_ones1(pt_ones1),
        .pt_frame(pt_frame),
        .hold(hold), .req(req), .ack_s(ack_s),
        .res_err0(res_err0), .res_err1(res_err1), .res_ones0(res_ones0), .res_ones1(res_ones1),
        .res_frame(res_frame), .window(window), .slip(slip), .run(run),
        .en_b(en_b), .en_rx(en_rx), .deser_rst(deser_rst), .dl(dl), .s0c(s0c), .s1c(s1c),
        .pattern(pattern), .use_words(use_words), .state(seq_state)
    );

    train2d u_train (
        .clk(cw), .rst_n(rstw_n), .start(train_start), .frame_only(train_frame),
        .ck_toggle_s(ck_toggle_s), .clock_timeout(clock_timeout),
        .win_cross(win_cross), .win_prbs(win_prbs), .win_trim_log2(win_trim_log2),
        .win_frame(win_frame), .code_now(dl), .v0_now(s0c), .v1_now(s1c),
        .pt_go(pt_go), .pt_code(pt_code), .pt_v0(pt_v0), .pt_v1(pt_v1),
        .pt_pattern(pt_pattern), .pt_window(pt_window), .pt_slip(pt_slip),
        .pt_done(pt_done), .pt_timeout(pt_timeout),
        .pt_err0(pt_err0), .pt_err1(pt_err1), .pt_ones0(pt_ones0), .pt_ones1(pt_ones1),
        .pt_frame(pt_frame),
        .busy(busy), .done(done), .finish(train_finish), .status(status), .step(step),
        .cross0(cross0), .cross1(cross1), .n_cross0(n_cross0), .n_cross1(n_cross1),
        .pitch(pitch), .eye_lo(eye_lo), .eye_hi(eye_hi), .edge_lo(edge_lo), .edge_hi(edge_hi),
        .edge0_lo(edge0_lo), .edge0_hi(edge0_hi), .edge1_lo(edge1_lo), .edge1_hi(edge1_hi),
        .trim_code0(trim_code0), .trim_code1(trim_code1), .vref0(vref0), .vref1(vref1),
        .centre(centre), .slip_lock(slip_lock), .locked(locked),
        .final_err0(final_err0), .final_err1(final_err1)
    );

    // The word side on cw: tx_word is registered at the port, and a word is
    // taken at every cw edge where tx_ready (seq's use_words) is high;
    // word_taken marks the registered word as one taken
    always_ff @(posedge cw or negedge rstw_n) begin
        if (!rstw_n) begin
            tx_word_r  <= 16'h0;
            word_taken <= 1'b0;
            cw_phase   <= 1'b0;
        end else begin
            tx_word_r  <= tx_word;
            word_taken <= use_words;
            cw_phase   <= ~cw_phase;
        end
    end

    assign tx_ready = use_words;

    // Send the pattern or the word side, 16:8, on clk250.  cw and clk250
    // leave one divider chain, so these cw-to-clk250 paths are synchronous
    // and timed, across the two clock trees: each cw register that clk250
    // reads goes straight into a clk250 register.  cw_phase changes at every
    // cw edge; phase_seen takes it half-way through the cw cycle and
    // phase_last a cycle later, so load rises once a cw cycle.  The word
    // taken on cw, its flag and the pattern are taken at every clk250 edge,
    // next_word is chosen from them, and the gearbox loads next_word where
    // load is high: every word taken on cw goes out once, in order.
    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            phase_seen <= 1'b0;
            phase_last <= 1'b0;
            load       <= 1'b0;
            word_c     <= 16'h0;
            taken_c    <= 1'b0;
            pattern_c  <= 3'd2;
            next_word  <= 16'h0;
        end else begin
            phase_seen <= cw_phase;
            phase_last <= phase_seen;
            load       <= phase_seen ^ phase_last;
            word_c     <= tx_word_r;
            taken_c    <= word_taken;
            pattern_c  <= pattern;
            next_word  <= taken_c ? word_c : pattern_word;
        end
    end

    prbs u_prbs (
        .clk(clk250), .rst_n(rst250_n), .advance(load), .mode(pattern_c), .word(pattern_word)
    );

    gearbox_tx u_gearbox_tx (
        .clk(clk250), .rst_n(rst250_n), .load(load), .word(next_word), .d(d)
    );

    // ck250 side; its handshake with cw is in rx_meter and seq
    rx_meter u_meter (
        .ck250(ck250), .por_n(rst_n), .hold(hold), .q(q), .window(window), .slip(slip),
        .run(run), .req(req), .ack(ack), .ck_toggle(ck_toggle),
        .err0(res_err0), .err1(res_err1), .ones0(res_ones0), .ones1(res_ones1),
        .frame_run(res_frame), .rx_word(rx_word), .rx_valid(rx_valid)
    );
endmodule
