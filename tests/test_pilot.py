# ==========================================================================
# test_pilot.py  Transistor count of the pilot bench
# ==========================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("pilot", ROOT / "benches" / "pilot.py")
pilot = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pilot)


def test_counts_through_an_include_with_capitals(tmp_path):
    folder = tmp_path / "Build.X"
    folder.mkdir()
    (folder / "Logic.sp").write_text(
        ".SUBCKT logic a y vdd vss\n"
        "XN1 y a vss vss sg13_lv_nmos w=1u l=0.13u\n"
        "xp1 y a vdd vdd sg13_lv_pmos w=2u l=0.13u\n"
        ".ends\n")
    top = tmp_path / "cells.spice"
    top.write_text(f'.include "{folder / "Logic.sp"}"\n'
                   ".subckt top a y vdd vss\n"
                   "x1 a m vdd vss logic\n"
                   "x2 m y vdd vss logic\n"
                   "xm y a vss vss sg13_lv_nmos w=1u l=1u ng=2\n"
                   ".ends top\n")
    counts = pilot.transistors(top)
    assert counts["logic"] == 2
    assert counts["top"] == 5


def test_missing_include_fails(tmp_path):
    top = tmp_path / "cells.spice"
    top.write_text(f".include {tmp_path / 'Absent.sp'}\n")
    with pytest.raises(FileNotFoundError):
        pilot.transistors(top)
