import pytest

from wendqs import sampler_corners as SC


def test_conditions_at_both_points():
    got = {(c.process, c.vdd, c.temp) for c in SC.CONDITIONS.values()}
    assert got == {("sf", 1.71, 125), ("sf", 1.89, -40), ("fs", 1.71, 125), ("fs", 1.89, -40)}


def test_header_mismatch_only_with_a_seed(monkeypatch, tmp_path):
    comb = tmp_path / "sky130A" / "libs.tech" / "combined"
    comb.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    c = SC.CONDITIONS["sf_cold"]
    assert ".param MC_MM_SWITCH=0" in SC.header(c, 0)
    text = SC.header(c, 3)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=3" in text
    assert "corners/sf.spice" in text and ".temp -40" in text


def test_printed_figures():
    text = "wendqs sampler\n  input +1.00 mV\noffset_trimmed_mv = 12.5\ns0_code_trimmed = 17\nname = word\n"
    assert SC.printed(text) == {"offset_trimmed_mv": 12.5, "s0_code_trimmed": 17.0}
    with pytest.raises(ValueError, match="twice"):
        SC.printed("a = 1\na = 2\n")


def test_summary_keeps_failures():
    trims = [{"corner": "sf_cold", "seed": 1, "error": "Error: s0: no crossing (NO_TRIM)"},
             {"corner": "fs_hot", "seed": 2, "s0_code_trimmed": 15.0, "s1_code_trimmed": 16.0,
              "s0_offset_untrimmed_mv": 3.0, "s1_offset_untrimmed_mv": -2.0,
              "offset_trimmed_mv": 40.2, "cpu_s": 61.0}]
    figures = [{"corner": "fs_hot", "aperture_ps": 26.6, "aperture_f50_ps": 30.0, "offset_s0_mv": 1.0,
                "offset_s1_mv": 1.5, "noise_mv_rms": 0.3}, {"corner": "sf_cold", "error": "aperture: x"}]
    text = SC.summary(trims, figures)
    print(text)
    assert "| sf_cold | 1 | failed: Error: s0: no crossing (NO_TRIM) |" in text
    assert "| fs_hot | 2 | 15 / 16 | 3.0 / -2.0 | 40.2 | 61 |" in text
    assert "| sf_cold | failed: aperture: x |" in text
    assert "| fs_hot | 26.6 | 30.0 | 1.00 / 1.50 | 0.300 |" in text


def test_unknown_condition_fails():
    assert SC.main(["--conditions", "nokit_hot"]) == 2
