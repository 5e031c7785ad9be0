"""Plots of a CI clone's build folder, on the small run of tests/cases/plots_ci."""
import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wendqs import blocks, plots

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "plots_ci"
SPEC = Path("build/signoff/wendqs/spec")
INPUTS = {
    "lane.dat": SPEC / "lane/ss/lane/lane.dat",
    "blocks.json": SPEC / "blocks/ss/blocks.json",
    "training.json": SPEC / "blocks/ss/training.json",
    "trace.txt": SPEC / "blocks/ss/train_long/trace.txt",
}


def git(folder, *args):
    return subprocess.run(["git", "-C", str(folder), "-c", "user.name=test", "-c", "user.email=test@localhost",
                           "-c", "commit.gpgsign=false", *args], check=True, capture_output=True, text=True)


@pytest.fixture
def clone(tmp_path):
    """The case's build folder in a git clone of its own; returns (folder, short hash)."""
    folder = tmp_path / "clone"
    shutil.copytree(CASE, folder)
    (folder / "README").write_text("stand-in for a CI clone\n")
    git(folder, "init", "-q")
    git(folder, "add", "README")
    git(folder, "commit", "-q", "-m", "stand-in")
    return folder, git(folder, "rev-parse", "--short=7", "HEAD").stdout.strip()


def draw(folder, out):
    return plots.run_plots(plots.bench_folders(folder, sim=False), out, "CI run of test")


# known answers

def test_ci_plots_name_their_run_and_source(clone, tmp_path, capsys):
    folder, commit = clone
    out = tmp_path / "out"
    assert plots.main(["ci", str(folder), str(out)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    for name in plots.PNGS.values():
        png = out / name
        assert png.is_file() and 5_000 < png.stat().st_size < 100_000
        assert f"{name} (" in printed
    assert printed.count(f"CI run of {commit}") >= 4
    assert "+changes" not in printed


def test_titles_say_model_or_transistors(clone, tmp_path):
    done = draw(clone[0], tmp_path)
    assert "extracted delay line" in done["eye"]["title"] and "transistors" in done["eye"]["title"]
    assert "extracted delay line" in done["delay"]["title"]
    assert done["trace"]["note"].startswith("model")
    assert done["margin"]["title"].startswith("model")
    for info in done.values():
        assert "CI run of test" in info["title"]


def test_eye_of_the_case(clone, tmp_path):
    eye = draw(clone[0], tmp_path)["eye"]
    print(f"eye width {eye['width_ui']:.4f} UI, height {eye['height_v']:.4f} V")
    # rising crossings 20 ps late and falling 20 ps early: 460 ps of 500
    assert eye["width_ui"] == pytest.approx(0.92, abs=0.002)
    assert eye["height_v"] == pytest.approx(1.4, abs=0.001)


def test_delay_map_of_the_case(clone, tmp_path):
    delay = draw(clone[0], tmp_path)["delay"]
    print({k: v for k, v in delay.items() if k != "title"})
    # the rise bump of 3 ps at code 100 outweighs the fall dip of 2 ps at 37
    assert delay["model_err_ps"] == pytest.approx(-3.0, abs=0.01)
    assert delay["model_err_code"] == 100
    assert delay["model_err_edge"] == "rise"
    assert delay["step_ps"] == pytest.approx(12.0, abs=0.01)
    assert delay["range_ps"] == pytest.approx(255 * 9.0, abs=0.01)


@pytest.mark.parametrize("rise_ps, fall_ps, edge, code, error", [
    (3.0, 2.0, "rise", 100, -3.0),
    (2.0, 3.0, "fall", 37, +3.0),
])
def test_delay_plot_picks_the_larger_error_in_both_orders(tmp_path, rise_ps, fall_ps, edge, code, error):
    codes = np.arange(blocks.NCODES)
    rise = 1.2e-9 + codes * 9e-12
    fall = 1.21e-9 + codes * 9e-12
    rise[100] += rise_ps * 1e-12
    fall[37] -= fall_ps * 1e-12
    dmap = blocks.DelayMap(rise, fall, 0.0)
    got = plots.delay_plot(dmap, tmp_path / "delay.png", "ss", "test")
    assert (got["model_err_edge"], got["model_err_code"]) == (edge, code)
    assert got["model_err_ps"] == pytest.approx(error, abs=0.01)


def test_folders_of_run_and_sim():
    run = plots.bench_folders(Path("/clone"), sim=False)
    sim = plots.bench_folders(Path("/tree"), sim=True)
    assert run["lane"] == Path("/clone/build/signoff/wendqs/spec/lane/ss")
    assert sim["dl"] == Path("/tree/build/signoff/wendqs.sim.dl/spec/dl/ss")
    assert sim["blocks"] == Path("/tree/build/signoff/wendqs.sim.blocks/spec/blocks/ss")


# missing and garbled inputs

@pytest.mark.parametrize("name", sorted(INPUTS))
def test_a_missing_input_fails_before_any_plot(clone, tmp_path, capsys, name):
    folder, _ = clone
    (folder / INPUTS[name]).unlink()
    out = tmp_path / "out"
    assert plots.main(["ci", str(folder), str(out)]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "missing inputs" in err and str(folder / INPUTS[name]) in err
    assert not list(out.glob("*.png"))


def test_a_missing_delay_map_fails(clone, tmp_path, capsys):
    folder, _ = clone
    for table in (folder / SPEC / "dl/ss").glob("dl_map_*"):
        shutil.rmtree(table)
    assert plots.main(["ci", str(folder), str(tmp_path / "out")]) == 1
    err = capsys.readouterr().err
    assert "dl_map_*" in err and "dlmap.txt" in err


def test_a_missing_slice_fails(clone, tmp_path, capsys):
    folder, _ = clone
    shutil.rmtree(folder / SPEC / "dl/ss/dl_map_3")
    assert plots.main(["ci", str(folder), str(tmp_path / "out")]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "missing" in err and "codes" in err
    assert not list((tmp_path / "out").glob("*.png"))


def garble_trace(folder):
    path = folder / INPUTS["trace.txt"]
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


def garble_training(folder):
    path = folder / INPUTS["training.json"]
    data = json.loads(path.read_text())
    del data["long"]["dl_code"]
    path.write_text(json.dumps(data))


def garble_blocks(folder):
    path = folder / INPUTS["blocks.json"]
    path.write_text(path.read_text()[:5000])


def wrong_corner(folder):
    path = folder / INPUTS["blocks.json"]
    data = json.loads(path.read_text())
    data["corner"] = "tt"
    path.write_text(json.dumps(data))


def garble_lane(folder):
    path = folder / INPUTS["lane.dat"]
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:12]]) + "\n")


def garble_slice(folder):
    path = folder / SPEC / "dl/ss/dl_map_2/dlmap.txt"
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e-09", "e-12")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("garble, says", [
    (garble_trace, "fields"),
    (garble_training, "dl_code"),
    (garble_blocks, "blocks.json"),
    (wrong_corner, "corner tt"),
    (garble_lane, "lane.dat"),
    (garble_slice, "an edge missed"),
])
def test_a_garbled_input_fails(clone, tmp_path, capsys, garble, says):
    folder, _ = clone
    garble(folder)
    assert plots.main(["ci", str(folder), str(tmp_path / "out")]) == 1
    err = capsys.readouterr().err
    print(err)
    assert says in err


def test_a_folder_that_is_no_clone_fails(tmp_path, capsys):
    folder = tmp_path / "copy"
    shutil.copytree(CASE, folder)
    assert plots.main(["ci", str(folder), str(tmp_path / "out")]) == 1
    assert "not the top of a git clone" in capsys.readouterr().err


def test_a_changed_clone_is_marked(clone, tmp_path, capsys):
    folder, commit = clone
    (folder / "README").write_text("changed\n")
    assert plots.main(["ci", str(folder), str(tmp_path / "out")]) == 0
    assert f"CI run of {commit}+changes" in capsys.readouterr().out


# the make targets

def test_make_plots_ci_needs_a_run():
    got = subprocess.run(["make", "-s", "plots-ci"], cwd=ROOT, capture_output=True, text=True)
    print(got.stdout, got.stderr)
    assert got.returncode != 0
    assert "RUN=" in got.stdout + got.stderr


def test_make_plots_ci_draws_the_four(clone, tmp_path):
    folder, commit = clone
    out = tmp_path / "plots"
    got = subprocess.run(["make", "-s", "plots-ci", f"RUN={folder}", f"PLOTS_DIR={out}"], cwd=ROOT,
                         capture_output=True, text=True)
    print(got.stdout, got.stderr)
    assert got.returncode == 0
    assert sorted(p.name for p in out.glob("*.png")) == sorted(plots.PNGS.values())
    assert f"CI run of {commit}" in got.stdout
