#!/usr/bin/env python3
# ==========================================================================
# plots.py  Datasheet curves from the benches of a sign-off run
# ==========================================================================
import argparse
import json
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from meitrak import model  # noqa: E402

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


def spectrum_db(bits):
    """Hann-windowed power spectrum of a 0/1 bitstream, dB against a full-scale sine."""
    data = np.asarray(bits, dtype=float)
    if data.ndim != 1 or data.size < 64 or not np.all((data == 0) | (data == 1)):
        raise PlotError("bits must be a record of 0 and 1")
    window = np.hanning(data.size)
    spectrum = np.abs(np.fft.rfft((2 * data - 1) * window)) ** 2
    full_scale = (window.sum() / 2) ** 2
    return 10 * np.log10(np.maximum(spectrum / full_scale, 1e-30))


def sweep_curves(data):
    """(corner, state, tau_d in Ts, SNDR in dB) of each curve of the model sweep data."""
    try:
        taus = [float(t) for t in data["taus"]]
        corners = data["tau"]
    except (KeyError, TypeError, ValueError):
        raise PlotError("sweep data lacks taus or tau") from None
    curves = []
    for corner, states in corners.items():
        for state in ("on", "off"):
            values = states.get(state) if isinstance(states, dict) else None
            if values is None or len(values) != len(taus):
                raise PlotError(f"sweep data: {corner} {state} does not match taus")
            points = [(t, v) for t, v in zip(taus, values) if v is not None]
            if not points:
                raise PlotError(f"sweep data: {corner} {state} has no value")
            tau, sndr = np.array(points, dtype=float).T
            curves.append((corner, state, tau, sndr))
    if not curves:
        raise PlotError("sweep data holds no corner")
    return curves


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


def plot_spectrum(run, out, corner="typ"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = run / "spec" / "model" / corner / "model_sine.bits"
    if not path.is_file():
        raise PlotError(f"missing {path}")
    bits, _ = model.read_record(path, model.RECORD)
    power = spectrum_db(bits)
    frequency = np.arange(power.size) * model.FS / bits.size
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(frequency[1:] / 1e6, power[1:], linewidth=0.5)
    axes.axvline(model.BAND / 1e6, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS, Hann window)")
    axes.set_title(f"Output spectrum at {corner}, -6 dBFS, 2^16 clocks (model)")
    axes.set_ylim(-160, 5)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_sweeps(data_path, out):
    data_path = pathlib.Path(data_path)
    if not data_path.is_file():
        raise PlotError(f"missing {data_path}")
    curves = sweep_curves(json.loads(data_path.read_text()))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    colours = dict(zip(CORNERS, ("tab:blue", "tab:red", "tab:green")))
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, state, tau, sndr in curves:
        axes.plot(tau, sndr, color=colours.get(corner, "black"),
                  linestyle="-" if state == "on" else "--", marker="o", markersize=3,
                  label=f"{corner}, compensation {state}")
    axes.axhline(64, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("tau_d (Ts)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("SNDR against loop delay, -6 dBFS (model)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run.")
    parser.add_argument("--run", default="build/signoff/meitrak",
                        help="output folder of signoff run signoff/meitrak.toml")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--sweeps", metavar="DATA",
                        help="draw only the model sweep plot from DATA (model_sweeps.json)")
    args = parser.parse_args()
    run, out = pathlib.Path(args.run), pathlib.Path(args.out)
    try:
        if args.sweeps:
            plot_sweeps(args.sweeps, out / "model_sweeps.png")
            return
        plot_charge_errors(run, out / "charge_error.png")
        plot_spectrum(run, out / "spectrum_typ.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
