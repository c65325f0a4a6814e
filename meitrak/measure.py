# ==========================================================================
# measure.py  Measurements on whole-loop waveforms
# ==========================================================================
import numpy as np


class MeasureError(ValueError):
    pass


def _array(values, name, minimum=1):
    data = np.asarray(values, dtype=float)
    if data.ndim != 1 or data.size < minimum:
        raise MeasureError(f"{name}: need at least {minimum} samples, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{name}: holds NaN or infinite values")
    return data


# ---- edges and crossings ------------------------------------------------

def crossings(time, wave, level, edge):
    """Interpolated times where wave crosses level, edge 'rise' or 'fall'."""
    t = _array(time, "time", 2)
    v = _array(wave, "wave", 2)
    if t.size != v.size:
        raise MeasureError("time and wave differ in length")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = v > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time, wave, instants):
    t = _array(time, "time", 2)
    v = _array(wave, "wave", 2)
    inst = np.asarray(instants, dtype=float)
    if inst.size and (inst.min() < t[0] or inst.max() > t[-1]):
        raise MeasureError("sample instant outside the record")
    return np.interp(inst, t, v)


# ---- bitstream ----------------------------------------------------------

def bits_from_levels(levels, threshold):
    """Bits (0/1) from sampled logic levels; a level near the threshold is an error."""
    data = _array(levels, "levels")
    span = np.max(np.abs(data - threshold))
    if span == 0 or np.any(np.abs(data - threshold) < 0.1 * span):
        raise MeasureError("a sampled bit lies near the threshold")
    return (data > threshold).astype(int)


def triangular_mean(bits):
    """Triangular-weighted mean of a 0/1 bitstream, mapped to +-1 (full scale)."""
    data = _array(bits, "bits", 2)
    if not np.all((data == 0) | (data == 1)):
        raise MeasureError("bits must be 0 or 1")
    n = data.size
    ramp = np.minimum(np.arange(1, n + 1), np.arange(n, 0, -1)).astype(float)
    return float(np.sum(ramp * (2 * data - 1)) / np.sum(ramp))


# ---- integrator swing ---------------------------------------------------

def linear_swing(vout, gain):
    """Output range (low, high) around the gain peak where gain stays within 6 dB of it."""
    v = _array(vout, "vout", 3)
    g = np.abs(_array(gain, "gain", 3))
    if v.size != g.size:
        raise MeasureError("vout and gain differ in length")
    if np.any(np.diff(v) <= 0):
        raise MeasureError("vout must rise monotonically along the sweep")
    peak = int(np.argmax(g))
    keep = g >= g[peak] / 2
    low = peak
    while low > 0 and keep[low - 1]:
        low -= 1
    high = peak
    while high < v.size - 1 and keep[high + 1]:
        high += 1
    if low == 0 or high == v.size - 1:
        raise MeasureError("the sweep ends inside the linear range")
    return float(v[low]), float(v[high])


def swing_share_pct(wave, low, high):
    """Worst use of the linear range, as a percentage, either direction."""
    return float(max(swing_shares_pct(wave, low, high).max(), 0.0))


def swing_shares_pct(wave, low, high):
    """Use of the linear range at every sample, as a percentage."""
    w = _array(wave, "wave")
    if not low < 0 < high:
        raise MeasureError("linear range must straddle zero")
    return 100 * np.maximum(w / high, w / low)


def settled_clock(time, shares, edges, limit):
    """Index of the first clock edge after which every share stays within limit.

    A record that ends outside the limit gives the number of edges.
    """
    t = _array(time, "time", 2)
    edge_times = _array(edges, "clock edges")
    outside = np.zeros(t.size, dtype=bool)
    for share in shares:
        data = _array(share, "share")
        if data.size != t.size:
            raise MeasureError("time and share differ in length")
        outside |= data > limit
    if not outside.any():
        return 0
    last = t[np.nonzero(outside)[0][-1]]
    return int(np.searchsorted(edge_times, last, side="right"))


# ---- loop delay ---------------------------------------------------------

def loop_delays(clock_edges, dac_edges, period):
    """Delay from each clock edge to the DAC edge that follows within one period."""
    clocks = _array(clock_edges, "clock edges")
    dacs = np.sort(_array(dac_edges, "DAC edges"))
    delays = []
    for edge in clocks:
        later = dacs[(dacs > edge) & (dacs < edge + period)]
        if later.size:
            delays.append(later[0] - edge)
    if not delays:
        raise MeasureError("no DAC edge follows a clock edge")
    return np.array(delays)


def probe_code_delays(delays, codes, base_periods):
    """Delay of each probed code, from one period a code after the base code.

    delays[k] is the loop delay of period k of the probe. The bit toggles in
    every period, so periods of equal parity share the edge direction. The
    first base_periods periods run codes[0], and each later code runs one
    period, whose step over the base is taken against the base period of the
    same direction.
    """
    d = _array(delays, "delays")
    if base_periods < 2:
        raise MeasureError("the base code needs a period of each direction")
    if d.size != base_periods + len(codes) - 1:
        raise MeasureError(f"{d.size} delays for {base_periods + len(codes) - 1} probe periods")
    base = d[:base_periods]
    measured = {codes[0]: float(np.mean(base))}
    for i, code in enumerate(codes[1:]):
        k = base_periods + i
        same = base[(np.arange(base_periods) % 2) == (k % 2)]
        measured[code] = float(np.mean(base) + d[k] - np.mean(same))
    return measured


def predict_codes(single):
    """Delay of every dsel code from code 0 and the five single-section codes."""
    needed = [0, 1, 2, 4, 8, 16]
    missing = [code for code in needed if code not in single]
    if missing:
        raise MeasureError(f"no delay for codes {missing}")
    base = single[0]
    steps = [single[1 << bit] - base for bit in range(5)]
    if any(step <= 0 for step in steps):
        raise MeasureError("a section adds no delay")
    return {code: base + sum(steps[bit] for bit in range(5) if code >> bit & 1)
            for code in range(32)}


def nearest_code(predicted, target):
    """The dsel code whose delay lies nearest the target; the lower code on a tie."""
    if not predicted:
        raise MeasureError("no delay table")
    return min(sorted(predicted), key=lambda code: abs(predicted[code] - target))


# ---- compensation charge ------------------------------------------------

CATEGORIES = ("rise_after_repeat", "rise_after_transition",
              "fall_after_repeat", "fall_after_transition")


def transition_category(bits, k):
    """Category of the transition into period k, or None where the bit repeats."""
    if bits[k] == bits[k - 1]:
        return None
    kind = "rise" if bits[k] else "fall"
    history = "after_repeat" if bits[k - 1] == bits[k - 2] else "after_transition"
    return f"{kind}_{history}"


def charge_categories(bits, charges, expected):
    """Mean relative charge error per category of transition.

    bits[k] is the bit decided in period k, charges[k] the charge delivered
    in period k and expected[k] the ideal 2 I_DAC2 tau_d with the sign of
    the new bit. Periods without a transition are skipped.
    """
    b = _array(bits, "bits", 3)
    q = _array(charges, "charges", 3)
    e = _array(expected, "expected", 3)
    if not (b.size == q.size == e.size):
        raise MeasureError("bits, charges and expected differ in length")
    errors = {name: [] for name in CATEGORIES}
    for k in range(2, b.size):
        name = transition_category(b, k)
        if name is None:
            continue
        if e[k] == 0 or np.sign(e[k]) != (1 if b[k] else -1):
            raise MeasureError(f"expected charge of period {k} has the wrong sign")
        errors[name].append((q[k] - e[k]) / e[k])
    return {name: (float(np.mean(v)) if v else None) for name, v in errors.items()}


def category_counts(bits):
    """Transitions of each category in a record, counted as charge_categories sorts them."""
    b = _array(bits, "bits", 3)
    counts = {name: 0 for name in CATEGORIES}
    for k in range(2, b.size):
        name = transition_category(b, k)
        if name is not None:
            counts[name] += 1
    return counts


def coverage_gaps(per_setting, each=1, total=3):
    """Gaps in the categories judged: settings short of `each` and sweeps short of `total`.

    per_setting maps each delay setting to its category counts. Returns one
    line for every category that has fewer than `each` transitions at a
    setting, and one for every category with fewer than `total` over all.
    """
    if not per_setting:
        raise MeasureError("no setting to judge")
    sums = {name: 0 for name in CATEGORIES}
    gaps = []
    for setting, counts in per_setting.items():
        if set(counts) != set(CATEGORIES):
            raise MeasureError(f"setting {setting}: categories {sorted(counts)}")
        for name in CATEGORIES:
            if counts[name] < each:
                gaps.append(f"setting {setting}: {counts[name]} transitions of {name}")
            sums[name] += counts[name]
    gaps += [f"{sums[name]} transitions of {name} over the sweep"
             for name in CATEGORIES if sums[name] < total]
    return gaps


def worst_category(errors):
    """Name and value of the category with the largest absolute mean error."""
    present = {k: v for k, v in errors.items() if v is not None}
    if not present:
        raise MeasureError("no transition in the record")
    name = max(present, key=lambda k: abs(present[k]))
    return name, present[name]


def worst_setting(per_setting):
    """Setting, category and value of the largest absolute mean error.

    per_setting maps each delay setting to its category errors. A setting
    without a transition is skipped.
    """
    worst = None
    for setting, errors in per_setting.items():
        present = {k: v for k, v in errors.items() if v is not None}
        if not present:
            continue
        name, value = worst_category(present)
        if worst is None or abs(value) > abs(worst[2]):
            worst = (setting, name, value)
    if worst is None:
        raise MeasureError("no transition in any setting")
    return worst


def offset_and_gain(delays, charges, current):
    """Fit of charges = 2 current (delays - t_off)(1 + g), one point per setting.

    delays and charges are the mean loop delay and the mean charge of each
    setting, the charge taken with the sign of the new bit. Returns t_off in
    seconds and g as a fraction.
    """
    tau = _array(delays, "delays", 2)
    q = _array(charges, "charges", 2)
    if tau.size != q.size:
        raise MeasureError("delays and charges differ in length")
    if not (np.isfinite(current) and current > 0):
        raise MeasureError("current must be positive")
    if np.unique(tau).size < 2:
        raise MeasureError("the fit needs at least two different delays")
    slope, intercept = np.polyfit(tau, q / (2 * current), 1)
    if slope <= 0:
        raise MeasureError("charge does not grow with the delay")
    return float(-intercept / slope), float(slope - 1)


def dump_time_constant(time, current, starts, stops, high=0.3, low=0.03):
    """Median decay time constant of the dump current over many periods.

    In each span from start to stop, the samples after the current's peak
    that lie between low and high times that peak are fitted with a line
    in log |current|.
    """
    t = _array(time, "time", 2)
    i = _array(current, "current", 2)
    if t.size != i.size or len(starts) != len(stops):
        raise MeasureError("time and current, or starts and stops, differ in length")
    taus = []
    for start, stop in zip(starts, stops):
        span = np.nonzero((t >= start) & (t <= stop))[0]
        if span.size < 4:
            continue
        peak = span[np.argmax(np.abs(i[span]))]
        after = span[span >= peak]
        size = np.abs(i[after])
        if size[0] == 0:
            continue
        keep = after[(size <= high * size[0]) & (size >= low * size[0])]
        if keep.size < 3:
            continue
        slope = np.polyfit(t[keep], np.log(np.abs(i[keep])), 1)[0]
        if slope < 0:
            taus.append(-1 / slope)
    if not taus:
        raise MeasureError("no period holds a clean decay")
    return float(np.median(taus))


def residue_fractions(edge_currents, charges, tau):
    """Charge left at the next clock edge, current there times tau, per delivered charge."""
    i = _array(edge_currents, "edge currents")
    q = _array(charges, "charges")
    if i.size != q.size or np.any(q == 0) or not tau > 0:
        raise MeasureError("edge currents and charges must pair up, with charge and tau nonzero")
    return i * tau / q


# ---- spectrum of a short record -----------------------------------------

def feedthrough_ohms(time, vout, t_step, current, capacitance, gain, gbw, span=4.0):
    """Peak of an integrator's output bump against its integration after a current step.

    The reference is the model's own OTA: a ramp of gain/(gain+1) times
    current/capacitance that lags by tau = gain/(2 pi gbw (gain+1)). The
    bump runs against the integration, and its largest excess within span
    tau of the step, per unit current, is returned in ohms.
    """
    t = _array(time, "time", 3)
    v = _array(vout, "vout", 3)
    if t.size != v.size:
        raise MeasureError("time and vout differ in length")
    if not (current != 0 and capacitance > 0 and gain > 0 and gbw > 0):
        raise MeasureError("current, capacitance, gain and gbw must be set")
    tau = gain / (2 * np.pi * gbw * (gain + 1))
    window = (t > t_step) & (t <= t_step + span * tau)
    if window.sum() < 20 or t[-1] < t_step + span * tau:
        raise MeasureError("too few points after the step")
    late = t > t_step + span * tau
    if late.sum() < 10:
        raise MeasureError("too few points after the bump")
    slope = gain / (gain + 1) * current / capacitance
    if not 0.7 < np.polyfit(t[late], v[late], 1)[0] / slope < 1.3:
        raise MeasureError("the output does not integrate the step as its OTA and capacitor give")
    elapsed = np.clip(t - t_step, 0.0, None)
    ramp = slope * (elapsed - tau * (1 - np.exp(-elapsed / tau)))
    excess = (v - np.interp(t_step, t, v) - ramp) / current
    peak = -float(excess[window].min())
    if not peak > 0:
        raise MeasureError("no bump against the integration")
    return peak


def lowpass_taps(cutoff, rate, length):
    """Blackman-windowed sinc low-pass, unity gain at DC."""
    if length % 2 == 0 or not 0 < cutoff < rate / 2:
        raise MeasureError("odd length and 0 < cutoff < rate/2 required")
    n = np.arange(length) - (length - 1) / 2
    taps = np.sinc(2 * cutoff / rate * n) * np.blackman(length)
    return taps / taps.sum()


def sine_fit_sinad(samples, frequency, rate):
    """SINAD in dB of a record against a three-parameter fit at a known frequency."""
    y = _array(samples, "samples", 16)
    t = np.arange(y.size) / rate
    basis = np.column_stack([np.cos(2 * np.pi * frequency * t),
                             np.sin(2 * np.pi * frequency * t),
                             np.ones_like(t)])
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = y - basis @ coef
    signal = (coef[0] ** 2 + coef[1] ** 2) / 2
    noise = float(np.mean(residual ** 2))
    if noise == 0:
        raise MeasureError("residual is exactly zero")
    return float(10 * np.log10(signal / noise)), float(np.hypot(coef[0], coef[1]))


def bitstream_sinad(bits, frequency, rate, band, decimation=8, taps=129):
    """Filter a 0/1 bitstream to the band, decimate, and fit the input sine."""
    b = _array(bits, "bits", taps + 16 * decimation)
    if not np.all((b == 0) | (b == 1)):
        raise MeasureError("bits must be 0 or 1")
    kernel = lowpass_taps(band * 1.2, rate, taps)
    filtered = np.convolve(2 * b - 1, kernel, mode="valid")
    sinad, amplitude = sine_fit_sinad(filtered[::decimation], frequency, rate / decimation)
    response = abs(np.sum(kernel * np.exp(-2j * np.pi * frequency / rate * np.arange(taps))))
    return sinad, amplitude / response
