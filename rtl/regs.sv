// Registers and the register port (cw, 125 MHz).  The port is registered
// both ways: a write lands one cw cycle after it is presented, and a read
// answers two cycles after its address.
`timescale 1ns/1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  addr,
    input  logic        wr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    output logic        cmd_start,
    output logic        cmd_frame,
    output logic        ctrl_en_b,
    output logic        manual,
    output logic [2:0]  run_source,
    output logic [7:0]  manual_dl,
    output logic [4:0]  manual_v0,
    output logic [4:0]  manual_v1,
    output logic [7:0]  bias_wait,
    output logic [7:0]  ladder_wait,
    output logic [7:0]  settle,
    output logic [7:0]  ack_margin,
    output logic [7:0]  win_cross,
    output logic [7:0]  win_prbs,
    output logic [2:0]  win_trim_log2,
    output logic [7:0]  win_frame,
    output logic [7:0]  clock_timeout,

    input  logic [2:0]  status,
    input  logic        done,
    input  logic [4:0]  step,
    input  logic [2:0]  seq_state,
    input  logic [7:0]  dl_now,
    input  logic [4:0]  v0_now,
    input  logic [4:0]  v1_now,
    input  logic [11:0] err0,
    input  logic [11:0] err1,
    input  logic [11:0] ones0,
    input  logic [11:0] ones1,
    input  logic [3:0]  slip,
    input  logic        locked,
    input  logic [7:0]  frame_run,
    input  logic [7:0]  eye_lo,
    input  logic [7:0]  eye_hi,
    input  logic [7:0]  edge_lo,
    input  logic [7:0]  edge_hi,
    input  logic [7:0]  edge0_lo,
    input  logic [7:0]  edge0_hi,
    input  logic [7:0]  edge1_lo,
    input  logic [7:0]  edge1_hi,
    input  logic [7:0]  trim_code0,
    input  logic [7:0]  trim_code1,
    input  logic [7:0]  pitch,
    input  logic [3:0]  n_cross0,
    input  logic [3:0]  n_cross1,
    input  logic [63:0] cross0,
    input  logic [63:0] cross1,
    input  logic [11:0] final_err0,
    input  logic [11:0] final_err1
);
    localparam logic [15:0] ID = 16'h57D0;

    localparam logic [5:0] A_ID         = 6'h00;
    localparam logic [5:0] A_CTRL       = 6'h01;
    localparam logic [5:0] A_STATUS     = 6'h02;
    localparam logic [5:0] A_DL         = 6'h03;
    localparam logic [5:0] A_VREF       = 6'h04;
    localparam logic [5:0] A_ERR0       = 6'h05;
    localparam logic [5:0] A_ERR1       = 6'h06;
    localparam logic [5:0] A_ONES0      = 6'h07;
    localparam logic [5:0] A_ONES1      = 6'h08;
    localparam logic [5:0] A_FRAME      = 6'h09;
    localparam logic [5:0] A_EYE        = 6'h0A;
    localparam logic [5:0] A_EDGE       = 6'h0B;
    localparam logic [5:0] A_EDGE0      = 6'h0C;
    localparam logic [5:0] A_EDGE1      = 6'h0D;
    localparam logic [5:0] A_TRIM_CODE  = 6'h0E;
    localparam logic [5:0] A_CROSS_N    = 6'h0F;
    localparam logic [5:0] A_TIME       = 6'h10;
    localparam logic [5:0] A_FINAL0     = 6'h11;
    localparam logic [5:0] A_FINAL1     = 6'h12;
    localparam logic [5:0] A_WAIT       = 6'h18;
    localparam logic [5:0] A_SETTLE     = 6'h19;
    localparam logic [5:0] A_WINDOW     = 6'h1A;
    localparam logic [5:0] A_WINDOW2    = 6'h1B;
    localparam logic [5:0] A_CLOCK_TO   = 6'h1C;

    localparam logic [2:0] SQ_RUN = 3'd4;

    // Least settle that keeps 64 ns from the settings at the pins to the
    // oldest decision a count uses (seq and rx_meter)
    localparam logic [7:0] SETTLE_MIN = 8'd10;

    logic [15:0] train_cycles;
    logic [5:0]  addr_r;
    logic        wr_r;
    logic [15:0] wdata_r;

    // The port's inputs, registered as they arrive
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            addr_r  <= 6'd0;
            wr_r    <= 1'b0;
            wdata_r <= 16'h0;
        end else begin
            addr_r  <= addr;
            wr_r    <= wr;
            wdata_r <= wdata;
        end
    end

    // Write, with CTRL bits 0 and 1 as one-cycle commands.  Waits, the
    // settle, the margin and the time-out count cw cycles (8 ns): bias
    // 128 ns, ladder 64 ns, settle 80 ns, margin 128 ns, clock time-out
    // 256 ns by default.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmd_start     <= 1'b0;
            cmd_frame     <= 1'b0;
            ctrl_en_b     <= 1'b1;
            manual        <= 1'b0;
            run_source    <= 3'd0;
            manual_dl     <= 8'd0;
            manual_v0     <= 5'd16;
            manual_v1     <= 5'd16;
            bias_wait     <= 8'd16;
            ladder_wait   <= 8'd8;
            settle        <= SETTLE_MIN;
            ack_margin    <= 8'd16;
            win_cross     <= 8'd4;
            win_prbs      <= 8'd16;
            win_trim_log2 <= 3'd3;
            win_frame     <= 8'd24;
            clock_timeout <= 8'd32;
        end else begin
            cmd_start <= 1'b0;
            cmd_frame <= 1'b0;
            if (wr_r) begin
                case (addr_r)
                    A_CTRL: begin
                        cmd_start  <= wdata_r[0];
                        cmd_frame  <= wdata_r[1];
                        ctrl_en_b  <= wdata_r[2];
                        manual     <= wdata_r[3];
                        run_source <= wdata_r[6:4];
                    end
                    A_DL:       manual_dl <= wdata_r[7:0];
                    A_VREF: begin
                        manual_v0 <= wdata_r[4:0];
                        manual_v1 <= wdata_r[12:8];
                    end
                    A_WAIT: begin
                        bias_wait   <= wdata_r[7:0];
                        ladder_wait <= wdata_r[15:8];
                    end
                    A_SETTLE: begin
                        settle     <= (wdata_r[7:0] < SETTLE_MIN) ? SETTLE_MIN : wdata_r[7:0];
                        ack_margin <= wdata_r[15:8];
                    end
                    A_WINDOW: begin
                        win_cross <= wdata_r[7:0];
                        win_prbs  <= wdata_r[15:8];
                    end
                    A_WINDOW2: begin
                        win_trim_log2 <= (wdata_r[2:0] > 3'd5) ? 3'd5 : wdata_r[2:0];
                        win_frame     <= wdata_r[15:8];
                    end
                    A_CLOCK_TO: clock_timeout <= wdata_r[7:0];
                    default: ;
                endcase
            end
        end
    end

    // Count cw cycles from reset release or the last command until run
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            train_cycles <= 16'd0;
        else if (cmd_start || cmd_frame)
            train_cycles <= 16'd0;
        else if (seq_state != SQ_RUN && train_cycles != 16'hFFFF)
            train_cycles <= train_cycles + 16'd1;
    end

    // Read from the registered address: rdata holds the register two cycles
    // after addr is presented
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= 16'h0;
        end else begin
            case (addr_r)
                A_ID:        rdata <= ID;
                A_CTRL:      rdata <= {9'd0, run_source, manual, ctrl_en_b, 2'b00};
                A_STATUS:    rdata <= {4'd0, seq_state, step, done, status};
                A_DL:        rdata <= {8'd0, dl_now};
                A_VREF:      rdata <= {3'd0, v1_now, 3'd0, v0_now};
                A_ERR0:      rdata <= {4'd0, err0};
                A_ERR1:      rdata <= {4'd0, err1};
                A_ONES0:     rdata <= {4'd0, ones0};
                A_ONES1:     rdata <= {4'd0, ones1};
                A_FRAME:     rdata <= {frame_run, 3'd0, locked, slip};
                A_EYE:       rdata <= {eye_hi, eye_lo};
                A_EDGE:      rdata <= {edge_hi, edge_lo};
                A_EDGE0:     rdata <= {edge0_hi, edge0_lo};
                A_EDGE1:     rdata <= {edge1_hi, edge1_lo};
                A_TRIM_CODE: rdata <= {trim_code1, trim_code0};
                A_CROSS_N:   rdata <= {pitch, n_cross1, n_cross0};
                A_TIME:      rdata <= train_cycles;
                A_FINAL0:    rdata <= {4'd0, final_err0};
                A_FINAL1:    rdata <= {4'd0, final_err1};
                A_WAIT:      rdata <= {ladder_wait, bias_wait};
                A_SETTLE:    rdata <= {ack_margin, settle};
                A_WINDOW:    rdata <= {win_prbs, win_cross};
                A_WINDOW2:   rdata <= {win_frame, 5'd0, win_trim_log2};
                A_CLOCK_TO:  rdata <= {8'd0, clock_timeout};
                default: begin
                    if (addr_r[5:3] == 3'b100)
                        rdata <= {8'd0, cross0[8*addr_r[2:0] +: 8]};
                    else if (addr_r[5:3] == 3'b101)
                        rdata <= {8'd0, cross1[8*addr_r[2:0] +: 8]};
                    else
                        rdata <= 16'h0;
                end
            endcase
        end
    end
endmodule
