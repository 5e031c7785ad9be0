* delay_line_tb: strobe delay line with the lane's clock loads at codes 0 127 128 255: delay, skew, duty, current, ramps
* The strobe runs at 1 GHz (50 ps edges through 100 ohm).  out drives sampler S0's clock and the
* deser's ck, outb sampler S1's clock and the deser's ckb, each with 8 fF of wire (as spice/rx.sp);
* the samplers decide a fixed 50 mV input, the deser runs out of reset.  Each code is a transient of
* 32 ns; the edge measured is the strobe's 20th rising edge (the bias has settled, every node has
* run 19 periods at the code).  The edge is followed through every second stage output (y2, y4,
* ... y14, each hop shorter than a period and moving with in), so a slipped count cannot shift
* it.  At code 255 also the 10-90 % ramps of every loaded node.  Compare the delays with benches/dl.sp (60 fF load estimate) at the same codes.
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
save in out outb i(vdd) x1.y2 x1.y4 x1.y6 x1.y8 x1.y10 x1.y12 x1.y14 x1.xs1.x x1.xs2.x x1.xs3.x x1.xs4.x x1.xs5.x x1.xs6.x x1.xs7.x x1.xs8.x x1.xs9.x x1.xs10.x x1.xs11.x x1.xs12.x x1.xs13.x x1.xs14.x x1.xs15.x x1.xs16.x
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
    tran 20p 32n
    meas tran ti when v(in)=$vhs rise=20
    meas tran tif when v(in)=$vhs fall=1 td=ti
    let hs = ti
    foreach k 2 4 6 8 10 12 14
      meas tran hk when v(x1.y$k)=$vhs rise=1 td=hs
      let hs = hk
    end
    meas tran to when v(out)=$vhs rise=1 td=hs
    let hs = tif
    foreach k 2 4 6 8 10 12 14
      meas tran gk when v(x1.y$k)=$vhs fall=1 td=hs
      let hs = gk
    end
    meas tran tof when v(out)=$vhs fall=1 td=hs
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
        foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
          meas tran tm when v(x1.xs$n.x)=$vhs rise=1 td=18n
          let w = tm - 0.35e-9
          set ws = "$&w"
          meas tran rr trig v(x1.xs$n.x) val=$v1s rise=1 td=$ws targ v(x1.xs$n.x) val=$v9s rise=1 td=$ws
          meas tran tm when v(x1.xs$n.x)=$vhs fall=1 td=18n
          let w = tm - 0.35e-9
          set ws = "$&w"
          meas tran rf trig v(x1.xs$n.x) val=$v9s fall=1 td=$ws targ v(x1.xs$n.x) val=$v1s fall=1 td=$ws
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
