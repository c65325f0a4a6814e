# ==========================================================================
# rtl.py  Control logic bench and reset test under Icarus
# ==========================================================================
import os
import re
import subprocess
from pathlib import Path

from meitrak.bench import TS, BenchError, fail, figure
from meitrak.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "eld_ctrl.sv"
MODEL = ROOT / "model" / "sdm_analog.sv"
PARAMS = ROOT / "model" / "nominal.params"
LOGIC_BENCH = ROOT / "benches" / "rtl" / "eld_ctrl_tb.sv"
RESET_BENCH = ROOT / "benches" / "rtl" / "reset_tb.sv"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

# ---- runs ----------------------------------------------------------------
# Each pattern at the shortest, nominal and longest loop delay, and the
# closed-loop sine record at the shortest and nominal delay.
PATTERN_PERIODS = 64
SINE_PERIODS = 2048
RUNS = [(pattern, fraction, PATTERN_PERIODS)
        for pattern in ("0000", "0011", "0101")
        for fraction in (0.1, 0.5, 0.55)]
RUNS += [("sine", fraction, SINE_PERIODS) for fraction in (0.1, 0.5)]
MINUTES = 2


# ---- kit cells -------------------------------------------------------------
# Icarus rejects the kit's whole cell file, so only the cells that eld_ctrl
# instantiates are copied out, with the primitives that they use.

def instantiated_cells(rtl_text):
    text = re.sub(r"//[^\n]*", "", rtl_text)
    return sorted(set(re.findall(r"\b(sg13g2_\w+)\s+(?:#\s*\(.*?\)\s*)?\w+\s*\(", text, re.S)))


def blocks(text, keyword):
    pattern = rf"^\s*{keyword}\s+(\w+)\b.*?^\s*end{keyword}\b"
    return {match.group(1): match.group(0) for match in re.finditer(pattern, text, re.M | re.S)}


def kit_cells(rtl_text, cell_text, primitive_text):
    """Verilog of the kit cells that the RTL instantiates and of their primitives."""
    modules = blocks(cell_text, "module")
    primitives = blocks(primitive_text, "primitive")
    wanted = instantiated_cells(rtl_text)
    if not wanted:
        raise BenchError("the RTL instantiates no kit cell")
    missing = [name for name in wanted if name not in modules]
    if missing:
        raise BenchError("kit Verilog has no " + ", ".join(missing))

    used = set()
    for name in wanted:
        used.update(re.findall(r"^\s*(\w+)\s*\(", modules[name], re.M))
    needed = sorted(name for name in used if name in primitives)
    unknown = sorted(name for name in used if name.startswith("ihp_") and name not in primitives)
    if unknown:
        raise BenchError("kit primitives missing: " + ", ".join(unknown))

    parts = ["// Kit cells for Icarus, copied by benches/rtl.py at build time.",
             "`timescale 1ns/10ps"]
    parts += [primitives[name] for name in needed]
    parts += ["`celldefine\n" + modules[name] + "\n`endcelldefine" for name in wanted]
    return "\n\n".join(parts) + "\n", wanted


# ---- output of the benches ---------------------------------------------------

SUMMARY = re.compile(r"^summary pattern=(\S+) tau_d_ns=(\S+) periods=(\d+) requested=(\d+) "
                     r"transitions=(\d+) failures=(\d+) window_error_ps=(\S+)\s*$", re.M)
FAILURE = re.compile(r"^failure pattern=", re.M)
RESET_SUMMARY = re.compile(r"^reset summary samples=(\d+) unknowns=(\d+)\s*$", re.M)
# Icarus 12 leaves the delayed clock and data of the kit flip-flops undriven
# and says so only in a warning, so that warning fails the bench.
TROUBLE = re.compile(r"^(error|fatal|sorry|warning)\b|^\S+:\d+: (error|sorry)|will not be driven",
                     re.M | re.I)
SHOWN = 10


def screen(text, name):
    bad = TROUBLE.findall(text)
    if bad:
        line = next(line for line in text.splitlines() if TROUBLE.search(line))
        raise BenchError(f"{name}: {line.strip()}")


def parse_run(text, name="run"):
    """Counts of one logic bench run; a missing, doubled or short summary fails."""
    screen(text, name)
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} summary lines")
    pattern, tau_d, periods, requested, transitions, failures, window = found[0]
    try:
        result = {"pattern": pattern, "tau_d_ns": float(tau_d), "periods": int(periods),
                  "requested": int(requested), "transitions": int(transitions),
                  "failures": int(failures), "window_error_ps": float(window)}
    except ValueError:
        raise BenchError(f"{name}: garbled summary") from None
    if result["periods"] == 0:
        raise BenchError(f"{name}: no period was checked")
    if result["periods"] != result["requested"]:
        raise BenchError(f"{name}: {result['periods']} of {result['requested']} periods checked")
    shown = len(FAILURE.findall(text))
    if shown != min(result["failures"], SHOWN):
        raise BenchError(f"{name}: {shown} failure lines against {result['failures']} failures")
    return result


def parse_reset(text, name="reset"):
    screen(text, name)
    found = RESET_SUMMARY.findall(text)
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} summary lines")
    samples, unknowns = (int(value) for value in found[0])
    if samples == 0:
        raise BenchError(f"{name}: no sample was taken")
    listed = len(re.findall(r"^unknown \S+ at ", text, re.M))
    if listed != unknowns:
        raise BenchError(f"{name}: {listed} unknown outputs listed against {unknowns}")
    return unknowns


def worst(values):
    """The value farthest from zero, with its sign."""
    if not values:
        raise BenchError("no window was measured")
    return max(values, key=abs)


# ---- compile and run -----------------------------------------------------------

def run(command, folder, name):
    try:
        proc = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran past {MINUTES} minutes") from None
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    text = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(text)
    if proc.returncode != 0:
        last = text.strip().splitlines()[-1:] or ["no output"]
        raise BenchError(f"{name}: exit {proc.returncode}, {last[0]}")
    return text


def compile_bench(folder, name, sources):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing {source}")
    text = run(["iverilog", "-g2012", "-o", f"{name}.vvp", *map(str, sources)], folder, name)
    screen(text, name)
    return folder / f"{name}.vvp"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl"))
    folder.mkdir(parents=True, exist_ok=True)

    cell_file = KIT_VERILOG / "sg13g2_stdcell.v"
    primitive_file = KIT_VERILOG / "sg13g2_udp.v"
    for path in (cell_file, primitive_file, RTL):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    text, cells = kit_cells(RTL.read_text(), cell_file.read_text(), primitive_file.read_text())
    cells_v = folder / "kit_cells.v"
    cells_v.write_text(text)
    print("kit cells: " + " ".join(cells), flush=True)

    version = run(["iverilog", "-V"], folder, "version").splitlines()[0]
    print(version, flush=True)
    logic = compile_bench(folder, "logic_compile", [LOGIC_BENCH, RTL, MODEL, cells_v])
    reset = compile_bench(folder, "reset_compile", [RESET_BENCH, RTL, cells_v])

    failures = periods = 0
    errors = []
    for pattern, fraction, count in RUNS:
        name = f"logic_{pattern}_{fraction:g}"
        output = run(["vvp", "-n", str(logic), f"+pattern={pattern}",
                      f"+tau_d={fraction * TS * 1e9:.6f}", f"+periods={count}",
                      f"+params={PARAMS}"], folder, name)
        result = parse_run(output, name)
        for line in output.splitlines():
            if line.startswith("failure"):
                print(line, flush=True)
        print(f"{name}: {result['periods']} periods, {result['transitions']} transitions, "
              f"{result['failures']} failures, window error {result['window_error_ps']:.3f} ps",
              flush=True)
        if pattern == "sine" or pattern.count("0") not in (0, len(pattern)):
            if result["transitions"] == 0:
                raise BenchError(f"{name}: no transition, the window was never measured")
        failures += result["failures"]
        periods += result["periods"]
        errors.append(result["window_error_ps"])

    output = run(["vvp", "-n", str(reset)], folder, "reset")
    unknowns = parse_reset(output)
    for line in output.splitlines():
        if line.startswith("unknown"):
            print(line, flush=True)

    # Counts are printed whole, which the four digits of figure() are not.
    print(f"periods_checked = {periods}", flush=True)
    figure("window_error_ps", worst(errors))
    print(f"failures = {failures}", flush=True)
    print(f"reset_unknowns = {unknowns}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        fail(str(error))
