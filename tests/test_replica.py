# ==========================================================================
# test_replica.py  Known-answer tests of the replica loop measurement
# ==========================================================================
import importlib.util
import math
import os

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location(
    "replica", os.path.join(HERE, "..", "benches", "replica.py"))
replica = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(replica)


# ---- Tian's return ratio --------------------------------------------------

def two_node_loop(freq, gm, ra, ca, rb, cb):
    """Injection runs of a transconductor from b into a, both nodes loaded.

    The return ratio of this loop is gm / (Ya + Yb)."""
    s = 2j * np.pi * np.asarray(freq)
    ya, yb = 1 / ra + s * ca, 1 / rb + s * cb
    total = ya + yb + gm
    va1 = -(yb + gm) / total
    voltage_run = (va1, va1 + 1, -yb * (va1 + 1))
    v2 = 1 / total
    current_run = (v2, v2, (ya + gm) * v2)
    return voltage_run, current_run, gm / (ya + yb)


def test_loop_gain_counts_the_loading_of_both_sides():
    freq = np.logspace(3, 9, 61)
    voltage_run, current_run, expected = two_node_loop(freq, 250e-6, 40e3, 1e-12, 40e3, 0.5e-12)
    gain = replica.loop_gain(voltage_run, current_run)
    assert np.allclose(gain, expected, rtol=1e-9)
    assert abs(gain[0]) == pytest.approx(5.0, rel=1e-3)


def test_loop_gain_is_not_the_voltage_ratio_alone():
    freq = np.array([1e3])
    voltage_run, current_run, expected = two_node_loop(freq, 250e-6, 40e3, 0, 40e3, 0)
    assert abs(-voltage_run[0][0] / voltage_run[1][0]) == pytest.approx(11.0, rel=1e-3)
    assert abs(replica.loop_gain(voltage_run, current_run)[0]) == pytest.approx(5.0, rel=1e-3)


# ---- phase margin ---------------------------------------------------------

def two_pole(freq, dc_gain, first, second):
    s = 1j * np.asarray(freq)
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    freq = np.logspace(1, 9, 801)
    gain = two_pole(freq, 1000.0, 1e3, 1e6)
    margin, crossing = replica.phase_margin(freq, gain)

    low, high = 1e3, 1e8
    for _ in range(200):
        mid = math.sqrt(low * high)
        if abs(two_pole([mid], 1000.0, 1e3, 1e6)[0]) > 1:
            low = mid
        else:
            high = mid
    expected = 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / 1e6))
    assert crossing == pytest.approx(low, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)


def test_phase_margin_tells_wide_from_narrow_second_pole():
    freq = np.logspace(1, 9, 801)
    wide, _ = replica.phase_margin(freq, two_pole(freq, 1000.0, 1e3, 1e7))
    narrow, _ = replica.phase_margin(freq, two_pole(freq, 1000.0, 1e3, 1e6))
    assert wide > narrow + 20


def test_phase_margin_rejects_positive_feedback_and_bad_input():
    freq = np.logspace(1, 9, 81)
    with pytest.raises(ValueError):
        replica.phase_margin(freq, -two_pole(freq, 1000.0, 1e3, 1e6))
    with pytest.raises(ValueError):
        replica.phase_margin(freq, two_pole(freq, 0.5, 1e3, 1e6))
    with pytest.raises(ValueError):
        replica.phase_margin(freq, np.full(freq.size, 1000.0 + 0j))
    garbled = two_pole(freq, 1000.0, 1e3, 1e6)
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        replica.phase_margin(freq, garbled)
    with pytest.raises(ValueError):
        replica.phase_margin(freq[::-1], two_pole(freq, 1000.0, 1e3, 1e6))


# ---- files and netlist ----------------------------------------------------

def test_read_ac_fails_on_missing_or_short_files(tmp_path):
    with pytest.raises(OSError):
        replica.read_ac(str(tmp_path / "absent.txt"), 3)
    short = tmp_path / "short.txt"
    short.write_text("1e3 1 0 1e3 1 0\n2e3 1 0 2e3 1 0\n")
    with pytest.raises(ValueError):
        replica.read_ac(str(short), 3)


NETLIST = """* cells
.subckt eld_bias ibias vrefp vcm ib1 ib2 pb nb vdd vss
xinref gate vcm tail vss sg13_lv_nmos w=2u l=8u
xinfb amid rep tail vss sg13_lv_nmos w=2u l=8u
xrep rep vcm vss rppd w=1u l=154.5u
xrsrc rep gate vdd vdd sg13_lv_pmos w=16u l=4u
.ends
"""


def test_open_loop_moves_only_the_feedback_gate():
    opened = replica.open_loop_copy(NETLIST)
    assert opened.startswith(".subckt eld_bias_open ibias vrefp vcm ib1 ib2 pb nb vdd vss rep loop_in")
    assert "xinfb amid loop_in tail vss" in opened
    assert "xrsrc rep gate vdd vdd" in opened


def test_open_loop_probes_the_resistor_current():
    opened = replica.open_loop_copy(NETLIST)
    assert "vprobe rep rep_probe 0" in opened
    assert "xrep rep_probe vcm vss rppd" in opened
    with pytest.raises(ValueError):
        replica.open_loop_copy(NETLIST.replace("xrep rep vcm", "xrep vrefp vcm"))
    with pytest.raises(ValueError):
        replica.open_loop_copy(NETLIST.replace("xrep", "xother"))


def test_open_loop_fails_without_the_cell_or_the_device():
    with pytest.raises(ValueError):
        replica.open_loop_copy(NETLIST.replace("eld_bias", "other"))
    with pytest.raises(ValueError):
        replica.open_loop_copy(NETLIST.replace("xinfb amid rep", "xinfb amid gate"))
    with pytest.raises(ValueError):
        replica.open_loop_copy(NETLIST.replace("xinfb", "xother"))
