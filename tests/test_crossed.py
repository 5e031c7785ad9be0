"""Tests of wendqs.crossed's log reading and block checks."""
import pytest

from wendqs import crossed
from wendqs.crossed import BenchError, Figures

SS_COLD = crossed.CORNERS["ss_cold"]
FF_RCHIGH = crossed.CORNERS["ff_rchigh"]


def rx_strobe_log(duty=-0.5, period=1000, park_ck=1e-6):
    lines = ["Doing analysis at TEMP = -40.000000 and TNOM = 27.000000",
             "r1a                 =  1.065e-08",
             f"rxs_park_ck = {park_ck}", "rxs_park_ckb = 1.71", f"rxs_period_ps = {period}"]
    lines += [f"rxs_duty_{p}_{c}_ps = {duty}" for c in "ABCD" for p in ("ck", "ckb")]
    lines += [f"rxs_delay_{e}_{c}_ps = {d}" for c, d in (("A", 290), ("B", 348))
              for e in ("rise", "fall")]
    lines += [f"rxs_skew_{n}_ps = {duty}" for n in ("A_ckrise", "A_ckfall", "B_ckrise", "B_ckfall",
                                                    "C_ckrise", "D_ckrise")]
    lines += ["rxs_cin_rise_fF = 6.06", "rxs_cin_fall_fF = 6.06", "rxs_power_uW = 486.04"]
    return "\n".join(lines) + "\n"


def tx_ser_log(c2b_min="1.7094"):
    return ("reset_hold_c2_c4_cw_max_v = 0.0006 0.0002 0.0001\n"
            f"reset_hold_c2b_c4b_min_v = {c2b_min} 1.7099\n"
            "c1b_fall_minus_c1_rise_ps = 1.2\nc2b_fall_minus_c2_rise_ps = -0.8\n"
            "c1_rise_to_c2_rise_ps = 95\nc4_mid_vs_data_change_ps = -180\n"
            "i_clkgen_avg_ma = 0.21\nbit_errors = 0\nbit_errors_best_other_latency = 70\n"
            "bits_checked = 144\nq_edges_checked = 71\nq_minus_qs_t_skew_min_ps = -1.9\n"
            "q_minus_qs_t_skew_max_ps = 2.3\nqs_t_duty_pct = 50.3\nq_rise_20_80_ps = 60\n"
            "q_fall_20_80_ps = 58\nlatency_capture_c4_rise_to_d0_start_ps = 1330\n")


def dl_log(delays, step=None, small=None):
    steps = [b - a for a, b in zip(delays, delays[1:])]
    lines = [f"code {c} delay_ps {d} skew_ps 3.0" for c, d in enumerate(delays)]
    lines += [f"code {q} high_minus_in_ps -8.5" for q in (0, 64, 127, 128, 192, 255)]
    lines += [f"negative_steps = {sum(s < 0 for s in steps)}",
              f"step_ps = {max(steps) if step is None else step}",
              f"min_step_ps = {min(steps) if small is None else small}",
              f"range_ps = {delays[-1] - delays[0]}",
              f"range_ui = {(delays[-1] - delays[0]) / 500}",
              f"insertion_ps = {delays[0]}", "duty_err_ps = 8.5", "skew_ps = 3.0"]
    return "\n".join(lines) + "\n"


def line_delays():
    """A 1400 ps line in 5.5 ps steps with one -1.6 ps step at 63->64 and
    one 19 ps step at 127->128."""
    delays = [2000.0]
    for c in range(255):
        delays.append(delays[-1] + {63: -1.6, 127: 19.0}.get(c, 5.5))
    return delays


def write_run(tmp_path, bench, corner, text, cpu="12.5\n0\n"):
    run = crossed.Run(bench, corner, tmp_path / "run")
    run.folder.mkdir()
    if text is not None:
        (run.folder / "run.log").write_text(text)
    if cpu is not None:
        (run.folder / "cpu.txt").write_text(cpu)
    return run


def bench(block):
    return next(b for b in crossed.BENCHES if block in b.blocks)


# ------------------------------------------------------------------ Figures

def test_figures_named_by_line_prefix_and_counted():
    f = Figures("reset_hold_c2_c4_cw_max_v = 0.0006 2e-4 -1.5E-05\n"
                "kick_ref: peak_rise_mV = 4.5 settle_rise_ps = 120\n"
                "code 0 delay_ps = 2125.3 skew_ps = 3.0\n"
                "settle_vref0_0to31_ns = 31.5 (final 952.1 mV)\n"
                "ckq_ps_od1mV = 378 (min 350; least overdrive met 1.02 mV)\n"
                "tq                  =  2.1e-08\ntq                  =  2.9e-08\n")
    assert f.get("reset_hold_c2_c4_cw_max_v", 3) == (0.0006, 2e-4, -1.5e-5)
    assert f.get("kick_ref peak_rise_mV") == 4.5
    assert f.get("kick_ref settle_rise_ps") == 120
    assert f.get("code 0 skew_ps") == 3.0
    assert f.get("settle_vref0_0to31_ns") == 31.5
    assert f.get("ckq_ps_od1mV") == 378
    with pytest.raises(BenchError, match="printed 2 times"):
        f.get("tq")


@pytest.mark.parametrize("text, message", [
    ("", "no figure"),
    ("aperture_ps = \n", "no figure"),
    ("aperture_ps = nan\n", "no figure"),
    ("aperture_ps = 12.5x\n", "no figure"),
    ("aperture_ps = 12.5 13.0\n", "2 values"),
    ("aperture_ps = 12.5\naperture_ps = 12.5\n", "printed 2 times"),
    ("aperture_ps = 1e999\n", "not finite"),
])
def test_figure_missing_or_garbled_fails(text, message):
    with pytest.raises(BenchError, match=message):
        Figures(text).get("aperture_ps")


# ------------------------------------------------------------------ delay line

def test_dl_steps_found_with_their_codes():
    r, = crossed.judge_dl(Figures(dl_log(line_delays())), FF_RCHIGH)
    assert r.figures[0] == "step 19.0 ps (127->128)"
    assert r.figures[1] == "smallest -1.6 ps (63->64), 1 negative"
    assert r.works()
    assert r.failed() == ["every step >= 0", "largest step at most 17 ps", "duty error at most 5 ps"]
    r, = crossed.judge_dl(Figures(dl_log(line_delays())), SS_COLD)
    assert "largest step at most 20 ps" not in r.failed()


def test_dl_short_range_and_lost_edge():
    delays = [2000.0 + 3.5 * c for c in range(256)]          # 892.5 ps, 1.785 UI
    r, = crossed.judge_dl(Figures(dl_log(delays)), SS_COLD)
    assert "range at least 2.0 UI" in r.failed()
    delays[200:] = [d + 900 for d in delays[200:]]           # an edge slip
    r, = crossed.judge_dl(Figures(dl_log(delays)), SS_COLD)
    assert not r.works()


def test_dl_garbled_per_code_lines_fail():
    delays = line_delays()
    text = dl_log(delays).replace("code 200 delay_ps", "code 200 delay")
    with pytest.raises(BenchError, match="1 codes without a delay"):
        crossed.judge_dl(Figures(text), SS_COLD)
    text = dl_log(delays) + "code 17 delay_ps 2090 skew_ps 3.0\n"
    with pytest.raises(BenchError, match="twice"):
        crossed.judge_dl(Figures(text), SS_COLD)
    with pytest.raises(BenchError, match="disagrees"):
        crossed.judge_dl(Figures(dl_log(delays, small=1.6)), SS_COLD)


# ------------------------------------------------------------------ block checks

def test_rx_strobe_duty_target():
    r, = crossed.judge_rx_strobe(Figures(rx_strobe_log(-5.49)), SS_COLD)
    assert r.works() and not r.meets()
    assert r.failed() == ["duty error at most 5 ps"]
    assert r.figures[0] == "duty error <= 5.49 ps"
    r, = crossed.judge_rx_strobe(Figures(rx_strobe_log(4.9)), SS_COLD)
    assert r.meets()


def test_rx_strobe_lost_edge_and_unparked_clock():
    r, = crossed.judge_rx_strobe(Figures(rx_strobe_log(period=2000)), SS_COLD)
    assert r.failed() == ["1 ns period on ck"]
    r, = crossed.judge_rx_strobe(Figures(rx_strobe_log(park_ck=0.9)), SS_COLD)
    assert r.failed() == ["parked ck low and ckb high"]


def test_tx_clkgen_hold_read_from_both_rails():
    clk, ser = crossed.judge_tx_ser(Figures(tx_ser_log()), SS_COLD)
    assert clk.figures[0] == "reset hold 0.60 mV from the rail"
    assert clk.meets() and ser.meets()
    clk, _ = crossed.judge_tx_ser(Figures(tx_ser_log("1.69")), SS_COLD)
    assert clk.failed() == ["dividers held within 10 mV of their reset level"]
    _, ser = crossed.judge_tx_ser(Figures(tx_ser_log().replace("bit_errors = 0", "bit_errors = 2")),
                                  SS_COLD)
    assert not ser.works()


# ------------------------------------------------------------------ runs

def test_clean_run_judged(tmp_path):
    run = write_run(tmp_path, bench("rx_strobe"), SS_COLD, rx_strobe_log(-1.0))
    r, = crossed.judge(run)
    assert r.meets() and run.cpu_s == 12.5


@pytest.mark.parametrize("text, cpu, message", [
    (None, "1\n0\n", "FileNotFoundError"),
    ("Error: measure r1a failed\n", "1\n0\n", "Error: measure"),
    ("", "1\n139\n", "exit status 139"),
    ("reset_hold_c2_c4_cw_max_v = 0 0 0\n", "1\n0\n", "no figure reset_hold_c2b_c4b_min_v"),
    ("", None, "FileNotFoundError"),
    ("", "garbled\n", "ValueError"),
    ("error: ngspice did not start: [Errno 2] No such file or directory\n", "0\n127\n", "exit status 127"),
])
def test_failed_run_fails_every_block(tmp_path, text, cpu, message):
    if text is not None and "exit" not in message and "no figure" not in message:
        text += tx_ser_log()
    run = write_run(tmp_path, bench("tx_clkgen"), SS_COLD, text, cpu)
    results = crossed.judge(run)
    assert [r.block for r in results] == ["tx_clkgen", "tx_ser"]
    for r in results:
        assert not r.works() and not r.meets()
        assert message in r.failed()[0]
    rows = crossed.table(results).splitlines()[2:]
    assert all("**NO**" in row and "**MISSED**" in row for row in rows)


def test_table_never_blank():
    r = crossed.Result("vref", "ss_cold")
    row = crossed.table([r]).splitlines()[2]
    assert "| none |" in row and "**NO**" in row and "**MISSED**" in row


def vref_log(final31=1055.9):
    lines = ["step_ideal_mV = 12.26", "vref0_step_min_mV = 12.30", "vref0_step_max_mV = 12.30",
             "vref1_step_min_mV = 12.30", "vref1_step_max_mV = 12.30", "vref0_max_error_mV = 0.7",
             "vref1_max_error_mV = 0.7", "ladder_current_uA = 141"]
    lines += [f"tap {k} vref0_mV = {v} vref1_mV = {v} ideal_mV = {v}"
              for k, v in ((0, 664.3), (15, 848.8), (16, 861.2), (31, 1045.7))]
    lines += [f"settle_vref0_0to31_ns = 54.0 (final {final31} mV)",
              "settle_vref0_31to0_ns = 31.0 (final 666.3 mV)",
              "settle_vref1_31to0_ns = 43.5 (final 667.1 mV)",
              f"settle_vref1_0to31_ns = 54.5 (final {final31} mV)",
              "settle_vref0_15to16_ns = 11.0 (final 865.2 mV)",
              "settle_vref1_16to15_ns = 3.5 (final 855.5 mV)"]
    return "\n".join(lines) + "\n"


def test_vref_final_level_checked_against_its_tap():
    r, = crossed.judge_vref(Figures(vref_log()), SS_COLD)
    assert r.meets()
    assert r.figures[2] == "settles in 54.5 ns"
    assert r.figures[3] == "end of window 10.2 mV from the tap"
    # an output that stalls 149 mV short of its tap has not settled, whatever the bench's time says
    r, = crossed.judge_vref(Figures(vref_log(final31=897.0)), SS_COLD)
    assert r.failed() == ["each output within 2 steps of its tap at the window's end"]


def test_vref_settle_line_garbled_fails():
    text = vref_log().replace("settle_vref0_31to0_ns = 31.0 (final 666.3 mV)", "settle_vref0_31to0_ns = 31.0")
    with pytest.raises(BenchError, match="0 lines match"):
        crossed.judge_vref(Figures(text), SS_COLD)


def test_figures_take_the_worst_corner_and_count_failures():
    from wendqs.crossed import Check, Result, Run, figures
    a = Result("rx_strobe", "ss_cold", ["duty error <= 3.94 ps", "delay 286-347 ps"],
               [Check("duty error at most 5 ps", True)])
    b = Result("rx_strobe", "ff_hot_low", ["duty error <= 5.50 ps"],
               [Check("duty error at most 5 ps", False)])
    v = Result("vref", "ss_cold", ["settles in 32.5 ns"], [Check("half a step within 64 ns", True)])
    for order in ([a, b, v], [b, a, v]):
        f = figures(order, [])
        assert f["rx_strobe_duty_ps"] == 5.5
        assert f["vref_settle_ns"] == 32.5
        assert f["failed_checks"] == 1


def test_figures_of_a_run_that_gave_none_fail():
    from wendqs.crossed import BenchError, Result, figures
    with pytest.raises(BenchError):
        figures([Result("vref", "ss_cold")], [])
