# ==========================================================================
# test_noise.py  Known-answer tests of the noise contributors
# ==========================================================================
import pytest

from meitrak import noise


def raw_text(entries, flags="real", points=1):
    head = ["Title: noise test", "Plotname: Integrated Noise", f"Flags: {flags}",
            f"No. Variables: {len(entries)}", f"No. Points: {points}", "Variables:"]
    names = [f"\t{index}\tv({name})\tvoltage" for index, (name, _) in enumerate(entries)]
    values = [f" 0\t{entries[0][1]:.12e}"] + [f"\t{value:.12e}" for _, value in entries[1:]]
    return "\n".join(head + names + ["Values:"] + values) + "\n"


# Pair 3 uV, capacitor series resistor 4 uV, total 5 uV: shares 36 and 64 %.
PLOT = [
    ("onoise_total_n.xint1.xm1p.nsg13_lv_nmos", 7e-3),
    ("inoise_total", 5e-6),
    ("inoise_total_n.xint1.xm1p.nsg13_lv_nmos", 3e-6),
    ("inoise_total_n.xint1.xm1p.nsg13_lv_nmos_flicker", 0.0),
    ("inoise_total_n.xint1.xm1p.nsg13_lv_nmos_flicker", 2.9e-6),
    ("inoise_total_n.xint1.xm1p.nsg13_lv_nmos_idid", 7e-3),
    ("inoise_total_r.xint1.xc1p1.r1", 4e-6),
    ("inoise_total_r.xint1.xc1p1.r1_thermal", 4e-6),
    ("inoise_total_n.xint1.xrinp.nr1", 0.0),
    ("inoise_total_n.xint1.xrinp.nr1_body thermal noise", 0.0),
    ("onoise_total", 9e-3),
]


def test_known_shares_in_both_orders():
    for entries in (PLOT, [PLOT[0], PLOT[1]] + PLOT[6:8] + PLOT[2:6] + PLOT[8:]):
        ranked = noise.contributors(noise.read_raw(raw_text(entries)))
        assert [name for name, _, _ in ranked] == ["xint1.xc1p1", "xint1.xm1p", "xint1.xrinp"]
        assert ranked[0][1] == pytest.approx(4e-6)
        assert [share for _, _, share in ranked] == pytest.approx([64.0, 36.0, 0.0], abs=1e-6)


def test_report_lines():
    lines = noise.report(noise.read_raw(raw_text(PLOT)), top=2)
    assert lines == ["noise contributor 1: xint1.xc1p1, 4.00 uVrms", "noise_top1_pct = 64.00",
                     "noise contributor 2: xint1.xm1p, 3.00 uVrms", "noise_top2_pct = 36.00"]


def test_device_names():
    assert noise.device_name("n.xint1.xm4p.nsg13_lv_pmos") == "xint1.xm4p"
    assert noise.device_name("r.xint2.xc2p1.r1") == "xint2.xc2p1"
    assert noise.device_name("rdac1n") == "rdac1n"


def test_totals_that_do_not_add_up_fail():
    doubled = [(name, 2 * value if name == "inoise_total" else value) for name, value in PLOT]
    with pytest.raises(noise.NoiseError):
        noise.contributors(noise.read_raw(raw_text(doubled)))


def test_garbled_plots_fail():
    with pytest.raises(noise.NoiseError):
        noise.contributors(noise.read_raw(raw_text(PLOT[2:])))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(raw_text(PLOT).rsplit("\n", 3)[0])
    with pytest.raises(noise.NoiseError):
        noise.read_raw(raw_text(PLOT, flags="complex"))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(raw_text(PLOT, points=74))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(raw_text(PLOT).replace("\t4.000000000000e-06", "\tgarbage", 1))
    with pytest.raises(noise.NoiseError):
        noise.read_raw("")


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main() == 1
    (tmp_path / noise.RAW_NAME).write_text(raw_text(PLOT))
    assert noise.main() == 0
    assert "noise_top1_pct = 64.00" in capsys.readouterr().out
