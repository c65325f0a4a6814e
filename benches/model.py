# ==========================================================================
# model.py  SNDR of the loop model with parameters from block runs
# ==========================================================================
from meitrak import measure, model, params
from meitrak.bench import BenchError, Corner, fail, figure, resource_seconds

EXTRA_TAUS = (0.10, 0.55)


def main():
    corner = Corner()
    started = resource_seconds()

    values = params.measure_all(corner)
    path = corner.folder / "model.params"
    model.write_params(path, values, f"loop model parameters at {corner.name}, from block runs")
    print(path.read_text(), end="", flush=True)
    print(f"input-referred noise of the fit {params.noise_uvrms(values):.2f} uVrms", flush=True)

    tau = values["tau_d"]
    sndr, extremes = model.sine_sndr(path, corner.folder / "model_sine.bits", tau)
    nocomp, _ = model.sine_sndr(path, corner.folder / "model_nocomp.bits", tau, comp=False)
    extra = {t: model.sine_sndr(path, corner.folder / f"model_tau{t:.2f}.bits", t)[0]
             for t in EXTRA_TAUS}

    # -6 dBFS sine on bin 101 of a 2^16-clock record after 256 settling
    # clocks, Hann window; signal bins 98 to 104, noise and distortion bins
    # 3 to 512 (500 kHz) outside them.
    figure("sndr_db", sndr)
    figure("sndr_nocomp_db", nocomp)
    figure("sndr_tau010_db", extra[0.10])
    figure("sndr_tau055_db", extra[0.55])
    figure("tau_d_ts", tau)
    figure("charge_gain", values["charge_gain"])
    figure("int1_peak_v", max(extremes["v1_max"], -extremes["v1_min"]))
    figure("int2_peak_v", max(extremes["v2_max"], -extremes["v2_min"]))
    figure("cpu_s", resource_seconds() - started)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, params.ParamsError, model.ModelError, OSError) as error:
        fail(str(error))
