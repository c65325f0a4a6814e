# ==========================================================================
# test_bench.py  ngspice log screening
# ==========================================================================
from meitrak.bench import log_errors

OP_WARNING = "Warning: singular matrix:  check node n.xdut.xdly.xy1_p.nsg13_lv_pmos#NOI\n"
START = "Initial Transient Solution\n--------------------------\n"


def test_singular_matrix_before_the_transient_is_passed_over():
    assert log_errors(OP_WARNING + "Note: something\n" + START + "No. of Data Rows : 100\n") == []


def test_singular_matrix_inside_the_transient_fails():
    text = START + "Warning: singular matrix:  check node vdd\n"
    assert log_errors(text) == ["Warning: singular matrix:  check node vdd"]


def test_singular_matrix_without_a_transient_fails():
    assert log_errors(OP_WARNING) == [OP_WARNING.strip()]


def test_time_step_stop_fails_on_either_side():
    stop = "doAnalyses: TRAN:  Timestep too small; time = 8.4e-07, timestep = 2.5e-22\n"
    assert log_errors(START + stop) == [stop.strip()]
    assert log_errors(stop + START) == [stop.strip()]


def test_other_errors_before_the_transient_fail():
    text = "Error: unknown subckt: xdut.xctrl\n" + START
    assert log_errors(text) == ["Error: unknown subckt: xdut.xctrl"]


# ---- runs shared within one sign-off run ---------------------------------

import os
import stat
import sys

import pytest

from meitrak.bench import BenchError, deck_key, run_ngspice

FAKE_NGSPICE = """#!{python}
# Stands in for ngspice: writes each wrdata file named in the deck with a
# value read from the deck's 'value' parameter, and counts its calls.
import re, sys
from pathlib import Path
deck = Path(sys.argv[-1]).read_text()
for path in re.findall(r"^\\.include (\\S+)", deck, re.M):
    deck += Path(path).read_text()
value = re.search(r"^\\.param value=(\\S+)", deck, re.M)[1]
for name in re.findall(r"^wrdata (\\S+)", deck, re.M):
    Path(name).write_text("time v(x)\\n" + "".join(f"{{i}} {{value}}\\n" for i in range(12)))
with open("{calls}", "a") as calls:
    calls.write(sys.argv[-1] + "\\n")
print("No. of Data Rows : 12")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    calls = tmp_path / "calls.txt"
    calls.write_text("")
    script = folder / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable, calls=calls))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return calls


def bench_deck(root, bench, corner, value, comment="", name="probe"):
    """A deck in RUN/spec/BENCH/CORNER that includes a cells file holding the value."""
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(f"* the cells of bench {bench}{comment}\n.param value={value}\n")
    deck = folder / f"{name}.sp"
    deck.write_text(f"meitrak {name} at {corner}\n.include {folder / 'cells.spice'}\n"
                    f".control\nwrdata {name}.dat v(x)\n.endc\n.end\n")
    return deck


def calls(path):
    return path.read_text().split()


def test_a_second_bench_copies_the_same_deck_run(tmp_path, fake_ngspice):
    first = bench_deck(tmp_path, "model", "typ", 0.25)
    second = bench_deck(tmp_path, "stability", "typ", 0.25, comment=" (another title)")
    run_ngspice(first, 1)
    text, wall, cpu = run_ngspice(second, 1)
    assert calls(fake_ngspice) == [str(first)]
    assert (wall, cpu) == (0.0, 0.0)
    assert "No. of Data Rows : 12" in text
    assert (second.parent / "probe.dat").read_text() == (first.parent / "probe.dat").read_text()
    assert (second.parent / "probe.log").read_text() == text


def test_a_changed_include_runs_again(tmp_path, fake_ngspice):
    first = bench_deck(tmp_path, "model", "typ", 0.25)
    second = bench_deck(tmp_path, "comp", "typ", 0.5)
    run_ngspice(first, 1)
    run_ngspice(second, 1)
    assert calls(fake_ngspice) == [str(first), str(second)]
    assert "0.5" in (second.parent / "probe.dat").read_text()
    assert "0.25" in (first.parent / "probe.dat").read_text()


def test_either_order_keys_differ(tmp_path):
    low = bench_deck(tmp_path, "model", "typ", 0.25)
    high = bench_deck(tmp_path, "model", "slow", 0.5)
    assert deck_key(low) != deck_key(high)
    assert deck_key(low) == deck_key(bench_deck(tmp_path, "sine", "typ", 0.25))


def test_a_deck_outside_a_bench_folder_is_always_run(tmp_path, fake_ngspice):
    deck = bench_deck(tmp_path / "scratch", "x", "typ", 0.25)
    loose = tmp_path / "loose"
    loose.mkdir()
    moved = loose / "probe.sp"
    moved.write_text(deck.read_text())
    run_ngspice(moved, 1)
    run_ngspice(moved, 1)
    assert calls(fake_ngspice) == [str(moved), str(moved)]
    assert not (tmp_path / "shared_runs").exists()


def test_a_stored_run_without_its_data_fails(tmp_path, fake_ngspice):
    first = bench_deck(tmp_path, "model", "typ", 0.25)
    run_ngspice(first, 1)
    (tmp_path / "shared_runs" / deck_key(first) / "probe.dat").unlink()
    with pytest.raises(BenchError, match="lacks probe.dat"):
        run_ngspice(bench_deck(tmp_path, "sine", "typ", 0.25), 1)


def test_a_missing_include_fails(tmp_path):
    deck = bench_deck(tmp_path, "model", "typ", 0.25)
    (deck.parent / "cells.spice").unlink()
    with pytest.raises(BenchError, match="missing include"):
        deck_key(deck)
