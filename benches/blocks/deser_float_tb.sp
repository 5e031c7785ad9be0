* deser_float_tb: how far the deserialiser's dynamic storage nodes move while they float (run it at ss, 125 C)
* The slot latches (sA0, sA1, ...) and the word latch (w0..w7) hold their bit on a bare node for about 3.2 ns of
* every 4 ns.  One deserialiser, PRBS7 at 2 Gb/s with a 110 ps decision delay (the sources of deser_tb.sp, DUT A).
* For words 2..7, with tck the falling edge of ck that opens the word latch (ck250 falls just after it): the word
* latch closes as the counter moves after the next rising edge (by tck + 0.95 ns at ss) and opens again at tck + 4 ns;
* slot A is open from tck + 1 ns, closes by tck + 1.95 ns and opens again at tck + 5 ns.  Each node is read at
* tck + 1.05 ns and tck + 4.0 ns (slot A: + 2.05 ns and + 5.0 ns), 2.95 ns apart; the largest change is printed,
* and the largest distance of a held level from its rail at the end.
.param tdA=110p
VDDA vdda 0 {vdd}
VRST rst_s 0 PWL(0 {vdd} 4.23n {vdd} 4.27n 0)
RRST rst_s rst 1k

* DUT A
VCKA ckA_s 0 PULSE(0 {vdd} 0.98n 40p 40p 460p 1n)
VCBA ckbA_s 0 PULSE({vdd} 0 0.98n 40p 40p 460p 1n)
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


.tran 5p 38n
.control
run
meas tran vsup find v(vdda) at=1n
let h = vsup/2
let dmax = 0
let rmax = 0
let j = 2
while j le 7
  meas tran tf when v(ck250A)=h fall=$&j
  let t0 = tf - 0.45n
* tck: the falling edge of ck that opens the word latch (ck250 follows it by 50 to 400 ps)
  meas tran tck when v(ckA)=h fall=1 td=$&t0
  let ta = tck + 1.05n
  let tb = tck + 4.0n
  let tc = tck + 2.05n
  let td = tck + 5.0n
  let k = 0
  while k lt 10
    if k eq 0
      meas tran va find v(xa.w0) at=$&ta
      meas tran vb find v(xa.w0) at=$&tb
    end
    if k eq 1
      meas tran va find v(xa.w1) at=$&ta
      meas tran vb find v(xa.w1) at=$&tb
    end
    if k eq 2
      meas tran va find v(xa.w2) at=$&ta
      meas tran vb find v(xa.w2) at=$&tb
    end
    if k eq 3
      meas tran va find v(xa.w3) at=$&ta
      meas tran vb find v(xa.w3) at=$&tb
    end
    if k eq 4
      meas tran va find v(xa.w4) at=$&ta
      meas tran vb find v(xa.w4) at=$&tb
    end
    if k eq 5
      meas tran va find v(xa.w5) at=$&ta
      meas tran vb find v(xa.w5) at=$&tb
    end
    if k eq 6
      meas tran va find v(xa.w6) at=$&ta
      meas tran vb find v(xa.w6) at=$&tb
    end
    if k eq 7
      meas tran va find v(xa.w7) at=$&ta
      meas tran vb find v(xa.w7) at=$&tb
    end
    if k eq 8
      meas tran va find v(xa.sa0) at=$&tc
      meas tran vb find v(xa.sa0) at=$&td
    end
    if k eq 9
      meas tran va find v(xa.sa1) at=$&tc
      meas tran vb find v(xa.sa1) at=$&td
    end
    let dv = abs(vb - va)
    if dv gt dmax
      let dmax = dv
    end
*   distance of the held level from its rail at the end of the float
    if vb gt h
      let r = vsup - vb
    else
      let r = vb
    end
    if r gt rmax
      let rmax = r
    end
    let k = k + 1
  end
  let j = j + 1
end
let dmax_mv = dmax/1m
let rmax_mv = rmax/1m
echo "deser_float_time_ns = 2.95"
echo "deser_float_change_max_mV = $&dmax_mv"
echo "deser_float_held_level_from_rail_max_mV = $&rmax_mv"
.endc
.end
