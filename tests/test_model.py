# ==========================================================================
# test_model.py  Loop model spectrum, records and a short Icarus run
# ==========================================================================
import shutil
import subprocess

import numpy as np
import pytest

from meitrak import measure, model
from meitrak.bench import ROOT


# ---- spectrum ------------------------------------------------------------------

def noisy_sine(amplitude, sigma, size=1 << 14, sine_bin=25, seed=3):
    rng = np.random.default_rng(seed)
    n = np.arange(size)
    return amplitude * np.sin(2 * np.pi * sine_bin * n / size) + sigma * rng.standard_normal(size)


def test_sndr_known_white_noise():
    size, band = 1 << 14, 128
    for sigma in (1e-3, 2e-3):
        wave = noisy_sine(0.5, sigma, size)
        in_band = sigma ** 2 * (band - 2 - 7) / (size / 2)
        expected = 10 * np.log10(0.125 / in_band)
        assert model.wave_sndr_db(wave, 25, band) == pytest.approx(expected, abs=0.5)


def test_sndr_bits_only():
    with pytest.raises(measure.MeasureError):
        model.sndr_db(np.full(1 << 12, 0.5), 25, 128)


def test_sndr_sine_outside_band_fails():
    with pytest.raises(measure.MeasureError):
        model.wave_sndr_db(noisy_sine(0.5, 1e-3), 200, 128)


def test_coherent_frequency():
    assert model.sine_frequency(101, 1 << 16) == pytest.approx(98632.8125)


# ---- records and parameter files -------------------------------------------------------

def test_record_read(tmp_path):
    path = tmp_path / "run.bits"
    path.write_text("1\n0\n1\n# v1_max 0.3\n# v1_min -0.2\n# v2_max 0.1\n# v2_min -0.1\n")
    bits, extremes = model.read_record(path, 3)
    assert list(bits) == [1, 0, 1]
    assert extremes["v1_min"] == pytest.approx(-0.2)


def test_record_short_or_garbled_fails(tmp_path):
    path = tmp_path / "run.bits"
    path.write_text("1\n0\n# v1_max 0.3\n# v1_min -0.2\n# v2_max 0.1\n# v2_min -0.1\n")
    with pytest.raises(model.ModelError):
        model.read_record(path, 3)
    path.write_text("1\n0\n2\n# v1_max 0.3\n# v1_min -0.2\n# v2_max 0.1\n# v2_min -0.1\n")
    with pytest.raises(model.ModelError):
        model.read_record(path, 3)
    path.write_text("1\n0\n1\n# v1_max 0.3\n# v2_max 0.1\n# v2_min -0.1\n")
    with pytest.raises(model.ModelError):
        model.read_record(path, 3)
    with pytest.raises(model.ModelError):
        model.read_record(tmp_path / "missing.bits", 3)


def test_params_round_trip_and_garbled(tmp_path):
    path = tmp_path / "corner.params"
    model.write_params(path, {"r_in": 9961.3, "charge_gain": -0.98}, "test")
    assert model.read_params(path) == pytest.approx({"r_in": 9961.3, "charge_gain": -0.98})
    path.write_text("r_in 10k\n")
    with pytest.raises(model.ModelError):
        model.read_params(path)
    with pytest.raises(model.ModelError):
        model.write_params(path, {"r_in": float("nan")}, "test")


def test_input_parse():
    assert model.parse_input("dc:0.25") == ("dc", 0.25)
    assert model.parse_input("sine:-6") == ("sine", -6.0)
    for bad in ("dc", "ramp:1", "sine:x"):
        with pytest.raises(model.ModelError):
            model.parse_input(bad)


# ---- a short run in Icarus ----------------------------------------------------------------

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
@pytest.mark.parametrize("share", [0.25, -0.5])
def test_icarus_dc_mean(tmp_path, share):
    vvp = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(p) for p in model.SOURCES],
                   check=True)
    out = tmp_path / "dc.bits"
    subprocess.run(["vvp", "-n", str(vvp), f"+params={ROOT / 'model' / 'nominal.params'}",
                    "+tau_d=0.5", f"+amplitude={share}", "+clocks=256", "+settle=32",
                    f"+out={out}"], check=True, capture_output=True)
    bits, extremes = model.read_record(out, 256)
    assert measure.triangular_mean(bits) == pytest.approx(share, abs=0.01)
    assert 0 < extremes["v1_max"] < 0.8 and -0.8 < extremes["v1_min"] < 0
