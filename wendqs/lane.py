"""Transistor lane bench."""
from __future__ import annotations

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, prbs, spice
from .lanedeck import (UI, TCK, TCK0, T_EDGE0, VREF_MID, AGG_SEEDS, LaneError, Setup, make_setup,
                       CONDITIONS, condition_setup, run, _src_dc, _pwl_source, ROUTES, route_stim, segment_stim, codes_stim,
                       rst_stim, neighbour_phase, aggressor_stim, data_stim, T_RST, _phase,
                       circular_mean, wrap, TDEC_SETTLE, TDEC_PROBE, TDEC_START, TDEC_OFFS,
                       TDEC_RC, TDEC_VECTORS, probe_phases, tdec_plan, sweep_instants,
                       decision_boundary, tdec_figures, MAP_SLOT, T_MAP0, predicted_capture,
                       code_stim, MapPoint, PREAMBLE_BYTES, sent_stream)

SUPPLY_WEIGHTS = {    # one DQ with one eighth of what the slice's 8 DQ share
    "vser": 1.0, "vdq": 1.0, "vrx": 1.0,
    "vclk": 1 / 8, "vdqs": 1 / 8, "vstb": 1 / 8,
}
PADS = {              # TX pads, then the RX pads' core side (1.4 ohm of strap away)
    "dq_tx": "v(dq_tx)", "dqs_t_tx": "v(dqs_t_tx)", "dqs_c_tx": "v(dqs_c_tx)",
    "dq_in": "v(xrx.dq_in)", "st_in": "v(xrx.st_in)", "sc_in": "v(xrx.sc_in)",
}
NEIGHBOURS = {        # one neighbour of each route type against its victim's TX pad
    "dq": ("v(ag1_tx)", "v(dq_tx)"), "dqs": ("v(ag3_tx)", "v(dqs_t_tx)"),
}


# --------------------------------------------------------------------------
# Delay code stepped with the strobe running (code-step runs)


def stepped_stim(vdd: float, codes: list[int], xtx_phase: float | None = None,
                 route: str = "long") -> tuple[str, float]:
    """The whole lane's sources with PRBS7 traffic while the delay code steps
    through `codes`, one MAP_SLOT each from T_MAP0 on (the first from time 0),
    with the strobe running.  Returns the stim and the stop time."""
    slots = [(0.0 if j == 0 else T_MAP0 + j * MAP_SLOT, c) for j, c in enumerate(codes)]
    t_stop = T_MAP0 + len(codes) * MAP_SLOT
    t_c4 = predicted_capture()
    n_bytes = int((t_stop - t_c4) / (4 * TCK)) + 2
    bits = sent_stream(n_bytes)
    s = f".param tck0={TCK0:.5e}\n" + route_stim(route)
    s += data_stim(vdd, prbs.bytes_from_bits(bits), [t_c4 + (k - 0.5) * 4 * TCK for k in range(n_bytes)])
    s += rst_stim("rst", "rst", T_RST, vdd)
    s += rst_stim("rstrx", "rst_rx", T_RST + 1.25e-9, vdd)
    s += segment_stim(vdd, route) + _src_dc("enrx", "en_rx", vdd)
    s += code_stim(vdd, slots)
    s += aggressor_stim(vdd, T_EDGE0 + (0.35e-9 if xtx_phase is None else xtx_phase), t_stop)
    s += f".tran 5p {t_stop:.4e} 0 10p\n"
    return s, t_stop


# --------------------------------------------------------------------------
# The lane


FIRST_BIT_AFTER_CAPTURE = 2e-9   # the first bit reaches the sampler input about this late
RX_START = 14e-9      # words are compared from this long after the first capture
LANE_SPAN = 92e-9     # simulated from the first capture on


def lane_stim(vdd: float, code: int, t_c4: float, xtx_phase: float,
              t_rx_release: float, t_stop: float, route: str = "long",
              vref_codes: tuple[int, int] = (VREF_MID, VREF_MID)) -> tuple[str, list[int]]:
    """The lane's sources: byte k captured at t_c4 + 4k ns (t_c4 the first
    capture edge, measured by the map), so it changes half a c4 period before."""
    n_bytes = int((t_stop - t_c4) / (4 * TCK)) + 2 + 8   # 8 more than simulated
    bits = sent_stream(n_bytes)
    byts = prbs.bytes_from_bits(bits)
    t_change = [t_c4 + (k - 0.5) * 4 * TCK for k in range(n_bytes)]
    s = f".param tck0={TCK0:.5e}\n" + route_stim(route)
    s += data_stim(vdd, byts, t_change)
    s += rst_stim("rst", "rst", T_RST, vdd)
    s += rst_stim("rstrx", "rst_rx", t_rx_release, vdd)
    s += segment_stim(vdd, route) + _src_dc("enrx", "en_rx", vdd)
    s += codes_stim(vdd, code, *vref_codes)
    s += aggressor_stim(vdd, T_EDGE0 + xtx_phase, t_stop)
    s += f".tran 5p {t_stop:.4e} 0 10p\n"
    return s, bits


@dataclass
class LaneResult:
    figures: dict
    notes: list
    window: dict = field(default_factory=dict)   # the eye's t0, t_stop and threshold


def analyse_lane(w: dict, vdd: float, bits_sent: list[int], t_rx_release: float,
                 tdec0: float, tdec1: float, t_first_bit: float, t_c4: float) -> LaneResult:
    t = w["time"]
    notes = []
    # words at ck250's rising edges, once the deserialiser has filled and the
    # preamble has reached it (RX_START after the TX's first capture)
    ck250 = measure.crossings(t, w["v(ck250)"], vdd / 2, "rise")
    ck250 = ck250[(ck250 > t_rx_release + 2 * 4 * TCK) & (ck250 > t_c4 + RX_START)]
    if ck250.size < 18:
        raise LaneError(f"only {ck250.size} ck250 edges after the deserialiser filled")
    rx_bits = []
    for i in range(8):
        rx_bits.append(measure.sample_bits(t, w[f"v(q{i})"], ck250, vdd / 2))
    rx_words = [[rx_bits[i][k] for i in range(8)] for k in range(ck250.size)]
    rx_stream = [b for wd in rx_words for b in wd]
    # received bit k carries sent bit k + L; the sent stream (1010 preamble,
    # then PRBS7) is not periodic, so L is unique over the search.
    max_lat = len(bits_sent) - len(rx_stream)
    if max_lat < 8:
        raise LaneError("the bench sent too few bits to align the received stream")
    latency, errors, compared = measure.align(rx_stream, bits_sent, max_latency=max_lat,
                                              min_compared=len(rx_stream))
    prbs_bits = sum(1 for k in range(compared) if k + latency >= 8 * PREAMBLE_BYTES)
    # words at that one fixed latency: word m carries sent bits 8m+L .. 8m+L+7
    word_errors = measure.words_compare(
        [bits_sent[8 * m + latency: 8 * m + latency + 8] for m in range(len(rx_words))],
        rx_words, 0, min_compared=16)
    # eye at the sampler input, over the PRBS bits only
    t_a = t_first_bit + 2 * UI
    t_b = float(ck250[-1])
    sel = (t > t_a) & (t < t_b)
    thr = float(np.mean(0.5 * (w["v(xrx.vref0)"][sel] + w["v(xrx.vref1)"][sel])))
    t0 = eye_start(t_a)
    e = measure.eye(t[t >= t0 - UI], w["v(xrx.dq_in)"][t >= t0 - UI], UI, t0, thr, t_stop=t_b)
    # slew of the sampler input through the reference at each data crossing
    # (chord over 10 ps): it sets how many ps of strobe position the vref
    # ladder's window covers when the trim parks at a crossing (review S1)
    slew = measure.crossing_slew(t[sel], (w["v(xrx.dq_in)"] - w["v(xrx.vref0)"])[sel],
                                 0.0, 10e-12)
    # centring: sampling instants against the eye's centre
    cks = measure.crossings(t, w["v(xrx.cks)"], vdd / 2, "rise")
    cksb = measure.crossings(t, w["v(xrx.cksb)"], vdd / 2, "rise")
    s0 = cks[(cks > t_a) & (cks < t_b)] + tdec0
    s1 = cksb[(cksb > t_a) & (cksb < t_b)] + tdec1
    centre = e["centre_phase_s"]
    c0 = wrap(circular_mean(_phase(s0, t0, UI), UI) - centre, UI)
    c1 = wrap(circular_mean(_phase(s1, t0, UI), UI) - centre, UI)
    worst = measure.worst_centring([c0, c1])
    # reference ripple at each sampler's decision instants (kickback and code feedthrough)
    ripple = [vref_ripple(t, w[n], s) for n, s in (("v(xrx.vref0)", s0), ("v(xrx.vref1)", s1))]

    # energy over whole UIs of PRBS traffic, by supply
    n_ui = int((t_b - t_a) / UI)
    t_e = t_a + n_ui * UI
    currents = {k: -w[f"i({k})"] for k in SUPPLY_WEIGHTS}
    by_supply = measure.energy_by_supply_pj_per_bit(t, currents, vdd, SUPPLY_WEIGHTS, n_ui, t_a, t_e)
    energy = float(sum(by_supply.values()))
    fig = {
        "bits": prbs_bits,
        "bits_with_preamble": compared,
        "bit_errors": errors,
        "words": len(rx_words),
        "word_errors": word_errors,
        "latency_bits": latency,
        "eye_width_ui": e["width_ui"],
        "eye_height_mv": e["height_v"] * 1e3,
        "centring_error_ps": abs(worst) * 1e12,
        "centring_worst_ps": worst * 1e12,
        "centring_s0_ps": c0 * 1e12,
        "centring_s1_ps": c1 * 1e12,
        "energy_pj_per_bit": energy,
        **{f"energy_{k}_pj_per_bit": v for k, v in by_supply.items()},
        "vref_ripple_mv": max(ripple) * 1e3,
        "vref0_ripple_mv": ripple[0] * 1e3,
        "vref1_ripple_mv": ripple[1] * 1e3,
        "crossing_slew_min_mv_per_ps": float(slew.min()) * 1e-9,
        "crossing_slew_median_mv_per_ps": float(np.median(slew)) * 1e-9,
        **tap_offsets(w, vdd, t0, t_b),
        **strobe_wander(w, vdd, t_a, t_b),
        **pad_extremes(w, T_RST, float(t[-1])),
        **neighbour_offsets(w, vdd, T_RST, float(t[-1])),
    }
    window = {"t0": t0, "t_stop": t_b, "threshold": thr, "centre_phase_s": centre}
    return LaneResult(fig, notes, window)


def eye_start(t_a: float) -> float:
    """The first grid point after t_a, where the eye's folding starts."""
    return T_EDGE0 + math.floor((t_a - T_EDGE0) / UI + 1) * UI


def tap_offsets(w: dict, vdd: float, t0: float, t_b: float) -> dict:
    """Each trained tap against the level where the data's rising and falling
    edges cross at the sampler input, in mV."""
    t = w["time"]
    crossing = measure.crossing_level(t, w["v(xrx.dq_in)"], UI, t0, t_b, 0.25 * vdd, 0.75 * vdd)
    inside = (t >= t0) & (t <= t_b)
    out = {"dq_crossing_level_mv": crossing * 1e3}
    for k in (0, 1):
        tap = float(np.mean(w[f"v(xrx.vref{k})"][inside]))
        out[f"vref{k}_mv"] = tap * 1e3
        out[f"vref{k}_minus_crossing_mv"] = (tap - crossing) * 1e3
    return out


def strobe_wander(w: dict, vdd: float, t_a: float, t_b: float) -> dict:
    """Edge wander of the strobe receiver's output (ck) and the delay line's
    (cks) against a fitted ideal clock, in ps."""
    out = {}
    for name in ("ck", "cks"):
        x = measure.edge_wander(w["time"], w[f"v(xrx.{name})"], vdd / 2, TCK, t_a, t_b)
        out[f"{name}_wander_pp_ps"] = x["pp_s"] * 1e12
        out[f"{name}_wander_rms_ps"] = x["rms_s"] * 1e12
    return out


def strobe_neighbour_edges(t_phase: float, t_stop: float, d_agg: float) -> dict:
    """The strobe routes' neighbours (3 to 6) as aggressor_stim makes them:
    aggressor -> [(TX pad crossing, "rise" or "fall")], each pad d_agg after
    its source edge."""
    n = int((t_stop - t_phase) / UI) + 2
    out = {}
    for k, seed in enumerate(AGG_SEEDS[2:], start=3):
        bits = prbs.prbs7(n, seed=seed)
        out[k] = [(t_phase + i * UI + d_agg, "rise" if bits[i] else "fall")
                  for i in range(1, n) if bits[i] != bits[i - 1]]
    return out


def predicted_wander(strobe, t_phase: float, t_a: float, t_b: float, line_delay: float) -> dict:
    """The model's wander of cks over [t_a, t_b]: ck's shifts by the strobe
    neighbours' own edges, carried through line_delay of delay line."""
    from . import model
    edges = strobe_neighbour_edges(t_phase, t_b, strobe.d_agg_s)
    p = model.predict_strobe_wander(strobe, UI, edges, t_a - line_delay, t_b - line_delay)
    return {"cks_wander_pred_pp_ps": p["pp_s"] * 1e12, "cks_wander_pred_rms_ps": p["rms_s"] * 1e12}


def pad_extremes(w: dict, t_a: float, t_b: float, pads: dict = PADS) -> dict:
    """Lowest and highest voltage at each pad, in V."""
    out = {}
    for pad, node in pads.items():
        lo, hi = measure.extremes(w["time"], w[node], t_a, t_b)
        out[f"pad_{pad}_min_v"] = lo
        out[f"pad_{pad}_max_v"] = hi
    return out


def neighbour_offsets(w: dict, vdd: float, t_a: float, t_b: float) -> dict:
    """Mean offset of a neighbour's TX pad crossings from its victim's, in ps,
    on the DQ route and on the DQS_t route."""
    t = w["time"]
    out = {}
    for route, (agg, victim) in NEIGHBOURS.items():
        xa = measure.crossings(t, w[agg], vdd / 2, "both")
        xv = measure.crossings(t, w[victim], vdd / 2, "both")
        xa, xv = xa[(xa > t_a) & (xa < t_b)], xv[(xv > t_a) & (xv < t_b)]
        if xa.size < 8 or xv.size < 8:
            raise LaneError(f"{route} route: {xa.size} neighbour and {xv.size} victim crossings "
                            "at the TX pads")
        out[f"neighbour_offset_{route}_ps"] = measure.edge_offset(xa, xv, UI) * 1e12
    return out


def prbs_window(w: dict, vdd: float, t_first_bit: float) -> tuple[float, float]:
    """The span that analyse_lane measures the wander over: from two UI after
    the first bit to the run's last ck250 edge."""
    ck250 = measure.crossings(w["time"], w["v(ck250)"], vdd / 2, "rise")
    if ck250.size == 0:
        raise LaneError("ck250 never rises")
    return t_first_bit + 2 * UI, float(ck250[-1])


def remeasure_run(path: Path, vdd: float) -> dict:
    """The strobe's edge wander, the taps against the crossing level and the
    extremes of every pad that the run saved, from an earlier lane run's
    lane.dat, over the windows that the bench itself uses.  A pad the run did
    not save is reported as None."""
    w = measure.read_wrdata(path)
    t_a, t_b = prbs_window(w, vdd, predicted_capture() + FIRST_BIT_AFTER_CAPTURE)
    figs = {**strobe_wander(w, vdd, t_a, t_b), **tap_offsets(w, vdd, eye_start(t_a), t_b)}
    saved = {pad: node for pad, node in PADS.items() if node in w}
    figs.update(pad_extremes({"time": w["time"], **{n: w[n] for n in saved.values()}},
                             T_RST, float(w["time"][-1]), saved))
    for pad in PADS:
        if pad not in saved:
            figs[f"pad_{pad}_min_v"] = figs[f"pad_{pad}_max_v"] = None
    return figs


def vref_ripple(t, v, instants) -> float:
    """Peak-to-peak of a reference at the given decision instants (V)."""
    x = np.asarray(instants, float)
    if x.size < 2:
        raise LaneError(f"{x.size} decision instants: no ripple to measure")
    vs = np.interp(x, t, v)
    return float(vs.max() - vs.min())


# --------------------------------------------------------------------------


def main(argv=None) -> int:
    from . import blocks, model

    ap = argparse.ArgumentParser(description="wendqs lane bench (PRBS7 through the transistor lane)")
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--route", default="long", choices=ROUTES)
    ap.add_argument("--stand-in", default="", help="blocks to replace by behavioural stand-ins (never signed off)")
    ap.add_argument("--workers", type=int, default=4)
    ap.add_argument("--condition", default="",
                    help="a condition beyond the corners (lanedeck.CONDITIONS: ff_hot, ff_hot_low) in place of --corner")
    ap.add_argument("--remeasure", metavar="LANE_DAT", type=Path,
                    help="only measure an earlier run's lane.dat again (wander, taps, pads)")
    args = ap.parse_args(argv)
    if args.remeasure:
        return remeasure_main(args)
    t_start = time.time()
    cpu0 = os.times()
    # the lane's chain (block runs, training, then one long transistor run)
    # is the longest of a sign-off run: its runs go ahead of the other
    # benches' in the pool's queue (wendqs/cores.py), and its workers inherit this
    os.environ["WENDQS_LEAD"] = "1"
    try:
        if args.condition:
            if args.condition not in CONDITIONS or args.stand_in:
                raise LaneError(f"--condition takes one of {', '.join(CONDITIONS)}, without stand-ins")
            corner = CONDITIONS[args.condition]
            setup = condition_setup(corner, spice.ROOT / "build" / "runs" / f"lane.{corner.name}", args.workers)
        else:
            setup = make_setup(args)
        route = args.route
        say = print
        say(f"wendqs lane at corner {setup.corner} (vdd {setup.vdd} V), {route} route, PRBS7")
        if setup.stand_ins:
            say("STAND-INS in use (not a sign-off figure): " + ", ".join(setup.stand_ins))

        # block runs of the route at this corner, the model, and the RTL trained on it
        say("block runs (the blocks bench's, without the delay line's sensitivity)")
        runs = blocks.run_parts(setup, [route], None, say)
        problems = blocks.check_figures(runs.figures, [route])
        if problems:
            raise LaneError("block figures: " + "; ".join(problems))
        figs = model.parse_figures(runs.figures, routes=[route])
        say("training on the model's bit-level lane (RTL in Icarus)")
        trained = blocks.train_routes(setup, figs, [route], say)[route]
        if trained["status"] != "TRAINED":
            raise LaneError(f"training ended in {trained['status']}")
        code, c0, c1 = trained["dl_code"], trained["vref0"], trained["vref1"]
        bud = model.budget(figs, route, code, c0, c1)
        bf = bud.figures()
        pred0 = bf["s0_instant_ps"] - 0.5 * (bf["s0_eye_left_ps"] + bf["s0_eye_right_ps"])
        pred1 = bf["s1_instant_ps"] - 0.5 * (bf["s1_eye_left_ps"] + bf["s1_eye_right_ps"])
        tdec0, tdec1 = runs.tdec.s0, runs.tdec.s1
        say(f"codes found by the logic on the model: delay code {code}, vref codes {c0}/{c1}")
        say(f"predicted centring (model): S0 {pred0:+.1f} ps, S1 {pred1:+.1f} ps")

        # the lane; the deserialiser's reset is released between strobe edges
        cpu_pre = os.times()
        t_c4 = predicted_capture()
        t_stop = t_c4 + LANE_SPAN
        cks_phase = (runs.figures["routes"][route]["s0_s"][code] - tdec0) % TCK
        base = T_EDGE0 + cks_phase + 0.5 * TCK
        t_rx_release = base + math.ceil((T_RST + 3e-9 - base) / TCK) * TCK
        edges = runs.edges[route]
        agg_phase = neighbour_phase(edges.d_tx, edges.d_agg)
        say(f"neighbours' source edges {agg_phase * 1e12:.1f} ps after each grid point "
            f"(TX pad delay {edges.d_tx * 1e12:.1f} ps, neighbour's {edges.d_agg * 1e12:.1f} ps)")
        stim, bits = lane_stim(setup.vdd, code, t_c4, agg_phase, t_rx_release, t_stop, route,
                               (c0, c1))
        rd = run(setup, "lane.sp", "lane", stim)
        cpu1 = os.times()
        w = measure.read_wrdata(rd / "lane.dat")
        c4 = measure.crossings(w["time"], w["v(c4)"], setup.vdd / 2, "rise")
        c4 = c4[c4 > T_RST]
        if c4.size == 0 or abs(c4[0] - t_c4) > 1.2e-9:
            raise LaneError(f"first capture edge at {c4[:1]} s, predicted {t_c4:.3e} s")
        res = analyse_lane(w, setup.vdd, bits, t_rx_release, tdec0, tdec1,
                           t_c4 + FIRST_BIT_AFTER_CAPTURE, t_c4)

        # the model's eye of this very run: same bits, neighbours, window and threshold
        rt = figs.route(route)
        win = res.window
        xs = measure.crossings(w["time"], w["v(xrx.dq_in)"], win["threshold"], "both")
        xs = xs[(xs > win["t0"]) & (xs < win["t_stop"])]
        up = np.interp(xs + 5e-12, w["time"], w["v(xrx.dq_in)"]) > win["threshold"]
        t_launch0 = model.first_launch(rt, bits, xs[up], xs[~up], win["threshold"])
        me = model.agreement_eye(rt, bits, t_launch0, T_EDGE0 + agg_phase, win["t0"],
                                 win["t_stop"], win["threshold"], xtalk_lead=edges.d_tx)
        err = model.agreement_errors(me, res.figures["eye_width_ui"],
                                     res.figures["eye_height_mv"] * 1e-3)

        def child(a, b):
            return (b.children_user + b.children_system) - (a.children_user + a.children_system)
        say("figures (schematic netlists of the blocks, the delay line extracted" +
            (", with stand-ins" if setup.stand_ins else "") + "; model figures from the model):")
        say(f"model eye of this run: {me['assumes']}")
        pred = predicted_wander(rt.strobe, T_EDGE0 + agg_phase, t_c4 + FIRST_BIT_AFTER_CAPTURE + 2 * UI,
                                win["t_stop"], float(figs.dl_rise_s[code]))
        figs_out = {}
        for k, v in res.figures.items():
            figs_out[k] = v
            if k == "cks_wander_rms_ps":
                figs_out.update(pred)
        figs_out.update({
            "dl_code": code, "vref_code0": c0, "vref_code1": c1,
            "train_time_us": trained["train_time_us"],
            "tdec_s0_ps": tdec0 * 1e12, "tdec_s1_ps": tdec1 * 1e12,
            "tx_pad_delay_ps": edges.d_tx * 1e12, "neighbour_pad_delay_ps": edges.d_agg * 1e12,
            "neighbour_phase_ps": agg_phase * 1e12,
            "predicted_centring_s0_ps": pred0, "predicted_centring_s1_ps": pred1,
            "model_eye_width_ui": me["width_ui"], "model_eye_height_mv": me["height_v"] * 1e3,
            "model_width_err_pct": err["model_width_err_pct"],
            "model_height_err_pct": err["model_height_err_pct"],
            "model_margin_ui": bud.margin_ui,
            "fingerprint_idsat_ua": runs.figures["fingerprint_idsat_a"] * 1e6,
            "lane_sim_bits": round(t_stop / UI),
            "lane_cpu_s_per_bit": child(cpu_pre, cpu1) / (t_stop / UI),
            "bench_cpu_s": child(cpu0, cpu1),
        })
        for k, v in figs_out.items():
            say(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
        say(f"wall time {time.time() - t_start:.0f} s")
        return 0
    except (LaneError, ValueError, KeyError, OSError, RuntimeError) as e:
        print(f"lane FAILED: {type(e).__name__}: {e}")
        return 1


def remeasure_main(args) -> int:
    """Print the figures of remeasure_run for an earlier lane run at its corner."""
    vdd = spice.CORNERS[args.corner].vdd
    print(f"lane run {args.remeasure} measured again at corner {args.corner} (vdd {vdd} V)")
    try:
        figs = remeasure_run(args.remeasure, vdd)
    except (LaneError, ValueError, KeyError, OSError) as e:
        print(f"lane remeasure FAILED: {type(e).__name__}: {e}")
        return 1
    for k, v in figs.items():
        print(f"{k} = not saved in this run" if v is None else f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
