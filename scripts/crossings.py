#!/usr/bin/env python3
# ==========================================================================
# crossings.py  Block benches at the crossing corners
# ==========================================================================
import argparse
import datetime
import pathlib
import re
import subprocess
import sys
import tomllib

CONFIG = "signoff/crossings/meitrak.toml"
BENCHES = ["ota1", "ota2", "cmfb", "noise", "replica", "startup", "startup_ramp",
           "reset_state", "comparator", "comp_block", "dline", "ctrl"]

# figures shown in the table, each bench's own names
KEYS = {
    "ota1":       ["gain_db", "ugf_mhz", "pm_deg", "psrr_db", "power_mw"],
    "ota2":       ["gain_db", "ugf_mhz", "pm_deg", "power_mw"],
    "cmfb":       ["pm1_deg", "pm2_deg"],
    "noise":      ["vn_uvrms", "rppd_noise_ratio"],
    "replica":    ["i_replica_ua", "pm_deg"],
    "startup":    ["settle_ns", "hold_mv", "hold2_mv"],
    "startup_ramp": ["cm1_1us_mv", "cm2_1us_mv", "hold_1us_mv", "cm1_10us_mv",
                     "cm2_10us_mv", "hold_10us_mv"],
    "reset_state": ["cm1_mv", "cm2_mv", "hold_mv"],
    "comparator": ["t_resolve_ns", "kickback_mv"],
    "comp_block": ["charge_error_pct", "residue_pct", "tau_ns"],
    "dline":      ["delay_min_ns", "delay_max_ns", "step_max_ns"],
    "ctrl":       ["t2_minus_t1_ps", "sequence_errors", "bit_errors",
                   "recovery_margin_ns"],
}

# ota1 again with mismatch at every corner; the worst of each figure is the lowest
MISMATCH_BENCH = "ota1"
MISMATCH_SAMPLES = 10
MISMATCH_KEYS = ["gain_db", "ugf_mhz", "pm_deg"]

VALUE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")
ROW = re.compile(r"^row (\w+), (.*) at (\w+)$")


class CrossingError(Exception):
    pass


# ---- corners -------------------------------------------------------------

def read_corners(path=CONFIG):
    """The crossing corners of the configuration, as name and description."""
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise CrossingError(f"{path}: no [[corner]]")
    corners = {}
    for corner in entries:
        text = f"{corner['process']} MOS, {corner['vdd']:.2f} V, {corner['temp']} C"
        res, cap = corner.get("res"), corner.get("cap")
        if res and res == cap:
            text += f", res and cap {res}"
        else:
            text += "".join(f", {name} {value}" for name, value in (("res", res), ("cap", cap)) if value)
        corners[corner["name"]] = text
    return corners


# ---- signoff output ------------------------------------------------------

def parse_output(text, corner):
    """Bench lines and row lines of one `signoff sim` run at one corner."""
    benches, rows = {}, []
    for line in text.splitlines():
        line = line.strip()
        row = ROW.match(line)
        if row:
            if row.group(3) != corner:
                raise CrossingError(f"row at {row.group(3)}, expected {corner}")
            rows.append((row.group(1), row.group(2)))
            continue
        bench = FIGURES.match(line)
        if bench and bench.group(2) == corner:
            benches[bench.group(1)] = bench.group(3)
    if not benches:
        raise CrossingError(f"no bench line for {corner}")
    return benches, rows


def parse_mismatch(text, bench, corner, keys):
    """Lowest value of each key over the samples, from the bench's mismatch line."""
    prefix = f"{bench} {corner} mismatch: "
    lines = [line.strip() for line in text.splitlines()
             if line.strip().startswith(prefix)]
    if len(lines) != 1:
        raise CrossingError(f"{len(lines)} mismatch lines for {bench} at {corner}")
    spans = {}
    for item in re.finditer(r"(\w+)=([-+0-9.eE]+)\.\.([-+0-9.eE]+)", lines[0]):
        spans[item.group(1)] = (float(item.group(2)), float(item.group(3)))
    missing = [key for key in keys if key not in spans]
    if missing:
        raise CrossingError(f"{bench} at {corner}: no span for {', '.join(missing)}")
    return {key: min(spans[key]) for key in keys}


def sample_count(text, name):
    """Number of samples that signoff judged in one mismatch row."""
    for line in text.splitlines():
        if line.strip().startswith(f"row {name},"):
            count = re.search(r"; (\d+) values from", line)
            if count:
                return int(count.group(1))
    raise CrossingError(f"row {name} gives no sample count")


def log_figures(text):
    """Last value printed under each name in an ngspice or bench log."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def bench_summary(bench, folder, line):
    """Key figures of one bench run, or the failure that stopped it."""
    if not re.match(r"^\w+=", line):
        return f"failed: {line}"
    values = {}
    for log in sorted(folder.glob("*.log")):
        values.update(log_figures(log.read_text(errors="replace")))
    missing = [key for key in KEYS[bench] if key not in values]
    if missing:
        return f"failed ({', '.join(missing)} not printed): {line}"
    return ", ".join(f"{key} {values[key]:.4g}" for key in KEYS[bench])


def run_corner(corner, jobs, out):
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner,
               "--samples", "0", "-j", str(jobs), "--out", str(out / corner)]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (out / f"{corner}.log").write_text(text)
    benches, rows = parse_output(text, corner)
    summary = {}
    for name in BENCHES:
        folder = out / corner / "spec" / name / corner
        summary[name] = bench_summary(name, folder,
                                      benches.get(name, "no output line"))
    return result.returncode, summary, rows


def run_mismatch(corner, jobs, out):
    """Worst ota1 figures over the mismatch samples at one corner."""
    command = ["signoff", "sim", CONFIG, MISMATCH_BENCH, "--corner", corner,
               "--samples", str(MISMATCH_SAMPLES), "-j", str(jobs),
               "--out", str(out / f"{corner}_mismatch")]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (out / f"{corner}_mismatch.log").write_text(text)
    try:
        count = sample_count(text, f"{MISMATCH_BENCH}_gain_mismatch")
        if count != MISMATCH_SAMPLES:
            raise CrossingError(f"{count} samples judged, {MISMATCH_SAMPLES} run")
        worst = parse_mismatch(text, MISMATCH_BENCH, corner, MISMATCH_KEYS)
    except CrossingError as error:
        return f"failed: {error}"
    return ", ".join(f"{key} {worst[key]:.4g}" for key in MISMATCH_KEYS)


# ---- table ---------------------------------------------------------------

def cell(text):
    return text.replace("|", "/")


def write_table(path, commit, results, corners, mismatch):
    lines = [
        ".. Generated by scripts/crossings.py (make crossings); do not edit.",
        "",
        "Crossing corners",
        "================",
        "",
        f"Block benches at commit {commit}, run on "
        f"{datetime.date.today().isoformat()} with `make crossings`, one",
        "`signoff sim` run a corner, with int1 drawn and extracted and the",
        "other blocks as schematics. Rows are the specification's, as",
        "`signoff sim` judged them. A bench that failed shows its failure",
        "in place of its figures.",
        "",
    ]
    for corner, (code, benches, rows) in results.items():
        lines += [f"{corner} ({corners[corner]})",
                  "-" * (len(corner) + len(corners[corner]) + 3), ""]
        lines.append(f"The run exited with code {code}. Its key figures:")
        lines += ["", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Bench", "     - Figures"]
        for name in BENCHES:
            lines += [f"   * - {name}", f"     - {cell(benches[name])}"]
        lines.append("")
        if rows:
            lines.append("Rows of the specification at this corner:")
            lines += ["", ".. list-table::", "   :header-rows: 1", "",
                      "   * - Row", "     - Verdict"]
            for name, verdict in rows:
                lines += [f"   * - {name}", f"     - {cell(verdict)}"]
            lines.append("")
    lines += ["ota1 with mismatch",
              "------------------",
              "",
              f"The ota1 bench ran again with {MISMATCH_SAMPLES} mismatch samples "
              "(seeds 1 to",
              f"{MISMATCH_SAMPLES}) at each corner. The table gives the lowest "
              "gain, UGF and",
              "phase margin over the samples.",
              "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Worst over the samples"]
    for corner, text in mismatch.items():
        lines += [f"   * - {corner}", f"     - {cell(text)}"]
    lines.append("")
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--corner", action="append")
    args = parser.parse_args(argv)

    corners = read_corners()
    unknown = set(args.corner or []) - set(corners)
    if unknown:
        parser.error(f"unknown corner: {', '.join(sorted(unknown))}")

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True,
                            check=True).stdout.strip()
    results, mismatch = {}, {}
    for corner in args.corner or corners:
        results[corner] = run_corner(corner, args.jobs, out)
        print(f"{corner}: exit {results[corner][0]}", flush=True)
        mismatch[corner] = run_mismatch(corner, args.jobs, out)
        print(f"{corner} {MISMATCH_BENCH} mismatch: {mismatch[corner]}", flush=True)
    write_table(pathlib.Path(args.doc), commit, results, corners, mismatch)
    return 0


if __name__ == "__main__":
    sys.exit(main())
