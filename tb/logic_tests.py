"""cocotb tests of the logic: training on the lane, reset, registers."""
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

REG = {
    "ID": 0x00, "CTRL": 0x01, "STATUS": 0x02, "DL": 0x03, "VREF": 0x04,
    "ERR0": 0x05, "ERR1": 0x06, "ONES0": 0x07, "ONES1": 0x08, "FRAME": 0x09,
    "EYE": 0x0A, "EDGE": 0x0B, "EDGE0": 0x0C, "EDGE1": 0x0D, "TRIM_CODE": 0x0E,
    "CROSS_N": 0x0F, "TIME": 0x10, "FINAL0": 0x11, "FINAL1": 0x12,
    "WAIT": 0x18, "SETTLE": 0x19, "WINDOW": 0x1A, "WINDOW2": 0x1B, "CLOCK_TO": 0x1C,
}
CTRL_EN_B = 1 << 2
CTRL_START = 1 << 0
CTRL_FRAME = 1 << 1
DRAIN_CYCLES = 32  # seq's drain of the words in flight, cw cycles
STATUS_NAMES = {0: "BUSY", 1: "TRAINED", 2: "NO_CLOCK", 3: "NO_EYE", 4: "NO_TRIM", 5: "NO_LOCK"}


# Each test reads its job from the JSON file named by WENDQS_JOB and saves its
# result at the job's "out", and wendqs/logic.py judges it.
def job():
    with open(os.environ["WENDQS_JOB"]) as f:
        return json.load(f)


def save(spec, result):
    with open(spec["out"], "w") as f:
        json.dump(result, f, indent=1)


# The register port runs on cw and is registered both ways: a write lands one
# cw cycle after the edge that takes it, and rdata holds the register two
# cycles after the edge that takes the address.
async def write_reg(dut, addr, value):
    await FallingEdge(dut.cw)
    dut.reg_addr.value = addr
    dut.reg_wdata.value = value
    dut.reg_wr.value = 1
    await FallingEdge(dut.cw)
    dut.reg_wr.value = 0
    await FallingEdge(dut.cw)


async def read_reg(dut, addr):
    await FallingEdge(dut.cw)
    dut.reg_addr.value = addr
    await RisingEdge(dut.cw)
    await RisingEdge(dut.cw)
    await FallingEdge(dut.cw)
    return int(dut.reg_rdata.value)


def low_high(value):
    return value & 0xFF, value >> 8


async def wait_done(dut, budget):
    """Wait for done within budget cw cycles; False on time-out."""
    if int(dut.done.value) == 1:
        return True
    await First(RisingEdge(dut.done), ClockCycles(dut.cw, budget))
    return int(dut.done.value) == 1


async def read_result(dut):
    r = {}
    status = await read_reg(dut, REG["STATUS"])
    r["status"] = STATUS_NAMES.get(status & 7, f"code {status & 7}")
    r["step"] = (status >> 4) & 0x1F
    r["dl_code"] = await read_reg(dut, REG["DL"])
    vref = await read_reg(dut, REG["VREF"])
    r["vref0"], r["vref1"] = vref & 0x1F, (vref >> 8) & 0x1F
    n = await read_reg(dut, REG["CROSS_N"])
    n0, n1, r["pitch_codes"] = n & 0xF, (n >> 4) & 0xF, n >> 8
    r["crossings_s0"] = [await read_reg(dut, 0x20 + i) for i in range(n0)]
    r["crossings_s1"] = [await read_reg(dut, 0x28 + i) for i in range(n1)]
    r["eye"] = list(low_high(await read_reg(dut, REG["EYE"])))
    r["edges"] = list(low_high(await read_reg(dut, REG["EDGE"])))
    r["edges_s0"] = list(low_high(await read_reg(dut, REG["EDGE0"])))
    r["edges_s1"] = list(low_high(await read_reg(dut, REG["EDGE1"])))
    r["trim_codes"] = list(low_high(await read_reg(dut, REG["TRIM_CODE"])))
    frame = await read_reg(dut, REG["FRAME"])
    r["slip"], r["locked"] = frame & 0xF, (frame >> 4) & 1
    r["train_cycles"] = await read_reg(dut, REG["TIME"])
    r["final_err0"] = await read_reg(dut, REG["FINAL0"])
    r["final_err1"] = await read_reg(dut, REG["FINAL1"])
    r["en_b"] = int(dut.en_b.value)
    return r


async def count_words(dut, words):
    """Clear the word checker, let words go by, return (good, bad, seen).

    The first 10 cw cycles let the framing words still in the pipeline out;
    a word goes at every cw cycle."""
    await ClockCycles(dut.cw, 10)
    dut.word_clear.value = 1
    await Timer(1, unit="ns")
    dut.word_clear.value = 0
    await ClockCycles(dut.cw, words + 20)
    return (int(dut.words_good.value), int(dut.words_bad.value), int(dut.words_seen.value))


PT_HOLD, PT_WAIT = 1, 3


def route_ctrl(spec):
    return CTRL_EN_B if spec["route"] == "long" else 0


async def train_again(dut, spec, budget):
    """Start training with CTRL bit 0 and wait for done; (finished, start time in ns).
    done falls when the training's first step starts, after the drain (in
    run) and the bias and ladder waits."""
    await write_reg(dut, REG["CTRL"], CTRL_START | route_ctrl(spec))
    started = get_sim_time("ns")
    if int(dut.done.value) == 1:
        await First(FallingEdge(dut.done), ClockCycles(dut.cw, 1000))
    return await wait_done(dut, budget), started


async def lose_strobe(dut, spec):
    """Train again and stop the strobe while a point waits for its answer,
    train again without it, then bring it back.  Returns what each training
    gave."""
    record = {}
    await write_reg(dut, REG["CTRL"], CTRL_START | route_ctrl(spec))
    await ClockCycles(dut.cw, spec["lose_after_cycles"])
    for _ in range(1000):
        if int(dut.dut.u_seq.pt_state.value) == PT_WAIT:
            break
        await RisingEdge(dut.cw)
    dut.lane.strobe_cut.value = 1
    record["cut_in_wait"] = int(dut.dut.u_seq.pt_state.value) == PT_WAIT
    record["cut_ns"] = get_sim_time("ns")
    finished = await wait_done(dut, spec["budget_cycles"])
    record["lost"] = {"finished": finished, "status": (await read_result(dut))["status"],
                      "unanswered": int(dut.dut.ack_s.value) != int(dut.dut.req.value)}
    finished, _ = await train_again(dut, spec, spec["budget_cycles"])
    record["without"] = {"finished": finished, "status": (await read_result(dut))["status"],
                         "hold": int(dut.dut.hold.value),
                         "unanswered": int(dut.dut.ack_s.value) != int(dut.dut.req.value)}
    dut.lane.strobe_cut.value = 0
    await ClockCycles(dut.cw, 20)
    return record


async def write_ctrl_during(dut, spec, writes):
    """Write CTRL at every offset from a point's code change, en_b off and
    on and the run source changing, ending with the route's en_b."""
    for k in range(spec["ctrl_writes"]):
        for _ in range(spec["points_between_writes"]):
            while int(dut.dut.u_seq.pt_state.value) != PT_HOLD:
                await RisingEdge(dut.cw)
            await RisingEdge(dut.cw)
        if k % 17:
            await ClockCycles(dut.cw, k % 17)
        if int(dut.done.value):
            break
        value = (CTRL_EN_B if k % 2 else 0) | ((k % 6) << 4)
        await write_reg(dut, REG["CTRL"], value)
        writes.append(value)
    await write_reg(dut, REG["CTRL"], route_ctrl(spec))
    writes.append(route_ctrl(spec))


async def retrain_running(dut, spec):
    """Send words, drift the strobe path, start again with CTRL bit 0 while
    words go, and send words after the training.  The bench logs every word
    taken and received; returns the start's time and the second training."""
    record = {}
    dut.log_tx.value = 1
    dut.log_rx.value = 1
    await ClockCycles(dut.cw, spec["retrain_words"])

    # Ramp the drift by 1 ps every 4 cw cycles with words going
    drift = spec.get("drift_ps", 0)
    for k in range(1, abs(drift) + 1):
        dut.lane.drift_ps.value = k if drift > 0 else -k
        await ClockCycles(dut.cw, 4)
    await ClockCycles(dut.cw, spec["retrain_words"])

    record["start_ns"] = get_sim_time("ns")
    finished, _ = await train_again(dut, spec, spec["budget_cycles"])
    record["finished"] = finished
    record["done_ns"] = get_sim_time("ns")

    # Stop taking words into the log first, so that every word logged can
    # come out before the log ends
    await ClockCycles(dut.cw, spec["retrain_words"])
    dut.log_tx.value = 0
    await ClockCycles(dut.cw, 40)
    dut.log_rx.value = 0
    record["drift_ps"] = int(dut.lane.drift_ps.value)
    record["second"] = await read_result(dut)
    return record


@cocotb.test()
async def train(dut):
    """Reset, train on the lane, read the result, send words."""
    spec = job()
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wr.value = 0
    dut.reg_wdata.value = 0
    dut.word_clear.value = 1
    await ClockCycles(dut.cw, 4)
    await FallingEdge(dut.cw)
    dut.rst_n.value = 1
    released = get_sim_time("ns")
    result = {}

    # Set segment B for the route once the reset synchroniser has
    # let go, while the sequencer is still biasing
    if spec["route"] == "short":
        await ClockCycles(dut.cw, 2)
        await write_reg(dut, REG["CTRL"], 0)

    # Ask for no settle at all, then write CTRL all through the training
    writes = []
    en_b_moves = []
    if spec.get("ctrl_writes"):
        await ClockCycles(dut.cw, 2)
        await write_reg(dut, REG["SETTLE"], spec["settle_written"])
        result["settle_read"] = await read_reg(dut, REG["SETTLE"])
        cocotb.start_soon(write_ctrl_during(dut, spec, writes))

        async def follow_en_b():
            while True:
                await First(RisingEdge(dut.en_b), FallingEdge(dut.en_b))
                en_b_moves.append(get_sim_time("ns"))
        cocotb.start_soon(follow_en_b())

    finished = await wait_done(dut, spec["budget_cycles"])

    # Train undisturbed, lose the strobe, then train again from the start
    if finished and spec.get("lose_after_cycles"):
        result["undisturbed"] = await read_result(dut)
        result["strobe_loss"] = await lose_strobe(dut, spec)
        finished, released = await train_again(dut, spec, spec["budget_cycles"])

    result["finished"] = finished
    if finished:
        result["train_time_us"] = (get_sim_time("ns") - released) / 1000.0
    result.update(await read_result(dut))
    if spec.get("ctrl_writes"):
        result["ctrl"] = {"writes": len(writes), "en_b_moves": len(en_b_moves)}

    if finished and result["status"] == "TRAINED" and spec.get("words", 0):
        good, bad, seen = await count_words(dut, spec["words"])
        result["words"] = {"good": good, "bad": bad, "seen": seen}

    # Retrain the running slice
    if finished and result["status"] == "TRAINED" and spec.get("retrain_words"):
        result["retrain"] = await retrain_running(dut, spec)

    # Framing again at each channel latency
    result["latencies"] = []
    for latency in spec.get("latencies", []):
        dut.lane.latency.value = latency
        await ClockCycles(dut.cw, 2)
        await write_reg(dut, REG["CTRL"], CTRL_FRAME | route_ctrl(spec))
        # done falls once the words in flight are drained and framing starts
        await First(FallingEdge(dut.done), ClockCycles(dut.cw, 1000))
        started = int(dut.done.value) == 0
        ok = await wait_done(dut, spec["frame_budget_cycles"])
        status = await read_reg(dut, REG["STATUS"])
        frame = await read_reg(dut, REG["FRAME"])
        entry = {"latency": latency, "started": started, "finished": ok,
                 "status": STATUS_NAMES.get(status & 7, "?"), "slip": frame & 0xF}
        if ok and entry["status"] == "TRAINED":
            good, bad, seen = await count_words(dut, spec["words"])
            entry["words"] = {"good": good, "bad": bad, "seen": seen}
        result["latencies"].append(entry)

    result["lane"] = {"edges_s0": int(dut.lane.edges_s0.value), "runts": int(dut.lane.runts.value),
                      "flipped": int(dut.lane.decisions_flipped.value)}
    result["settle"] = {"violations": int(dut.settle_violations.value),
                        "windows": int(dut.settle_windows.value),
                        "moved": int(dut.settle_moved.value),
                        "least_ns": float(dut.settle_least_ns.value),
                        "least_at_ns": float(dut.settle_least_at_ns.value)}
    save(spec, result)


# ---------------------------------------------------------------- logic alone

OUTPUTS = ["d", "en_b", "en_rx", "deser_rst", "dl", "s0c", "s1c", "tx_ready",
           "rx_word", "rx_valid", "reg_rdata", "done", "status"]


def unknown_outputs(dut):
    bad = []
    for name in OUTPUTS:
        text = str(getattr(dut, name).value).lower()
        if "x" in text or "z" in text:
            bad.append(name)
    return bad


def quiet_inputs(dut):
    """Drive every input low, reset asserted."""
    for name in ("q", "tx_word", "reg_addr", "reg_wr", "reg_wdata", "rst_n"):
        getattr(dut, name).value = 0


def start_tx_clocks(dut):
    """clk250 (4 ns) and cw (8 ns), rising together, for the logic alone."""
    cocotb.start_soon(Clock(dut.clk250, 4, unit="ns").start())
    cocotb.start_soon(Clock(dut.cw, 8, unit="ns").start())


@cocotb.test()
async def reset_outputs(dut):
    """Every output known during reset and after its release, with and without ck250."""
    spec = job()
    quiet_inputs(dut)
    seen = set()

    # Power-on with no clock at all, then the TX clocks alone
    await Timer(20, unit="ns")
    seen.update(unknown_outputs(dut))
    start_tx_clocks(dut)
    await ClockCycles(dut.cw, 4)
    seen.update(unknown_outputs(dut))
    dut.rst_n.value = 1
    await ClockCycles(dut.cw, 20)
    seen.update(unknown_outputs(dut))

    # ck250 running, reset again and released
    cocotb.start_soon(Clock(dut.ck250, 4, unit="ns", period_high=2).start(start_high=False))
    dut.rst_n.value = 0
    await ClockCycles(dut.cw, 2)
    seen.update(unknown_outputs(dut))
    dut.rst_n.value = 1
    for _ in range(10):
        await ClockCycles(dut.cw, 10)
        seen.update(unknown_outputs(dut))
    save(spec, {"x_outputs": sorted(seen), "checked": OUTPUTS})


@cocotb.test()
async def registers(dut):
    """Reset values, writes and read-back of every writable register, read-only ones."""
    spec = job()
    quiet_inputs(dut)
    start_tx_clocks(dut)
    await ClockCycles(dut.cw, 2)
    dut.rst_n.value = 1
    checks = []

    def check(name, got, want):
        checks.append({"name": name, "got": got, "want": want, "ok": got == want})

    # Check the bias step (strobe receiver on, deserialiser held)
    await ClockCycles(dut.cw, 6)
    check("en_rx on in bias", int(dut.en_rx.value), 1)
    check("deser_rst held in bias", int(dut.deser_rst.value), 1)

    check("ID", await read_reg(dut, REG["ID"]), 0x57D0)
    check("CTRL reset", await read_reg(dut, REG["CTRL"]), CTRL_EN_B)
    check("WAIT reset", await read_reg(dut, REG["WAIT"]), 8 << 8 | 16)
    check("SETTLE reset", await read_reg(dut, REG["SETTLE"]), 16 << 8 | 10)
    check("WINDOW reset", await read_reg(dut, REG["WINDOW"]), 16 << 8 | 4)
    check("WINDOW2 reset", await read_reg(dut, REG["WINDOW2"]), 24 << 8 | 3)
    check("CLOCK_TO reset", await read_reg(dut, REG["CLOCK_TO"]), 32)

    for name, value, want in (("WAIT", 0x2A15, 0x2A15), ("SETTLE", 0x1B00, 0x1B0A),
                              ("SETTLE", 0x0909, 0x090A), ("SETTLE", 0x0B0B, 0x0B0B), ("SETTLE", 0x1B22, 0x1B22),
                              ("WINDOW", 0x1207, 0x1207), ("WINDOW2", 0x3004, 0x3004),
                              ("WINDOW2", 0x3007, 0x3005), ("CLOCK_TO", 0x0055, 0x0055),
                              ("WAIT", 0x10FF, 0x10FF)):
        await write_reg(dut, REG[name], value)
        check(f"{name} <- {value:#06x}", await read_reg(dut, REG[name]), want)

    # Read CTRL back (commands read 0, the rest as written)
    await write_reg(dut, REG["CTRL"], 0x0030 | CTRL_EN_B)
    check("CTRL <- source 3, en_b", await read_reg(dut, REG["CTRL"]), 0x0030 | CTRL_EN_B)
    await write_reg(dut, REG["CTRL"], 0x0008)
    check("CTRL <- manual, en_b off", await read_reg(dut, REG["CTRL"]), 0x0008)

    # Wait for NO_CLOCK, as there is no ck250 here
    finished = await wait_done(dut, 2000)
    status = await read_reg(dut, REG["STATUS"])
    check("done without ck250", finished, True)
    check("STATUS NO_CLOCK and done", status & 0xF, 0x8 | 2)

    # en_b reaches its pin in the reset step or at a point's code change only
    check("en_b pin held after CTRL", int(dut.en_b.value), 1)
    await ClockCycles(dut.cw, 10)
    check("en_b pin held in run", int(dut.en_b.value), 1)
    await write_reg(dut, REG["CTRL"], CTRL_START)
    await ClockCycles(dut.cw, 4 + DRAIN_CYCLES)
    check("en_b pin off from the reset step", int(dut.en_b.value), 0)
    await write_reg(dut, REG["CTRL"], CTRL_EN_B)
    await ClockCycles(dut.cw, 10)
    check("en_b pin held in bias", int(dut.en_b.value), 0)
    await First(RisingEdge(dut.done), ClockCycles(dut.cw, 2000))
    check("done without ck250 again", int(dut.done.value), 1)

    # Read-only registers ignore writes.  The sequence starts again first,
    # so that TIME counts on through these checks (the bias now lasts the
    # 255 cw cycles written above)
    await write_reg(dut, REG["CTRL"], CTRL_START | CTRL_EN_B)
    await ClockCycles(dut.cw, 4 + DRAIN_CYCLES)
    check("en_b pin on from the reset step", int(dut.en_b.value), 1)
    for name in ("ID", "STATUS", "ERR0", "EYE", "TIME"):
        before = await read_reg(dut, REG[name])
        await write_reg(dut, REG[name], 0xFFFF ^ before)
        after = await read_reg(dut, REG[name])
        if name == "TIME":
            check("TIME counts on", after > before, True)
        else:
            check(f"{name} read-only", after, before)
    save(spec, {"checks": checks})
