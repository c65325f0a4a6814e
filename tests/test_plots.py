# ==========================================================================
# test_plots.py  Readers of the datasheet curves
# ==========================================================================
import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

COMP_LOG = """\
codes 2 (0.108 Ts), 21 (0.501 Ts)
code 21: tau_d 0.504 Ts, worst rise_after_repeat +0.47 %
code 2: tau_d 0.109 Ts, worst fall_after_transition -2.12 %
worst: code 2, fall_after_transition
"""


def test_charge_errors_sorted_by_delay_with_their_sign():
    points = plots.charge_errors(COMP_LOG)
    assert points.tolist() == [[0.109, -2.12], [0.504, 0.47]]


def test_charge_errors_reject_a_log_without_settings():
    with pytest.raises(plots.PlotError):
        plots.charge_errors("bench failed: setting 7: 0 transitions\n")
    with pytest.raises(plots.PlotError):
        plots.read_log(pathlib.Path("/nonexistent/command.log"))


def test_spectrum_of_a_full_scale_square_reads_near_zero_dbfs():
    import numpy as np
    clocks = 4096
    bits = (np.sin(2 * np.pi * 64 * np.arange(clocks) / clocks) > 0).astype(int)
    power = plots.spectrum_db(bits)
    assert power.argmax() == 64
    assert power[64] == pytest.approx(20 * np.log10(4 / np.pi), abs=0.2)


def test_spectrum_rejects_levels_that_are_not_bits():
    with pytest.raises(plots.PlotError):
        plots.spectrum_db([0, 1, 2] * 100)


SWEEPS = {"taus": [0.1, 0.3, 0.5],
          "tau": {"typ": {"on": [69.1, 70.2, None], "off": [65.4, 62.4, 58.2]}}}


def test_sweep_curves_keep_each_state_and_drop_missing_points():
    curves = plots.sweep_curves(SWEEPS)
    assert [(corner, state) for corner, state, _, _ in curves] == [("typ", "on"), ("typ", "off")]
    assert curves[0][2].tolist() == [0.1, 0.3]
    assert curves[0][3].tolist() == [69.1, 70.2]
    assert curves[1][3].tolist() == [65.4, 62.4, 58.2]


def test_sweep_curves_reject_garbled_data():
    with pytest.raises(plots.PlotError):
        plots.sweep_curves({"taus": [0.1, 0.3]})
    with pytest.raises(plots.PlotError):
        plots.sweep_curves({"taus": [0.1, 0.3], "tau": {"typ": {"on": [69.0], "off": [60.0, 61.0]}}})
    with pytest.raises(plots.PlotError):
        plots.plot_sweeps(pathlib.Path("/nonexistent/model_sweeps.json"), pathlib.Path("x.png"))
