# ==========================================================================
# comp.py  Compensation charge per transition, whole loop
# ==========================================================================
import numpy as np

from meitrak import measure
from meitrak.bench import TS, BenchError, Corner, fail, figure
from meitrak import loop
from meitrak.passives import dac2_resistance, instance_params, rppd_ohms

TARGETS = (0.1, 0.2, 0.3, 0.4, 0.5)
SAMPLE_TARGETS = (0.1, 0.5)
SETTLE = 8                  # int1 and int2 inside half their swing from clock 8 at typ
PER_SETTING = 16
AMPLITUDE_FS = 0.45         # square wave, +-0.45 FS
FULL_SCALE = 0.5
PERIOD = PER_SETTING * TS   # one cycle a setting, high in its first half
EDGE = 1e-9
RC_NODES = ("xdut.xcomp.ccp", "xdut.xcomp.mxp", "xdut.xcomp.ccn", "xdut.xcomp.mxn")


# ---- codes ----------------------------------------------------------------

def choose_codes(predicted, targets):
    chosen = []
    for target in targets:
        code = measure.nearest_code(predicted, target * TS)
        if code not in chosen:
            chosen.append(code)
    return chosen


# ---- main -----------------------------------------------------------------

def main():
    corner = Corner()

    predicted, measured, probe_cpu = loop.probe_delays(corner)
    # A mismatch sample runs only the ends of the sweep, to keep its CPU time short.
    codes = choose_codes(predicted, SAMPLE_TARGETS if corner.seed else TARGETS)
    print("section delays " + ", ".join(f"{c}: {t / TS:.3f} Ts" for c, t in measured.items()),
          flush=True)
    print("codes " + ", ".join(f"{c} ({predicted[c] / TS:.3f} Ts)" for c in codes), flush=True)

    rc = rppd_ohms(corner, instance_params(corner.netlist, "eld_comp", "xrcp"))
    rdac2 = dac2_resistance(corner)
    print(f"Rc {rc:.0f} ohm, R_dac2 effective {rdac2:.0f} ohm", flush=True)

    starts = [0.0] + [loop.first_clock() + (SETTLE + i * PER_SETTING - 0.5) * TS
                      for i in range(1, len(codes))]
    steps = list(zip(starts, codes))
    clocks = SETTLE + len(codes) * PER_SETTING
    # The input is +0.45 FS for the first half of every setting and -0.45 FS
    # for the second. Near zero input the loop makes runs of two, and an
    # isolated bit, which a transition after a transition needs, comes where
    # the input is about a third of full scale or more from zero: 110110 on
    # the positive side, 001001 on the negative. Every setting therefore
    # sees both, and the step between them adds a run (failure note on the
    # comp bench categories).
    half = AMPLITUDE_FS * FULL_SCALE / 2
    first_rise = loop.first_clock() + SETTLE * TS
    square = f"{first_rise:.6g} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g}"
    table = loop.run_loop(corner, "comp", f"pulse({corner.vcm - half} {corner.vcm + half} {square})",
                          f"pulse({corner.vcm + half} {corner.vcm - half} {square})", steps, clocks,
                          extra_nodes=RC_NODES + ("xdut.s2p", "xdut.s2n"), minutes=60)

    time = table["time"]
    edges = loop.clock_edges(table, corner)
    bits = loop.bits(table, corner, edges)
    dacs = loop.dac_edges(table)
    current_p = (table["v(xdut.xcomp.ccp)"] - table["v(xdut.xcomp.mxp)"]) / rc
    current_n = (table["v(xdut.xcomp.ccn)"] - table["v(xdut.xcomp.mxn)"]) / rc
    current = (current_n - current_p) / 2

    sample = edges + 0.9 * TS
    sample = sample[sample < time[-1]]
    dac_drop = np.abs(measure.sample_at(time, table["v(xdut.d2p)"], sample)
                      - measure.sample_at(time, table["v(xdut.s2n)"], sample))
    i_dac2 = float(np.mean(dac_drop)) / rdac2

    periods = min(bits.size, edges.size - 1)
    charges = np.zeros(periods)
    expected = np.zeros(periods)
    delays = np.zeros(periods)
    setting = np.zeros(periods, dtype=int)
    for k in range(periods):
        inside = (time >= edges[k]) & (time <= edges[k + 1])
        charges[k] = np.trapezoid(current[inside], time[inside])
        setting[k] = max(0, (k - SETTLE) // PER_SETTING) if k >= SETTLE else -1
        if k == 0 or bits[k] == bits[k - 1]:
            continue
        later = dacs[(dacs > edges[k]) & (dacs < edges[k + 1])]
        if later.size == 0:
            raise BenchError(f"period {k}: bit changed but no DAC2 edge")
        delays[k] = later[0] - edges[k]
        expected[k] = 2 * i_dac2 * delays[k] * (1 if bits[k] else -1)

    # dump left at the next clk0 edge, where md opens
    moved = np.nonzero(delays > 0)[0]
    tau_dump = measure.dump_time_constant(time, current, edges[moved] + delays[moved],
                                          edges[moved + 1])
    edge_currents = measure.sample_at(time, current, edges[moved + 1] - 20e-12)
    residues = measure.residue_fractions(edge_currents, charges[moved], tau_dump)

    record = np.arange(periods) >= SETTLE
    errors = measure.charge_categories(bits[:periods][record], charges[record], expected[record])
    for name, value in errors.items():
        print(f"{name}: " + ("none" if value is None else f"{100 * value:+.2f} %"), flush=True)

    per_setting = {}
    coverage = {}
    setting_delays = []
    setting_charges = []
    for index, code in enumerate(codes):
        mine = record & (setting == index)
        tau = delays[mine & (delays > 0)]
        # The two periods before a setting give the history of its first
        # transitions, whose charge the setting's own window delivers.
        first = int(np.argmax(mine))
        span = slice(first - 2, first + int(np.sum(mine)))
        part = measure.charge_categories(bits[:periods][span], charges[span], expected[span])
        coverage[code] = measure.category_counts(bits[:periods][span])
        if tau.size == 0 or all(value is None for value in part.values()):
            print(f"code {code}: no transition inside the setting", flush=True)
            continue
        per_setting[code] = part
        moved_here = mine & (delays > 0)
        setting_delays.append(float(np.mean(delays[moved_here])))
        setting_charges.append(float(np.mean(charges[moved_here] * np.sign(expected[moved_here]))))
        name, value = measure.worst_category(part)
        print(f"code {code}: tau_d {np.mean(tau) / TS:.3f} Ts, worst {name} {100 * value:+.2f} %",
              flush=True)
    for code, counts in coverage.items():
        print(f"code {code}: " + ", ".join(f"{n} {c}" for n, c in counts.items()), flush=True)
    gaps = measure.coverage_gaps(coverage)
    for gap in gaps:
        print(f"not judged: {gap}", flush=True)
    worst_code, worst_name, worst = measure.worst_setting(per_setting)
    print(f"worst: code {worst_code}, {worst_name}", flush=True)

    # Slope and intercept are strongly correlated over the sweep, so the fit
    # is printed for the designer and no row reads it.
    t_off, gain = measure.offset_and_gain(setting_delays, setting_charges, i_dac2)

    quiet = record & (expected == 0)
    quiet[:1] = False
    rise = [v for k, v in errors.items() if k.startswith("rise") and v is not None]
    fall = [v for k, v in errors.items() if k.startswith("fall") and v is not None]
    figure("charge_error_pct", 100 * abs(worst))
    figure("category_gaps", len(gaps))
    figure("rise_mean_pct", 100 * float(np.mean(rise)))
    figure("fall_mean_pct", 100 * float(np.mean(fall)))
    figure("stray_pct", 100 * float(np.mean(np.abs(charges[quiet]))) / (2 * i_dac2 * 0.5 * TS))
    figure("t_off_ps", t_off * 1e12)
    figure("g_pct", 100 * gain)
    figure("tau_dump_ns", tau_dump * 1e9)
    figure("residue_pct", 100 * float(np.max(np.abs(residues))))
    figure("residue_mean_pct", 100 * float(np.mean(residues)))
    figure("i_dac2_ua", i_dac2 * 1e6)
    figure("tau_d_min_ts", float(np.min(delays[record & (delays > 0)])) / TS)
    figure("tau_d_max_ts", float(np.max(delays[record & (delays > 0)])) / TS)
    figure("cpu_s", probe_cpu + table["cpu_s"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))
