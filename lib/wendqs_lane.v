// wendqs lane macro, written by wendqs/liberty.py: .venv/bin/python -m wendqs.liberty --out build/liberty
`timescale 1ns / 1ps

(* blackbox *)
module wendqs_lane (
`ifdef USE_POWER_PINS
    inout  VDD_CLK,
    inout  VDD_SER,
    inout  VDD_DQ,
    inout  VDD_DQS,
    inout  VDD_STB,
    inout  VDD_RX,
    inout  VSS,
`endif
    input  ck_p,
    input  ck_n,
    input  rst,
    input  d0,
    input  d1,
    input  d2,
    input  d3,
    input  d4,
    input  d5,
    input  d6,
    input  d7,
    input  en_b,
    inout  dq_tx,
    inout  dqs_t_tx,
    inout  dqs_c_tx,
    inout  c4,
    output cw,

    inout  dq_rx,
    inout  dqs_t_rx,
    inout  dqs_c_rx,
    input  en_rx,
    input  rst_rx,
    input  dl0,
    input  dl1,
    input  dl2,
    input  dl3,
    input  dl4,
    input  dl5,
    input  dl6,
    input  dl7,
    input  s0c0,
    input  s0c1,
    input  s0c2,
    input  s0c3,
    input  s0c4,
    input  s1c0,
    input  s1c1,
    input  s1c2,
    input  s1c3,
    input  s1c4,
    output q0,
    output q1,
    output q2,
    output q3,
    output q4,
    output q5,
    output q6,
    output q7,
    inout  ck250
);

    specify
        (ck_p => c4) = (0.326:0.407:0.512, 0.349:0.438:0.563);
        (ck_p => cw) = (0.463:0.579:0.731, 0.481:0.609:0.783);
        (ck250 => q0) = (0.039:0.041:0.041, 0.045:0.073:0.110);
        (ck250 => q1) = (0.038:0.040:0.040, 0.045:0.073:0.110);
        (ck250 => q2) = (0.037:0.040:0.039, 0.044:0.073:0.111);
        (ck250 => q3) = (0.038:0.040:0.040, 0.044:0.074:0.111);
        (ck250 => q4) = (0.038:0.040:0.039, 0.044:0.073:0.110);
        (ck250 => q5) = (0.038:0.041:0.040, 0.044:0.073:0.110);
        (ck250 => q6) = (0.038:0.041:0.043, 0.046:0.077:0.116);
        (ck250 => q7) = (0.107:0.139:0.179, 0.032:0.065:0.116);
    endspecify
endmodule
