* wendqs sampler: decision instant against the reference level
*
* One sampler per reference level (0.75, 0.90, 1.05 V) and data edge, each
* reference a source behind 5 kohm with 1.2 pF at the pin (a tap of the vref
* block and its MIM), the data through 50 ohm into 1.2 pF as in
* benches/blocks/sampler_tb.sp (group D).  The data period is 1.003 ns
* against the 1 ns strobe, so the data crossing walks 3 ps a cycle past the
* strobe; the decision instant is where the decisions flip, taken as the time
* from the strobe's 50 % crossing to the data's crossing of the reference.
* Run by hand: .venv/bin/python -m wendqs.spice benches/sampler_tdec.sp

.subckt tdec_load a VDD VSS
XMp y a VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMn y a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
Cy y VSS 2f
.ends

Vdd vdd 0 {vdd}
Vck cks 0 PULSE(0 {vdd} 1n 60p 60p 440p 1n)
Vdr indr0 0 PULSE(0 {vdd} 0.9034n 10p 10p 620p 1.003n)
Vdf indf0 0 PULSE({vdd} 0 0.9034n 10p 10p 620p 1.003n)
Rindr indr0 indr 50
Cindr indr 0 1.2p
Rindf indf0 indf 50
Cindf indf 0 1.2p

Vr1 rf1s 0 0.75
Vr2 rf2s 0 0.90
Vr3 rf3s 0 1.05
* each sampler its own tap, so no sampler's kickback reaches another
Rr1 rf1s rf1a 5k
Rr2 rf2s rf2a 5k
Rr3 rf3s rf3a 5k
Rr4 rf1s rf1b 5k
Rr5 rf2s rf2b 5k
Rr6 rf3s rf3b 5k
Cr1 rf1a 0 1.2p
Cr2 rf2a 0 1.2p
Cr3 rf3a 0 1.2p
Cr4 rf1b 0 1.2p
Cr5 rf2b 0 1.2p
Cr6 rf3b 0 1.2p

Rck1 cks ck1 50
Rck2 cks ck2 50
Rck3 cks ck3 50
Rck4 cks ck4 50
Rck5 cks ck5 50
Rck6 cks ck6 50
XR1 indr rf1a ck1 qr1 qbr1 vdd 0 sampler
XR2 indr rf2a ck2 qr2 qbr2 vdd 0 sampler
XR3 indr rf3a ck3 qr3 qbr3 vdd 0 sampler
XF1 indf rf1b ck4 qf1 qbf1 vdd 0 sampler
XF2 indf rf2b ck5 qf2 qbf2 vdd 0 sampler
XF3 indf rf3b ck6 qf3 qbf3 vdd 0 sampler
XL1 qr1 vdd 0 tdec_load
XL2 qbr1 vdd 0 tdec_load
XL3 qr2 vdd 0 tdec_load
XL4 qbr2 vdd 0 tdec_load
XL5 qr3 vdd 0 tdec_load
XL6 qbr3 vdd 0 tdec_load
XL7 qf1 vdd 0 tdec_load
XL8 qbf1 vdd 0 tdec_load
XL9 qf2 vdd 0 tdec_load
XL10 qbf2 vdd 0 tdec_load
XL11 qf3 vdd 0 tdec_load
XL12 qbf3 vdd 0 tdec_load

.control
set noaskquit
tran 1p 62n 0 20p
let vh = vecmax(v(vdd)) / 2
let tc = vector(62)
let k = 1
while k lt 62
  meas tran tx when v(ck1)=$&vh rise=$&k
  let tc[k] = tx
  let k = k + 1
end
* each sampler: the cycle at which its decision flips, and the data's
* crossing of its reference there and one cycle before
let n = 1
while n lt 7
  if n eq 1
    let qq = v(qr1)
    let dd = v(indr) - v(rf1a)
  end
  if n eq 2
    let qq = v(qr2)
    let dd = v(indr) - v(rf2a)
  end
  if n eq 3
    let qq = v(qr3)
    let dd = v(indr) - v(rf3a)
  end
  if n eq 4
    let qq = v(qf1)
    let dd = v(rf1b) - v(indf)
  end
  if n eq 5
    let qq = v(qf2)
    let dd = v(rf2b) - v(indf)
  end
  if n eq 6
    let qq = v(qf3)
    let dd = v(rf3b) - v(indf)
  end
  let flips = 0
  let tdec = 0
  let k = 2
  while k lt 61
    let ta = tc[k-1] + 0.9e-9
    let tb = tc[k] + 0.9e-9
    meas tran qa find qq at=$&ta
    meas tran qb find qq at=$&tb
    let t0 = tc[k-1] - 0.3e-9
    let t1 = tc[k] - 0.3e-9
    meas tran xa when dd=0 rise=1 from=$&t0
    meas tran xb when dd=0 rise=1 from=$&t1
    if (qa gt vh) ne (qb gt vh)
      let flips = flips + 1
      let tdec = 0.5 * ((xa - tc[k-1]) + (xb - tc[k])) * 1e12
    end
    let k = k + 1
  end
  if flips ne 1
    echo "Error: sampler $&n flipped $&flips times over the sweep"
  end
  if n eq 1
    echo "tdec_rise_750mv_ps = $&tdec"
  end
  if n eq 2
    echo "tdec_rise_900mv_ps = $&tdec"
  end
  if n eq 3
    echo "tdec_rise_1050mv_ps = $&tdec"
  end
  if n eq 4
    echo "tdec_fall_750mv_ps = $&tdec"
  end
  if n eq 5
    echo "tdec_fall_900mv_ps = $&tdec"
  end
  if n eq 6
    echo "tdec_fall_1050mv_ps = $&tdec"
  end
  let n = n + 1
end
.endc
.end
