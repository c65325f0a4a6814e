# ==========================================================================
# pilot.py  Twenty-clock whole-loop run for time steps and CPU cost
# ==========================================================================
import os
from pathlib import Path

from meitrak import measure
from meitrak.bench import TS, BenchError, Corner, fail, figure
from meitrak import loop

# A speed sample of the machine runs the same deck cut at four clocks
# (make speed-sample), so that a CPU figure can be set beside it.
CLOCKS = int(os.environ.get("MEITRAK_PILOT_CLOCKS", "20"))
CODE = 16


def transistors(netlist):
    """MOS instances under each subcircuit, expanded through the hierarchy."""
    cells = {}
    current = None
    lines = netlist.read_text().splitlines()
    while lines:
        line = lines.pop(0)
        words = line.lower().split()
        if not words:
            continue

        # an included path keeps its case
        if words[0] == ".include":
            lines[:0] = Path(line.split()[1].strip('"')).read_text().splitlines()
        elif words[0] == ".subckt":
            current = cells.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current.append(words[-1] if "=" not in words[-1] else
                           next(w for w in reversed(words) if "=" not in w))

    def count(cell):
        return sum(1 if child in ("sg13_lv_nmos", "sg13_lv_pmos") else
                   count(child) if child in cells else 0 for child in cells[cell])

    return {cell: count(cell) for cell in cells if not cell.startswith("sg13g2_")}


def leaves(counts):
    """Transistors of the cells that the top level instantiates once each."""
    top = ["int1", "int2", "comparator", "delay_line", "dac", "eld_bias", "eld_comp", "eld_ctrl"]
    return sum(counts[cell] for cell in top)


def main():
    corner = Corner()
    counts = transistors(corner.netlist)
    for cell, number in sorted(counts.items()):
        print(f"{cell}: {number} transistors", flush=True)
    total = leaves(counts)

    table = loop.run_loop(corner, "pilot", corner.vcm, corner.vcm, CODE, CLOCKS, minutes=20)
    edges = loop.clock_edges(table, corner)
    inside = (table["time"] >= edges[2]) & (table["time"] < edges[-1])
    periods = edges.size - 3

    figure("transistors", total)
    figure("steps_per_ts", inside.sum() / periods)
    figure("cpu_s_per_clock", table["cpu_s"] / (table["time"][-1] / TS))
    figure("tau_d_ts", float(loop.loop_delays(table, corner).mean()) / TS)
    figure("cpu_s", table["cpu_s"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))
