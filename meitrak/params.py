# ==========================================================================
# params.py  Loop model parameters from block runs at a corner
# ==========================================================================
import math
import re

import numpy as np

from meitrak import loop, measure
from meitrak.bench import ROOT, TS, BenchError, read_table, run_ngspice, write_deck
from meitrak.passives import device_values, instance_params

BENCHES = ROOT / "benches"
SPICE = ROOT / "spice"
KELVIN = 273.15
TARGET_TAU = 0.5


class ParamsError(ValueError):
    pass


# ---- bench decks ---------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9}


def spice_number(token):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", token.strip().lower())
    if not found:
        raise ParamsError(f"not a number: {token!r}")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def substitute(text, values):
    """Replaces {name}, {name+number} and {name-number} with the corner's numbers."""
    def one(match):
        found = re.fullmatch(r"\s*(\w+)\s*(?:([-+])\s*([0-9.]+\w*))?\s*", match.group(1))
        if not found or found.group(1) not in values:
            raise ParamsError(f"cannot fill in {{{match.group(1)}}}")
        value = values[found.group(1)]
        if found.group(2):
            step = spice_number(found.group(3))
            value = value + step if found.group(2) == "+" else value - step
        return f"{value:.9g}"
    return re.sub(r"\{([^{}]*)\}", one, text)


def deck_body(text, values):
    """The circuit of a bench deck: its title line and control section left out."""
    lines = text.splitlines()[1:]
    body = []
    for line in lines:
        if line.strip().lower().startswith(".control"):
            break
        if line.strip().lower() == ".end":
            break
        body.append(line)
    else:
        raise ParamsError("deck has no control section")
    return substitute("\n".join(body), values).splitlines()


def corner_values(corner):
    return {"vdd": corner.vdd, "vcm": corner.vcm, "vrefp": corner.vrefp,
            "vrefn": corner.vrefn, "ibias": corner.ibias}


# ngspice writes its notes to stderr unbuffered and its prints to stdout
# buffered, so a note can land inside a printed line of the shared log
# ("gain_dNote: Starting dynamic gmin stepping" on one line, "b = 61.9" on
# the next). The notes are taken out before the value is read.
NOTE = re.compile(r"(?:Note|Warning|OSDI\(debug\))[^\n]*\n")


def printed(log, name):
    found = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", NOTE.sub("", log), re.M)
    if not found:
        raise BenchError(f"the deck printed no {name}")
    return float(found.group(1))


# ---- OTAs as loaded --------------------------------------------------------------

def ota_control(index):
    n = index
    return [
        "op",
        "alter vprbp acmag=0.5", "alter vprbn acmag=0.5",
        "ac dec 20 1k 10g",
        f"let gain_v = (v(out{n}p)-v(out{n}n))/(v(g{n}p)-v(g{n}n))",
        "let gain_mag = vdb(gain_v)",
        "meas ac gain_db find gain_mag at=1k",
        f"let t_volt = -(v(s{n}p)-v(s{n}n))/(v(g{n}p)-v(g{n}n))",
        "alter vprbp acmag=0", "alter vprbn acmag=0",
        "alter iprbp acmag=0.5", "alter iprbn acmag=0.5",
        "ac dec 20 1k 10g",
        "let t_curr = (i(vprbp)-i(vprbn))/(1-i(vprbp)+i(vprbn))",
        "let t_volt2 = ac1.t_volt",
        "let loop = (t_volt2*t_curr-1)/(t_volt2+t_curr+2)",
        "let loop_db = db(loop)",
        "meas ac loop_ugf when loop_db=0 fall=last",
        "print gain_db loop_ugf",
    ]


def ota(corner, index):
    """DC gain (linear) and integrator loop UGF (Hz) of ota1 or ota2 in its bench."""
    text = (BENCHES / f"ota{index}.sp").read_text()
    deck = write_deck(corner, f"model_ota{index}", deck_body(text, corner_values(corner)),
                      ota_control(index))
    log, _, _ = run_ngspice(deck, 5)
    gain = 10 ** (printed(log, "gain_db") / 20)
    ugf = printed(log, "loop_ugf")
    if not (gain > 1 and ugf > 1e6):
        raise BenchError(f"ota{index}: gain {gain:.3g}, UGF {ugf:.3g} Hz")
    return gain, ugf


# A step of summing current, 25 uA a side, 2 ns into the transient. The
# integrator's output bump against the integration is the model's z.
STEP_AT = 2e-9
STEP_SIDE = 25e-6


def feedthrough(corner, index, gain, gbw, capacitance):
    """Output bump of ota1 or ota2 as loaded, per unit differential summing current (ohm)."""
    text = (BENCHES / f"ota{index}.sp").read_text()
    lines = deck_body(text, corner_values(corner)) + [
        f"istepp 0 s{index}p pwl(0 0 {STEP_AT:.6g} 0 {STEP_AT + 50e-12:.6g} {STEP_SIDE:.6g})",
        f"istepn 0 s{index}n pwl(0 0 {STEP_AT:.6g} 0 {STEP_AT + 50e-12:.6g} {-STEP_SIDE:.6g})",
        ".options method=gear",
    ]
    stop = STEP_AT + 10e-9
    name = f"model_step{index}"
    control = [f"tran 5p {stop:.6g} 0 10p", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=9", f"wrdata {name}.dat v(out{index}p) v(out{index}n)"]
    deck = write_deck(corner, name, lines, control)
    run_ngspice(deck, 5)
    table = read_table(deck.parent / f"{name}.dat", ["time", f"v(out{index}p)", f"v(out{index}n)"])
    vout = table[f"v(out{index}p)"] - table[f"v(out{index}n)"]
    return measure.feedthrough_ohms(table["time"], vout, STEP_AT + 25e-12, 2 * STEP_SIDE,
                                    capacitance, gain, gbw)


# ---- comparator -------------------------------------------------------------------

# Four periods at +-10 mV for the resolution time, then a staircase of
# 1 mV steps from -15 mV to +15 mV and back. The offset is the mean of the
# two flips and the hysteresis half their distance, positive where the
# comparator keeps its last decision. The input moves in the middle of
# each period, while the comparator is in reset. At fast the flips lay
# 12 mV apart, so a staircase of +-4 mV did not flip there.
RESOLVE_MV = (10.0, -10.0, 10.0, -10.0, 10.0)
RAMP_MV = tuple(float(k) for k in range(-15, 16))
STAIRCASE_MV = RAMP_MV + RAMP_MV[::-1]
CLOCK_DELAY = 2e-9


def comparator_input():
    levels = RESOLVE_MV + STAIRCASE_MV
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels[1:], start=1):
        when = CLOCK_DELAY + (k - 0.5) * TS
        points += [(when, levels[k - 1]), (when + 100e-12, level)]
    return levels, points


def comparator(corner):
    """Mean resolution time at 10 mV, input offset and hysteresis, from one transient."""
    levels, points = comparator_input()
    stop = CLOCK_DELAY + len(levels) * TS
    pwl_p = " ".join(f"{t:.6g} {corner.vcm + v * 5e-4:.6g}" for t, v in points)
    pwl_n = " ".join(f"{t:.6g} {corner.vcm - v * 5e-4:.6g}" for t, v in points)
    lines = [
        f"vsup vsup 0 {corner.vdd}", "rsup vsup vdd 0.5",
        f"vclk clks 0 pulse(0 {corner.vdd} {CLOCK_DELAY:.6g} 50p 50p {TS / 2 - 50e-12:.6g} {TS:.6g})",
        "rclk clks clk 50",
        f"vinp inps 0 pwl({pwl_p})", f"vinn inns 0 pwl({pwl_n})",
        "rinp inps inp 1k", "rinn inns inn 1k",
        "xdut inp inn clk q qb vdd 0 comparator",
        "cq q 0 6f", "cqb qb 0 2f",
    ]
    control = [f"tran 5p {stop:.6g} 0 20p", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=9", "wrdata model_cmp.dat v(clk) v(q)"]
    deck = write_deck(corner, "model_cmp", lines, control)
    run_ngspice(deck, 5)
    table = read_table(deck.parent / "model_cmp.dat", ["time", "v(clk)", "v(q)"])
    return comparator_figures(table["time"], table["v(clk)"], table["v(q)"], corner.vdd, levels)


def comparator_figures(time, clk, q, vdd, levels):
    edges = measure.crossings(time, clk, vdd / 2, "rise")
    if edges.size != len(levels):
        raise ParamsError(f"{edges.size} clock edges, expected {len(levels)}")
    q_edges = np.sort(np.concatenate([measure.crossings(time, q, vdd / 2, "rise"),
                                      measure.crossings(time, q, vdd / 2, "fall")]))
    delays = []
    for k in range(1, len(RESOLVE_MV)):
        after = q_edges[(q_edges > edges[k]) & (q_edges < edges[k] + TS / 2)]
        if after.size == 0:
            raise ParamsError(f"no decision after clock edge {k}")
        delays.append(after[0] - edges[k])
    decided = measure.bits_from_levels(measure.sample_at(time, q, edges + 0.45 * TS), vdd / 2)
    for k, level in enumerate(RESOLVE_MV):
        if decided[k] != (level > 0):
            raise ParamsError(f"decision {k} at {level:+} mV has the wrong sign")
    stairs = decided[len(RESOLVE_MV):]
    half = len(RAMP_MV)
    flips = []
    for part, levels_mv, first in ((stairs[:half], RAMP_MV, 0), (stairs[half:], RAMP_MV[::-1], 1)):
        steps = np.nonzero(np.diff(part))[0]
        if steps.size != 1 or part[0] != first or part[-1] == first:
            raise ParamsError("the staircase does not flip exactly once within +-15 mV")
        k = steps[0]
        flips.append(0.5 * (levels_mv[k] + levels_mv[k + 1]) * 1e-3)
    offset = float(np.mean(flips))
    hysteresis = float(flips[0] - flips[1]) / 2
    return float(np.mean(delays)), offset, hysteresis


# ---- input-referred noise -----------------------------------------------------------

NOISE_BAND = (100.0, 500e3)


def noise(corner):
    """White (V^2/Hz) and flicker (V^2, S = kf/f) parts of the input-referred noise."""
    text = (BENCHES / "noise.sp").read_text()
    control = ["noise v(out1p,out1n) vsig dec 20 100 500k", "setplot noise1",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               "wrdata model_noise.dat inoise_spectrum"]
    deck = write_deck(corner, "model_noise", deck_body(text, corner_values(corner)), control)
    run_ngspice(deck, 5)
    table = read_table(deck.parent / "model_noise.dat", ["frequency", "inoise_spectrum"])
    return fit_noise(table["frequency"], table["inoise_spectrum"])


def fit_noise(frequency, density):
    """Least-squares fit of density^2 = white + kf/f, each point by its relative error."""
    f = np.asarray(frequency, dtype=float)
    d = np.asarray(density, dtype=float)
    keep = (f >= NOISE_BAND[0]) & (f <= NOISE_BAND[1])
    if keep.sum() < 5 or not np.all(np.isfinite(d[keep])) or np.any(d[keep] <= 0):
        raise ParamsError("noise spectrum: too few or bad points in the band")
    f, s = f[keep], d[keep] ** 2
    basis = np.column_stack([1 / s, 1 / (f * s)])
    (white, kf), *_ = np.linalg.lstsq(basis, np.ones_like(s), rcond=None)
    if not white > 0 or kf < 0:
        raise ParamsError(f"noise fit gave white {white:.3g}, flicker {kf:.3g}")
    return float(white), float(kf)


# ---- compensation block ---------------------------------------------------------------

def comp_cases(text):
    """Windows, delays and expected signs of the comp_block deck, read from its own lines.

    Returns the DAC2 current window and, per case, (from, to, tau, sign_p, sign_n): the
    charge into the p side times sign_p should equal 2 I_DAC2 tau.
    """
    low = text.lower()
    window = re.search(r"meas tran idac2 avg i\(vd2\) from=(\S+) to=(\S+)", low)
    if not window:
        raise ParamsError("comp_block: no DAC2 current window")
    spans = {int(k): (spice_number(a), spice_number(b)) for k, a, b in
             re.findall(r"meas tran qp(\d+) integ i\(vlp\) from=(\S+) to=(\S+)", low)}
    cases = []
    qref = None
    for line in low.splitlines():
        found = re.match(r"let qref = 2\*idac2\*(\S+)", line)
        if found:
            qref = spice_number(found.group(1))
            continue
        found = re.match(r"let e([pn])(\d+) = \((-?1)\*q[pn]\d+ - qref\)/qref", line)
        if found:
            side, k, sign = found.group(1), int(found.group(2)), int(found.group(3))
            if qref is None or k not in spans:
                raise ParamsError(f"comp_block: case {k} has no delay or window")
            while len(cases) <= k:
                cases.append({})
            cases[k].update({"from": spans[k][0], "to": spans[k][1], "tau": qref,
                             f"sign_{side}": sign})
    if not cases or any(len(case) != 5 for case in cases):
        raise ParamsError("comp_block: incomplete cases")
    return (spice_number(window.group(1)), spice_number(window.group(2))), cases


SPIKE = 0.4e-9


def comp_figures(time, i_p, i_n, i_dac2_wave, window, cases):
    """Charge gain (signed, 1 is exact), DAC2 current and dump time constant."""
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 3:
        raise ParamsError("comp_block: DAC2 current window holds too few points")
    i_dac2 = float(np.mean(np.abs(i_dac2_wave[inside])))
    delivered = 0.0
    expected = 0.0
    ratios = []
    for case in cases:
        span = (time >= case["from"]) & (time <= case["to"])
        if span.sum() < 3:
            raise ParamsError("comp_block: a charge window holds too few points")
        # Charge common to both sides goes to the int2 CMFB, so each case
        # is judged on half the difference of the two sides.
        q = (case["sign_p"] * np.trapezoid(i_p[span], time[span])
             + case["sign_n"] * np.trapezoid(i_n[span], time[span])) / 2
        delivered += q
        expected += 2 * i_dac2 * case["tau"]
        ratios.append(q / (2 * i_dac2 * case["tau"]))
    # The MD switch edges put spikes of their own into the virtual ground,
    # so the decay is fitted from 0.4 ns after the window opens to 1.2 ns
    # before it closes (md falls about 1 ns before the end of the window).
    starts = [case["from"] + SPIKE for case in cases]
    stops = [case["to"] - 3 * SPIKE for case in cases]
    taus = [measure.dump_time_constant(time, wave, starts, stops) for wave in (i_p, i_n)]
    return delivered / expected, i_dac2, float(np.mean(taus)), ratios


# The charge of the shortest window moved by 5 % when the step cap was
# raised from 50 ps (the deck's own) to 100 ps, so 50 ps is kept.
def comp_block(corner):
    text = (BENCHES / "comp_block.sp").read_text()
    window, cases = comp_cases(text)
    stop = max(case["to"] for case in cases) + 2e-9
    control = ["save i(vlp) i(vln) i(vd2)", f"tran 50p {stop:.6g} 0 50p",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               "wrdata model_comp.dat i(vlp) i(vln) i(vd2)"]
    deck = write_deck(corner, "model_comp", deck_body(text, corner_values(corner)), control)
    run_ngspice(deck, 5)
    table = read_table(deck.parent / "model_comp.dat", ["time", "i(vlp)", "i(vln)", "i(vd2)"])
    return comp_figures(table["time"], table["i(vlp)"], table["i(vln)"], table["i(vd2)"],
                        window, cases)


# ---- loop coefficients -----------------------------------------------------------------

DEVICES = {
    "r_in":   ("int1", "xrinp", "rppd", 1),
    "r_dac1": ("int1", "xrdacp", "rppd", 1),
    "c1":     ("int1", "xc1p1", "cap_cmim", 4),
    "r2":     ("int2", "xr2p1", "rppd", 2),
    "r_dac2": ("int2", "xrdacp1", "rppd", 2),
    "c2":     ("int2", "xc2p1", "cap_cmim", 2),
    "cc":     ("eld_comp", "xccp", "cap_cmim", 1),
    "rc":     ("eld_comp", "xrcp", "rppd", 1),
}


def passives(corner):
    """Loop resistors and capacitors at the corner, from the schematic geometry."""
    devices = {}
    for name, (cell, instance, model, _) in DEVICES.items():
        devices[name] = (model, instance_params(SPICE / f"{cell}.sp", cell, instance))
    values = device_values(corner, devices)
    return {name: values[name] * DEVICES[name][3] for name in DEVICES}


# ---- everything ----------------------------------------------------------------------------

def measure_all(corner, tau_d=None, swing=None, log=print):
    """Parameters of the model at the corner; tau_d (s) and swing given by a caller skip those runs."""
    values = {}
    values.update(passives(corner))
    log(f"R_in {values['r_in']:.0f}, R_dac1 {values['r_dac1']:.0f}, R2 {values['r2']:.0f}, "
        f"R_dac2 {values['r_dac2']:.0f} ohm, C1 {values['c1'] * 1e12:.3f}, "
        f"C2 {values['c2'] * 1e12:.3f}, Cc {values['cc'] * 1e12:.4f} pF, Rc {values['rc']:.0f} ohm")

    values["vref"] = corner.vrefp - corner.vrefn
    values["vref_comp"] = corner.vrefp - corner.vcm
    values["a1"], values["gbw1"] = ota(corner, 1)
    values["a2"], values["gbw2"] = ota(corner, 2)
    values["z1"] = feedthrough(corner, 1, values["a1"], values["gbw1"], values["c1"])
    values["z2"] = feedthrough(corner, 2, values["a2"], values["gbw2"], values["c2"])

    if swing is None:
        swing = {}
        for cell in ("int1", "int2"):
            vout, gain = loop.swing_sweep(corner, cell)
            swing[cell] = measure.linear_swing(vout, gain)
    values["swing1"] = min(-swing["int1"][0], swing["int1"][1])
    values["swing2"] = min(-swing["int2"][0], swing["int2"][1])

    values["t_cmp"], values["cmp_offset"], values["cmp_hysteresis"] = comparator(corner)

    gain, i_dac2, tau_dump, ratios = comp_block(corner)
    values["charge_gain"] = gain
    values["tau_dump"] = tau_dump
    log(f"compensation block: I_DAC2 {i_dac2 * 1e6:.3f} uA, charge per case "
        + ", ".join(f"{100 * (r - 1):+.2f} %" for r in ratios))
    # The block's charge is judged against its own I_DAC2; the model scales
    # 2 I_DAC2 from vref_comp and R_dac2, so the gain carries the ratio.
    values["charge_gain"] = gain * i_dac2 / (values["vref_comp"] / values["r_dac2"])

    values["noise_white"], values["noise_kf"] = noise(corner)
    values["noise_kt"] = 1.0
    values["temp"] = corner.temp + KELVIN

    if tau_d is None:
        predicted, _, _ = loop.probe_delays(corner)
        code = measure.nearest_code(predicted, TARGET_TAU * TS)
        tau_d = predicted[code]
        values["dsel_code"] = code
    values["tau_d"] = tau_d / TS
    return values


def noise_uvrms(values, band=NOISE_BAND):
    """Integrated input-referred noise of the fitted spectrum, uVrms."""
    low, high = band
    power = values["noise_white"] * (high - low) + values["noise_kf"] * math.log(high / low)
    return 1e6 * math.sqrt(power)
