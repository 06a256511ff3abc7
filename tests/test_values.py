"""kascal.values: signoff's values.csv read with the csv module, a quoted Monte Carlo place whole;
a missing file, a missing column and a value that is no number fail."""
import pytest

import cases
from kascal import values

HEAD = "row,where,value,unit,netlist\n"


def test_quoted_monte_carlo_place_is_one_field():
    got = values.read(cases.path("signoff_values_quoted.csv"))
    assert got[("mc_yield", "ss_wcs_1v08, mean of 40 samples")] == 0.95
    assert got[("ota_gain", "tt_1v20")] == 66.03 and got[("ota_pm", "ss_wcs_1v08")] == 73.9
    assert len(got) == 15


def test_columns_found_by_name(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("netlist,value,where,row\nlayout,1.5,tt_1v20,ota_gain\n")
    assert values.read(path) == {("ota_gain", "tt_1v20"): 1.5}


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        values.read(tmp_path / "values.csv")


@pytest.mark.parametrize("column", ["row", "where", "value"])
def test_missing_column_fails(tmp_path, column):
    path = tmp_path / "values.csv"
    names = ["row", "where", "value", "unit", "netlist"]
    cells = ["ota_gain", "tt_1v20", "66.03", "dB", "layout"]
    keep = [i for i, name in enumerate(names) if name != column]
    path.write_text(",".join(names[i] for i in keep) + "\n" + ",".join(cells[i] for i in keep) + "\n")
    with pytest.raises(ValueError, match="no column %s" % column):
        values.read(path)


@pytest.mark.parametrize("value", ["x", "", "66.03 dB", "nan", "inf"])
def test_value_that_is_no_number_fails(tmp_path, value):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "ota_gain,tt_1v20,66.03,dB,layout\nota_gain,ss_wcs_1v08,%s,dB,layout\n" % value)
    with pytest.raises(ValueError, match="line 3: ota_gain at ss_wcs_1v08 has no number"):
        values.read(path)


@pytest.mark.parametrize("line", ['mc_yield,ss_wcs_1v08, mean of 40 samples,0.95,,layout',
                                  'ota_gain,tt_1v20,66.03,dB'], ids=["unquoted_comma", "short"])
def test_line_of_another_length_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + line + "\n")
    with pytest.raises(ValueError, match="fields, the header has 5"):
        values.read(path)


@pytest.mark.parametrize("text", [HEAD + "ota_gain,tt_1v20,66.03,dB,layout\nota_gain,tt_1v20,66.04,dB,layout\n",
                                  HEAD, ""], ids=["twice", "header_only", "empty"])
def test_place_twice_or_no_value_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        values.read(path)
