# ==========================================================================
# test_pair_caps.py  Pair capacitance of the extracted int1
# ==========================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import pair_caps  # noqa: E402

NETLIST = """.subckt int1 sp sn x1p x1n outp outn vss
X0 x1p g s vss sg13_lv_nmos w=4u l=0.5u
Cw0 sp vss 100f
Cw1 sn vss 1.02e-13
Cw2 x1p x1n 10f
Cw3 x1p vss 40f
Cw4 x1n vss 30f
Cw5 outp vss 0.2p
Cw6 outn outp 5f
Cw7 outn vss 195f
.ends int1
""".splitlines()


def test_known_pairs():
    rows = {row[0]: row for row in pair_caps.pair_table(NETLIST)}
    assert rows["sp"][2:4] == pytest.approx((100.0, 102.0))
    assert rows["sp"][4] == pytest.approx(0.02)
    assert rows["x1p"][2:4] == pytest.approx((50.0, 40.0))
    assert rows["x1p"][4] == pytest.approx(0.25)
    assert rows["outp"][2:4] == pytest.approx((205.0, 200.0))
    assert rows["outp"][4] == pytest.approx(0.025)


def test_either_side_larger():
    swapped = [line.replace("outp", "tmp").replace("outn", "outp").replace("tmp", "outn") for line in NETLIST]
    forward = {row[0]: row for row in pair_caps.pair_table(NETLIST)}
    backward = {row[0]: row for row in pair_caps.pair_table(swapped)}
    assert backward["outp"][2:4] == pytest.approx((200.0, 205.0))
    assert backward["outp"][4] == pytest.approx(forward["outp"][4])


def test_missing_net_fails():
    with pytest.raises(ValueError, match="x1n"):
        pair_caps.pair_table([line for line in NETLIST if "x1n" not in line])


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        pair_caps.pair_table(NETLIST + ["Cw9 sp"])
    with pytest.raises(ValueError):
        pair_caps.pair_table(NETLIST + ["Cw9 sp sn lots"])
