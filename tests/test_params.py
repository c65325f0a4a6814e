# ==========================================================================
# test_params.py  Known-answer tests of the model parameter fits
# ==========================================================================
import numpy as np
import pytest

from meitrak import params
from meitrak.bench import ROOT, TS, BenchError

VDD = 1.2


# ---- deck text -------------------------------------------------------------

def test_substitute_names_and_offsets():
    values = {"vdd": 1.2, "vcm": 0.6}
    assert params.substitute("v1 a 0 {vdd}", values) == "v1 a 0 1.2"
    assert params.substitute("pulse({vcm-5m} {vcm+5m})", values) == "pulse(0.595 0.605)"


def test_substitute_unknown_name_fails():
    with pytest.raises(params.ParamsError):
        params.substitute("v1 a 0 {vsupply}", {"vdd": 1.2})


def test_deck_without_control_fails():
    with pytest.raises(params.ParamsError):
        params.deck_body("title\nv1 a 0 1\n", {})


def test_deck_body_leaves_out_title_and_control():
    body = params.deck_body("title\nv1 a 0 {vdd}\n.control\nop\n.endc\n.end\n", {"vdd": 1.08})
    assert body == ["v1 a 0 1.08"]


# ---- noise fit ---------------------------------------------------------------

def test_noise_fit_known_parts():
    f = np.logspace(2, 6, 81)
    white, kf = 7.5e-16, 2.5e-11
    w, k = params.fit_noise(f, np.sqrt(white + kf / f))
    assert w == pytest.approx(white, rel=1e-6)
    assert k == pytest.approx(kf, rel=1e-6)


def test_noise_fit_white_only_and_doubled():
    f = np.logspace(2, 6, 81)
    w, k = params.fit_noise(f, np.sqrt(2 * 4e-16 * np.ones_like(f)))
    assert w == pytest.approx(8e-16, rel=1e-6)
    assert k == pytest.approx(0, abs=1e-20)


@pytest.mark.parametrize("bad", [np.nan, -1.0, 0.0])
def test_noise_fit_garbled_fails(bad):
    f = np.logspace(2, 6, 81)
    density = np.sqrt(7.5e-16 + 2.5e-11 / f)
    density[10] = bad
    with pytest.raises(params.ParamsError):
        params.fit_noise(f, density)


def test_noise_fit_without_band_fails():
    f = np.logspace(7, 8, 11)
    with pytest.raises(params.ParamsError):
        params.fit_noise(f, np.ones_like(f) * 1e-8)


# ---- comparator ------------------------------------------------------------------

def comparator_waves(delay, offset_mv, swap=False, hysteresis_mv=0.0):
    levels, _ = params.comparator_input()
    time = np.arange(0, params.CLOCK_DELAY + len(levels) * TS, 5e-12)
    phase = (time - params.CLOCK_DELAY) % TS
    clk = np.where((time >= params.CLOCK_DELAY) & (phase < TS / 2), VDD, 0.0)
    q = np.zeros_like(time)
    state = 0
    for k, level in enumerate(levels):
        edge = params.CLOCK_DELAY + k * TS
        threshold = offset_mv + (-hysteresis_mv if state else hysteresis_mv)
        state = int(level > threshold) ^ int(swap)
        q[time >= edge + delay] = VDD * state
    return time, clk, q, levels


def test_comparator_known_delay_and_offset():
    for offset in (-6.2, 1.3):
        time, clk, q, levels = comparator_waves(250e-12, offset)
        delay, found, hysteresis = params.comparator_figures(time, clk, q, VDD, levels)
        assert delay == pytest.approx(250e-12, abs=10e-12)
        assert found == pytest.approx(offset * 1e-3, abs=0.5e-3)
        assert hysteresis == pytest.approx(0, abs=0.5e-3)


def test_comparator_known_hysteresis():
    for width in (2.0, 6.0):
        time, clk, q, levels = comparator_waves(300e-12, 0.4, hysteresis_mv=width)
        _, found, hysteresis = params.comparator_figures(time, clk, q, VDD, levels)
        assert found == pytest.approx(0.4e-3, abs=0.5e-3)
        assert hysteresis == pytest.approx(width * 1e-3, abs=0.5e-3)


def test_comparator_swapped_output_fails():
    time, clk, q, levels = comparator_waves(250e-12, 0.0, swap=True)
    with pytest.raises(params.ParamsError):
        params.comparator_figures(time, clk, q, VDD, levels)


def test_comparator_offset_outside_staircase_fails():
    time, clk, q, levels = comparator_waves(250e-12, 17.0)
    with pytest.raises(params.ParamsError):
        params.comparator_figures(time, clk, q, VDD, levels)


# ---- compensation block -------------------------------------------------------------

def test_comp_cases_of_the_bench_deck():
    window, cases = params.comp_cases((ROOT / "benches" / "comp_block.sp").read_text())
    assert window == pytest.approx((580e-9, 600e-9))
    assert [case["tau"] / TS for case in cases] == pytest.approx([0.1, 0.1, 0.3, 0.3, 0.5, 0.5])
    assert [case["sign_p"] for case in cases] == [1, -1, 1, -1, 1, -1]
    assert [case["sign_n"] for case in cases] == [-1, 1, -1, 1, -1, 1]


def test_comp_cases_garbled_fails():
    text = (ROOT / "benches" / "comp_block.sp").read_text()
    with pytest.raises(params.ParamsError):
        params.comp_cases(text.replace("let qref = 2*idac2*", "let qref = idac2*"))
    with pytest.raises(params.ParamsError):
        params.comp_cases(text.replace("meas tran idac2", "meas tran i_dac2"))


def comp_waves(gain, tau, i_dac2=3.125e-6):
    cases = [{"from": 100e-9 + k * 20e-9, "to": 115e-9 + k * 20e-9, "tau": t,
              "sign_p": s, "sign_n": -s}
             for k, (t, s) in enumerate([(0.1 * TS, 1), (0.5 * TS, -1), (0.3 * TS, 1)])]
    time = np.arange(0, 200e-9, 10e-12)
    i_p = np.zeros_like(time)
    for case in cases:
        q = case["sign_p"] * gain * 2 * i_dac2 * case["tau"]
        after = (time >= case["from"]) & (time <= case["to"])
        i_p[after] = q / tau * np.exp(-(time[after] - case["from"]) / tau)
    i_dac2_wave = np.where((time > 45e-9) & (time < 75e-9), i_dac2, 0.0)
    return time, i_p, -i_p, i_dac2_wave, (50e-9, 70e-9), cases


def test_comp_known_gain_and_tau():
    for gain, tau in ((1.04, 0.66e-9), (0.97, 1.2e-9)):
        time, i_p, i_n, i_d, window, cases = comp_waves(gain, tau)
        found, i_dac2, tau_found, ratios = params.comp_figures(time, i_p, i_n, i_d, window, cases)
        assert found == pytest.approx(gain, rel=0.01)
        assert i_dac2 == pytest.approx(3.125e-6, rel=1e-6)
        assert tau_found == pytest.approx(tau, rel=0.05)
        assert ratios == pytest.approx([gain] * 3, rel=0.01)


def test_comp_common_charge_is_not_counted():
    time, i_p, i_n, i_d, window, cases = comp_waves(1.0, 0.66e-9)
    spike = np.where((time > cases[0]["from"]) & (time < cases[0]["from"] + 0.2e-9), 5e-6, 0.0)
    found, _, _, ratios = params.comp_figures(time, i_p + spike, i_n + spike, i_d, window, cases)
    assert found == pytest.approx(1.0, rel=0.01)
    assert ratios == pytest.approx([1.0] * 3, rel=0.01)


def test_comp_one_side_short_halves_its_case():
    time, i_p, i_n, i_d, window, cases = comp_waves(1.0, 0.66e-9)
    found, _, _, ratios = params.comp_figures(time, i_p, 0.8 * i_n, i_d, window, cases)
    assert ratios == pytest.approx([0.9] * 3, rel=0.01)


def test_comp_swapped_sources_give_negative_gain():
    time, i_p, i_n, i_d, window, cases = comp_waves(-1.0, 0.66e-9)
    found, _, _, _ = params.comp_figures(time, i_p, i_n, i_d, window, cases)
    assert found == pytest.approx(-1.0, rel=0.01)


def test_comp_empty_window_fails():
    time, i_p, i_n, i_d, window, cases = comp_waves(1.0, 0.66e-9)
    with pytest.raises(params.ParamsError):
        params.comp_figures(time, i_p, i_n, i_d, (300e-9, 310e-9), cases)


# ---- integrated noise -----------------------------------------------------------------

def test_noise_uvrms_white():
    values = {"noise_white": 1e-15, "noise_kf": 0.0}
    expected = 1e6 * np.sqrt(1e-15 * (500e3 - 100))
    assert params.noise_uvrms(values) == pytest.approx(expected, rel=1e-9)


# ---- printed figures ------------------------------------------------------------------

def test_printed_value_and_missing():
    log = "gain_db = 5.95e+01\nloop_ugf = 2.079e+08\n"
    assert params.printed(log, "gain_db") == pytest.approx(59.5)
    with pytest.raises(params.BenchError):
        params.printed(log, "pm_deg")
    with pytest.raises(params.BenchError):
        params.printed("gain_db = nan\n", "gain_db")


def test_printed_value_split_by_an_ngspice_note_is_read():
    log = ("No. of Data Rows : 141\n"
           "gain_dNote: Starting dynamic gmin stepping\n"
           "Note: Dynamic gmin stepping completed\n"
           "b             =  6.186390e+01\n"
           "loop_ugf            =  1.212659e+08\n")
    assert params.printed(log, "gain_db") == pytest.approx(61.8639)
    assert params.printed(log, "loop_ugf") == pytest.approx(1.212659e8)


def test_printed_value_missing_fails():
    with pytest.raises(BenchError):
        params.printed("gain_db = \nloop_ugf = 1e8\n", "gain_db")
