#!/usr/bin/env python3
# ==========================================================================
# plots.py  Datasheet curves from the benches of a sign-off run
# ==========================================================================
import argparse
import pathlib
import re
import sys

import numpy as np

CORNERS = ("typ", "slow", "fast")
SETTING = re.compile(r"^code (\d+): tau_d ([0-9.]+) Ts, worst (\w+) ([-+][0-9.]+) %$", re.M)


class PlotError(Exception):
    pass


# ---- readers ---------------------------------------------------------------

def charge_errors(log_text):
    """(tau_d in Ts, worst charge error in %) of every setting in a comp bench log."""
    found = SETTING.findall(log_text)
    if not found:
        raise PlotError("no setting line in the comp log")
    points = sorted((float(tau), float(error)) for _, tau, _, error in found)
    return np.array(points)


def read_log(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    return path.read_text(errors="replace")


# ---- plots -----------------------------------------------------------------

def plot_charge_errors(run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, marker in zip(CORNERS, "osd"):
        points = charge_errors(read_log(run / "spec" / "comp" / corner / "command.log"))
        axes.plot(points[:, 0], points[:, 1], marker=marker, label=corner)
    for limit in (-10, 10):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("tau_d (Ts)")
    axes.set_ylabel("worst category error (%)")
    axes.set_title("Compensation charge error, whole loop on transistors")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run.")
    parser.add_argument("--run", default="build/signoff/meitrak",
                        help="output folder of signoff run signoff/meitrak.toml")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    run, out = pathlib.Path(args.run), pathlib.Path(args.out)
    try:
        plot_charge_errors(run, out / "charge_error.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
