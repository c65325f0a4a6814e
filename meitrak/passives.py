# ==========================================================================
# passives.py  Resistor and capacitor values at a corner
# ==========================================================================
import math
import re

from meitrak.bench import BenchError, run_ngspice, write_deck

DEVICE_KEYS = ("w", "l", "b", "ps", "m")


def instance_params(netlist, cell, instance):
    text = netlist.read_text().lower()
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S)
    if not body:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    line = re.search(rf"^{instance}\s+(.*(?:\n\+.*)*)", body.group(0), re.M)
    if not line:
        raise BenchError(f"no instance {instance} in {cell}")
    params = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", line.group(1).replace("\n+", " ")))
    return {k: v for k, v in params.items() if k in DEVICE_KEYS}


def printed_ohms(corner, name, lines, control, what):
    """Runs a one-point deck that prints ohms, and returns the value."""
    deck = write_deck(corner, name, lines, control + ["print ohms"])
    log, _, _ = run_ngspice(deck, 5)
    found = re.search(r"^ohms\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not found:
        raise BenchError(f"{what} deck printed no value")
    return float(found.group(1))


def rppd_ohms(corner, params):
    """DC resistance of one rppd at this corner, from a one-line deck."""
    values = " ".join(f"{k}={v}" for k, v in params.items())
    lines = ["vtest a 0 0.1", f"xr a 0 0 rppd {values}"]
    control = ["op", "let ohms = 0.1 / abs(i(vtest))"]
    return printed_ohms(corner, "rc_value", lines, control, "resistor")


def dac2_resistance(corner):
    """Effective DAC2 resistance, from int2 held in its loop with the DAC ends at +-0.25 V."""
    lines = [f"vsup vdd 0 {corner.vdd}", f"vcms vcm 0 {corner.vcm}",
             "ibias vdd ib 20u", "rbias vdd ib 1meg",
             f"vdp dp 0 {corner.vcm + 0.25}", f"vdn dn 0 {corner.vcm - 0.25}",
             "x1 vcm vcm dp dn sp sn sp sn outp outn cm cm ib vcm vdd vdd 0 int2"]
    control = ["op", "let ohms = (v(dp) - v(sn)) / abs(i(vdp))"]
    return printed_ohms(corner, "rdac2_value", lines, control, "DAC2 resistance")


# ---- several devices in one run ---------------------------------------------

PROBE_HZ = 1e6


def device_values(corner, devices):
    """Ohms of rppd and farads of cap_cmim devices, one deck for all.

    devices maps a name to (model, params). Each resistor gets 0.1 V at DC,
    each capacitor 1 V at 1 MHz.
    """
    lines = []
    control = ["op"]
    caps = []
    for index, (name, (model, params)) in enumerate(devices.items()):
        values = " ".join(f"{k}={v}" for k, v in params.items())
        if model == "rppd":
            lines += [f"vr{index} r{index} 0 0.1", f"xr{index} r{index} 0 0 rppd {values}"]
            control.append(f"let value{index} = 0.1 / abs(i(vr{index}))")
            control.append(f"print value{index}")
        elif model == "cap_cmim":
            lines += [f"vc{index} c{index} 0 dc 0 ac 1", f"xc{index} c{index} 0 cap_cmim {values}"]
            caps.append(index)
        else:
            raise BenchError(f"{name}: unknown device model {model}")
    if caps:
        control.append(f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}")
        for index in caps:
            control.append(f"let value{index} = abs(i(vc{index})) / (2 * pi * {PROBE_HZ:g})")
            control.append(f"print value{index}")
    deck = write_deck(corner, "passives", lines, control)
    log, _, _ = run_ngspice(deck, 5)
    return read_values(log, list(devices))


def read_values(log, names):
    found = dict(re.findall(r"^value(\d+)\s*=\s*([-+0-9.eE]+)", log, re.M))
    result = {}
    for index, name in enumerate(names):
        if str(index) not in found:
            raise BenchError(f"passives deck printed no value for {name}")
        value = float(found[str(index)])
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"passives deck gave {value} for {name}")
        result[name] = value
    return result
