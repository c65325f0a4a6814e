# ==========================================================================
# bench.py  Whole-loop deck writer and ngspice runner
# ==========================================================================
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from meitrak.measure import MeasureError

FS = 64e6
TS = 1 / FS
TCLK = TS / 2
ROOT = Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    pass


# ---- corner environment -------------------------------------------------

class Corner:
    def __init__(self, env=None):
        env = os.environ if env is None else env
        try:
            self.name = env["SIGNOFF_CORNER"]
            self.header = Path(env["SIGNOFF_HEADER"])
            self.netlist = Path(env["SIGNOFF_NETLIST"])
            self.folder = Path(env["SIGNOFF_DIR"])
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.vcm = float(env["SIGNOFF_VCM"])
            self.vrefp = float(env["SIGNOFF_VREFP"])
            self.vrefn = float(env["SIGNOFF_VREFN"])
            self.ibias = float(env["SIGNOFF_IBIAS"])
        except KeyError as missing:
            raise BenchError(f"run under signoff: {missing} is not set") from None
        self.seed = env.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")


# ---- board-level sources ------------------------------------------------

# vdd and the references ramp up together over SUPPLY_RAMP. The bias settles
# within 200 ns, and rst_n is released then, in a low phase of clk.
SUPPLY_RAMP = 20e-9
CLOCK_START = 20e-9
RESET_HOLD = 200e-9
RESET_RELEASE = SUPPLY_RAMP + RESET_HOLD


def ramp(value, rise=SUPPLY_RAMP):
    return f"pwl(0 0 {rise:.6g} {value})"


def board(corner, inp, inn, dsel, stop, release=RESET_RELEASE, rise=SUPPLY_RAMP,
          inputs_rise=False):
    """Sources of a board around the sdm top level, as ngspice lines.

    The supplies, references and bias ramp up together over rise, and the
    inputs with them where inputs_rise is set. The clock starts at
    CLOCK_START or at the end of a longer ramp.
    """
    clock = max(CLOCK_START, rise)
    lines = [
        f"vsup vsup 0 {ramp(corner.vdd, rise)}",
        "rsup vsup vdd 0.5",
        f"vclk clks 0 pulse(0 {corner.vdd} {clock:.6g} 50p 50p {TCLK / 2 - 50e-12:.6g} {TCLK:.6g})",
        "rclk clks clk 50",
        f"vrefps vrefps 0 {ramp(corner.vrefp, rise)}",
        "rrefp vrefps vrefp 10",
        f"vrefns vrefns 0 {ramp(corner.vrefn, rise)}",
        "rrefn vrefns vrefn 10",
        f"vcms vcms 0 {ramp(corner.vcm, rise)}",
        "rcm vcms vcm 10",
        f"ibias vdd ibias {ramp(corner.ibias, rise)}",
        "rbias vdd ibias 1meg",
        f"vinp inps 0 {ramp(inp, rise) if inputs_rise else inp}",
        "rinp inps inp 100",
        f"vinn inns 0 {ramp(inn, rise) if inputs_rise else inn}",
        "rinn inns inn 100",
        f"vrst rsts 0 pwl(0 0 {release:.6g} 0 {release + 100e-12:.6g} {corner.vdd})",
        "rrst rsts rst_n 1k",
    ]
    for bit in range(5):
        lines.append(f"vsel{bit} sels{bit} 0 {dsel_source(dsel, bit, corner.vdd, stop)}")
        lines.append(f"rsel{bit} sels{bit} dsel{bit} 1k")
    lines.append("xdut inp inn vrefp vrefn vcm ibias clk rst_n dsel0 dsel1 dsel2 dsel3 dsel4"
                 " dout clk0 vdd 0 sdm")
    return lines


def dsel_source(dsel, bit, vdd, stop):
    """A dsel pin: a fixed code, or a list of (time, code) steps with 100 ps edges."""
    if isinstance(dsel, int):
        return f"{vdd if dsel >> bit & 1 else 0}"
    points = []
    level = None
    for when, code in dsel:
        new = vdd if code >> bit & 1 else 0
        if level is None:
            points.append(f"0 {new}")
        elif new != level:
            points.append(f"{when:.6g} {level} {when + 100e-12:.6g} {new}")
        level = new
    points.append(f"{stop:.6g} {level}")
    return "pwl(" + " ".join(points) + ")"


# ---- deck and run -------------------------------------------------------

def write_deck(corner, name, lines, control):
    deck = corner.folder / f"{name}.sp"
    text = [f"meitrak {name} at {corner.name}",
            f".include {corner.header}",
            f".include {corner.netlist}",
            f".include {ROOT / 'spice' / 'sdm.sp'}",
            *lines,
            ".control",
            "set num_threads=1",
            *control,
            ".endc",
            ".end", ""]
    deck.write_text("\n".join(text))
    return deck


ERROR_PATTERNS = re.compile(r"timestep too small|singular matrix|simulation interrupted|"
                            r"error[: ]|could not find|unknown subckt|fatal", re.IGNORECASE)
SINGULAR = re.compile(r"warning: singular matrix", re.IGNORECASE)
TRANSIENT_START = "Initial Transient Solution"


def log_errors(text):
    """Error lines of an ngspice log.

    A loop transient starts with every supply at zero, so the operating point
    before it meets a singular matrix and ngspice steps gmin. That warning is
    passed over before the transient starts, and nowhere else.
    """
    before, marker, after = text.partition(TRANSIENT_START)
    if not marker:
        before, after = "", text
    found = [line for line in before.splitlines()
             if ERROR_PATTERNS.search(line) and not SINGULAR.search(line)]
    found += [line for line in after.splitlines() if ERROR_PATTERNS.search(line)]
    return [line for line in found if "no error" not in line.lower()]


def run_ngspice(deck, minutes):
    """Run one ngspice job; a crash, an error line or the time limit fails."""
    log = deck.with_suffix(".log")
    started = resource_seconds()
    wall = time.time()
    with open(log, "w") as out:
        try:
            proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck.name}: ngspice ran past {minutes} minutes") from None
    text = log.read_text(errors="replace")
    bad = log_errors(text)
    if proc.returncode != 0 or bad:
        raise BenchError(f"{deck.name}: ngspice exit {proc.returncode}; " + " | ".join(bad[:3]))
    return text, time.time() - wall, resource_seconds() - started


def resource_seconds():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_table(path, names):
    """Columns written by ngspice wrdata with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise BenchError(f"missing data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[0] < 10:
        raise BenchError(f"{path.name}: too few rows")
    if len(header) != data.shape[1]:
        raise BenchError(f"{path.name}: header and columns differ")
    table = {}
    for name in names:
        key = name.lower()
        matches = [i for i, h in enumerate(header) if h.lower() == key]
        if len(matches) != 1:
            raise BenchError(f"{path.name}: no column {name}")
        table[name] = data[:, matches[0]]
    return table


def figure(name, value, digits=4):
    if value is None or not np.isfinite(value):
        raise MeasureError(f"figure {name} has no value")
    print(f"{name} = {value:.{digits}g}", flush=True)


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr, flush=True)
    sys.exit(1)
