* deser_window_tb: decision-delay window of the deserialiser (hold and setup margin of its captures)
* One deserialiser with the sources of deser_tb.sp (DUT A): d0 moves td after each rising edge of ck, d1 td after
* each rising edge of ckb (PRBS7, 1 kohm, 40 ps edges); ck and ckb are shifted later by tsh, so the decision delay
* seen by the deserialiser is td - tsh (tsh > 0 reaches below zero).  Set td and tsh on the .param line and run at
* each corner; the words are checked at one fixed latency as in deser_tb.sp (48 bits after the first word).
* The window is the range of td - tsh with 0 errors; the samplers give 110 to 300 ps.

.param tdA=110p tsh=0
VDDA vdda 0 {vdd}
VRST rst_s 0 PWL(0 {vdd} 4.23n {vdd} 4.27n 0)
RRST rst_s rst 1k

* DUT A
VCKA ckA_s 0 PULSE(0 {vdd} {0.98n+tsh} 40p 40p 460p 1n)
VCBA ckbA_s 0 PULSE({vdd} 0 {0.98n+tsh} 40p 40p 460p 1n)
RCKA ckA_s ckA 100
RCBA ckbA_s ckbA 100
VD0A d0A_s 0 PWL(
+ 0.000n 0 0.980n 0 1.020n {vdd} 4.980n {vdd} 5.020n 0 10.980n 0 11.020n {vdd} 11.980n {vdd}
+ 12.020n 0 16.980n 0 17.020n {vdd} 18.980n {vdd} 19.020n 0 22.980n 0 23.020n {vdd} 23.980n {vdd}
+ 24.020n 0 24.980n 0 25.020n {vdd} 25.980n {vdd} 26.020n 0 28.980n 0 29.020n {vdd} 32.980n {vdd}
+ 33.020n 0 34.980n 0 35.020n {vdd} 35.980n {vdd} 36.020n 0 38.980n 0 39.020n {vdd} 39.980n {vdd}
+ 40.020n 0 40.980n 0 41.020n {vdd} 42.980n {vdd} 43.020n 0 44.980n 0 45.020n {vdd} 47.980n {vdd}
+ 48.020n 0 48.980n 0 49.020n {vdd} 49.980n {vdd} 50.020n 0 50.980n 0 51.020n {vdd} 51.980n {vdd}
+ 52.020n 0 53.980n 0 54.020n {vdd} 58.980n {vdd} 59.020n 0 59.980n 0 60.020n {vdd} 60.980n {vdd}
+ 61.020n 0 64.980n 0 65.020n {vdd} 67.980n {vdd} 68.020n 0 70.980n 0 71.020n {vdd} 71.980n {vdd}
+ 72.020n 0 73.980n 0 74.020n {vdd} 74.980n {vdd} 75.020n 0 76.980n 0 77.020n {vdd} 78.980n {vdd}
+ 79.020n 0 79.980n 0 80.020n {vdd}
+ ) td=tdA
VD1A d1A_s 0 PWL(
+ 0.000n 0 1.480n 0 1.520n {vdd} 4.480n {vdd} 4.520n 0 7.480n 0 7.520n {vdd} 8.480n {vdd}
+ 8.520n 0 10.480n 0 10.520n {vdd} 11.480n {vdd} 11.520n 0 13.480n 0 13.520n {vdd} 15.480n {vdd}
+ 15.520n 0 16.480n 0 16.520n {vdd} 18.480n {vdd} 18.520n 0 19.480n 0 19.520n {vdd} 20.480n {vdd}
+ 20.520n 0 21.480n 0 21.520n {vdd} 23.480n {vdd} 23.520n 0 24.480n 0 24.520n {vdd} 28.480n {vdd}
+ 28.520n 0 29.480n 0 29.520n {vdd} 31.480n {vdd} 31.520n 0 34.480n 0 34.520n {vdd} 36.480n {vdd}
+ 36.520n 0 37.480n 0 37.520n {vdd} 38.480n {vdd} 38.520n 0 40.480n 0 40.520n {vdd} 41.480n {vdd}
+ 41.520n 0 42.480n 0 42.520n {vdd} 45.480n {vdd} 45.520n 0 46.480n 0 46.520n {vdd} 49.480n {vdd}
+ 49.520n 0 51.480n 0 51.520n {vdd} 53.480n {vdd} 53.520n 0 55.480n 0 55.520n {vdd} 56.480n {vdd}
+ 56.520n 0 57.480n 0 57.520n {vdd} 58.480n {vdd} 58.520n 0 59.480n 0 59.520n {vdd} 60.480n {vdd}
+ 60.520n 0 61.480n 0 61.520n {vdd} 68.480n {vdd} 68.520n 0 74.480n 0 74.520n {vdd} 75.480n {vdd}
+ 75.520n 0 80.480n 0 80.520n {vdd}
+ ) td=tdA
RD0A d0A_s d0A 1k
RD1A d1A_s d1A 1k
XA d0A d1A ckA ckbA rst q0A q1A q2A q3A q4A q5A q6A q7A ck250A vdda 0 deser
CQ0A q0A 0 5f
CQ1A q1A 0 5f
CQ2A q2A 0 5f
CQ3A q3A 0 5f
CQ4A q4A 0 5f
CQ5A q5A 0 5f
CQ6A q6A 0 5f
CQ7A q7A 0 5f
CKA ck250A 0 50f

.tran 5p 34n
.control
run
meas tran vsup find v(vdda) at=1n
let h = vsup/2
compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1
let nword = 7

* ---- DUT A: sample each word at the rising edge of ck250, check at one fixed latency ----
let errs = 0
let base = -1
let w = vector(8)
let wp = vector(8)
let tqmin = 1
let tqmax = -1
let setup = 1
let hold = 1
let j = 1
while j le nword
  meas tran tr when v(ck250A)=h rise=$&j
  meas tran tf when v(ck250A)=h fall=$&j
  let tfn = tf - 0.5n
  let i = 0
  meas tran s0 find v(q0A) at=$&tr
  meas tran s1 find v(q1A) at=$&tr
  meas tran s2 find v(q2A) at=$&tr
  meas tran s3 find v(q3A) at=$&tr
  meas tran s4 find v(q4A) at=$&tr
  meas tran s5 find v(q5A) at=$&tr
  meas tran s6 find v(q6A) at=$&tr
  meas tran s7 find v(q7A) at=$&tr
  let w[0] = s0 gt h
  let w[1] = s1 gt h
  let w[2] = s2 gt h
  let w[3] = s3 gt h
  let w[4] = s4 gt h
  let w[5] = s5 gt h
  let w[6] = s6 gt h
  let w[7] = s7 gt h
  if j eq 1
*   latency: the first position in the pattern whose 8 bits equal word 1 (q0 is always an S0 bit)
    let b = 0
    while b le 144
      let m = 0
      let i = 0
      while i lt 8
        let m = m + (w[i] eq prbs[b + i])
        let i = i + 1
      end
      if m eq 8
        let base = b
        let b = 1000
      end
      let b = b + 2
    end
    if base lt 0
*     no latency found: every bit of the run counts as an error
      let errs = 8*nword
    end
    let tf1 = tf
  else
    let i = 0
    while i lt 8
      if base ge 0
        let errs = errs + (w[i] ne prbs[base + 8*(j-1) + i])
      end
*     q change after the falling edge of ck250 (only bits that toggle)
      if w[i] ne wp[i]
        if i eq 0
          meas tran tq when v(q0A)=h cross=1 td=$&tfn
        end
        if i eq 1
          meas tran tq when v(q1A)=h cross=1 td=$&tfn
        end
        if i eq 2
          meas tran tq when v(q2A)=h cross=1 td=$&tfn
        end
        if i eq 3
          meas tran tq when v(q3A)=h cross=1 td=$&tfn
        end
        if i eq 4
          meas tran tq when v(q4A)=h cross=1 td=$&tfn
        end
        if i eq 5
          meas tran tq when v(q5A)=h cross=1 td=$&tfn
        end
        if i eq 6
          meas tran tq when v(q6A)=h cross=1 td=$&tfn
        end
        if i eq 7
          meas tran tq when v(q7A)=h cross=1 td=$&tfn
        end
        let dq = tq - tf
        if dq lt tqmin
          let tqmin = dq
        end
        if dq gt tqmax
          let tqmax = dq
        end
        if tr - tq lt setup
          let setup = tr - tq
        end
        if tq - trp lt hold
          let hold = tq - trp
        end
      end
      let i = i + 1
    end
  end
  let wp = w
  let trp = tr
  let j = j + 1
end
let nbits = 8*(nword - 1)
let lat = (tf1 - (1n + base/2*1n))/1p
let tqmin_ps = tqmin/1p
let tqmax_ps = tqmax/1p
let setup_ps = setup/1p
let hold_ps = hold/1p
echo "deser_win_base_bit = $&base"
echo "deser_win_bits_checked = $&nbits"
echo "deser_win_errors = $&errs"
echo "deser_win_latency_q0_edge_to_ck250_fall_ps = $&lat"
echo "deser_win_q_after_ck250_fall_min_ps = $&tqmin_ps"
echo "deser_win_q_after_ck250_fall_max_ps = $&tqmax_ps"
echo "deser_win_setup_to_ck250_rise_ps = $&setup_ps"
echo "deser_win_hold_after_ck250_rise_ps = $&hold_ps"

.endc
.end
