# ==========================================================================
# noise.py  Largest noise contributors of the noise bench
# ==========================================================================
"""Reads the integrated-noise plot that the noise deck writes as an ASCII
raw file and prints the devices that add most to the input-referred noise.

The shares are taken from the input-referred totals and not from the output
ones. int1 integrates, so its output noise is weighted by 1/f^2 and an
output share would overstate every flicker source against the resistors."""

import os
import re
import sys

RAW_NAME = "noise_integrated.raw"
TOTAL = "inoise_total"
TOP = 5
SUM_TOLERANCE = 0.01


class NoiseError(ValueError):
    pass


# ---- raw file ------------------------------------------------------------

def read_raw(text):
    """Names and values of a one-point ASCII raw file, in file order."""
    lines = text.splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise NoiseError("no Variables section")
    if header.get("Flags") != "real":
        raise NoiseError(f"flags {header.get('Flags')!r}, need an ASCII real plot")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"bad header: {error}") from None
    if points != 1:
        raise NoiseError(f"{points} points, an integrated plot has one")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.strip("\n").split("\t")
        if len(fields) < 4 or fields[1] != str(len(names)):
            raise NoiseError(f"bad variable line {line!r}")
        match = re.fullmatch(r"v\((.*)\)", fields[2])
        names.append(match.group(1) if match else fields[2])
    if len(names) != count:
        raise NoiseError(f"{len(names)} of {count} variables")

    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise NoiseError("no Values section after the variables")
    values = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            values.append(float(fields[-1]))
        except ValueError:
            raise NoiseError(f"bad value line {line!r}") from None
    if len(values) != count:
        raise NoiseError(f"{len(values)} values for {count} variables")
    return list(zip(names, values))


# ---- contributors --------------------------------------------------------

def device_name(entry):
    """xint1.xm1p from n.xint1.xm1p.nsg13_lv_nmos or r.xint1.xc1p1.r1."""
    match = re.fullmatch(r"[a-z]\.(.+)\.[^.]+", entry)
    return match.group(1) if match else entry


def contributors(entries):
    """Devices with their integrated noise and share of the total power.

    ngspice lists every device's total and then its parts under the same
    name with a suffix (_flicker, _thermal, ' body thermal noise'). Only the
    totals are kept, and their powers must add up to the plot's total. The
    parts are not used because ngspice-45 gets some of them wrong for OSDI
    devices (the input-referred _idid part of a MOS holds its output total)."""
    values = dict(entries)
    if TOTAL not in values:
        raise NoiseError(f"no {TOTAL} in the plot")
    total = values[TOTAL]
    if not total > 0:
        raise NoiseError(f"{TOTAL} is {total}")

    prefix = TOTAL + "_"
    parts = [(name[len(prefix):], value) for name, value in entries if name.startswith(prefix)]
    known = {name for name, _ in parts}

    def is_part(name):
        return any(name[cut] in "_ " and name[:cut] in known for cut in range(1, len(name)))

    devices = [(name, value) for name, value in parts if not is_part(name)]
    if not devices:
        raise NoiseError("no device totals in the plot")
    if any(value < 0 for _, value in devices):
        raise NoiseError("negative device noise")
    power = sum(value * value for _, value in devices)
    if abs(power / (total * total) - 1.0) > SUM_TOLERANCE:
        raise NoiseError(f"device totals add up to {power / total ** 2:.4f} of the total power")

    ranked = sorted(devices, key=lambda item: -item[1])
    return [(device_name(name), value, 100.0 * value * value / (total * total))
            for name, value in ranked]


def report(entries, top=TOP):
    lines = []
    for rank, (device, value, share) in enumerate(contributors(entries)[:top], start=1):
        lines.append(f"noise contributor {rank}: {device}, {value * 1e6:.2f} uVrms")
        lines.append(f"noise_top{rank}_pct = {share:.2f}")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, RAW_NAME)
    try:
        with open(path) as raw:
            entries = read_raw(raw.read())
        lines = report(entries)
    except (OSError, NoiseError) as error:
        print(f"noise contributors: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
