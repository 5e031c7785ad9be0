* tx_ser_tb: tx_clkgen + tx_ser at one corner, PRBS7 bytes in, q qs_t qs_c out, bits checked
* Clock: 1 GHz, ck_p/ck_n complementary CMOS levels through 50 ohm, 50 ps edges,
* ck_p rising at 1.0 + n ns.  rst released at 5.25 ns (mid-way between edges), so
* c2, c4, cw first rise on the ck_p edge at 6.0 ns and c4 rises at 6 + 4k ns (+ delay).
* Data: d0..d7 through 1 kohm, 50 ps edges, changed at 8.5 + 4k ns (mid-way between
* c4 rising edges, which lag the ck_p edge by 0.3 to 0.5 ns; the deck measures c4's phase).  Byte k = PRBS7 bits 8k..8k+7
* (x^7 + x^6 + 1, seed all ones, d0 = bit 8k), 18 bytes = 144 bits.
* Load: two tx_drv (A+B, enabled) per output, driving 1.5 pF.
* Supplies: vdd_clk (tx_clkgen), vdd_ser (tx_ser), separate so each is measured.
* Checks: reset holds the dividers at 0; clock skews; qs_t/qs_c skew and duty; q edges;
* the 144 bits of q (sampled mid-UI, one fixed latency) and every q edge against qs_t.
Vclk vdd_clk 0 {vdd}
Vser vdd_ser 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vckp ckp_s 0 PULSE(0 {vdd} 0.975n 50p 50p 450p 1n)
Rckp ckp_s ck_p 50
Vckn ckn_s 0 PULSE({vdd} 0 0.975n 50p 50p 450p 1n)
Rckn ckn_s ck_n 50
Vrst rst_s 0 PWL(0 {vdd} 5.225n {vdd} 5.275n 0)
Rrst rst_s rst 1k
Vd0 d0_s 0 PWL(0 0 16.475n 0 16.525n {vdd} 20.475n {vdd} 20.525n 0 24.475n 0 24.525n {vdd} 28.475n {vdd} 28.525n 0 40.475n 0 40.525n {vdd} 56.475n {vdd} 56.525n 0 64.475n 0 64.525n {vdd} 68.475n {vdd} 68.525n 0)
Rd0 d0_s d0 1k
Vd1 d1_s 0 PWL(0 0 16.475n 0 16.525n {vdd} 20.475n {vdd} 20.525n 0 24.475n 0 24.525n {vdd} 32.475n {vdd} 32.525n 0 40.475n 0 40.525n {vdd} 52.475n {vdd} 52.525n 0 56.475n 0 56.525n {vdd} 60.475n {vdd} 60.525n 0 64.475n 0 64.525n {vdd} 68.475n {vdd} 68.525n 0)
Rd1 d1_s d1 1k
Vd2 d2_s 0 PWL(0 0 12.475n 0 12.525n {vdd} 32.475n {vdd} 32.525n 0 36.475n 0 36.525n {vdd} 40.475n {vdd} 40.525n 0 56.475n 0 56.525n {vdd} 68.475n {vdd} 68.525n 0)
Rd2 d2_s d2 1k
Vd3 d3_s 0 PWL(0 0 16.475n 0 16.525n {vdd} 20.475n {vdd} 20.525n 0 28.475n 0 28.525n {vdd} 32.475n {vdd} 32.525n 0 40.475n 0 40.525n {vdd} 48.475n {vdd} 48.525n 0 52.475n 0 52.525n {vdd} 60.475n {vdd} 60.525n 0 64.475n 0 64.525n {vdd} 68.475n {vdd} 68.525n 0 72.475n 0 72.525n {vdd})
Rd3 d3_s d3 1k
Vd4 d4_s 0 PWL(0 0 8.475n 0 8.525n {vdd} 16.475n {vdd} 16.525n 0 20.475n 0 20.525n {vdd} 36.475n {vdd} 36.525n 0 40.475n 0 40.525n {vdd} 48.475n {vdd} 48.525n 0 60.475n 0 60.525n {vdd} 68.475n {vdd} 68.525n 0 72.475n 0 72.525n {vdd})
Rd4 d4_s d4 1k
Vd5 d5_s 0 PWL(0 0 8.475n 0 8.525n {vdd} 12.475n {vdd} 12.525n 0 20.475n 0 20.525n {vdd} 24.475n {vdd} 24.525n 0 28.475n 0 28.525n {vdd} 40.475n {vdd} 40.525n 0 44.475n 0 44.525n {vdd} 56.475n {vdd} 56.525n 0 64.475n 0 64.525n {vdd} 72.475n {vdd} 72.525n 0)
Rd5 d5_s d5 1k
Vd6 d6_s 0 PWL(0 {vdd} 8.475n {vdd} 8.525n 0 16.475n 0 16.525n {vdd} 20.475n {vdd} 20.525n 0 24.475n 0 24.525n {vdd} 28.475n {vdd} 28.525n 0 32.475n 0 32.525n {vdd} 36.475n {vdd} 36.525n 0 40.475n 0 40.525n {vdd} 68.475n {vdd} 68.525n 0)
Rd6 d6_s d6 1k
Vd7 d7_s 0 PWL(0 0 28.475n 0 28.525n {vdd} 32.475n {vdd} 32.525n 0 52.475n 0 52.525n {vdd} 60.475n {vdd} 60.525n 0)
Rd7 d7_s d7 1k
Xclk ck_p ck_n rst c1 c1b c2 c2b c4 c4b cw vdd_clk 0 tx_clkgen
Ccwl cw 0 10f
Xser d0 d1 d2 d3 d4 d5 d6 d7 c1 c1b c2 c2b c4 c4b q qs_t qs_c vdd_ser 0 tx_ser
XdA_q q vdd_drv q_pad vdd_drv 0 tx_drv
XdB_q q vdd_drv q_pad vdd_drv 0 tx_drv
Cpad_q q_pad 0 1.5p
XdA_qs_t qs_t vdd_drv qs_t_pad vdd_drv 0 tx_drv
XdB_qs_t qs_t vdd_drv qs_t_pad vdd_drv 0 tx_drv
Cpad_qs_t qs_t_pad 0 1.5p
XdA_qs_c qs_c vdd_drv qs_c_pad vdd_drv 0 tx_drv
XdB_qs_c qs_c vdd_drv qs_c_pad vdd_drv 0 tx_drv
Cpad_qs_c qs_c_pad 0 1.5p
.control
set wr_singlescale
set wr_vecnames
tran 10p 84.0n
meas tran vddm avg v(vdd_ser) from=0.5n to=0.9n
let vh = vddm / 2
* c4 phase: first two rising edges after reset; data changes at 8 ns should sit mid-way
meas tran tc4a when v(c4)=$&vh rise=1
meas tran tc4b when v(c4)=$&vh rise=2
let c4_mid_err_ps = ((tc4a + tc4b) / 2 - 8.5e-9) * 1e12
echo "c4_rise1_ns = $&tc4a"
echo "c4_mid_vs_data_change_ps = $&c4_mid_err_ps"
* reset: with the clock running from 1 ns and rst high until 5.25 ns, the dividers hold 0
meas tran rst_c2_max max v(c2) from=1.5n to=5.2n
meas tran rst_c4_max max v(c4) from=1.5n to=5.2n
meas tran rst_cw_max max v(cw) from=1.5n to=5.2n
meas tran rst_c2b_min min v(c2b) from=1.5n to=5.2n
meas tran rst_c4b_min min v(c4b) from=1.5n to=5.2n
echo "reset_hold_c2_c4_cw_max_v = $&rst_c2_max $&rst_c4_max $&rst_cw_max"
echo "reset_hold_c2b_c4b_min_v = $&rst_c2b_min $&rst_c4b_min"
* clock skews at the serialiser pins (50 % crossings), steady state
meas tran tc1r when v(c1)=$&vh rise=40
meas tran tc1bf when v(c1b)=$&vh fall=40
let c1_skew_ps = (tc1bf - tc1r) * 1e12
echo "c1b_fall_minus_c1_rise_ps = $&c1_skew_ps"
meas tran tc2r when v(c2)=$&vh rise=15
meas tran tc2bf when v(c2b)=$&vh fall=15
let c2_skew_ps = (tc2bf - tc2r) * 1e12
echo "c2b_fall_minus_c2_rise_ps = $&c2_skew_ps"
meas tran tc1x when v(c1)=$&vh rise=34
let c1_to_c2_ps = (tc2r - tc1x) * 1e12
echo "c1_rise_to_c2_rise_ps = $&c1_to_c2_ps"
* strobe replicas: qs_t rise vs qs_c fall, qs_t duty (steady state, 50 %)
meas tran tstr when v(qs_t)=$&vh rise=40
meas tran tscf when v(qs_c)=$&vh fall=40
meas tran tstf when v(qs_t)=$&vh fall=1 td=$&tstr
meas tran tstr2 when v(qs_t)=$&vh rise=41
let qst_qsc_skew_ps = (tscf - tstr) * 1e12
let qst_duty_pct = 100 * (tstf - tstr) / (tstr2 - tstr)
echo "qs_c_fall_minus_qs_t_rise_ps = $&qst_qsc_skew_ps"
echo "qs_t_duty_pct = $&qst_duty_pct"
* q edges 20-80 %
let v2 = 0.2 * vddm
let v8 = 0.8 * vddm
meas tran tqr2 when v(q)=$&v2 rise=20
meas tran tqr8 when v(q)=$&v8 rise=20
meas tran tqf8 when v(q)=$&v8 fall=20
meas tran tqf2 when v(q)=$&v2 fall=20
let q_rise_ps = (tqr8 - tqr2) * 1e12
let q_fall_ps = (tqf2 - tqf8) * 1e12
echo "q_rise_20_80_ps = $&q_rise_ps"
echo "q_fall_20_80_ps = $&q_fall_ps"
* average supply currents over 12 byte periods (48 ns) of PRBS traffic
meas tran iclk avg i(Vclk) from=20n to=68n
meas tran iser avg i(Vser) from=20n to=68n
let iclk_ma = -iclk * 1e3
let iser_ma = -iser * 1e3
echo "i_clkgen_avg_ma = $&iclk_ma"
echo "i_ser_avg_ma = $&iser_ma"
* bits: q sampled mid-UI (qs_t edges are the UI starts) from the first qs_t rising
* edge after the first capture edge; byte 0 = PRBS7 bits 0..7 leaves at one fixed
* latency, found as the even offset of 0..8 UI (d0 leaves on a qs_t rising edge) that matches
* all 144 bits; the best other offset's error count shows the match is unique.
compose prbs values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0
let nbit = 144
let nsamp = nbit + 8
meas tran tq0 when v(qs_t)=$&vh rise=1 td=$&tc4a
let s = vector(nsamp)
let n = 0
while n lt nsamp
  let ts = tq0 + 250p + n*500p
  meas tran sv find v(q) at=$&ts
  let s[n] = sv gt vh
  let n = n + 1
end
let best = -1
let best_err = 1000
let next_err = 1000
let o = 0
while o le 8
  let e = 0
  let i = 0
  while i lt nbit
    let e = e + (s[o + i] ne prbs[i])
    let i = i + 1
  end
  if e lt best_err
    let next_err = best_err
    let best_err = e
    let best = o
  else
    if e lt next_err
      let next_err = e
    end
  end
  let o = o + 2
end
let t_d0 = tq0 + best*500p
let lat_ps = (t_d0 - tc4a)/1p
echo "bits_checked = $&nbit"
echo "bit_errors = $&best_err"
echo "bit_errors_best_other_latency = $&next_err"
echo "latency_capture_c4_rise_to_d0_start_ps = $&lat_ps"
* q edges against the nearest qs_t edge, over the checked bits
let t_end = t_d0 + nbit*500p
let skmin = 1
let skmax = -1
let nsk = 0
let k = 1
while k le 400
  meas tran tx when v(q)=$&vh cross=$&k
  if tx gt t_end
    let k = 1000
  else
    if tx gt t_d0 - 100p
      let tb = tx - 200p
      meas tran tsx when v(qs_t)=$&vh cross=1 td=$&tb
      let sk = tx - tsx
      if sk lt skmin
        let skmin = sk
      end
      if sk gt skmax
        let skmax = sk
      end
      let nsk = nsk + 1
    end
  end
  let k = k + 1
end
let skmin_ps = skmin/1p
let skmax_ps = skmax/1p
echo "q_edges_checked = $&nsk"
echo "q_minus_qs_t_skew_min_ps = $&skmin_ps"
echo "q_minus_qs_t_skew_max_ps = $&skmax_ps"
wrdata tx_ser_tb.txt v(q) v(qs_t) v(qs_c) v(c1) v(c1b) v(c2) v(c2b) v(c4) v(c4b) v(cw) v(rst) v(xser.v0246) v(xser.v1357)
.endc
.end
