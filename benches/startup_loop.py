# ==========================================================================
# startup_loop.py  Conversion after a slow supply ramp, whole loop
# ==========================================================================
from meitrak import measure
from meitrak.bench import TS, BenchError, Corner, fail, figure
from meitrak import loop

RISE = 1e-6
SETTLE = 16
RECORD = 32
INPUT_FS = 0.25
FULL_SCALE = 0.5


def main():
    corner = Corner()

    predicted, _, trim_cpu = loop.probe_delays(corner)
    code = measure.nearest_code(predicted, 0.5 * TS)
    print(f"dsel code {code}, predicted tau_d {predicted[code] / TS:.3f} Ts", flush=True)

    # The input comes from the same supply, so it rises with vcm.
    vin = INPUT_FS * FULL_SCALE
    table = loop.run_loop(corner, "startup_loop", corner.vcm + vin / 2, corner.vcm - vin / 2,
                          code, SETTLE + RECORD, minutes=60, rise=RISE, inputs_rise=True)

    edges = loop.clock_edges(table, corner)
    if edges.size < SETTLE + RECORD:
        raise BenchError(f"only {edges.size} clk0 edges")
    bits = loop.bits(table, corner, edges)[SETTLE:SETTLE + RECORD]
    if bits.size != RECORD:
        raise BenchError(f"only {bits.size} bits in the record")
    mean = measure.triangular_mean(bits)

    # int1 output common mode at the first clk0 edge, the state that
    # conversion starts from
    first = edges[0]
    cm1 = (table["v(xdut.o1p)"] + table["v(xdut.o1n)"]) / 2
    start_cm = float(measure.sample_at(table["time"], cm1, [first])[0])

    print(f"weighted mean {mean:.4f} FS for {INPUT_FS} FS in, first clk0 edge at "
          f"{first * 1e9:.1f} ns", flush=True)
    figure("mean_error_fs", abs(mean - INPUT_FS))
    figure("cm1_start_mv", (start_cm - corner.vcm) * 1e3)
    figure("dsel_code", code)
    figure("cpu_s", trim_cpu + table["cpu_s"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))
