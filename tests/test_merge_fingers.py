# ==========================================================================
# test_merge_fingers.py  Parallel finger merge of extracted netlists
# ==========================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers as mf  # noqa: E402

HEAD = [".subckt cell d g s vdd vss\n"]
TAIL = ["Cw0 d vss 1.5e-15\n", ".ends cell\n"]


def finger(name, drain, source, ad, as_, gate="g", bulk="vss", w="4u"):
    return (f"{name} {drain} {gate} {source} {bulk} sg13_lv_nmos ad={ad} pd=8u as={as_} ps=4u "
            f"w={w} l=0.5u pre_layout=0\n")


def devices(text):
    return [mf.parse(line) for line in text if line.startswith("X")]


def test_fingers_in_both_orientations_become_one_device():
    lines = HEAD + [finger("X0", "d", "s", "1p", "3p"),
                    finger("X1", "s", "d", "5p", "7p"),
                    finger("X2", "d", "s", "11p", "13p")] + TAIL
    (name, nodes, model, params), = devices(mf.merge(lines))
    assert nodes == ["d", "g", "s", "vss"]
    assert params["ng"] == "3"
    assert mf.value(params["w"]) == pytest.approx(12e-6)
    assert mf.value(params["ad"]) == pytest.approx(1e-12 + 7e-12 + 11e-12)
    assert mf.value(params["as"]) == pytest.approx(3e-12 + 5e-12 + 13e-12)
    assert params["pre_layout"] == "0"


def test_other_gate_bulk_or_width_stays_apart():
    lines = HEAD + [finger("X0", "d", "s", "1p", "1p"),
                    finger("X1", "d", "s", "1p", "1p", gate="s"),
                    finger("X2", "d", "s", "1p", "1p", bulk="vdd"),
                    finger("X3", "d", "s", "1p", "1p", w="2u")] + TAIL
    assert len(devices(mf.merge(lines))) == 4


def test_shorted_dummy_is_dropped_and_the_rest_kept():
    lines = HEAD + [finger("X0", "vss", "vss", "1p", "1p", gate="vss"),
                    "X1 d s vss rppd l=10u w=1u b=0\n"] + TAIL
    merged = mf.merge(lines)
    assert [d[2] for d in devices(merged)] == ["rppd"]
    assert "Cw0 d vss 1.5e-15\n" in merged and merged[0] == HEAD[0]


def test_garbled_mos_line_fails():
    with pytest.raises(ValueError):
        mf.merge(HEAD + ["X0 d g s vss sg13_lv_nmos w=4u l=0.5u\n"] + TAIL)


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        mf.main(str(source), str(tmp_path / "out.spice"))
