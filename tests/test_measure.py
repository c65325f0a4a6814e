# ==========================================================================
# test_measure.py  Known-answer tests of the loop measurements
# ==========================================================================
import numpy as np
import pytest

from meitrak import measure as m


# ---- crossings and delays -----------------------------------------------

def test_crossings_rise_and_fall_are_not_swapped():
    t = np.linspace(0, 4, 401)
    v = np.where((t > 1) & (t < 3), 1.0, 0.0)
    assert m.crossings(t, v, 0.5, "rise") == pytest.approx([1.005], abs=0.006)
    assert m.crossings(t, v, 0.5, "fall") == pytest.approx([2.995], abs=0.006)


def test_crossings_reject_garbled_input():
    with pytest.raises(m.MeasureError):
        m.crossings([0, 1, 2], [0, np.nan, 1], 0.5, "rise")
    with pytest.raises(m.MeasureError):
        m.crossings([0, 1], [0, 1, 2], 0.5, "rise")
    with pytest.raises(m.MeasureError):
        m.crossings([0, 1], [0, 1], 0.5, "up")


def test_loop_delays_known_answer():
    clocks = np.arange(5) * 10.0
    dacs = clocks[[0, 2, 3]] + np.array([4.0, 5.0, 6.0])
    assert m.loop_delays(clocks, dacs, 10.0) == pytest.approx([4.0, 5.0, 6.0])


def test_loop_delays_without_dac_edge_fails():
    with pytest.raises(m.MeasureError):
        m.loop_delays([0.0, 10.0], [30.0], 10.0)


# ---- bitstream ----------------------------------------------------------

def test_triangular_mean_known_answers():
    assert m.triangular_mean(np.ones(256)) == pytest.approx(1.0)
    assert m.triangular_mean(np.zeros(256)) == pytest.approx(-1.0)
    assert m.triangular_mean(np.tile([1, 0], 128)) == pytest.approx(0.0, abs=0.01)
    # five ones in eight bits is +0.25 of full scale, not +0.5 or -0.25
    assert m.triangular_mean(np.tile([1, 1, 0, 1, 0, 1, 1, 0], 32)) == pytest.approx(0.25, abs=0.01)


def test_triangular_mean_weights_the_middle():
    bits = np.zeros(9)
    bits[4] = 1
    # weights 1..5..1 sum to 25, the middle one is 5
    assert m.triangular_mean(bits) == pytest.approx(-1 + 2 * 5 / 25)


def test_triangular_mean_rejects_non_bits():
    with pytest.raises(m.MeasureError):
        m.triangular_mean([0, 1, 2, 1])
    with pytest.raises(m.MeasureError):
        m.triangular_mean([])


def test_bits_from_levels():
    assert list(m.bits_from_levels([0.0, 1.2, 1.1, 0.05], 0.6)) == [0, 1, 1, 0]
    with pytest.raises(m.MeasureError):
        m.bits_from_levels([0.0, 1.2, 0.61], 0.6)


# ---- swing --------------------------------------------------------------

def test_linear_swing_and_share():
    v = np.linspace(-1, 1, 201)
    gain = 1000 / (1 + (v / 0.5) ** 4)        # falls to half at |v| = 0.5
    low, high = m.linear_swing(v, gain)
    assert low == pytest.approx(-0.5, abs=0.011)
    assert high == pytest.approx(0.5, abs=0.011)
    assert m.swing_share_pct([0.1, -0.25, 0.2], low, high) == pytest.approx(50, abs=1.5)


def test_swing_share_picks_the_worse_side_in_both_orders():
    assert m.swing_share_pct([0.3, -0.1], -0.5, 0.4) == pytest.approx(75)
    assert m.swing_share_pct([0.1, -0.3], -0.4, 0.5) == pytest.approx(75)


def test_settled_clock_known_answer():
    t = np.arange(100.0)
    edges = np.arange(0.0, 100.0, 10.0)
    first = np.where(t < 35, 90.0, 20.0)
    second = np.where(t < 52, 60.0, 10.0)
    # the second integrator leaves 50 % last, at t = 51, so edge 6 (t = 60) is the first after it
    assert m.settled_clock(t, [first, second], edges, 50) == 6
    assert m.settled_clock(t, [second, first], edges, 50) == 6
    assert m.settled_clock(t, [first], edges, 50) == 4
    assert m.settled_clock(t, [np.full(100, 10.0)], edges, 50) == 0
    assert m.settled_clock(t, [np.full(100, 60.0)], edges, 50) == edges.size


def test_swing_shares_take_the_side_of_the_sign():
    shares = m.swing_shares_pct([0.2, -0.2, 0.0], -0.4, 0.8)
    assert shares == pytest.approx([25.0, 50.0, 0.0])


def test_settled_clock_rejects_garbled_input():
    t = np.arange(10.0)
    with pytest.raises(m.MeasureError):
        m.settled_clock(t, [np.zeros(9)], [0.0, 5.0], 50)
    with pytest.raises(m.MeasureError):
        m.settled_clock(t, [np.full(10, np.nan)], [0.0, 5.0], 50)
    with pytest.raises(m.MeasureError):
        m.settled_clock(t, [np.zeros(10)], [], 50)
    with pytest.raises(m.MeasureError):
        m.swing_shares_pct([0.1], 0.2, 0.8)


def test_linear_swing_fails_when_sweep_is_too_short():
    v = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(m.MeasureError):
        m.linear_swing(v, np.ones_like(v))
    with pytest.raises(m.MeasureError):
        m.linear_swing(v[::-1], np.ones_like(v))


# ---- compensation charge ------------------------------------------------

def test_charge_categories_known_answer():
    bits = np.array([0, 0, 1, 0, 0, 1, 1, 0])
    expected = np.where(bits == 1, 1.0, -1.0)
    charges = expected.copy()
    charges[2] = 1.1      # rise after repeat, +10 %
    charges[3] = -0.8     # fall after transition, -20 %
    charges[5] = 1.2      # rise after repeat, +20 %
    charges[7] = -0.95    # fall after repeat, -5 %
    errors = m.charge_categories(bits, charges, expected)
    assert errors["rise_after_repeat"] == pytest.approx(0.15)
    assert errors["fall_after_transition"] == pytest.approx(-0.2)
    assert errors["fall_after_repeat"] == pytest.approx(-0.05)
    assert errors["rise_after_transition"] is None
    assert m.worst_category(errors) == ("fall_after_transition", pytest.approx(-0.2))


def test_worst_category_in_both_orders():
    assert m.worst_category({"a": 0.05, "b": -0.07})[0] == "b"
    assert m.worst_category({"a": -0.07, "b": 0.05})[0] == "a"


def test_worst_setting_over_settings_and_categories_in_both_orders():
    short = {"rise_after_repeat": -0.158, "fall_after_repeat": -0.05}
    long = {"rise_after_repeat": -0.047, "fall_after_repeat": 0.09}
    # pooled by category these read near -10 %, but one setting is at -15.8 %
    assert m.worst_setting({2: short, 20: long}) == (2, "rise_after_repeat", pytest.approx(-0.158))
    assert m.worst_setting({20: long, 2: short}) == (2, "rise_after_repeat", pytest.approx(-0.158))
    assert m.worst_setting({2: long, 20: short})[0] == 20


def test_worst_setting_skips_a_setting_without_transition():
    quiet = {"rise_after_repeat": None, "fall_after_repeat": None}
    assert m.worst_setting({1: quiet, 5: {"rise_after_repeat": 0.03}}) == (5, "rise_after_repeat",
                                                                          pytest.approx(0.03))
    with pytest.raises(m.MeasureError):
        m.worst_setting({1: quiet})
    with pytest.raises(m.MeasureError):
        m.worst_setting({})


def test_offset_and_gain_known_answer():
    current = 6.25e-6
    delays = np.array([0.11, 0.2, 0.31, 0.4, 0.5]) * 15.625e-9
    for t_off, gain in ((250e-12, -0.015), (-40e-12, 0.02)):
        charges = 2 * current * (delays - t_off) * (1 + gain)
        fitted_off, fitted_gain = m.offset_and_gain(delays, charges, current)
        assert fitted_off == pytest.approx(t_off, abs=1e-14)
        assert fitted_gain == pytest.approx(gain, abs=1e-6)


def test_offset_and_gain_least_squares_over_noisy_settings():
    current = 6.25e-6
    delays = np.array([0.1, 0.2, 0.3, 0.4, 0.5]) * 15.625e-9
    charges = 2 * current * (delays - 100e-12) * 1.01
    charges[[1, 3]] *= 1.002
    charges[[0, 2, 4]] *= 0.998
    t_off, gain = m.offset_and_gain(delays[::-1], charges[::-1], current)
    assert t_off == pytest.approx(100e-12, abs=10e-12)
    assert gain == pytest.approx(0.01, abs=0.003)


def test_offset_and_gain_rejects_garbled_input():
    current = 6.25e-6
    with pytest.raises(m.MeasureError):
        m.offset_and_gain([1e-9], [1e-14], current)
    with pytest.raises(m.MeasureError):
        m.offset_and_gain([1e-9, 1e-9, 1e-9], [1e-14, 1.1e-14, 0.9e-14], current)
    with pytest.raises(m.MeasureError):
        m.offset_and_gain([1e-9, np.nan], [1e-14, 2e-14], current)
    with pytest.raises(m.MeasureError):
        m.offset_and_gain([1e-9, 2e-9], [1e-14, 2e-14], np.nan)
    with pytest.raises(m.MeasureError):
        m.offset_and_gain([1e-9, 2e-9, 3e-9], [1e-14, 2e-14], current)
    with pytest.raises(m.MeasureError):
        m.offset_and_gain([1e-9, 2e-9], [2e-14, 1e-14], current)


def test_dump_residue_of_a_known_exponential():
    ts, tau, q = 15.625e-9, 1.2e-9, 2e-15
    t = np.arange(0, 3 * ts, 5e-12)
    current = np.zeros_like(t)
    starts = [0.5 * ts, 1.3 * ts]
    signs = [1, -1]
    for start, sign in zip(starts, signs):
        edge = np.ceil(start / ts) * ts
        on = (t >= start) & (t < edge)
        current[on] = sign * q / tau * np.exp(-(t[on] - start) / tau)
    stops = [ts, 2 * ts]
    assert m.dump_time_constant(t, current, starts, stops) == pytest.approx(tau, rel=0.01)
    edge_currents = [q / tau * np.exp(-0.5 * ts / tau), -q / tau * np.exp(-0.7 * ts / tau)]
    charges = [q * (1 - np.exp(-0.5 * ts / tau)), -q * (1 - np.exp(-0.7 * ts / tau))]
    fractions = m.residue_fractions(edge_currents, charges, tau)
    # left at the edge over delivered: e^-N / (1 - e^-N), N = 6.5 and 9.1
    assert fractions == pytest.approx([np.exp(-6.51) / (1 - np.exp(-6.51)),
                                       np.exp(-9.11) / (1 - np.exp(-9.11))], rel=0.01)
    assert np.all(fractions > 0)


def test_dump_residue_rejects_garbled_input():
    t = np.linspace(0, 1e-8, 100)
    with pytest.raises(m.MeasureError):
        m.dump_time_constant(t, np.zeros(100), [0.0], [1e-8])
    with pytest.raises(m.MeasureError):
        m.dump_time_constant(t, np.zeros(99), [0.0], [1e-8])
    with pytest.raises(m.MeasureError):
        m.residue_fractions([1e-6], [0.0], 1e-9)
    with pytest.raises(m.MeasureError):
        m.residue_fractions([1e-6, 2e-6], [1e-15], 1e-9)


def test_charge_with_wrong_sign_fails():
    bits = np.array([0, 0, 1])
    with pytest.raises(m.MeasureError):
        m.charge_categories(bits, [0, 0, 1.0], [0, 0, -1.0])


def test_no_transition_fails():
    with pytest.raises(m.MeasureError):
        m.worst_category(m.charge_categories([1, 1, 1, 1], [0] * 4, [1] * 4))


# ---- sine fit -----------------------------------------------------------

def test_sine_fit_known_snr():
    rng = np.random.default_rng(7)
    rate, freq = 1e6, 12.5e3
    t = np.arange(4000) / rate
    noise = rng.normal(0, 0.01, t.size)
    sinad, amplitude = m.sine_fit_sinad(0.5 * np.sin(2 * np.pi * freq * t + 0.3) + noise, freq, rate)
    assert amplitude == pytest.approx(0.5, rel=0.01)
    assert sinad == pytest.approx(10 * np.log10(0.125 / 1e-4), abs=0.3)


def second_order_bits(x, feedback2):
    """Bits of a sampled-data second-order loop driven by the samples x."""
    s1 = s2 = 0.0
    bits = np.zeros(x.size, dtype=int)
    for k in range(x.size):
        y = 1.0 if s2 >= 0 else -1.0
        bits[k] = y > 0
        s1 += x[k] - y
        s2 += s1 - feedback2 * y
    return bits


def test_bitstream_sinad_of_a_second_order_loop():
    rate, freq, n = 64e6, 64e6 / 256, 4096
    bits = second_order_bits(0.5 * np.sin(2 * np.pi * freq * np.arange(n) / rate), 2)
    sinad, amplitude = m.bitstream_sinad(bits, freq, rate, 500e3)
    assert amplitude == pytest.approx(0.5, rel=0.03)
    assert sinad > 55


def test_bitstream_sinad_of_the_short_sine_record():
    # the sine bench: 400 kHz, 128 clocks after 16 settling clocks, 61 taps
    rate, record, settle, freq = 64e6, 128, 16, 400e3
    x = 0.5 * np.sin(2 * np.pi * freq * np.arange(settle + record) / rate + 0.3)
    bits = second_order_bits(x, 1.5)
    sinad, amplitude = m.bitstream_sinad(bits[settle:], freq, rate, 500e3, 4, 61)
    assert amplitude == pytest.approx(0.5, rel=0.05)
    assert 45 < sinad < 70


def test_sinad_rejects_short_or_garbled_records():
    with pytest.raises(m.MeasureError):
        m.bitstream_sinad(np.ones(100, dtype=int), 250e3, 64e6, 500e3)
    with pytest.raises(m.MeasureError):
        m.bitstream_sinad(np.full(400, 2), 250e3, 64e6, 500e3)


# ---- delay codes --------------------------------------------------------

def test_predict_codes_adds_sections():
    single = {0: 1.0, 1: 1.4, 2: 1.8, 4: 2.6, 8: 4.2, 16: 7.4}
    table = m.predict_codes(single)
    assert table[0] == pytest.approx(1.0)
    assert table[3] == pytest.approx(1.8 + 0.4)
    assert table[31] == pytest.approx(1.0 + 0.4 + 0.8 + 1.6 + 3.2 + 6.4)
    assert m.nearest_code(table, 7.8) == 17
    assert m.nearest_code(table, 7.35) == 16
    assert m.nearest_code(table, 5.0) == 10


def test_nearest_code_in_both_orders():
    assert m.nearest_code({3: 5.0, 4: 6.0}, 5.4) == 3
    assert m.nearest_code({4: 6.0, 3: 5.0}, 5.6) == 4


def test_predict_codes_rejects_missing_or_flat_sections():
    with pytest.raises(m.MeasureError):
        m.predict_codes({0: 1.0, 1: 1.4})
    with pytest.raises(m.MeasureError):
        m.predict_codes({0: 1.0, 1: 0.9, 2: 1.8, 4: 2.6, 8: 4.2, 16: 7.4})


def test_probe_code_delays_take_the_base_of_the_same_direction():
    # base periods: 100 ps (rise) and 120 ps (fall); code 1 on a rise adds 40,
    # code 2 on a fall adds 80
    delays = np.array([100e-12, 120e-12, 140e-12, 200e-12])
    measured = m.probe_code_delays(delays, (0, 1, 2), 2)
    assert measured[0] == pytest.approx(110e-12)
    assert measured[1] == pytest.approx(150e-12)
    assert measured[2] == pytest.approx(190e-12)


def test_probe_code_delays_reject_a_missing_period():
    with pytest.raises(m.MeasureError):
        m.probe_code_delays(np.array([100e-12, 120e-12, 140e-12]), (0, 1, 2), 2)
    with pytest.raises(m.MeasureError):
        m.probe_code_delays(np.array([100e-12, 140e-12, 200e-12]), (0, 1, 2), 1)


def test_category_counts_known_answer():
    bits = np.array([0, 0, 1, 0, 0, 1, 1, 0, 1])
    counts = m.category_counts(bits)
    assert counts == {"rise_after_repeat": 2, "rise_after_transition": 1,
                      "fall_after_repeat": 1, "fall_after_transition": 1}


def test_coverage_gaps_name_a_setting_without_a_category():
    full = {"rise_after_repeat": 2, "rise_after_transition": 1,
            "fall_after_repeat": 1, "fall_after_transition": 3}
    lacking = dict(full, rise_after_repeat=0)
    assert m.coverage_gaps({5: full, 9: full, 17: full}) == []
    assert m.coverage_gaps({5: full, 9: lacking, 17: full}) == [
        "setting 9: 0 transitions of rise_after_repeat"]
    assert m.coverage_gaps({9: lacking, 17: full, 5: full}) == [
        "setting 9: 0 transitions of rise_after_repeat"]


def test_coverage_gaps_below_three_over_the_sweep():
    once = {"rise_after_repeat": 1, "rise_after_transition": 1,
            "fall_after_repeat": 1, "fall_after_transition": 1}
    assert m.coverage_gaps({1: once, 2: once, 3: once}) == []
    assert len(m.coverage_gaps({1: once, 2: once})) == 4
    with pytest.raises(m.MeasureError):
        m.coverage_gaps({})
    with pytest.raises(m.MeasureError):
        m.coverage_gaps({1: {"rise_after_repeat": 4}})


# ---- integrator feedthrough ------------------------------------------------

def bumped_step(z, current=50e-6, capacitance=6e-12, gain=950.0, gbw=208e6, step=2e-9):
    """The model's lagging ramp with an alpha-shaped bump of peak z times current."""
    tau = gain / (2 * np.pi * gbw * (gain + 1))
    t = np.linspace(0, step + 10e-9, 2401)
    elapsed = np.clip(t - step, 0, None)
    ramp = gain / (gain + 1) * current / capacitance * (elapsed - tau * (1 - np.exp(-elapsed / tau)))
    bump = z * current * (elapsed / tau) * np.exp(1 - elapsed / tau)
    return t, 0.01 + ramp - bump


def test_feedthrough_reads_the_bump_peak():
    t, v = bumped_step(330.0)
    assert m.feedthrough_ohms(t, v, 2e-9, 50e-6, 6e-12, 950.0, 208e6) == pytest.approx(330, rel=0.01)
    t, v = bumped_step(660.0)
    assert m.feedthrough_ohms(t, v, 2e-9, 50e-6, 6e-12, 950.0, 208e6) == pytest.approx(660, rel=0.01)


def test_feedthrough_against_a_negative_step_keeps_its_sign():
    t, v = bumped_step(410.0, current=-50e-6, capacitance=2e-12)
    assert m.feedthrough_ohms(t, v, 2e-9, -50e-6, 2e-12, 950.0, 208e6) == pytest.approx(410, rel=0.01)


def test_feedthrough_with_the_step_sign_swapped_fails():
    t, v = bumped_step(330.0)
    with pytest.raises(m.MeasureError):
        m.feedthrough_ohms(t, v, 2e-9, -50e-6, 6e-12, 950.0, 208e6)


def test_feedthrough_of_a_short_or_garbled_record_fails():
    t, v = bumped_step(330.0)
    with pytest.raises(m.MeasureError):
        m.feedthrough_ohms(t[:300], v[:300], 2e-9, 50e-6, 6e-12, 950.0, 208e6)
    with pytest.raises(m.MeasureError):
        m.feedthrough_ohms(t, v[:-1], 2e-9, 50e-6, 6e-12, 950.0, 208e6)
    with pytest.raises(m.MeasureError):
        m.feedthrough_ohms(t, v, 2e-9, 50e-6, 0.0, 950.0, 208e6)
