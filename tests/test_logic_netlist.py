# ==========================================================================
# test_logic_netlist.py  Kit-cell netlist writer for the control logic
# ==========================================================================
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_netlist as ln  # noqa: E402

KIT = """\
* header
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 Y B n1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
"""


def module(cells):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]},
                  "y": {"direction": "output", "bits": [3]}},
        "netnames": {"mid": {"hide_name": 0, "bits": [4]}},
        "cells": cells,
    }}}


def nor(name, a, b, y, hidden=1):
    return name, {"hide_name": hidden, "type": "sg13g2_nor2_1",
                  "port_directions": {"A": "input", "B": "input", "Y": "output"},
                  "connections": {"B": [b], "Y": [y], "A": [a]}}


@pytest.fixture
def kit(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT)
    return ln.read_kit_cells(path)


def test_pins_follow_kit_order_not_json_order(kit):
    cells = dict([nor("$g", 2, "1", 4), nor("out_gate", 4, 2, 3, hidden=0)])
    text, instances, used = ln.build("top", module(cells), kit)
    assert instances[0] == "xg1 mid a vdd vdd vss sg13g2_nor2_1"
    assert instances[1] == "xout_gate y mid a vdd vss sg13g2_nor2_1"
    assert text.startswith(".subckt top a y vdd vss")
    assert used == ["sg13g2_nor2_1"]


def test_wire_load_counts_input_pins(kit):
    cells = dict([nor("$g", 2, 2, 4), nor("$h", 4, 2, 3)])
    text, _, _ = ln.build("top", module(cells), kit)
    # a drives three inputs, mid one, y none
    assert "xw_a a vss cparasitic c=2.5f" in text
    assert "xw_mid mid vss cparasitic c=1.5f" in text
    assert "xw_y y vss cparasitic c=1f" in text
    assert "xw_vdd" not in text


def test_only_used_cells_are_copied(kit):
    cells = dict([nor("$g", 2, 2, 3)])
    text, _, _ = ln.build("top", module(cells), kit)
    assert ".subckt sg13g2_nor2_1" in text
    assert "sg13g2_inv_1" not in text and "sg13g2_buf_1" not in text
    assert ln.count_transistors(kit["sg13g2_nor2_1"][1]) == 4


def test_unknown_cell_fails(kit):
    name, cell = nor("$g", 2, 2, 3)
    cell["type"] = "sg13g2_nand9_1"
    with pytest.raises(ln.NetlistError):
        ln.build("top", module({name: cell}), kit)


def test_missing_pin_and_undriven_bit_fail(kit):
    name, cell = nor("$g", 2, 2, 3)
    del cell["connections"]["B"]
    with pytest.raises(ln.NetlistError):
        ln.build("top", module({name: cell}), kit)
    name, cell = nor("$g", 2, "x", 3)
    with pytest.raises(ln.NetlistError):
        ln.build("top", module({name: cell}), kit)


def test_garbled_files_fail(tmp_path):
    bad_kit = tmp_path / "empty.spice"
    bad_kit.write_text("* nothing here\n")
    with pytest.raises(ln.NetlistError):
        ln.read_kit_cells(bad_kit)
    bad_json = tmp_path / "bad.json"
    bad_json.write_text("{not json")
    kit_file = tmp_path / "kit.spice"
    kit_file.write_text(KIT)
    assert ln.main([str(bad_json), str(kit_file), str(tmp_path / "out.sp")]) == 1
    assert not (tmp_path / "out.sp").exists()


def test_main_writes_banner_and_count(tmp_path):
    kit_file = tmp_path / "kit.spice"
    kit_file.write_text(KIT)
    source = tmp_path / "net.json"
    source.write_text(json.dumps(module(dict([nor("$g", 2, 2, 3)]))))
    out = tmp_path / "top.sp"
    assert ln.main([str(source), str(kit_file), str(out), "--top", "top"]) == 0
    text = out.read_text()
    assert "4 transistors" in text
    assert text.splitlines()[0].startswith("* ====")


# ---- the control logic as built ------------------------------------------

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "eld_ctrl.sp"
PORTS = ["clk", "rst_n", "cmp", "clkd", "stop_rise", "stop_fall", "clk0", "dout", "doutb",
         "up", "dn", "md", "rst3", "rst_sync_n", "vdd", "vss"]


def built_instances():
    # make all writes the netlist before make test, so a missing file fails
    text = BUILT.read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt eld_ctrl "))
    instances = {}
    for line in text.split(".subckt", 2)[1].splitlines():
        words = line.split()
        if words and words[0].startswith("x") and not words[0].startswith("xw_"):
            instances[words[0]] = (words[1:-1], words[-1])
    return header.split()[2:], instances


def test_built_ports_match_the_top_level_order():
    ports, _ = built_instances()
    assert ports == PORTS
    sdm = (ROOT / "spice" / "sdm.sp").read_text().splitlines()
    line = next(words for words in (raw.split() for raw in sdm) if words and words[0] == "xctrl")
    assert line[-1] == "eld_ctrl" and len(line) - 2 == len(PORTS)
    assert line[5:7] == ["stopr", "stopf"]


def test_window_stops_on_the_delayed_stop_inputs():
    _, instances = built_instances()
    for edge in ("rise", "fall"):
        pins, cell = instances[f"x{edge}_ff"]
        assert cell == "sg13g2_dfrbp_1"
        clock = pins[2]
        assert clock == f"stop_{edge}_late"
        delay_pins, delay_cell = instances[f"xstop_{edge}_delay"]
        assert delay_cell == "sg13g2_dlygate4sd1_1"
        assert delay_pins[:2] == [clock, f"stop_{edge}"]
    pins, cell = instances["xwindow_ff"]
    assert cell == "sg13g2_dfrbp_1" and pins[2] == "clk0"
    for gate in ("xup_gate", "xdn_gate"):
        assert instances[gate][1] == "sg13g2_nor3_2"
