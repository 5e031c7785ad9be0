import math

import numpy as np
import pytest
from scipy.special import ndtr

from wendqs import sampler, sampler_noise as N


def draw(sigma, mean=0.0, centre=None, span=None, levels=11, repeats=200, seed=3, flip=False):
    """Decisions of an ideal comparator with Gaussian input noise, at levels
    about centre (the mean by default) over +- span (2.5 sigma by default)."""
    rng = np.random.default_rng(seed)
    centre = mean if centre is None else centre
    span = 2.5 * sigma if span is None else span
    x = np.repeat(centre + np.linspace(-span, span, levels), repeats)
    p = ndtr((x - mean) / sigma)
    bits = (rng.random(x.size) < p).astype(int)
    return x, (1 - bits if flip else bits)


# ------------------------------------------------------------------ probit fit

def test_known_sigma_recovered():
    print("fitting 2200 decisions drawn with 0.30 mV rms")
    x, b = draw(0.30e-3, mean=0.2e-3)
    f = N.probit_fit(x, b)
    assert f.sigma == pytest.approx(0.30e-3, rel=0.08)
    assert abs(f.mean - 0.2e-3) < 0.05e-3
    assert f.decisions == x.size
    # the standard error covers the miss and is tight enough to tell 2x apart
    assert abs(f.sigma - 0.30e-3) < 3 * f.sigma_se
    assert f.sigma_se < 0.05 * f.sigma


def test_factor_of_two_caught():
    small = N.probit_fit(*draw(0.25e-3, seed=5))
    large = N.probit_fit(*draw(0.50e-3, seed=5))
    assert large.sigma / small.sigma == pytest.approx(2.0, rel=0.1)
    assert small.sigma == pytest.approx(0.25e-3, rel=0.08)
    # the same levels for both: the wider noise still reads twice the narrower
    wide = N.probit_fit(*draw(0.50e-3, span=1.5e-3, seed=6))
    narrow = N.probit_fit(*draw(0.25e-3, span=1.5e-3, seed=6))
    assert wide.sigma / narrow.sigma == pytest.approx(2.0, rel=0.15)


def test_many_draws_unbiased():
    got = [N.probit_fit(*draw(0.3e-3, repeats=20, seed=s)).sigma for s in range(20)]
    assert np.mean(got) == pytest.approx(0.3e-3, rel=0.03)


def test_offset_input_units_kept():
    # the same decisions in volts and in millivolts give the same sigma in each unit
    x, b = draw(0.4e-3)
    assert N.probit_fit(x * 1e3, b).sigma == pytest.approx(N.probit_fit(x, b).sigma * 1e3, rel=1e-4)


def test_swapped_polarity_fails():
    x, b = draw(0.3e-3, flip=True)
    with pytest.raises(ValueError, match="polarity"):
        N.probit_fit(x, b)


def test_swapped_inputs_fail():
    # the inputs given in the reverse order of the decisions
    x, b = draw(0.3e-3)
    with pytest.raises(ValueError, match="polarity"):
        N.probit_fit(x[::-1], b)


def test_no_transition_fails():
    x = np.linspace(-1e-3, 1e-3, 50)
    with pytest.raises(ValueError, match="no transition"):
        N.probit_fit(x, np.ones(50, int))
    with pytest.raises(ValueError, match="no transition"):
        N.probit_fit(x, np.zeros(50, int))


def test_clean_step_fails():
    # no overlap of ones and zeros: the noise is below the input step
    x = np.linspace(-1e-3, 1e-3, 50)
    with pytest.raises(ValueError, match="never overlap"):
        N.probit_fit(x, (x > 0).astype(int))


def test_mean_outside_inputs_fails():
    # the transition lies at the top of the inputs: sigma is not pinned
    x, b = draw(0.3e-3, mean=1.4e-3, centre=0.0, span=1.5e-3)
    with pytest.raises(ValueError, match="not inside"):
        N.probit_fit(x, b)


@pytest.mark.parametrize("x, b, match", [
    (np.arange(20.0), [0, 1] * 9, "20 inputs for 18"),
    (np.arange(20.0), [0, 1, 2, 1] * 5, "bits"),
    (np.r_[np.arange(19.0), np.nan], [0, 1] * 10, "non-finite"),
    (np.arange(5.0), [0, 1, 0, 1, 1], "at least 10"),
    ([], [], "at least 10"),
])
def test_garbled_input_fails(x, b, match):
    with pytest.raises(ValueError, match=match):
        N.probit_fit(x, b)


def test_text_bits_fail():
    with pytest.raises((ValueError, TypeError)):
        N.probit_fit(np.arange(20.0), ["1", "0"] * 10)


def test_worst_in_both_orders():
    a = N.ProbitFit(0.0, 0.2e-3, 1e-5, 100)
    b = N.ProbitFit(0.0, 0.3e-3, 1e-5, 100)
    assert N.worst_sigma([a, b]) == 0.3e-3
    assert N.worst_sigma([b, a]) == 0.3e-3
    with pytest.raises(ValueError):
        N.worst_sigma([])


# ------------------------------------------------------------------ sizing

def test_flat_density_median_of_band():
    f = np.logspace(8, 11, 31)
    d = np.where(f < 3e8, 5e-9, 2.4e-9)
    d = d * (1 + 0.01 * np.sin(np.arange(f.size)))
    assert N.flat_density(f, d) == pytest.approx(2.4e-9, rel=0.02)


def test_flat_density_rejects_slope_and_garble():
    f = np.logspace(8, 11, 31)
    with pytest.raises(ValueError, match="not flat"):
        N.flat_density(f, 1e-9 * f / 1e9)
    with pytest.raises(ValueError, match="fewer than three"):
        N.flat_density(np.logspace(1, 3, 5), np.ones(5) * 1e-9)
    with pytest.raises(ValueError, match="not positive"):
        N.flat_density(f, np.r_[np.ones(30) * 1e-9, -1e-9])
    with pytest.raises(ValueError, match="differ|for"):
        N.flat_density(f, np.ones(30) * 1e-9)


def test_point_rms_gives_the_density():
    # 2.36 nV/rtHz at 2 ps points: 1.18 mV rms; a sequence of them has that
    # one-sided density at low frequency
    rms = N.point_rms(2.36e-9, 2e-12)
    assert rms == pytest.approx(2.36e-9 / math.sqrt(4e-12))
    rng = np.random.default_rng(1)
    x = rng.normal(0, rms, (400, 1024))
    spec = np.abs(np.fft.rfft(x, axis=1)) ** 2 * 2 * 2e-12 / 1024
    assert math.sqrt(np.mean(spec[:, 1:40])) == pytest.approx(2.36e-9, rel=0.03)
    with pytest.raises(ValueError):
        N.point_rms(0.0)


def test_read_spectrum(tmp_path):
    p = tmp_path / "s.dat"
    p.write_text(" frequency inoise_spectrum\n 1e8 2e-9\n 1e9 2e-9\n 1e10 2e-9\n")
    f, d = N.read_spectrum(p)
    assert list(f) == [1e8, 1e9, 1e10] and list(d) == [2e-9] * 3
    p.write_text(" frequency inoise_spectrum\n 1e8 2e-9\n 1e9 nan?\n 1e10 2e-9\n")
    with pytest.raises(ValueError, match="not a number"):
        N.read_spectrum(p)
    p.write_text(" time v(a)\n 0 1\n 1 1\n 2 1\n")
    with pytest.raises(ValueError, match="columns"):
        N.read_spectrum(p)
    with pytest.raises(OSError):
        N.read_spectrum(tmp_path / "missing.dat")


# ------------------------------------------------------------------ decks

NETLIST = """* cells
.subckt other a b
R1 a b 1k
.ends
.subckt sampler in ref ck q qb VDD VSS
XM0 tl ck VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8
+ m=1
XM1 dp in tl VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4
XM2 dn ref tl VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4
XM3 xa xb dp VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1
.ends
"""


def test_input_pair_renamed():
    got = N.input_pair(NETLIST).splitlines()
    assert got[0].startswith("XM1 dp in tl 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20")
    assert got[1].startswith("XM2 dn cm tl 0 sky130_fd_pr__nfet_01v8_lvt")
    assert got[2] == "XM0 tl ck 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=8 m=1"
    assert len(got) == 3


def test_input_pair_faults():
    with pytest.raises(N.NoiseError, match="no .subckt sampler"):
        N.input_pair(NETLIST.replace("subckt sampler", "subckt nokit"))
    with pytest.raises(N.NoiseError, match="exactly one device"):
        N.input_pair(NETLIST.replace("XM2 dn ref", "XM2 dn in"))
    with pytest.raises(N.NoiseError, match="tail switch"):
        N.input_pair(NETLIST.replace("XM0 tl ck", "XM0 tl VDD"))


def test_input_points_levels_and_noise():
    edges = N.edge_times(0, 3)
    assert edges[0] == pytest.approx(1.03e-9)
    levels = [1e-3, 1e-3, -2e-3]
    pts = N.input_points(edges, levels)
    # one ramp, in reset half a cycle after the second edge
    assert pts == [(0.0, 1e-3), (edges[1] + 0.5e-9, 1e-3), (edges[1] + 0.52e-9, -2e-3)]
    noise = N.noise_draws(np.random.default_rng(0), 3, 1e-3)
    assert noise.shape == (3, 151) and np.all(noise[:, [0, -1]] == 0)
    pts = N.input_points(edges, levels, noise)
    t = np.array([p[0] for p in pts])
    assert np.all(np.diff(t) > 0)
    v = np.array([p[1] for p in pts])
    # the window of decision 2 starts 80 ps ahead of its edge, on its own level
    k = int(np.argmin(np.abs(t - (edges[2] - 80e-12))))
    assert v[k] == pytest.approx(-2e-3) and v[k + 1] == pytest.approx(-2e-3 + noise[2, 1])
    with pytest.raises(ValueError, match="3 edges for 2"):
        N.input_points(edges, levels[:2])


def test_noise_sample_choice():
    assert sampler.noise_sample(1, "first") and sampler.noise_sample(0, "first")
    assert sampler.noise_sample(10001, "first")
    assert not sampler.noise_sample(2, "first")
    assert sampler.noise_sample(7, "every") and not sampler.noise_sample(1, "none")
    with pytest.raises(ValueError):
        sampler.noise_sample(1, "some")


def test_rough_fit_of_a_sharp_transition():
    # one mixed level at 0 between all zeros at -0.25 mV and all ones at +0.25 mV
    x = np.repeat([-0.5e-3, -0.25e-3, 0.0, 0.25e-3, 0.5e-3], 8)
    b = np.repeat([0, 0, 0, 1, 1], 8)
    b[16:21] = 1
    with pytest.raises(ValueError):
        N.probit_fit(x, b)
    mean, sigma = N.rough_fit(x, b)
    assert mean == pytest.approx(0.0, abs=1e-12) and sigma == pytest.approx(0.125e-3)
    # the same in reverse order of the levels
    assert N.rough_fit(x[::-1], b[::-1]) == (mean, sigma)


def test_rough_fit_faults():
    x = np.repeat([-1e-3, 0.0, 1e-3], 4)
    with pytest.raises(ValueError, match="no level"):
        N.rough_fit(x, np.r_[np.zeros(4, int), [0, 1, 0, 1], [0, 1, 1, 1]])
    with pytest.raises(ValueError, match="monotonic"):
        N.rough_fit(x, np.r_[np.ones(4, int), [0, 1, 0, 1], np.zeros(4, int)])
    with pytest.raises(ValueError, match="for"):
        N.rough_fit(x, [0, 1])
