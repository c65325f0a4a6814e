# ==========================================================================
# model.py  Loop model runs and their spectrum
# ==========================================================================
import argparse
import fcntl
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from meitrak import measure
from meitrak.bench import FS, ROOT, BenchError, resource_seconds

SOURCES = (ROOT / "model" / "sdm_analog.sv", ROOT / "model" / "sdm_model.sv")
BUILD = ROOT / "build" / "model"
FULL_SCALE = 0.5
BAND = 500e3
OSR = 64

# A record of 2^16 clocks after 256 settling clocks from the zero state. The
# sine sits on bin 101 (98.6 kHz), an odd prime, so that the record holds a
# whole number of its periods and its harmonics up to the fifth fall in band.
RECORD = 1 << 16
SETTLE = 256
SINE_BIN = 101
SINE_DBFS = -6.0

# Verilator runs a 2^16-clock record in about 6 s and Icarus (13.0) about
# 220 s on this machine (nominal parameters, 4096 clocks measured, scaled),
# so the standalone model is built with Verilator. sdm_analog compiles in
# both.
VERILATOR = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint",
             "-Wno-style", "--top-module", "sdm_model"]


class ModelError(RuntimeError):
    pass


# ---- build and run -----------------------------------------------------------

def build(folder=BUILD):
    """The model executable, rebuilt when a source is newer; a lock keeps two benches apart."""
    folder.mkdir(parents=True, exist_ok=True)
    exe = folder / "vl" / "sdm_model"
    with open(folder / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        newest = max(path.stat().st_mtime for path in SOURCES)
        if not exe.is_file() or exe.stat().st_mtime < newest:
            log = folder / "verilator.log"
            with open(log, "w") as out:
                done = subprocess.run(VERILATOR + ["-Mdir", str(folder / "vl"), "-o", "sdm_model"]
                                      + [str(path) for path in SOURCES],
                                      stdout=out, stderr=subprocess.STDOUT)
            if done.returncode != 0 or not exe.is_file():
                raise ModelError(f"verilator failed, see {log}")
    return exe


def sine_frequency(bin_index=SINE_BIN, clocks=RECORD):
    return bin_index * FS / clocks


def run(params, out, tau_d, amplitude, frequency=0.0, clocks=RECORD, settle=SETTLE, comp=True,
        phase=0.0):
    """One model record; returns the bits and the extremes of v1 and v2.

    phase is the sine's phase in radians at the first clk0 edge after the release.
    """
    exe = build()
    out = Path(out).resolve()
    params = Path(params).resolve()
    args = [str(exe), f"+params={params}", f"+tau_d={tau_d:.6f}", f"+amplitude={amplitude:.9g}",
            f"+frequency={frequency:.9g}", f"+phase={phase:.9g}", f"+clocks={clocks}", f"+settle={settle}",
            f"+comp={1 if comp else 0}", f"+out={out}"]
    done = subprocess.run(args, cwd=out.parent, capture_output=True, text=True)
    if done.returncode != 0 or "fatal" in done.stdout.lower() + done.stderr.lower():
        message = " ".join((done.stdout + done.stderr).split())
        raise ModelError(f"model run failed: {message[-300:]}")
    return read_record(out, clocks)


def read_record(path, clocks):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing model record {path}")
    bits = []
    extremes = {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            fields = line[1:].split()
            if len(fields) != 2:
                raise ModelError(f"bad line {line!r} in {path.name}")
            extremes[fields[0]] = float(fields[1])
        elif line.strip() in ("0", "1"):
            bits.append(int(line))
        else:
            raise ModelError(f"bad line {line!r} in {path.name}")
    if len(bits) != clocks:
        raise ModelError(f"{path.name}: {len(bits)} bits, expected {clocks}")
    for name in ("v1_max", "v1_min", "v2_max", "v2_min"):
        if name not in extremes or not math.isfinite(extremes[name]):
            raise ModelError(f"{path.name}: no {name}")
    return np.array(bits), extremes


# ---- spectrum ----------------------------------------------------------------

def sndr_db(bits, sine_bin, band_bins, signal_half=3, dc_bins=3):
    """In-band SNDR of a coherent sine in a 0/1 bitstream."""
    data = np.asarray(bits, dtype=float)
    if data.ndim != 1 or not np.all((data == 0) | (data == 1)):
        raise measure.MeasureError("bits must be 0 or 1")
    return wave_sndr_db(2 * data - 1, sine_bin, band_bins, signal_half, dc_bins)


def wave_sndr_db(wave, sine_bin, band_bins, signal_half=3, dc_bins=3):
    """In-band SNDR of a coherent sine, Hann window.

    The signal takes sine_bin +- signal_half, DC the bins below dc_bins, and
    every other bin from dc_bins to band_bins counts as noise and distortion.
    """
    data = np.asarray(wave, dtype=float)
    if data.ndim != 1 or data.size < 4 * band_bins or not np.all(np.isfinite(data)):
        raise measure.MeasureError("record too short for the band, or not finite")
    if not dc_bins + signal_half <= sine_bin <= band_bins - signal_half:
        raise measure.MeasureError("sine bin outside the band")
    spectrum = np.abs(np.fft.rfft(data * np.hanning(data.size))) ** 2
    signal = spectrum[sine_bin - signal_half:sine_bin + signal_half + 1].sum()
    band = spectrum[dc_bins:band_bins + 1].sum()
    noise = band - signal
    if not noise > 0:
        raise measure.MeasureError("no noise in the band")
    return float(10 * np.log10(signal / noise))


def band_bins(clocks=RECORD):
    return int(BAND * clocks / FS)


def sine_sndr(params, out, tau_d, comp=True, dbfs=SINE_DBFS, clocks=RECORD, sine_bin=SINE_BIN):
    amplitude = 10 ** (dbfs / 20)
    bits, extremes = run(params, out, tau_d, amplitude, sine_frequency(sine_bin, clocks),
                         clocks=clocks, comp=comp)
    return sndr_db(bits, sine_bin, band_bins(clocks)), extremes


# ---- parameter files -----------------------------------------------------------

def write_params(path, values, title):
    lines = [f"# {title}"]
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
        lines.append(f"{name:<15} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 2:
            raise ModelError(f"{path}:{number}: expected a name and a value")
        try:
            values[text[0]] = float(text[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: bad value {text[1]!r}") from None
    return values


# ---- command line ------------------------------------------------------------------

def parse_input(text):
    """dc:SHARE (of full scale) or sine:DBFS."""
    kind, _, value = text.partition(":")
    try:
        number = float(value)
    except ValueError:
        raise ModelError(f"bad input {text!r}, use dc:0.25 or sine:-6") from None
    if kind not in ("dc", "sine"):
        raise ModelError(f"bad input {text!r}, use dc:0.25 or sine:-6")
    return kind, number


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the loop model once.")
    parser.add_argument("--input", default="sine:-6")
    parser.add_argument("--params", default=str(ROOT / "model" / "nominal.params"))
    parser.add_argument("--tau", type=float, help="loop delay in Ts (default: tau_d of the file)")
    parser.add_argument("--clocks", type=int, default=RECORD)
    parser.add_argument("--comp", type=int, default=1)
    parser.add_argument("--out", default=str(BUILD / "run.bits"))
    args = parser.parse_args(argv)
    try:
        kind, number = parse_input(args.input)
        params = Path(args.params).resolve()
        tau = args.tau if args.tau is not None else read_params(params).get("tau_d", 0.5)
        started = resource_seconds()
        if kind == "sine":
            bits, extremes = run(params, Path(args.out).resolve(), tau, 10 ** (number / 20),
                                 sine_frequency(SINE_BIN, args.clocks), clocks=args.clocks,
                                 comp=bool(args.comp))
        else:
            bits, extremes = run(params, Path(args.out).resolve(), tau, number,
                                 clocks=args.clocks, comp=bool(args.comp))
        print(f"tau_d {tau:.3f} Ts, compensation {'on' if args.comp else 'off'}, {args.clocks} clocks")
        print(f"weighted mean {measure.triangular_mean(bits):+.5f} FS")
        print(f"int1 peaks {extremes['v1_min']:+.4f} V, {extremes['v1_max']:+.4f} V")
        print(f"int2 peaks {extremes['v2_min']:+.4f} V, {extremes['v2_max']:+.4f} V")
        if kind == "sine":
            print(f"SNDR {sndr_db(bits, SINE_BIN, band_bins(args.clocks)):.2f} dB "
                  f"(bin {SINE_BIN}, band {band_bins(args.clocks)} bins)")
        else:
            print("SNDR not computed for a DC input")
        print(f"cpu {resource_seconds() - started:.1f} s")
    except (ModelError, BenchError, measure.MeasureError, OSError) as error:
        print(f"model run failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
