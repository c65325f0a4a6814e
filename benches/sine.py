# ==========================================================================
# sine.py  Short sine record and supply power, whole loop
# ==========================================================================
import math

import numpy as np

from meitrak import measure
from meitrak.bench import FS, TS, BenchError, Corner, fail, figure, resource_seconds
from meitrak import loop, model, params

SETTLE = 16                 # int1 and int2 inside half their swing from clock 8 at typ
RECORD = 128
AMPLITUDE_FS = 0.5          # -6 dBFS
FULL_SCALE = 0.5
FREQUENCY = 400e3           # in band, 0.8 of a cycle in the record
BAND = 500e3

# A 61-tap band filter leaves 68 outputs of the 128-clock record, 17 after
# decimation by 4. A sampled second-order loop in Python reads 47 to 62 dB
# this way over 13 phases of the sine, against 51 to 65 dB from 160 clocks
# and 81 taps; the row asks for 40 dB. The record is kept this short for the
# CPU time of the run (simulation cost document, Section 4).
TAPS = 61
DECIMATION = 4


def main():
    corner = Corner()

    predicted, _, trim_cpu = loop.probe_delays(corner)
    code = measure.nearest_code(predicted, 0.5 * TS)
    print(f"dsel code {code}, predicted tau_d {predicted[code] / TS:.3f} Ts", flush=True)

    half = AMPLITUDE_FS * FULL_SCALE / 2
    table = loop.run_loop(corner, "sine", f"sin({corner.vcm} {half} {FREQUENCY})",
                          f"sin({corner.vcm} {-half} {FREQUENCY})", code, SETTLE + RECORD,
                          minutes=60)

    edges = loop.clock_edges(table, corner)
    bits = loop.bits(table, corner, edges)[SETTLE:SETTLE + RECORD]
    if bits.size != RECORD:
        raise BenchError(f"only {bits.size} bits in the record")
    sinad, amplitude = measure.bitstream_sinad(bits, FREQUENCY, FS, BAND, DECIMATION, TAPS)

    window = (table["time"] >= edges[SETTLE]) & (table["time"] <= edges[SETTLE + RECORD - 1])
    time = table["time"][window]
    span = time[-1] - time[0]

    def mean_current(name):
        return -np.trapezoid(table[name][window], time) / span

    power = (corner.vdd * mean_current("i(vsup)") + corner.vrefp * abs(mean_current("i(vrefps)"))
             + corner.vrefn * abs(mean_current("i(vrefns)")))
    delays = loop.loop_delays(table, corner, after=edges[SETTLE])

    print(f"fitted amplitude {amplitude:.3f} FS", flush=True)
    figure("sinad_db", sinad)
    figure("power_mw", power * 1e3)
    figure("tau_d_ts", float(np.mean(delays)) / TS)
    figure("dsel_code", code)

    # ---- model on the same input and record
    # The bench's sine starts at t = 0, so its phase at the first clk0 edge
    # is handed to the model, whose record then holds the same input.
    model_started = resource_seconds()
    values = params.measure_all(corner, tau_d=float(np.mean(delays)))
    values["dsel_code"] = code
    path = corner.folder / "model.params"
    model.write_params(path, values, f"loop model parameters at {corner.name}, from block runs")
    phase = math.remainder(2 * math.pi * FREQUENCY * edges[0], 2 * math.pi)
    model_bits, _ = model.run(path, corner.folder / "model_sine.bits", values["tau_d"],
                              AMPLITUDE_FS, FREQUENCY, clocks=RECORD, settle=SETTLE, phase=phase)
    model_sinad, model_amplitude = measure.bitstream_sinad(model_bits, FREQUENCY, FS, BAND,
                                                           DECIMATION, TAPS)
    print(f"model fitted amplitude {model_amplitude:.3f} FS", flush=True)
    figure("model_sinad_db", model_sinad)
    figure("model_sinad_delta_db", model_sinad - sinad)
    figure("cpu_s", trim_cpu + table["cpu_s"] + resource_seconds() - model_started)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, params.ParamsError, model.ModelError) as error:
        fail(str(error))
