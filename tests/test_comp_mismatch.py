# ==========================================================================
# test_comp_mismatch.py  Parsing and spread of the comp_block samples
# ==========================================================================
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("comp_mismatch", ROOT / "scripts" / "comp_mismatch.py")
comp_mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(comp_mismatch)


def write_run(folder, value):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"charge_error_pct = 9.0\nresidue_pct = 0.1\n"
                                    f"charge_error_pct = {value}\n")


# ---- logs ----------------------------------------------------------------

def test_last_value_is_taken():
    text = "charge_error_pct = 1.5\nother = 3\ncharge_error_pct = 2.5e+00\n"
    assert comp_mismatch.log_value(text, "charge_error_pct") == 2.5


def test_missing_or_garbled_value_fails():
    with pytest.raises(comp_mismatch.MismatchError):
        comp_mismatch.log_value("residue_pct = 0.1\n", "charge_error_pct")
    with pytest.raises(comp_mismatch.MismatchError):
        comp_mismatch.log_value("charge_error_pct = nan\n", "charge_error_pct")


def test_samples_are_read_from_their_folders(tmp_path):
    for seed, value in enumerate((1.0, 3.0, 2.0), start=1):
        write_run(tmp_path / "spec" / "comp_block" / f"typ_sample_{seed}", value)
    assert comp_mismatch.sample_values(tmp_path, "typ", 3) == [1.0, 3.0, 2.0]


def test_missing_sample_fails(tmp_path):
    write_run(tmp_path / "spec" / "comp_block" / "typ_sample_1", 1.0)
    with pytest.raises(comp_mismatch.MismatchError):
        comp_mismatch.sample_values(tmp_path, "typ", 2)


# ---- statistics ----------------------------------------------------------

def test_spread_known_answer():
    mean, sigma, worst = comp_mismatch.spread([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0])
    assert mean == pytest.approx(5.0)
    assert sigma == pytest.approx(2.138090, rel=1e-5)
    assert worst == 9.0


def test_worst_in_either_order():
    assert comp_mismatch.spread([1.0, 8.0])[2] == 8.0
    assert comp_mismatch.spread([8.0, 1.0])[2] == 8.0


def test_one_sample_is_not_a_spread():
    with pytest.raises(comp_mismatch.MismatchError):
        comp_mismatch.spread([1.0])


# ---- document ------------------------------------------------------------

def test_doc_judges_both_targets(tmp_path):
    doc = tmp_path / "doc.rst"
    met = comp_mismatch.write_doc(doc, "abc1234", "make comp-mismatch", [1.0, 2.0, 3.0], 2.0,
                                  {"ss_hot": 4.0, "ff_cold": 5.0})
    assert met
    text = doc.read_text()
    assert "abc1234" in text and "make comp-mismatch" in text and "Generated" in text
    assert "5.000, met" in text
    assert not comp_mismatch.write_doc(doc, "abc1234", "make", [1.0, 2.0, 3.0], 2.0,
                                       {"ss_hot": 10.5})
    assert not comp_mismatch.write_doc(doc, "abc1234", "make", [1.0, 3.0, 5.0], 2.0,
                                       {"ss_hot": 4.0})


def test_project_crossing_corners():
    assert comp_mismatch.crossing_corners(ROOT / "signoff" / "crossings" / "meitrak.toml") == [
        "ss_hot", "ff_cold", "ff_hot_low", "ss_hot_wcs", "ff_hot_low_bcs", "ff_wcs", "ss_bcs"]
