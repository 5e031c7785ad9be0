"""Lane bench measurement tests."""
import numpy as np
import pytest

from wendqs import lane, prbs

VDD = 1.8
UI = lane.UI
T_C4 = 6e-9
T_RX = 8.5e-9
L0 = 5                      # word j (ck250 edge j at 2 + 4j ns) carries sent bits 8j+L0 ..
X_PHASE = 100e-12           # data crossings at T_EDGE0 + 100 ps + k UI: eye centre at 350 ps
T_END = 100e-9
DT = 5e-12


def _square(t, first_rise, period, high):
    ph = np.mod(t - first_rise, period)
    return np.where(ph < high, VDD, 0.0)


def _ramp_clock(t, rises, period, tr=40e-12):
    """A clock whose rising 50 % crossings are at `rises` (+ k period), 50 % duty."""
    ph = np.mod(t - rises + tr / 2, period)
    v = np.interp(ph, [0, tr, period / 2, period / 2 + tr, period], [0, VDD, VDD, 0, 0])
    return v


def _nrz(t, bits, phase, tr=100e-12):
    """NRZ of bits at 0 / VDD: the change into bit k+1 is a linear edge of tr
    centred on T_EDGE0 + phase + k UI."""
    k = np.floor((t - lane.T_EDGE0 - phase) / UI).astype(int)
    frac = (t - lane.T_EDGE0 - phase) - k * UI
    kk = np.clip(k, 0, len(bits) - 2)
    a = np.array([bits[x] for x in kk], float)
    b = np.array([bits[x + 1] for x in kk], float)
    prev = np.array([bits[max(x - 1, 0)] for x in kk], float)
    v = np.where(frac < tr / 2, prev + (a - prev) * (frac + tr / 2) / tr, a)
    v = np.where(frac > UI - tr / 2, a + (b - a) * (frac - (UI - tr / 2)) / tr, v)
    return v * VDD


def _warped(t, rises, period, amp, wander_period):
    """_ramp_clock with its edges moved by amp * sin(2 pi t / wander_period)."""
    return _ramp_clock(t - amp * np.sin(2 * np.pi * t / wander_period), rises, period)


PAD_PHASE = 465e-12         # the victim's TX pad crossings after each grid point
AGG_BITS = prbs.prbs7(250, seed=lane.AGG_SEEDS[0])


def synthetic(bits, d0=20e-12, d1=-10e-12, tdec0=15e-12, tdec1=25e-12, flip=None,
              current_ma=1.0, ck_wander=0.0, cks_wander=0.0, taps=(0.0, 0.0),
              offsets=(12e-12, -20e-12)):
    t = np.arange(0, T_END, DT)
    w = {"time": t}
    ck_first = 2e-9
    w["v(ck250)"] = _square(t, ck_first, 4e-9, 2e-9)
    # words: q_i is held from half a period before edge j to half after
    j = np.floor((t - ck_first + 2e-9) / 4e-9).astype(int)
    for i in range(8):
        idx = 8 * np.clip(j, 0, None) + L0 + i
        v = np.array([bits[k] if k < len(bits) else 0 for k in idx], float) * VDD
        w[f"v(q{i})"] = v
    if flip is not None:             # one received bit wrong: word at edge `flip`, bit 3
        edge = ck_first + flip * 4e-9
        sel = np.abs(t - edge) < 1.5e-9
        w["v(q3)"][sel] = VDD - w["v(q3)"][sel]
    # data at the sampler input: NRZ with 100 ps linear edges centred on the crossings
    w["v(xrx.dq_in)"] = _nrz(t, bits, X_PHASE)
    w["v(xrx.vref0)"] = np.full_like(t, VDD / 2 + taps[0])
    w["v(xrx.vref1)"] = np.full_like(t, VDD / 2 + taps[1])
    centre = lane.T_EDGE0 + X_PHASE + UI / 2
    w["v(xrx.cks)"] = _warped(t, centre + d0 - tdec0, 1e-9, cks_wander, 3.7e-9)
    w["v(xrx.cksb)"] = _ramp_clock(t, centre + UI + d1 - tdec1, 1e-9)
    w["v(xrx.ck)"] = _warped(t, centre + d0 - tdec0 - 2.5e-9, 1e-9, ck_wander, 3.7e-9)
    # TX pads: DQ and the strobe's pair on the victim's phase, the neighbours offset
    w["v(dq_tx)"] = _nrz(t, bits, PAD_PHASE)
    w["v(ag1_tx)"] = _nrz(t, AGG_BITS, PAD_PHASE + offsets[0], tr=50e-12)
    w["v(dqs_t_tx)"] = _ramp_clock(t, lane.T_EDGE0 + PAD_PHASE, 1e-9)
    w["v(dqs_c_tx)"] = VDD - w["v(dqs_t_tx)"]
    w["v(ag3_tx)"] = _nrz(t, AGG_BITS, PAD_PHASE + offsets[1], tr=50e-12)
    # RX strobe pads: the review's swing at ss on one, the other inside the rails
    st = 0.5 * VDD + 0.5 * VDD * np.sin(2 * np.pi * (t - lane.T_EDGE0) / 1e-9)
    w["v(xrx.st_in)"] = np.where(t > 50e-9, -0.27 + (1.93 + 0.27) * st / VDD, st)
    w["v(xrx.sc_in)"] = VDD - st
    for s in lane.SUPPLY_WEIGHTS:
        w[f"i({s})"] = np.full_like(t, -current_ma * 1e-3)   # drawn: negative in ngspice
    return w


BITS = lane.sent_stream(60)


def analyse(w, tdec0=15e-12, tdec1=25e-12):
    return lane.analyse_lane(w, VDD, BITS, T_RX, tdec0, tdec1, T_C4 + 2e-9, T_C4).figures


def test_clean_lane_known_answers():
    f = analyse(synthetic(BITS))
    assert f["bit_errors"] == 0 and f["word_errors"] == 0
    # words kept from ck250 edges after T_C4 + RX_START (20 ns) and T_RX + 8 ns:
    # the first is edge j = 5 at 22 ns, carrying sent bit 8*5 + L0 = 45
    assert f["latency_bits"] == 45
    assert f["bits_with_preamble"] == 8 * f["words"]
    assert f["bits"] == f["bits_with_preamble"]          # 45 > 32 preamble bits
    assert f["bits"] >= 127
    assert f["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert f["eye_height_mv"] == pytest.approx(1800, abs=5)
    assert f["centring_s0_ps"] == pytest.approx(20, abs=1.0)
    assert f["centring_s1_ps"] == pytest.approx(-10, abs=1.0)
    assert f["centring_worst_ps"] == pytest.approx(20, abs=1.0)
    # 1 mA from 1.8 V over one UI is 0.9 pJ; three supplies at weight 1, three at 1/8
    assert f["energy_pj_per_bit"] == pytest.approx(0.9 * (3 + 3 / 8), rel=1e-3)


def test_clean_lane_strobe_pads_taps_and_neighbours():
    f = analyse(synthetic(BITS))
    print({k: round(v, 3) for k, v in f.items() if "wander" in k or "pad_" in k or "neighbour" in k})
    for name in ("ck", "cks"):
        assert f[f"{name}_wander_pp_ps"] < 0.05
        assert f[f"{name}_wander_rms_ps"] < 0.02
    # symmetric 100 ps edges cross at mid-swing, where both taps sit
    assert f["dq_crossing_level_mv"] == pytest.approx(900, abs=0.5)
    assert f["vref0_minus_crossing_mv"] == pytest.approx(0, abs=0.5)
    assert f["vref1_minus_crossing_mv"] == pytest.approx(0, abs=0.5)
    assert f["pad_st_in_min_v"] == pytest.approx(-0.27, abs=1e-3)
    assert f["pad_st_in_max_v"] == pytest.approx(1.93, abs=1e-3)
    assert f["pad_sc_in_min_v"] == pytest.approx(0.0, abs=1e-3)
    assert f["pad_sc_in_max_v"] == pytest.approx(VDD, abs=1e-3)
    for pad in ("dq_tx", "dqs_t_tx", "dqs_c_tx", "dq_in"):
        assert f[f"pad_{pad}_min_v"] == pytest.approx(0.0, abs=1e-3), pad
        assert f[f"pad_{pad}_max_v"] == pytest.approx(VDD, abs=1e-3), pad
    assert f["neighbour_offset_dq_ps"] == pytest.approx(12, abs=0.1)
    assert f["neighbour_offset_dqs_ps"] == pytest.approx(-20, abs=0.1)


@pytest.mark.parametrize("ck_amp, cks_amp", [(0.0, 8e-12), (8e-12, 0.0), (3e-12, 12e-12)])
def test_strobe_wander_at_ck_and_cks_in_both_orders(ck_amp, cks_amp):
    # a sinusoidal wander of amplitude A: 2A peak to peak, A / sqrt 2 rms, within
    # what the fitted line takes from 23.5 periods of it
    f = analyse(synthetic(BITS, ck_wander=ck_amp, cks_wander=cks_amp,
                          d0=0.0, tdec0=0.0, d1=0.0, tdec1=0.0))
    for name, amp in (("ck", ck_amp), ("cks", cks_amp)):
        a = amp * 1e12
        assert f[f"{name}_wander_pp_ps"] == pytest.approx(2 * a, abs=0.05 + 0.1 * a)
        assert f[f"{name}_wander_rms_ps"] == pytest.approx(a / np.sqrt(2), abs=0.05 + 0.05 * a)


@pytest.mark.parametrize("taps", [(-0.068, 0.020), (0.020, -0.068)])
def test_taps_against_the_crossing_level_in_both_orders(taps):
    f = analyse(synthetic(BITS, taps=taps))
    assert f["vref0_minus_crossing_mv"] == pytest.approx(taps[0] * 1e3, abs=0.5)
    assert f["vref1_minus_crossing_mv"] == pytest.approx(taps[1] * 1e3, abs=0.5)
    assert f["vref0_mv"] == pytest.approx(900 + taps[0] * 1e3, abs=1e-6)


def test_neighbour_offsets_in_both_orders():
    f = analyse(synthetic(BITS, offsets=(-150e-12, 90e-12)))
    assert f["neighbour_offset_dq_ps"] == pytest.approx(-150, abs=0.1)
    assert f["neighbour_offset_dqs_ps"] == pytest.approx(90, abs=0.1)


@pytest.mark.parametrize("node", ["v(ag3_tx)", "v(dqs_c_tx)", "v(xrx.ck)", "v(xrx.st_in)"])
def test_missing_pad_strobe_or_neighbour_fails(node):
    w = synthetic(BITS)
    del w[node]
    with pytest.raises(KeyError):
        analyse(w)


def test_strobe_with_a_lost_edge_fails():
    w = synthetic(BITS)
    t = w["time"]
    w["v(xrx.ck)"] = np.where((t > 50e-9) & (t < 51e-9), 0.0, w["v(xrx.ck)"])
    with pytest.raises(ValueError, match="missed edge"):
        analyse(w)


def test_neighbour_phase_lines_the_pads_up():
    assert lane.neighbour_phase(465e-12, 15e-12) == pytest.approx(450e-12)
    assert lane.neighbour_phase(1093e-12, 15e-12) == pytest.approx(78e-12)
    assert lane.neighbour_phase(858e-12, 370e-12) == pytest.approx(488e-12)


def test_remeasure_an_earlier_run(tmp_path):
    # an older deck's columns: no strobe TX pads and no neighbours
    w = synthetic(BITS, ck_wander=5e-12, taps=(-0.030, 0.010))
    names = ["time", "v(ck250)", "v(xrx.ck)", "v(xrx.cks)", "v(xrx.dq_in)", "v(xrx.vref0)",
             "v(xrx.vref1)", "v(dq_tx)", "v(xrx.st_in)", "v(xrx.sc_in)"]
    path = tmp_path / "lane.dat"
    np.savetxt(path, np.column_stack([w[n] for n in names]), fmt="%.9e",
               header=" ".join(names), comments="")
    f = lane.remeasure_run(path, VDD)
    print({k: v for k, v in f.items()})
    assert f["ck_wander_pp_ps"] == pytest.approx(10, abs=0.5)
    assert f["cks_wander_pp_ps"] < 0.05
    assert f["vref0_minus_crossing_mv"] == pytest.approx(-30, abs=0.5)
    assert f["vref1_minus_crossing_mv"] == pytest.approx(10, abs=0.5)
    assert f["pad_st_in_min_v"] == pytest.approx(-0.27, abs=1e-3)
    assert f["pad_st_in_max_v"] == pytest.approx(1.93, abs=1e-3)
    assert f["pad_dqs_t_tx_min_v"] is None and f["pad_dqs_c_tx_max_v"] is None
    assert lane.main(["--corner", "tt", "--remeasure", str(path)]) == 0

    # a run without the strobe's clock, or no run at all, fails
    path.write_text(path.read_text().replace("v(xrx.ck) ", "v(xrx.ckx) ", 1))
    with pytest.raises(KeyError):
        lane.remeasure_run(path, VDD)
    assert lane.main(["--corner", "tt", "--remeasure", str(path)]) == 1
    assert lane.main(["--corner", "tt", "--remeasure", str(tmp_path / "none.dat")]) == 1


def test_one_wrong_bit_is_one_error():
    f = analyse(synthetic(BITS, flip=10))
    assert f["bit_errors"] == 1
    assert f["word_errors"] == 1
    assert f["latency_bits"] == 45


def test_worst_centring_in_both_orders():
    a = analyse(synthetic(BITS, d0=20e-12, d1=-10e-12))
    b = analyse(synthetic(BITS, d0=-10e-12, d1=20e-12))
    assert a["centring_worst_ps"] == pytest.approx(20, abs=1.0)
    assert b["centring_worst_ps"] == pytest.approx(20, abs=1.0)
    c = analyse(synthetic(BITS, d0=-30e-12, d1=10e-12))
    d = analyse(synthetic(BITS, d0=10e-12, d1=-30e-12))
    assert c["centring_worst_ps"] == pytest.approx(-30, abs=1.0)
    assert d["centring_worst_ps"] == pytest.approx(-30, abs=1.0)
    assert c["centring_error_ps"] == pytest.approx(30, abs=1.0)


def test_decision_instant_sign():
    # a later decision instant means the clock edge sits earlier for the same
    # sampling instant: the measured centring must not move
    f = analyse(synthetic(BITS, tdec0=40e-12), tdec0=40e-12)
    assert f["centring_s0_ps"] == pytest.approx(20, abs=1.0)
    g = analyse(synthetic(BITS, tdec0=40e-12), tdec0=15e-12)   # wrong t_dec: 25 ps early
    assert g["centring_s0_ps"] == pytest.approx(-5, abs=1.0)


def test_energy_scales_with_current():
    f = analyse(synthetic(BITS, current_ma=2.0))
    assert f["energy_pj_per_bit"] == pytest.approx(2 * 0.9 * (3 + 3 / 8), rel=1e-3)


def test_missing_waveform_fails():
    w = synthetic(BITS)
    del w["v(q5)"]
    with pytest.raises(KeyError):
        analyse(w)


def test_too_short_run_fails():
    w = synthetic(BITS)
    keep = w["time"] < 40e-9
    w = {k: v[keep] for k, v in w.items()}
    with pytest.raises(lane.LaneError):
        analyse(w)


def test_sent_stream_preamble_then_prbs():
    s = lane.sent_stream(10)
    n = 8 * lane.PREAMBLE_BYTES
    assert s[:n] == [1, 0] * (n // 2)
    assert s[n:] == prbs.prbs7(80 - n)
    assert len(s) == 80


def test_circular_mean_across_the_fold():
    assert lane.circular_mean(np.array([0.99e-9, 0.01e-9]), 1e-9) == pytest.approx(0.0, abs=1e-15) or \
        lane.circular_mean(np.array([0.99e-9, 0.01e-9]), 1e-9) == pytest.approx(1e-9, abs=1e-15)
    assert lane.circular_mean(np.array([0.2e-9, 0.4e-9]), 1e-9) == pytest.approx(0.3e-9, abs=1e-15)
    with pytest.raises(lane.LaneError):
        lane.circular_mean(np.array([]), 1e-9)


def test_wrap():
    assert lane.wrap(300e-12, UI) == pytest.approx(-200e-12)
    assert lane.wrap(-300e-12, UI) == pytest.approx(200e-12)
    assert lane.wrap(100e-12, UI) == pytest.approx(100e-12)


def test_decision_boundary():
    mid, half = lane.decision_boundary([-20e-12, -10e-12, 0.0], [10e-12, 20e-12])
    assert mid == pytest.approx(5e-12) and half == pytest.approx(5e-12)
    # an overlap (aperture): the middle of the overlap
    mid, half = lane.decision_boundary([-10e-12, 6e-12], [2e-12, 20e-12])
    assert mid == pytest.approx(4e-12) and half == pytest.approx(2e-12)
    with pytest.raises(lane.LaneError):
        lane.decision_boundary([], [1e-12])
    with pytest.raises(lane.LaneError):
        lane.decision_boundary([1e-12], [])


def test_pwl_source_refuses_unordered_times():
    with pytest.raises(lane.LaneError):
        lane._pwl_source("x", "n", [0.0, 2e-9, 1e-9], [0, 1, 0], VDD, 50e-12)
    with pytest.raises(lane.LaneError):
        lane._pwl_source("x", "n", [0.0, 1e-9], [0, 1, 0], VDD, 50e-12)
    s = lane._pwl_source("x", "n", [0.0, 1e-9], [0, 1], VDD, 50e-12)
    assert "9.75000e-10 0" in s and "1.02500e-09 1.8" in s


def test_crossing_slew_of_the_synthetic_edges():
    # 1.8 V in 100 ps linear edges through VDD/2: 18 mV/ps at every crossing
    f = analyse(synthetic(BITS))
    assert f["crossing_slew_min_mv_per_ps"] == pytest.approx(18.0, rel=1e-3)
    assert f["crossing_slew_median_mv_per_ps"] == pytest.approx(18.0, rel=1e-3)


def test_vref_ripple_known_answer():
    # a 1 GHz 10 mV p-p square ripple read at instants inside the high and the low halves
    t = np.arange(0, 20e-9, 1e-12)
    v = 0.9 + 0.005 * np.sign(np.sin(2 * np.pi * 1e9 * t))
    inst = np.array([0.25e-9 + k * 0.5e-9 for k in range(30)])
    assert lane.vref_ripple(t, v, inst) == pytest.approx(0.010, abs=1e-6)
    # instants all in the high halves see no ripple
    assert lane.vref_ripple(t, v, inst[::2]) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(lane.LaneError):
        lane.vref_ripple(t, v, [1e-9])


def test_ripple_and_energy_by_supply_in_the_lane_figures():
    w = synthetic(BITS)
    # S0's reference steps by 8 mV halfway through; S1's stays flat
    t = w["time"]
    w["v(xrx.vref0)"] = np.where(t > 60e-9, VDD / 2 + 0.008, VDD / 2)
    f = analyse(w)
    assert f["vref0_ripple_mv"] == pytest.approx(8.0, abs=0.01)
    assert f["vref1_ripple_mv"] == pytest.approx(0.0, abs=0.01)
    assert f["vref_ripple_mv"] == pytest.approx(8.0, abs=0.01)
    # 1 mA from every supply: w * 1.8 V * 1 mA * 0.5 ns = 0.9 pJ a bit times the weight
    assert f["energy_vdq_pj_per_bit"] == pytest.approx(0.9, rel=1e-3)
    assert f["energy_vdqs_pj_per_bit"] == pytest.approx(0.9 / 8, rel=1e-3)
    total = sum(v for k, v in f.items() if k.startswith("energy_v"))
    assert f["energy_pj_per_bit"] == pytest.approx(total, rel=1e-9)


# decision instants

PH0, PH1 = 93.8e-12, 592.6e-12
INSTANTS = {(0, True): 20e-12, (0, False): 30e-12, (1, True): 40e-12, (1, False): 55e-12}


def _sweep_waves(plan, ph0=PH0, ph1=PH1, instants=INSTANTS, ck_shift=3e-12, undecided=(),
                 dt=1e-12):
    """A sweep's waveforms: clocks `ck_shift` after the plan's edges, the data
    crossing VDD/2 (the references) TDEC_RC after each planned change with
    100 ps ramps, and each sampler holding the data it sees at its clock edge
    plus its instant for that data edge.  Cycles (sampler, k) in `undecided`
    stay at mid-rail."""
    t = np.arange(0, plan.t_stop + 0.2e-9, dt)
    w = {"time": t}
    pts_t, pts_v = [0.0], [plan.levels[0] * VDD]
    for tc, a, b in zip(plan.times[1:], plan.levels[:-1], plan.levels[1:]):
        pts_t += [tc + lane.TDEC_RC - 50e-12, tc + lane.TDEC_RC + 50e-12]
        pts_v += [a * VDD, b * VDD]
    dq = np.interp(t, pts_t, pts_v)
    w["v(xrx.dq_in)"] = dq
    w["v(xrx.vref0)"] = np.full_like(t, VDD / 2)
    w["v(xrx.vref1)"] = np.full_like(t, VDD / 2)
    changes = np.array(plan.times[1:]) + lane.TDEC_RC
    rises = np.array(plan.levels[1:]) == 1
    for smp, (ckn, qn, ph) in enumerate((("v(xrx.cks)", "v(xrx.q_s0)", ph0),
                                         ("v(xrx.cksb)", "v(xrx.q_s1)", ph1))):
        first = lane.T_EDGE0 + ph + ck_shift
        w[ckn] = _ramp_clock(t, first, 1e-9)
        q = np.zeros_like(t)
        for k, c in enumerate(first + 1e-9 * np.arange(int(t[-1] / 1e-9) + 1)):
            near = np.abs(changes - c) < 0.3e-9
            rising = bool(rises[near][0]) if near.any() else True
            level = float(np.interp(c + instants[(smp, rising)], t, dq)) > VDD / 2
            held = (t >= c + 0.2e-9) & (t < c + 1.2e-9)
            q[held] = VDD / 2 if (smp, k) in undecided else VDD * level
        w[qn] = q
    return w


def test_tdec_plan_steps_both_orders():
    for first in (True, False):
        plan = lane.tdec_plan(PH0, PH1, s0_rising_first=first)
        n = len(lane.TDEC_OFFS)
        assert len(plan.times) == len(plan.levels) == 4 * n + 2
        assert plan.levels[0] == (0 if first else 1)
        assert all(b - a > 0.3e-9 for a, b in zip(plan.times[:-1], plan.times[1:]))
        assert all(a != b for a, b in zip(plan.levels[:-1], plan.levels[1:]))
        assert [h[0] for h in plan.halves] == [first, not first]
        for s0_rising, edges0, edges1 in plan.halves:
            assert edges0[0] > lane.TDEC_START
            assert np.allclose(np.mod(edges0 - lane.T_EDGE0, 1e-9), PH0, atol=1e-15)
            assert np.allclose(edges1 - edges0, PH1 - PH0, atol=1e-15)
            for smp, edges, rising in ((0, edges0, s0_rising), (1, edges1, not s0_rising)):
                for e, off in zip(edges, lane.TDEC_OFFS):
                    i = int(np.argmin(np.abs(np.array(plan.times) - (e + off - lane.TDEC_RC))))
                    assert plan.times[i] == pytest.approx(e + off - lane.TDEC_RC, abs=1e-15)
                    assert plan.levels[i] == (1 if rising else 0)
        assert plan.t_stop == pytest.approx(plan.halves[1][2][-1] + 1.1e-9)
    # 5 ps a cycle over the same span, -30 ps to +90 ps
    assert lane.TDEC_OFFS[0] == pytest.approx(-30e-12)
    assert lane.TDEC_OFFS[-1] == pytest.approx(90e-12)
    assert np.allclose(np.diff(lane.TDEC_OFFS), 5e-12)


def test_sweep_instants_known_answers_both_orders():
    for first in (True, False):
        plan = lane.tdec_plan(PH0, PH1, s0_rising_first=first)
        print(f"sweep with S0 rising first: {first}")
        found = lane.sweep_instants(_sweep_waves(plan), VDD, plan)
        for key, want in INSTANTS.items():
            got, half = found[key]
            assert got == pytest.approx(want, abs=2.5e-12), key
            assert half == pytest.approx(2.5e-12, abs=0.1e-12), key
        t0, t1, unc = lane.tdec_figures(found)
        assert t0 == pytest.approx(25e-12, abs=2.5e-12)
        assert t1 == pytest.approx(47.5e-12, abs=2.5e-12)
        assert unc == pytest.approx(2.5e-12, abs=0.1e-12)


def test_sweep_instants_across_the_fold():
    # cks just before the cycle's end, cksb half a cycle later (ss-like phases)
    ph0, ph1 = 884e-12, 383e-12
    plan = lane.tdec_plan(ph0, ph1)
    found = lane.sweep_instants(_sweep_waves(plan, ph0, ph1, ck_shift=-4e-12), VDD, plan)
    for key, want in INSTANTS.items():
        assert found[key][0] == pytest.approx(want, abs=2.5e-12), key


def test_sweep_instants_leave_out_undecided_cycles():
    plan = lane.tdec_plan(PH0, PH1)
    # cycle 10 of S0 is its boundary cycle for rising data in the first half
    found = lane.sweep_instants(_sweep_waves(plan, undecided={(0, 5 + 10)}), VDD, plan)
    assert found[(0, True)][0] == pytest.approx(20e-12, abs=5e-12)
    assert found[(0, True)][1] == pytest.approx(5e-12, abs=0.1e-12)
    # up to three in one sampler and data edge are left out, a fourth fails
    three = {(1, 5 + k) for k in (3, 4, 5)}
    lane.sweep_instants(_sweep_waves(plan, undecided=three | {(1, 5 + 30)}), VDD, plan)
    with pytest.raises(lane.LaneError, match="undecided"):
        lane.sweep_instants(_sweep_waves(plan, undecided=three | {(1, 5 + 6)}), VDD, plan)


def test_sweep_instants_garbled_input_fails():
    plan = lane.tdec_plan(PH0, PH1)
    good = _sweep_waves(plan)
    w = dict(good)
    del w["v(xrx.q_s1)"]
    with pytest.raises(lane.LaneError, match="q_s1"):
        lane.sweep_instants(w, VDD, plan)
    # a clock 0.3 ns from where the plan put it
    with pytest.raises(lane.LaneError, match="clock edge"):
        lane.sweep_instants(_sweep_waves(plan, ck_shift=0.3e-9), VDD, plan)
    # data held still
    w = dict(good, **{"v(xrx.dq_in)": np.zeros_like(good["time"])})
    with pytest.raises(lane.LaneError, match="data crossing"):
        lane.sweep_instants(w, VDD, plan)
    # a sampler that never changes its mind
    w = dict(good, **{"v(xrx.q_s0)": np.zeros_like(good["time"])})
    with pytest.raises(lane.LaneError, match="never changed"):
        lane.sweep_instants(w, VDD, plan)
    # a run that stops before the last decisions are held
    keep = good["time"] < plan.halves[1][2][-1] + 0.5e-9
    with pytest.raises(lane.LaneError, match="stops before"):
        lane.sweep_instants({k: v[keep] for k, v in good.items()}, VDD, plan)


def test_tdec_figures_worst_uncertainty_in_both_orders():
    base = {(0, True): (20e-12, 1e-12), (0, False): (30e-12, 2e-12),
            (1, True): (40e-12, 1e-12), (1, False): (50e-12, 1e-12)}
    t0, t1, unc = lane.tdec_figures(base)
    assert (t0, t1, unc) == pytest.approx((25e-12, 45e-12, 2e-12))
    swapped = dict(base)
    swapped[(0, False)], swapped[(1, True)] = (30e-12, 1e-12), (40e-12, 4e-12)
    assert lane.tdec_figures(swapped)[2] == pytest.approx(4e-12)
    with pytest.raises(lane.LaneError):
        lane.tdec_figures({k: v for k, v in base.items() if k != (1, False)})


def test_probe_phases_known_answer():
    t = np.arange(0, lane.TDEC_PROBE, 1e-12)
    for ph0, ph1 in ((93.8e-12, 592.6e-12), (995e-12, 494e-12)):
        w = {n: np.zeros_like(t) for n in lane.TDEC_VECTORS}
        w["time"] = t
        w["v(xrx.cks)"] = _ramp_clock(t, lane.T_EDGE0 + ph0, 1e-9)
        w["v(xrx.cksb)"] = _ramp_clock(t, lane.T_EDGE0 + ph1, 1e-9)
        got = lane.probe_phases(w, VDD)
        assert got[0] == pytest.approx(ph0, abs=0.1e-12)
        assert got[1] == pytest.approx(ph1, abs=0.1e-12)
    short = {k: v[t < lane.TDEC_SETTLE + 0.5e-9] for k, v in w.items()}
    with pytest.raises(lane.LaneError, match="edges"):
        lane.probe_phases(short, VDD)
    del w["v(xrx.cksb)"]
    with pytest.raises(lane.LaneError, match="cksb"):
        lane.probe_phases(w, VDD)


def test_strobe_neighbour_edges_follow_the_stim():
    t_phase, t_stop, d_agg = lane.T_EDGE0 + 444e-12, 30e-9, 19e-12
    stim = lane.aggressor_stim(1.8, t_phase, t_stop)
    edges = lane.strobe_neighbour_edges(t_phase, t_stop, d_agg)
    assert sorted(edges) == [3, 4, 5, 6]
    for k, got in edges.items():
        line = next(x for x in stim.splitlines() if x.startswith(f"Vag{k} "))
        nums = [float(x) for x in line[line.index("(") + 1:line.index(")")].split()]
        pts = list(zip(nums[2::2], nums[3::2]))
        want = [(0.5 * (a[0] + b[0]) + d_agg, "rise" if b[1] > a[1] else "fall")
                for a, b in zip(pts[0::2], pts[1::2])]
        assert len(got) == len(want) > 10
        for (tg, eg), (tw, ew) in zip(got, want):
            assert eg == ew and tg == pytest.approx(tw, abs=1e-16)
