* delay_line_tb: strobe delay line with the lane's clock loads at codes 0 127 128 255: delay, skew, duty, current, ramps
* The strobe runs at 1 GHz (50 ps edges through 100 ohm).  out drives sampler S0's clock and the
* deser's ck, outb sampler S1's clock and the deser's ckb, each with 8 fF of wire (as spice/rx.sp);
* the samplers decide a fixed 50 mV input, the deser runs out of reset.  Each code is a transient of
* 24 ns; the edge measured is the strobe's 20th rising edge (the bias has settled, every node has
* run 19 periods at the code).  The edge is followed through x7, x14, x21, x28 to out, each hop
* shorter than a period and taken in its own direction (x7 falls when in rises), so a slipped
* count cannot shift it.  At code 255 also the 10-90 % ramps
* of every loaded node.  Compare the delays with benches/dl.sp (60 fF load estimate) at the same codes.
.options klu
vdd VDD 0 {vdd}
vss VSS 0 0
vck ckx 0 pulse(0 {vdd} 100p 50p 50p 450p 1n)
rck ckx in 100
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 0
vc6 code6 0 0
vc7 code7 0 0
X1 in code0 code1 code2 code3 code4 code5 code6 code7 out outb VDD VSS delay_line
vdq dq 0 {vdd/2+0.05}
vrf rf 0 {vdd/2}
vrst rst 0 0
Xs0 dq rf out q_s0 qb_s0 VDD VSS sampler
Xs1 dq rf outb q_s1 qb_s1 VDD VSS sampler
Xde q_s0 q_s1 out outb rst q0 q1 q2 q3 q4 q5 q6 q7 ck250 VDD VSS deser
Cw_out out VSS 8f
Cw_outb outb VSS 8f
.control
option noinit
op
let vdv = v(vdd)
let vhv = vdv/2
let v1v = vdv/10
let v9v = vdv*0.9
set vdds = "$&vdv"
set vhs = "$&vhv"
set v1s = "$&v1v"
set v9s = "$&v9v"
save in out outb x1.x7 x1.x14 x1.x21 x1.x28 i(vdd) x1.x2 x1.x3 x1.x4 x1.x5 x1.x6 x1.x8 x1.x9 x1.x10 x1.x11 x1.x12 x1.x13 x1.x15 x1.x16 x1.x17 x1.x19 x1.x20 x1.x22 x1.x23 x1.x24 x1.x25 x1.x26 x1.x27 x1.x29 x1.x30 x1.x31 x1.x32 x1.x33 x1.x34
  foreach c 0 127 128 255
    let cc = $c
    let k = 0
    while k < 8
      let bb = floor(cc/(2^k)) - 2*floor(cc/(2^(k+1)))
      set ks = "$&k"
      if bb > 0.5
        alter vc$ks dc = $vdds
      else
        alter vc$ks dc = 0
      end
      let k = k + 1
    end
    tran 20p 24.5n
    meas tran ti when v(in)=$vhs rise=20
    meas tran tif when v(in)=$vhs fall=1 td=ti
    meas tran h1 when v(x1.x7)=$vhs fall=1 td=ti
    meas tran h2 when v(x1.x14)=$vhs rise=1 td=h1
    meas tran h3 when v(x1.x21)=$vhs fall=1 td=h2
    meas tran h4 when v(x1.x28)=$vhs rise=1 td=h3
    meas tran to when v(out)=$vhs rise=1 td=h4
    meas tran g1 when v(x1.x7)=$vhs rise=1 td=tif
    meas tran g2 when v(x1.x14)=$vhs fall=1 td=g1
    meas tran g3 when v(x1.x21)=$vhs rise=1 td=g2
    meas tran g4 when v(x1.x28)=$vhs fall=1 td=g3
    meas tran tof when v(out)=$vhs fall=1 td=g4
    let w3 = to - 0.2e-9
    set w3s = "$&w3"
    meas tran tob when v(outb)=$vhs fall=1 td=$w3s
    meas tran idd avg i(vdd) from=19e-9 to=20e-9
    let dly = (to - ti) * 1e12
    let skw = (tob - to) * 1e12
    let hig = ((tof - to) - (tif - ti)) * 1e12
    let ima = -idd * 1e3
    echo "code $c delay_ps = $&dly skew_ps = $&skw high_minus_in_ps = $&hig idd_ma = $&ima"
      if $c = 255
        let rmax = 0
        foreach n 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34
          meas tran tm when v(x1.x$n)=$vhs rise=1 td=18n
          let w = tm - 0.35e-9
          set ws = "$&w"
          meas tran rr trig v(x1.x$n) val=$v1s rise=1 td=$ws targ v(x1.x$n) val=$v9s rise=1 td=$ws
          meas tran tm when v(x1.x$n)=$vhs fall=1 td=18n
          let w = tm - 0.35e-9
          set ws = "$&w"
          meas tran rf trig v(x1.x$n) val=$v9s fall=1 td=$ws targ v(x1.x$n) val=$v1s fall=1 td=$ws
          if rr > rmax
            let rmax = rr
          end
          if rf > rmax
            let rmax = rf
          end
        end
        let rmx = rmax * 1e12
        echo "code 255 slowest loaded-node ramp 10-90 % ps = $&rmx (half period 500 ps)"
      end
    destroy all
  end
.endc
.end
