"""benches/studies/ota_layout.py: the worst-corner pick and the values.csv reader of doc/ota_layout.md."""
import importlib.util
from pathlib import Path

import pytest

import cases

PATH = Path(__file__).resolve().parents[1] / "benches" / "studies" / "ota_layout.py"
spec = importlib.util.spec_from_file_location("ota_layout_study", PATH)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


@pytest.mark.parametrize("by_corner", [{"tt": 63.2, "ss": 63.1}, {"ss": 63.1, "tt": 63.2}])
def test_worst_is_the_least_figure_in_either_order(by_corner):
    assert study.worst("ota_gain", by_corner) == "ss"


@pytest.mark.parametrize("by_corner", [{"tt": 0.27, "ss": 0.39}, {"ss": 0.39, "tt": 0.27}])
def test_worst_settle_is_the_longest_in_either_order(by_corner):
    assert study.worst("bias_settle", by_corner) == "ss"


def test_values_reads_signoffs_csv():
    # one row in the columns of signoff's spec/values.csv
    assert study.values(cases.path("signoff_values.csv")) == {("ota_gain", "tt_1v20"): 66.03}


def test_values_reads_a_quoted_monte_carlo_place():
    path = cases.path("signoff_values_quoted.csv")
    # split on commas, mc_yield's place read '"ss_wcs_1v08' and its value ' mean of 40 samples"'
    line = next(l for l in path.read_text().splitlines() if l.startswith("mc_yield,"))
    assert line.split(",")[1:3] == ['"ss_wcs_1v08', ' mean of 40 samples"']
    got = study.values(path)
    assert got[("mc_yield", "ss_wcs_1v08, mean of 40 samples")] == 0.95
    assert got[("ota_gain", "ss_wcs_1v08")] == 63.12 and got[("bias_settle", "tt_1v20")] == 0.27
    assert len(got) == 15


def test_table_beside_a_monte_carlo_row(capsys):
    path = str(cases.path("signoff_values_quoted.csv"))
    study.table(path, path)
    out = capsys.readouterr().out
    assert "| ss_wcs_1v08 | 63.12 | 63.12 | 19.80 | 19.80 | 73.90 | 73.90 | 70.10 | 70.10 |" in out
    assert "| bias_settle (us) | 0.390 | ss_wcs_1v08 | 0.390 | ss_wcs_1v08 | +0.00 % |" in out
    assert "mean of" not in out


@pytest.mark.parametrize("text", ["", "a,b,c\n", "row,where,value,unit\nota_gain,tt_1v20,x,dB\n"])
def test_values_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises((SystemExit, ValueError)):
        study.values(path)


def test_values_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        study.values(tmp_path / "none.csv")
