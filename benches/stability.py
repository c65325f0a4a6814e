# ==========================================================================
# stability.py  DC tracking and integrator swing, whole loop
# ==========================================================================
import os
import sys

import numpy as np

from meitrak import measure
from meitrak.bench import TS, BenchError, Corner, fail, figure, resource_seconds
from meitrak import loop, model, params

SETTLE = 32
RECORD = 256
# The sign-off input is +0.25 FS. STABILITY_INPUT_FS moves it for the DC runs
# outside the sign-off (make dc-runs).
INPUT_FS = float(os.environ.get("STABILITY_INPUT_FS", "0.25"))
FULL_SCALE = 0.5
SETTLED_PCT = 50


def main():
    corner = Corner()

    predicted, _, trim_cpu = loop.probe_delays(corner)
    code = measure.nearest_code(predicted, 0.5 * TS)
    print(f"dsel code {code}, predicted tau_d {predicted[code] / TS:.3f} Ts", flush=True)

    swing = {}
    for cell in ("int1", "int2"):
        vout, gain = loop.swing_sweep(corner, cell)
        swing[cell] = measure.linear_swing(vout, gain)
        print(f"{cell} linear swing {swing[cell][0]:.3f} V to {swing[cell][1]:.3f} V", flush=True)

    vin = INPUT_FS * FULL_SCALE
    table = loop.run_loop(corner, "stability", corner.vcm + vin / 2, corner.vcm - vin / 2, code,
                          SETTLE + RECORD, minutes=80)

    edges = loop.clock_edges(table, corner)
    if edges.size < SETTLE + RECORD:
        raise BenchError(f"only {edges.size} clk0 edges")
    start = edges[SETTLE - 1]
    bits = loop.bits(table, corner, edges)[SETTLE:SETTLE + RECORD]
    if bits.size != RECORD:
        raise BenchError(f"only {bits.size} bits in the record")
    mean = measure.triangular_mean(bits)

    o1 = table["v(xdut.o1p)"] - table["v(xdut.o1n)"]
    o2 = table["v(xdut.o2p)"] - table["v(xdut.o2n)"]
    running = table["time"] >= edges[0]
    shares = [measure.swing_shares_pct(o1[running], *swing["int1"]),
              measure.swing_shares_pct(o2[running], *swing["int2"])]
    settled = measure.settled_clock(table["time"][running], shares, edges, SETTLED_PCT)
    window = table["time"] >= start
    delays = loop.loop_delays(table, corner, after=start)

    print(f"weighted mean {mean:.4f} FS for {INPUT_FS} FS in", flush=True)
    figure("mean_error_fs", abs(mean - INPUT_FS))
    peaks = {"int1": measure.swing_share_pct(o1[window], *swing["int1"]),
             "int2": measure.swing_share_pct(o2[window], *swing["int2"])}
    figure("int1_swing_pct", peaks["int1"])
    figure("int2_swing_pct", peaks["int2"])
    figure("settled_clock", settled)
    figure("tau_d_ts", float(np.mean(delays)) / TS)
    figure("tau_d_spread_ps", float(np.ptp(delays)) * 1e12)
    figure("dsel_code", code)

    # ---- model on the same input, setting and record
    model_started = resource_seconds()
    values = params.measure_all(corner, tau_d=float(np.mean(delays)), swing=swing)
    values["dsel_code"] = code
    path = corner.folder / "model.params"
    model.write_params(path, values, f"loop model parameters at {corner.name}, from block runs")
    model_bits, extremes = model.run(path, corner.folder / "model_dc.bits", values["tau_d"],
                                     INPUT_FS, clocks=RECORD, settle=SETTLE)
    model_mean = measure.triangular_mean(model_bits)
    print(f"model weighted mean {model_mean:.4f} FS, tau_d {values['tau_d']:.3f} Ts", flush=True)
    figure("model_delta_fs", abs(model_mean - mean))
    for index, cell in ((1, "int1"), (2, "int2")):
        share = measure.swing_share_pct(np.array([extremes[f"v{index}_min"], extremes[f"v{index}_max"]]),
                                        *swing[cell])
        figure(f"model_{cell}_swing_pct", share)
        figure(f"model_{cell}_peak_delta_pts", abs(share - peaks[cell]))
    figure("cpu_s", trim_cpu + table["cpu_s"] + resource_seconds() - model_started)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, params.ParamsError, model.ModelError) as error:
        fail(str(error))
