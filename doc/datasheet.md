# wendqs datasheet (first cut)

One HBM-style write data slice lane in SKY130 1.8 V: DQ at 2 Gb/s DDR on a
forwarded 1 GHz differential strobe, over the project's own short (1 dB) and
long (3 dB) interposer route models.  Supply 1.8 V +-5 %, junction -40 to
125 C; corners tt (1.80 V, 27 C), ss (1.71 V, 125 C, resistors and
capacitors high), ff (1.89 V, -40 C, low).

Every figure here is from a **schematic** simulation (the xschem leaves'
transistor netlists with the kit's models, junction areas and estimated wire
loads) and names the deck that made it.  Nothing is from an extracted layout
or from a model yet.  Figures of the whole lane are in the README's table.

## Pins of the lane (levels above the leaves)

| pin | dir | what |
|---|---|---|
| `ck_p`, `ck_n` | in | 1 GHz forwarded clock, differential, CMOS levels |
| `rst` | in | TX reset, active high: dividers held at 0 |
| `d0`..`d7` | in | word-side byte, captured on c4's rising edge; d0 is sent first |
| `c4`, `cw` | out | 250 MHz clock of the word-side logic, 125 MHz word clock |
| `en_b` | in | segment B of every driver (long route: on) |
| `dq`, `dqs_t`, `dqs_c` | out | TX pads (200 fF each) |
| `dq`, `dqs_t`, `dqs_c` | in | RX pads (200 fF each) |
| `en_rx` | in | strobe receiver enable |
| `rst` (RX) | in | deserialiser reset, active high |
| `dl0`..`dl7` | in | delay code, LSB first |
| `s0c0`..`s0c4`, `s1c0`..`s1c4` | in | reference codes of samplers S0 and S1, LSB first (about 0.28 pF on bit 0) |
| `q0`..`q7` | out | received byte in time order; changes on ck250's falling edge |
| `ck250` | out | RX word clock (strobe / 4) |

## Leaf blocks

| block | MOS | function | figures (tt / ss / ff) | deck |
|---|---|---|---|---|
| tx_clkgen | 57 | c1/c1b buffers, TSPC dividers /2 /4 /8, async reset | c2, c4, cw at 0 within 0.6 mV during reset | `benches/blocks/tx_ser_tb.sp` |
| tx_ser | 132 | capture on c4, 8:4 (c4), 4:2 (c2), 2:1 (c1); replicas for qs_t, qs_c | 144 bits exact at each corner; q - qs_t -1.9 to +2.3 ps; qs_t duty 50.1-50.5 %; q 20-80 % 47 / 60 / 39 ps; capture to first bit 1.29-1.37 ns | `benches/blocks/tx_ser_tb.sp` |
| tx_drv | 16 | NAND/NOR predriver, push-pull, en low = high-Z | pull-up / pull-down at mid-rail 69.8/70.8, 77.2/95.0, 63.7/56.5 ohm; far-end 20-80 % 84, 100-106, 66-72 ps into the long-route estimate | `benches/blocks/tx_drv_tb.sp` |
| pad_esd | 2 | gate-grounded NMOS and gate-tied PMOS clamps, pad metal, met4 strap | 199.5 / 208.0 / 190.8 fF small-signal at VDD/2; 201.7 / 211.0 / 192.5 fF over the swing | `benches/blocks/pad_esd_tb.sp` |
| rx_strobe | 32 | two cross-coupled inverter chains | duty error <= 0.47 / 1.22 / 1.00 ps; delay 238-285 / 294-340 / 192-235 ps; ck/ckb skew <= 1.21 ps | `benches/blocks/rx_strobe_tb.sp` |
| delay_line | 259 | current-starved stages, every code step adds one MIM unit | see `benches/dl.sp` below | `benches/dl.sp` |
| sampler | 23 | StrongARM (lvt input pair 20/0.15), NOR SR latch | ck-to-q at 1 mV 300 / 378 / 218 ps; decision instant 27.5-29.5 / 35.7-39.6 / 18.4-20.3 ps after ck; aperture 23.7 / **35.4** / 16.1 ps (ss over the 25 ps target); offset sigma 4.5 mV by Pelgrom | `benches/blocks/sampler_tb.sp` |
| vref | 268 | 139-unit res_high_po ladder, 5-level lvt TG tree per output, 1.17 pF MIM | step 12.95 / 12.30 / 13.60 mV; settles to half a step in <= 20 / 29 / 13.5 ns (limit 64); ladder 165 / 131 / 207 uA | `benches/blocks/vref_tb.sp` |
| deser | 155 | S0 retime latch, demux, divider /4, word register on ck250's fall | every word exact with 110 and 300 ps decision delays | `benches/blocks/deser_tb.sp` |

## Delay line (`benches/dl.sp`, all 256 codes, strobe running, 60 fF on each output)

| | tt | ss | ff |
|---|---|---|---|
| largest step (ps) | 17.3 | 20.8 | 18.7 |
| smallest step (ps) | 2.2 | 3.2 | **-1.6** (code 63 to 64) |
| range (ps, UI) | 1391.7, 2.78 | 1425.8, 2.85 | 1244.3, 2.49 |
| insertion delay at code 0 (ps) | 2125 | 2318 | 1883 |
| duty error of out (ps) | **33.2** | **10.9** | **23.9** |
| out to outb skew (ps) | 3.0 | 2.0 | 4.8 |

35 current-starved stages (two mirrored halves of 16 loaded nodes), 271 MIM
units of 1 x 1 um behind transmission gates, at most 9 a node; every code
step adds at least one unit, coarse and fine alike.  Bias: a constant-gm
core copied ten times into stiff lines, 1.27 mA static.  The ff step at code
63 to 64, the duty error and the ss step's 20 ps target are unmet and on the
pending list; the specification's limits (step <= 25 ps at ss, range >=
1.1 UI at ff) are met on the schematic.  Delay against code:
`doc/plots/dl_delay_vs_code.png`.

## Not yet characterised

Mismatch beyond one exploratory sampler run, SF/FS corners, supply noise,
ESD stress, the short route in the lane, and anything extracted from a
layout.  The pending list (`signoff/pending`) holds every row not met.
