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


# ---- ngspice runs --------------------------------------------------------

import os
import stat
import sys

import pytest

from meitrak.bench import BenchError, run_ngspice

FAKE_NGSPICE = """#!{python}
# Stands in for ngspice: writes each wrdata file named in the deck with a
# value read from the deck's 'value' parameter, counts its calls, and prints
# the deck's 'say' line or exits with its 'code'.
import re, sys
from pathlib import Path
deck = Path(sys.argv[-1]).read_text()
for name in re.findall(r"^wrdata (\\S+)", deck, re.M):
    value = re.search(r"^\\.param value=(\\S+)", deck, re.M)[1]
    Path(name).write_text("time v(x)\\n" + "".join(f"{{i}} {{value}}\\n" for i in range(12)))
with open("{calls}", "a") as calls:
    calls.write(sys.argv[-1] + "\\n")
say = re.search(r"^\\* say (.*)$", deck, re.M)
print(say[1] if say else "No. of Data Rows : 12")
code = re.search(r"^\\* code (\\d+)", deck, re.M)
sys.exit(int(code[1]) if code else 0)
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


def bench_deck(root, bench, corner, value, extra=""):
    """A deck in RUN/spec/BENCH/CORNER, as a sign-off bench writes it."""
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "probe.sp"
    deck.write_text(f"meitrak probe at {corner}\n{extra}.param value={value}\n"
                    f".control\nwrdata probe.dat v(x)\n.endc\n.end\n")
    return deck


def calls(path):
    return path.read_text().split()


def test_the_same_deck_in_two_benches_runs_twice(tmp_path, fake_ngspice):
    first = bench_deck(tmp_path, "model", "typ", 0.25)
    second = bench_deck(tmp_path, "stability", "typ", 0.25)
    run_ngspice(first, 1)
    text, wall, cpu = run_ngspice(second, 1)
    assert calls(fake_ngspice) == [str(first), str(second)]
    assert "No. of Data Rows : 12" in text
    assert (second.parent / "probe.log").read_text() == text
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bin", "calls.txt", "spec"]


def test_each_bench_reads_its_own_data(tmp_path, fake_ngspice):
    run_ngspice(bench_deck(tmp_path, "model", "typ", 0.25), 1)
    second = bench_deck(tmp_path, "comp", "typ", 0.5)
    run_ngspice(second, 1)
    assert "0.5" in (second.parent / "probe.dat").read_text()
    assert "0.25" in (tmp_path / "spec" / "model" / "typ" / "probe.dat").read_text()


def test_a_crash_fails(tmp_path, fake_ngspice):
    with pytest.raises(BenchError, match="exit 3"):
        run_ngspice(bench_deck(tmp_path, "sine", "typ", 0.25, extra="* code 3\n"), 1)


def test_an_error_line_fails(tmp_path, fake_ngspice):
    stop = "doAnalyses: TRAN:  Timestep too small; time = 8.4e-07, timestep = 2.5e-22"
    with pytest.raises(BenchError, match="Timestep too small"):
        run_ngspice(bench_deck(tmp_path, "sine", "typ", 0.25, extra=f"* say {stop}\n"), 1)


# ---- board sources and the first clock -------------------------------------

from types import SimpleNamespace

from meitrak.bench import CLOCK_START, TCLK, board
from meitrak.loop import first_clock

CORNER = SimpleNamespace(vdd=1.2, vcm=0.6, vrefp=0.85, vrefn=0.35, ibias=20e-6)


def source(lines, name):
    return next(line for line in lines if line.split()[0] == name)


def test_slow_ramp_moves_every_supply_and_the_clock():
    lines = board(CORNER, 0.6, 0.6, 21, 2e-6, release=1.2e-6, rise=1e-6)
    for name in ("vsup", "vrefps", "vrefns", "vcms", "ibias"):
        assert "pwl(0 0 1e-06 " in source(lines, name)
    assert "pulse(0 1.2 1e-06 " in source(lines, "vclk")
    assert "pwl(0 0 1.2e-06 0 1.2001e-06 1.2)" in source(lines, "vrst")
    assert source(lines, "vinp").endswith(" 0.6")
    lines = board(CORNER, 0.66, 0.54, 21, 2e-6, release=1.2e-6, rise=1e-6, inputs_rise=True)
    assert "pwl(0 0 1e-06 0.66)" in source(lines, "vinp")
    assert "pwl(0 0 1e-06 0.54)" in source(lines, "vinn")


def test_fast_ramp_keeps_the_clock_start():
    lines = board(CORNER, 0.6, 0.6, 21, 1e-6)
    assert "pwl(0 0 2e-08 1.2)" in source(lines, "vsup")
    assert f"pulse(0 1.2 {CLOCK_START:.6g} " in source(lines, "vclk")


def test_first_clock_follows_the_clock_start():
    # release in the middle of a clk period: taken on the next clk edge,
    # clk0 one clk period later
    assert first_clock(1.2e-6 + TCLK / 2, 1e-6) == pytest.approx(1e-6 + 28 * TCLK)
    assert first_clock(1.2e-6 + TCLK / 2) == pytest.approx(CLOCK_START + 153 * TCLK)
