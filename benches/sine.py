# ==========================================================================
# sine.py  Short sine record and supply power, whole loop
# ==========================================================================
import numpy as np

from meitrak import measure
from meitrak.bench import FS, TS, BenchError, Corner, fail, figure
from meitrak import loop

SETTLE = 32
RECORD = 160
AMPLITUDE_FS = 0.5          # -6 dBFS
FULL_SCALE = 0.5
FREQUENCY = FS / RECORD
BAND = 500e3

# An 81-tap band filter leaves 80 outputs of the 160-clock record, 20 after
# decimation by 4. An ideal second-order loop reads about 55 dB this way,
# against 61 dB from 352 clocks and a 129-tap filter.
TAPS = 81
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
    figure("cpu_s", trim_cpu + table["cpu_s"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))
