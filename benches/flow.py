#!/usr/bin/env python3
# ==========================================================================
# flow.py  eld_ctrl through the OpenROAD flow, timing at slow and fast
# ==========================================================================
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
NUM_CORES = 2

LIBERTY_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORNERS = ("slow", "fast")
RECOVERY_FLOPS = ("window_ff", "rise_ff", "fall_ff")
SECTIONS = ("setup", "hold", "recovery", "window", "end")

# Window output: gate, stop flip-flop, stop port
WINDOWS = {
    "up": ("up_gate", "rise_ff", "stop_rise"),
    "dn": ("dn_gate", "fall_ff", "stop_fall"),
}


class ReportError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# OpenSTA path reports
# --------------------------------------------------------------------------
ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\((.+)\)\s*$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")


def sections(text):
    """Split a report into its '## name' sections; every one must be there."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("## "):
            name = line[3:].strip()
            if name in found:
                raise ReportError(f"section {name} twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise ReportError(f"report lacks section {', '.join(missing)}")
    return {name: "\n".join(lines) for name, lines in found.items()}


def paths(text):
    """Paths of a report_checks section: endpoint line, pin rows and slack."""
    result = []
    for block in re.split(r"^Startpoint: ", text, flags=re.MULTILINE)[1:]:
        lines = block.splitlines()
        endpoint = next((line[len("Endpoint: "):] for line in lines
                         if line.startswith("Endpoint: ")), None)
        if endpoint is None:
            raise ReportError(f"path from {lines[0]} has no endpoint")
        rows = []
        slack = None
        for line in lines:
            row = ROW.match(line)
            if row:
                delay, time, edge, pin, kind = row.groups()
                rows.append({"delay": float(delay), "time": float(time),
                             "edge": "rise" if edge == "^" else "fall",
                             "pin": pin, "kind": kind})
            match = SLACK.match(line)
            if match:
                slack = float(match.group(1))
        if not rows:
            raise ReportError(f"path to {endpoint} has no rows")
        unconstrained = "(Path is unconstrained)" in block
        if slack is None and not unconstrained:
            raise ReportError(f"path to {endpoint} has no slack")
        result.append({"start": lines[0].strip(), "endpoint": endpoint,
                       "rows": rows, "slack": slack})
    return result


def worst_slack(text):
    slacks = [path["slack"] for path in paths(text) if path["slack"] is not None]
    if not slacks:
        raise ReportError("no path with a slack")
    return min(slacks)


def recovery_slack(text):
    """Worst recovery slack of the window and transition flip-flops."""
    found = {}
    for path in paths(text):
        flop = path["endpoint"].split()[0]
        if "recovery check" not in path["endpoint"]:
            raise ReportError(f"not a recovery check: {path['endpoint']}")
        found[flop] = path["slack"]
    missing = [flop for flop in RECOVERY_FLOPS if flop not in found]
    if missing:
        raise ReportError(f"no recovery path to {', '.join(missing)}")
    return min(found[flop] for flop in RECOVERY_FLOPS)


def find_path(all_paths, port, edge, through):
    """The one path that ends on the port's edge and passes the pin."""
    chosen = [path for path in all_paths
              if path["rows"][-1]["pin"] == port and path["rows"][-1]["edge"] == edge
              and any(row["pin"] == through for row in path["rows"])]
    if len(chosen) != 1:
        raise ReportError(f"{len(chosen)} paths to {port} {edge} through {through}")
    return chosen[0]


def window_skew(text):
    """T2 - T1 of each window output in ns.

    T1 runs from the clk0 port, the comparator's clock, to the output rising
    through the window flip-flop and the gate's C input. T2 runs from the
    stop clock at its driver to the output falling through the stop
    flip-flop and the gate's B input."""
    all_paths = paths(text)
    clock = [path for path in all_paths
             if path["rows"][-1]["pin"] == "clk0" and path["rows"][-1]["edge"] == "rise"]
    if len(clock) != 1:
        raise ReportError(f"{len(clock)} paths to the clk0 port")
    clk0_port = clock[0]["rows"][-1]["time"]

    skew = {}
    for output, (gate, stop_flop, stop_port) in WINDOWS.items():
        start = find_path(all_paths, output, "rise", f"{gate}/C")
        end = find_path(all_paths, output, "fall", f"{gate}/B")
        if not any(row["pin"] == "window_ff/CLK" for row in start["rows"]):
            raise ReportError(f"window start of {output} misses window_ff")
        if not any(row["pin"] == f"{stop_flop}/CLK" for row in end["rows"]):
            raise ReportError(f"window end of {output} misses {stop_flop}")
        source = [row for row in end["rows"] if row["pin"] == stop_port and row["kind"] == "in"]
        if len(source) != 1:
            raise ReportError(f"window end of {output} does not start at {stop_port}")
        t1 = start["rows"][-1]["time"] - clk0_port
        t2 = end["rows"][-1]["time"] - (source[0]["time"] - source[0]["delay"])
        skew[output] = t2 - t1
    return skew


def corner_figures(text):
    parts = sections(text)
    return {
        "setup": worst_slack(parts["setup"]),
        "hold": worst_slack(parts["hold"]),
        "recovery": recovery_slack(parts["recovery"]),
        "skew": window_skew(parts["window"]),
    }


def route_violations(metrics):
    """Detailed-route violations from the flow's metrics of that step."""
    try:
        data = json.loads(Path(metrics).read_text())
        count = data["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        raise ReportError(f"no route violation count in {metrics}: {error}") from None
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"route violation count {count!r} in {metrics}")
    return count


def combine(routed, synthesised):
    """Row figures from the per-corner figures of both netlists.

    The window figure is the largest change of T2 - T1 that placement and
    routing make, over both corners and both window outputs, in ps."""
    for figures in (routed, synthesised):
        missing = [corner for corner in CORNERS if corner not in figures]
        if missing:
            raise ReportError(f"no figures at {', '.join(missing)}")
    return {
        "setup_slack_ns": min(routed[corner]["setup"] for corner in CORNERS),
        "hold_slack_ns": min(routed[corner]["hold"] for corner in CORNERS),
        "recovery_slack_ns": min(routed[corner]["recovery"] for corner in CORNERS),
        "window_skew_ps": 1e3 * max(
            abs(routed[corner]["skew"][output] - synthesised[corner]["skew"][output])
            for corner in CORNERS for output in WINDOWS),
    }


# --------------------------------------------------------------------------
# Flow runs
# --------------------------------------------------------------------------
def run(command, log, **options):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        raise ReportError(f"{command[0]} failed with code {done.returncode}, see {log}")


def flow_netlist(work):
    """The Makefile's netlist of eld_ctrl, with tie cells for its constants."""
    run(["make", "-s", "build/eld_ctrl.json"], work / "logic.log", cwd=ROOT)
    netlist = work / "eld_ctrl.v"
    run(["yosys", "-q", "-p",
         f"read_json {ROOT / 'build/eld_ctrl.json'}; "
         "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; "
         f"write_verilog -noattr -noexpr {netlist}"],
        work / "netlist.log", env={**os.environ, "TMPDIR": "/tmp"})
    return netlist


def timing_report(work, corner, odb, spef, name):
    report = work / f"{name}_{corner}.rpt"
    env = {**os.environ,
           "FLOW_CORNER": corner,
           "FLOW_LIBERTY": str(Path(os.environ["PDK_ROOT"]) / LIBERTY_DIR / LIBERTY[corner]),
           "FLOW_ODB": str(odb),
           "FLOW_SPEF": str(spef) if spef else "",
           "FLOW_SDC": str(FLOW / "constraints.sdc")}
    run(["openroad", "-no_init", "-exit", str(FLOW / "report.tcl")], report, env=env)
    return corner_figures(report.read_text())


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise ReportError(f"{name} is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    netlist = flow_netlist(work)
    run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
         f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         f"FLOW_NETLIST={netlist}", f"NUM_CORES={NUM_CORES}"],
        work / "flow.log", cwd=work)

    results = work / "results/ihp-sg13g2/eld_ctrl/base"
    violations = route_violations(work / "logs/ihp-sg13g2/eld_ctrl/base/5_2_route.json")
    routed, synthesised = {}, {}
    for corner in CORNERS:
        routed[corner] = timing_report(work, corner, results / "6_final.odb",
                                       results / "6_final.spef", "routed")
        synthesised[corner] = timing_report(work, corner, results / "1_synth.odb",
                                            None, "synthesised")

    for corner in CORNERS:
        figures = routed[corner]
        print(f"setup_slack_{corner}_ns = {figures['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold']:.4f}")
        print(f"recovery_slack_{corner}_ns = {figures['recovery']:.4f}")
        for output in WINDOWS:
            print(f"t2_minus_t1_{output}_{corner}_routed_ps = "
                  f"{1e3 * figures['skew'][output]:.1f}")
            print(f"t2_minus_t1_{output}_{corner}_synthesised_ps = "
                  f"{1e3 * synthesised[corner]['skew'][output]:.1f}")

    rows = combine(routed, synthesised)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {rows['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {rows['hold_slack_ns']:.4f}")
    print(f"recovery_slack_ns = {rows['recovery_slack_ns']:.4f}")
    print(f"window_skew_ps = {rows['window_skew_ps']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
