// Crossings of wendqs_logic, one bit a bus, with the synthesised names
module wendqs_logic (clk250, cw, ck250, rst_n, d, en_b, en_rx, deser_rst, dl, s0c, s1c, q,
                     tx_word, tx_ready, rx_word, rx_valid, reg_addr, reg_wr, reg_wdata, reg_rdata,
                     done, status);
  input clk250, cw, ck250, rst_n;
  output [7:0] d;
  output en_b, en_rx, deser_rst;
  output [7:0] dl;
  output [4:0] s0c, s1c;
  input [7:0] q;
  input [15:0] tx_word;
  output tx_ready;
  output [15:0] rx_word;
  output rx_valid;
  input [5:0] reg_addr;
  input reg_wr;
  input [15:0] reg_wdata;
  output [15:0] reg_rdata;
  output done;
  output [2:0] status;

  wire err0, err1, ones0, ones1, frame, ack, toggle, req, req_meta, req_s, run, run_meta;
  wire count_last, slip_bit, word_pre, stage, clear, clear_arst, cycle, one;
  wire hold, window, slip, state, pt_err0, pt_err1, pt_ones0, pt_ones1, pt_frame;
  wire ack_meta, toggle_meta, setting;

  sky130_fd_sc_hd__conb_1 tie (.HI(one));

  // ck250: answer bus, handshake and counters
  sky130_fd_sc_hd__dfrtp_1 \u_meter.err0[0]$_DFFE_PN0P_ (.CLK(ck250), .D(q[0]), .RESET_B(rst_n), .Q(err0));
  sky130_fd_sc_hd__dfrtp_1 \u_meter.err1[0]$_DFFE_PN0P_ (.CLK(ck250), .D(q[1]), .RESET_B(rst_n), .Q(err1));
  sky130_fd_sc_hd__dfrtp_1 \u_meter.ones0[0]$_DFFE_PN0P_ (.CLK(ck250), .D(q[2]), .RESET_B(rst_n), .Q(ones0));
  sky130_fd_sc_hd__dfrtp_1 \u_meter.ones1[0]$_DFFE_PN0P_ (.CLK(ck250), .D(q[3]), .RESET_B(rst_n), .Q(ones1));
  sky130_fd_sc_hd__dfrtp_1 \u_meter.frame_run[0]$_DFFE_PN0P_ (.CLK(ck250), .D(q[4]), .RESET_B(rst_n), .Q(frame));
  sky130_fd_sc_hd__dfrtp_1 \u_meter.ack$_DFFE_PN0P_ (.CLK(ck250), .D(req_s), .RESET_B(rst_n), .Q(ack));
  sky130_fd_sc_hd__dfrtp_1 \u_meter.ck_toggle$_DFFE_PN0P_ (.CLK(ck250), .D(q[5]), .RESET_B(rst_n), .Q(toggle));
  sky130_fd_sc_hd__dfrtp_1 \u_meter.u_req.meta$_DFF_PN0_ (.CLK(ck250), .D(req), .RESET_B(rst_n), .Q(req_meta));
  sky130_fd_sc_hd__dfrtp_1 \u_meter.u_req.q$_DFF_PN0_ (.CLK(ck250), .D(req_meta), .RESET_B(rst_n), .Q(req_s));
  sky130_fd_sc_hd__dfrtp_1 \u_meter.u_run.meta$_DFF_PN0_ (.CLK(ck250), .D(run), .RESET_B(rst_n), .Q(run_meta));
  sky130_fd_sc_hd__dfrtp_1 \u_meter.count_last[0]$_DFF_PN0_ (.CLK(ck250), .D(window), .RESET_B(rst_n), .Q(count_last));
  sky130_fd_sc_hd__mux2_1 slip_mux (.A0(q[6]), .A1(q[7]), .S(slip), .X(slip_bit));
  sky130_fd_sc_hd__dfrtp_1 \u_meter.u_gearbox.word_pre[0]$_DFF_PN0_ (.CLK(ck250), .D(slip_bit), .RESET_B(rst_n), .Q(word_pre));
  sky130_fd_sc_hd__nor2b_1 clear_gate (.A(hold), .B_N(rst_n), .Y(clear_arst));
  sky130_fd_sc_hd__dfrtp_1 \u_meter.u_clear.stage$_DFF_PN0_ (.CLK(ck250), .D(one), .RESET_B(clear_arst), .Q(stage));
  sky130_fd_sc_hd__dfrtp_1 \u_meter.u_clear.rst_n$_DFF_PN0_ (.CLK(ck250), .D(stage), .RESET_B(clear_arst), .Q(clear));
  sky130_fd_sc_hd__dfrtp_1 \u_meter.cycle[0]$_DFFE_PN0N_ (.CLK(ck250), .D(count_last), .RESET_B(clear), .Q(cycle));
  sky130_fd_sc_hd__buf_1 rx_word_0 (.A(word_pre), .X(rx_word[0]));
  sky130_fd_sc_hd__buf_1 rx_word_1 (.A(cycle), .X(rx_word[1]));
  sky130_fd_sc_hd__buf_1 rx_valid_0 (.A(run_meta), .X(rx_valid));

  // cw: sequencer and the answer's registers
  sky130_fd_sc_hd__dfstp_1 \u_seq.hold$_DFFE_PN1P_ (.CLK(cw), .D(reg_wdata[0]), .SET_B(rst_n), .Q(hold));
  sky130_fd_sc_hd__dfrtp_1 \u_seq.window[0]$_DFFE_PN0P_ (.CLK(cw), .D(reg_wdata[1]), .RESET_B(rst_n), .Q(window));
  sky130_fd_sc_hd__dfrtp_1 \u_seq.slip[0]$_DFFE_PN0P_ (.CLK(cw), .D(reg_wdata[2]), .RESET_B(rst_n), .Q(slip));
  sky130_fd_sc_hd__dfrtp_1 \u_seq.req$_DFFE_PN0P_ (.CLK(cw), .D(reg_wdata[3]), .RESET_B(rst_n), .Q(req));
  sky130_fd_sc_hd__dfrtp_1 \u_seq.state[0]$_DFF_PN0_ (.CLK(cw), .D(reg_wdata[4]), .RESET_B(rst_n), .Q(state));
  sky130_fd_sc_hd__buf_1 run_0 (.A(state), .X(run));
  sky130_fd_sc_hd__dfrtp_1 \u_seq.pt_err0[0]$_DFFE_PN0P_ (.CLK(cw), .D(err0), .RESET_B(rst_n), .Q(pt_err0));
  sky130_fd_sc_hd__dfrtp_1 \u_seq.pt_err1[0]$_DFFE_PN0P_ (.CLK(cw), .D(err1), .RESET_B(rst_n), .Q(pt_err1));
  sky130_fd_sc_hd__dfrtp_1 \u_seq.pt_ones0[0]$_DFFE_PN0P_ (.CLK(cw), .D(ones0), .RESET_B(rst_n), .Q(pt_ones0));
  sky130_fd_sc_hd__dfrtp_1 \u_seq.pt_ones1[0]$_DFFE_PN0P_ (.CLK(cw), .D(ones1), .RESET_B(rst_n), .Q(pt_ones1));
  sky130_fd_sc_hd__dfrtp_1 \u_seq.pt_frame[0]$_DFFE_PN0P_ (.CLK(cw), .D(frame), .RESET_B(rst_n), .Q(pt_frame));
  sky130_fd_sc_hd__dfrtp_1 \u_ack.meta$_DFF_PN0_ (.CLK(cw), .D(ack), .RESET_B(rst_n), .Q(ack_meta));
  sky130_fd_sc_hd__dfrtp_1 \u_toggle.meta$_DFF_PN0_ (.CLK(cw), .D(toggle), .RESET_B(rst_n), .Q(toggle_meta));
  sky130_fd_sc_hd__buf_1 rdata_0 (.A(pt_err0), .X(reg_rdata[0]));
  sky130_fd_sc_hd__buf_1 rdata_1 (.A(pt_err1), .X(reg_rdata[1]));
  sky130_fd_sc_hd__buf_1 rdata_2 (.A(pt_ones0), .X(reg_rdata[2]));
  sky130_fd_sc_hd__buf_1 rdata_3 (.A(pt_ones1), .X(reg_rdata[3]));
  sky130_fd_sc_hd__buf_1 rdata_4 (.A(pt_frame), .X(reg_rdata[4]));
  sky130_fd_sc_hd__buf_1 rdata_5 (.A(ack_meta), .X(reg_rdata[5]));
  sky130_fd_sc_hd__buf_1 rdata_6 (.A(toggle_meta), .X(reg_rdata[6]));

  // clk250 and a lane setting
  sky130_fd_sc_hd__dfrtp_1 \u_gearbox_tx.d[0]$_DFF_PN0_ (.CLK(clk250), .D(state), .RESET_B(rst_n), .Q(d[0]));
  sky130_fd_sc_hd__dfrtp_1 \u_seq.dl[0]$_DFF_PN0_ (.CLK(cw), .D(reg_wdata[5]), .RESET_B(rst_n), .Q(setting));
  sky130_fd_sc_hd__buf_1 dl_0 (.A(setting), .X(dl[0]));
endmodule
