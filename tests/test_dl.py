"""The dl bench's figures from a whole delay map (wendqs/dl.py)."""
import numpy as np
import pytest

from wendqs import dl

N = 256


def _map(step=5e-12, ins=2e-9, duty=3e-12):
    rise = ins + step * np.arange(N)
    fall = rise + 2e-12
    return rise, fall, rise + duty


def test_linear_map_known_answer():
    f = dl.dl_figures(*_map())
    assert f["step_ps"] == pytest.approx(5.0)
    assert f["min_step_ps"] == pytest.approx(5.0)
    assert f["negative_steps"] == 0
    assert f["range_ps"] == pytest.approx(255 * 5.0)
    assert f["range_ui"] == pytest.approx(255 * 5.0 / 500)
    assert f["insertion_ps"] == pytest.approx(2000.0)
    assert f["delay_255_ps"] == pytest.approx(2000.0 + 255 * 5.0)
    assert f["duty_err_ps"] == pytest.approx(3.0)


def test_a_double_step_is_the_largest_not_half():
    rise, fall, of = _map()
    rise[100:] += 5e-12               # step 99 -> 100 is 10 ps
    f = dl.dl_figures(rise, fall, rise + 3e-12)
    assert f["step_ps"] == pytest.approx(10.0)


def test_a_step_back_is_negative_and_counted():
    rise, fall, of = _map()
    rise[128:] -= 12e-12              # 127 -> 128 steps back 7 ps
    f = dl.dl_figures(rise, fall, rise + 3e-12)
    assert f["min_step_ps"] == pytest.approx(-7.0)
    assert f["negative_steps"] == 1
    assert f["step_ps"] == pytest.approx(5.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_duty_error_keeps_its_sign_and_finds_the_worst_code(sign):
    rise, fall, _ = _map()
    of = rise + 1e-12
    of[40] = rise[40] + sign * 9e-12
    of[200] = rise[200] - sign * 4e-12
    f = dl.dl_figures(rise, fall, of)
    assert f["duty_err_ps"] == pytest.approx(sign * 9.0)
    assert f["duty_err_code"] == 40


def test_rise_and_fall_are_not_swapped():
    rise, fall, of = _map()
    fall = fall.copy()
    fall[10:] += 20e-12               # only the fall column steps 25 ps
    f = dl.dl_figures(rise, fall, of)
    assert f["step_ps"] == pytest.approx(5.0)
    assert f["fall_step_ps"] == pytest.approx(25.0)


@pytest.mark.parametrize("bad", ["short", "nan", "2d"])
def test_garbled_map_fails(bad):
    rise, fall, of = _map()
    if bad == "short":
        rise = rise[:-1]
    elif bad == "nan":
        of = of.copy()
        of[7] = np.nan
    else:
        fall = np.vstack([fall, fall])
    with pytest.raises(dl.DlError):
        dl.dl_figures(rise, fall, of)
