"""kascal.checks.cap_units: every matched cap_cmim unit is its own m=1 instance (design review R9)."""
import re
from pathlib import Path

import pytest

import cases
from kascal.checks import cap_units

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = sorted((ROOT / "schematics").glob("*.spice"))

UNITS = cases.text("cap_units_m1.spice")


def check(tmp_path, text, name="arr.spice"):
    path = tmp_path / name
    path.write_text(text)
    return cap_units.main([str(path)])


def test_the_project_schematics_pass():
    assert SCHEMATICS, "no schematics found"
    assert cap_units.main([str(p) for p in SCHEMATICS]) == 0


def test_cap_cc8_has_eight_instances_on_each_capacitor():
    units = cap_units.cap_instances((ROOT / "schematics" / "cap_cc8.spice").read_text())
    on = lambda net: [u for u in units if u[2] == "top" and u[3] == net]
    assert len(on("c1b")) == 8 and len(on("c2b")) == 8
    assert all(u[4] == 1.0 for u in on("c1b") + on("c2b"))


def test_an_m8_copy_of_cap_cc8_fails(tmp_path):
    # cap_cc8 as it was before R9: C1 and C2 one m=8 line each
    text = (ROOT / "schematics" / "cap_cc8.spice").read_text()
    for cap in ("C1", "C2"):
        text = re.sub(r"(X%s_1 .*)\n" % cap, r"\1 m=8\n", text)
        text = re.sub(r"X%s_[2-8] .*\n" % cap, "", text)
    assert text.count("m=8") == 2
    assert check(tmp_path, text, "cap_cc8.spice") == 1


def test_units_and_a_dummy_line_pass(tmp_path):
    assert check(tmp_path, UNITS) == 0


@pytest.mark.parametrize("m, code", [("1", 0), ("1.0", 0), ("2", 1), ("1.001", 1), ("0.5", 1), ("8", 1)])
def test_m_just_past_one_fails(tmp_path, m, code):
    assert check(tmp_path, UNITS.replace("m=1\n", "m=%s\n" % m)) == code


@pytest.mark.parametrize("line", [
    "XC1 top c1b cap_cmim w=12e-6 l=12e-6 M=8",
    "XC1 top c1b cap_cmim w=12e-6 l=12e-6 m = 8",
    "XC1 top c1b cap_cmim w=12e-6 l=12e-6 m='8'",
    "XC1 top c1b cap_cmim w=12e-6 l=12e-6\n+ m=8",
    "xc1 TOP c1b CAP_CMIM w=12e-6 l=12e-6 m=8",
])
def test_m8_in_other_spellings_fails(tmp_path, line):
    assert check(tmp_path, UNITS + line + "\n") == 1


def test_a_matched_cap_to_vss_with_m_fails(tmp_path):
    # only a cap with both plates on one net is a dummy
    assert check(tmp_path, UNITS + "XC3 top VSS cap_cmim w=12e-6 l=12e-6 m=4\n") == 1


def test_commented_m8_line_is_not_an_instance(tmp_path):
    assert check(tmp_path, UNITS + "* XC1 top c1b cap_cmim w=12e-6 l=12e-6 m=8\n") == 0


@pytest.mark.parametrize("line", [
    "XC1 top c1b cap_cmim w=12e-6 l=12e-6 m={nunits}",     # an m that is no plain number
    "XC1 top cap_cmim w=12e-6 l=12e-6",                    # one net
    "XC1 top c1b VSS cap_cmim w=12e-6 l=12e-6",            # three nets
    "XC1 top c1b cap_cmim other w=12e-6 l=12e-6",          # cap_cmim not the model name
    "+ m=8",                                               # continuation of nothing (first line)
])
def test_garbled_instance_fails(tmp_path, line):
    text = line + "\n" + UNITS if line.startswith("+") else UNITS + line + "\n"
    assert check(tmp_path, text) == 1


def test_missing_file_fails(tmp_path):
    assert cap_units.main([str(tmp_path / "none.spice")]) == 1


def test_xschem_schematic_is_not_judged(tmp_path):
    assert check(tmp_path, "v {xschem version=3.4.5}\n", "arr.sch") == 1


def test_no_file_named_fails():
    assert cap_units.main([]) == 1
