# ==========================================================================
# test_crossings.py  Reading signoff sim output at a crossing corner
# ==========================================================================
import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

OUTPUT = """\
ota1 ss_hot: power_mw=0.79619, gain_db=55.403, ugf_mhz=152.96, pm_deg=72.982
dline ss_hot: the measure delay found nothing, and other figures rest on it; see x/run.log
row ota1_gain, met on the schematic: 55.40292 dB (at least 55) at ss_hot
row ota1_ugf, missed on the schematic: 149.1 MHz (at least 150) at ss_hot
Not a sign-off. Schematic of int1, int2, comparator; runs in /tmp/x/spec
"""


def test_bench_and_row_lines():
    benches, rows = crossings.parse_output(OUTPUT, "ss_hot")
    assert benches["ota1"].startswith("power_mw=0.79619")
    assert "found nothing" in benches["dline"]
    assert rows == [("ota1_gain", "met on the schematic: 55.40292 dB (at least 55)"),
                    ("ota1_ugf", "missed on the schematic: 149.1 MHz (at least 150)")]


def test_other_corner_is_not_taken():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_output(OUTPUT, "ff_cold")


def test_empty_output_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_output("Traceback (most recent call last):\n", "ss_hot")


def test_log_figures_take_the_last_value():
    text = "vn_uvrms = 3.1e+01\nnoise\nvn_uvrms = 2.95e+01\nrppd_noise_ratio = 1.0011\n"
    assert crossings.log_figures(text) == {"vn_uvrms": 29.5, "rppd_noise_ratio": 1.0011}


def test_missing_figure_is_a_failure(tmp_path):
    (tmp_path / "run.log").write_text("vn_uvrms = 39.548\n")
    summary = crossings.bench_summary("noise", tmp_path, "vn_uvrms=39.548")
    assert summary.startswith("failed (rppd_noise_ratio not printed)")
    (tmp_path / "run.log").write_text("vn_uvrms = 39.548\nrppd_noise_ratio = 1.0011\n")
    assert crossings.bench_summary("noise", tmp_path, "vn_uvrms=39.548") == "vn_uvrms 39.55, rppd_noise_ratio 1.001"


def test_failure_line_wins_over_stale_figures(tmp_path):
    (tmp_path / "run.log").write_text("delay_min_ns = 0\ndelay_max_ns = 11.2\nstep_max_ns = 11.2\n")
    summary = crossings.bench_summary("dline", tmp_path, "the measure delay found nothing")
    assert summary == "failed: the measure delay found nothing"


def test_corners_come_from_the_configuration(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text('[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.08\ntemp = 100\n'
                      '[[corner]]\nname = "ff_wcs"\nprocess = "ff"\nvdd = 1.32\ntemp = 100\n'
                      'res = "wcs"\ncap = "wcs"\n')
    assert crossings.read_corners(config) == {
        "ss_hot": "ss MOS, 1.08 V, 100 C",
        "ff_wcs": "ff MOS, 1.32 V, 100 C, res and cap wcs"}
    config.write_text('[[corner]]\nname = "mixed"\nprocess = "ff"\nvdd = 1.32\ntemp = 100\n'
                      'res = "wcs"\ncap = "bcs"\n')
    assert crossings.read_corners(config) == {"mixed": "ff MOS, 1.32 V, 100 C, res wcs, cap bcs"}
    config.write_text('include = "x.toml"\n')
    with pytest.raises(crossings.CrossingError):
        crossings.read_corners(config)


def test_project_crossing_corners():
    corners = crossings.read_corners(SCRIPT.parent.parent / crossings.CONFIG)
    assert list(corners) == ["ss_hot", "ff_cold", "ff_hot_low", "ss_hot_wcs", "ff_hot_low_bcs", "ff_wcs", "ss_bcs"]
    assert corners["ff_hot_low"] == "ff MOS, 1.08 V, 100 C"


MISMATCH = """\
ota1 ss_hot: power_mw=0.76568, gain_db=55.594, ugf_mhz=136.04, pm_deg=70.064
ota1 ss_hot mismatch: power_mw=0.73016..0.78614(sigma 0.0183), gain_db=55.566..55.695(sigma 0.0437), ugf_mhz=129.9..139.71(sigma 3.42), pm_deg=69.954..70.49(sigma 0.157)
row ota1_gain_mismatch, met on the schematic: 55.5661 dB (at least 55) at ss_hot sample 10; 10 values from 55.566 to 55.695
"""


def test_mismatch_worst_is_the_lowest():
    worst = crossings.parse_mismatch(MISMATCH, "ota1", "ss_hot", ["gain_db", "ugf_mhz", "pm_deg"])
    assert worst == {"gain_db": 55.566, "ugf_mhz": 129.9, "pm_deg": 69.954}
    swapped = MISMATCH.replace("ugf_mhz=129.9..139.71", "ugf_mhz=139.71..129.9")
    assert crossings.parse_mismatch(swapped, "ota1", "ss_hot", ["ugf_mhz"]) == {"ugf_mhz": 129.9}


def test_mismatch_line_missing_or_garbled_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_mismatch(MISMATCH, "ota1", "ff_cold", ["gain_db"])
    with pytest.raises(crossings.CrossingError):
        crossings.parse_mismatch(MISMATCH.replace("pm_deg=69.954..70.49", "pm_deg=nan"),
                                 "ota1", "ss_hot", ["pm_deg"])


def test_sample_count_from_the_mismatch_row():
    assert crossings.sample_count(MISMATCH, "ota1_gain_mismatch") == 10
    with pytest.raises(crossings.CrossingError):
        crossings.sample_count(MISMATCH, "ota1_pm_mismatch")
