# ==========================================================================
# test_flow_report.py  Figures read from the flow's timing reports
# ==========================================================================
import importlib.util
import json
import os
import re

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location(
    "flow", os.path.join(HERE, "..", "benches", "flow.py"))
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

with open(os.path.join(HERE, "cases", "flow_timing_slow.rpt")) as handle:
    REPORT = handle.read()


def reorder(text, section):
    """The report with the paths of one section in reverse order."""
    head, rest = text.split(f"## {section}\n", 1)
    body, tail = rest.split("\n## ", 1)
    blocks = re.split(r"(?=^Startpoint: )", body, flags=re.MULTILINE)
    return f"{head}## {section}\n{blocks[0]}{''.join(reversed(blocks[1:]))}\n## {tail}"


def drop_path(text, endpoint):
    blocks = re.split(r"(?=^Startpoint: |^## )", text, flags=re.MULTILINE)
    kept = [block for block in blocks if f"Endpoint: {endpoint}" not in block]
    assert len(kept) == len(blocks) - 1
    return "".join(kept)


# ---- known report ---------------------------------------------------------

def test_known_report_gives_its_figures():
    figures = flow.corner_figures(REPORT)
    assert figures["setup"] == pytest.approx(-0.0048, abs=1e-6)
    assert figures["hold"] == pytest.approx(0.3469, abs=1e-6)
    assert figures["recovery"] == pytest.approx(0.6723, abs=1e-6)


def test_window_skew_counts_from_the_ports():
    # up: T1 = 2.2729 - 1.7326, T2 = 11.0102 - (10.3316 - 0.0052)
    # dn: T1 = 2.2746 - 1.7326, T2 = 11.0142 - (10.3337 - 0.0073)
    skew = flow.corner_figures(REPORT)["skew"]
    assert skew["up"] == pytest.approx(0.1435, abs=1e-6)
    assert skew["dn"] == pytest.approx(0.1458, abs=1e-6)


# ---- worst of unequal values, both orders --------------------------------

@pytest.mark.parametrize("section", ["setup", "hold", "recovery", "window"])
def test_reversed_paths_give_the_same_figures(section):
    assert flow.corner_figures(reorder(REPORT, section)) == flow.corner_figures(REPORT)


def test_reorder_really_reverses():
    first = flow.paths(flow.sections(REPORT)["setup"])
    last = flow.paths(flow.sections(reorder(REPORT, "setup"))["setup"])
    assert [path["slack"] for path in first] == [path["slack"] for path in reversed(last)]
    assert first[0]["slack"] != first[-1]["slack"]


def corner(setup, hold, recovery, up, dn):
    return {"setup": setup, "hold": hold, "recovery": recovery,
            "skew": {"up": up, "dn": dn}}


@pytest.mark.parametrize("swap", [False, True])
def test_combine_takes_the_worst_corner(swap):
    worse = corner(-0.020, 0.300, 0.250, 0.140, 0.150)
    better = corner(0.100, 0.150, 0.600, 0.070, 0.060)
    synthesised_worse = corner(0, 0, 0, 0.130, 0.180)
    synthesised_better = corner(0, 0, 0, 0.060, 0.055)
    if swap:
        routed = {"slow": better, "fast": worse}
        synthesised = {"slow": synthesised_better, "fast": synthesised_worse}
    else:
        routed = {"slow": worse, "fast": better}
        synthesised = {"slow": synthesised_worse, "fast": synthesised_better}
    rows = flow.combine(routed, synthesised)
    assert rows["setup_slack_ns"] == pytest.approx(-0.020)
    assert rows["hold_slack_ns"] == pytest.approx(0.150)
    assert rows["recovery_slack_ns"] == pytest.approx(0.250)
    # The largest change is dn at the worse corner, 30 ps shorter
    assert rows["window_skew_ps"] == pytest.approx(30.0)


def test_combine_needs_both_corners():
    figures = corner(0.1, 0.1, 0.1, 0.1, 0.1)
    with pytest.raises(flow.ReportError):
        flow.combine({"slow": figures}, {"slow": figures, "fast": figures})


# ---- missing or garbled reports ------------------------------------------

def test_empty_report_fails():
    with pytest.raises(flow.ReportError):
        flow.corner_figures("")


def test_report_cut_short_fails():
    with pytest.raises(flow.ReportError):
        flow.corner_figures(REPORT.split("## window")[0])


def test_garbled_slack_fails():
    garbled = REPORT.replace("-0.0048   slack (VIOLATED)", "-0.0048   slack (VIOL")
    with pytest.raises(flow.ReportError):
        flow.corner_figures(garbled)


def test_missing_recovery_flop_fails():
    recovery = flow.sections(REPORT)["recovery"]
    with pytest.raises(flow.ReportError):
        flow.recovery_slack(drop_path(recovery, "fall_ff"))


def test_missing_window_end_fails():
    window = flow.sections(REPORT)["window"]
    without = re.split(r"(?=^Startpoint: )", window, flags=re.MULTILINE)
    without = [block for block in without if "Startpoint: fall_ff" not in block]
    with pytest.raises(flow.ReportError):
        flow.window_skew("".join(without))


def test_section_without_paths_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slack("No paths found.\n")


# ---- route violations -----------------------------------------------------

def test_route_violations_read(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 3,
                                   "detailedroute__route__drc_errors__iter:0": 12}))
    assert flow.route_violations(metrics) == 3


@pytest.mark.parametrize("content", ['{"detailedroute__route__wirelength": 400}',
                                     '{"detailedroute__route__drc_errors": "n/a"}',
                                     '{"detailedroute__route__drc',
                                     None])
def test_route_violations_missing_fails(tmp_path, content):
    metrics = tmp_path / "5_2_route.json"
    if content is not None:
        metrics.write_text(content)
    with pytest.raises(flow.ReportError):
        flow.route_violations(metrics)
