"""kascal.theory against Table 1 of Tiew and Geiger (calculated), all 40 entries to 4 decimals."""
from pathlib import Path

import pytest

from kascal import theory

TABLE1 = Path(__file__).parent / "fixtures" / "tiew_geiger_table1.txt"


def test_table1_all_40_entries():
    table = theory.parse_table(TABLE1.read_text(encoding="utf-8"))
    assert len(table) == 40
    for (k, theta), value in table.items():
        assert round(theory.closed_form(theta, k), 4) == pytest.approx(value, abs=1e-12), (k, theta)


def test_architecture_figures():
    # architecture 1.1: 0.0489 at theta = 0.995 and -0.0511 at theta = 1.005, k = 10, per volt
    assert theory.closed_form(0.995, 10) == pytest.approx(0.04889, abs=1e-5)
    assert theory.closed_form(1.005, 10) == pytest.approx(-0.05114, abs=1e-5)
    # the error limit: 0.25 % of 10 * 0.3 V is 7.5 mV
    assert 0.0025 * 10 * 0.3 == pytest.approx(7.5e-3)


@pytest.mark.parametrize("theta", [0.99, 0.995, 1.0, 1.005, 1.01])
def test_recurrence_equals_closed_form(theta):
    for k in range(11):
        assert theory.recurrence(theta, k, 0.3) == pytest.approx(theory.closed_form(theta, k, 0.3), abs=1e-15)


def test_sense_and_scale():
    # theta < 1 steps up, theta > 1 down, and dV scales with V_IN
    assert theory.closed_form(0.995, 1, 0.3) == pytest.approx(0.0015)
    assert theory.closed_form(1.005, 1, 0.3) == pytest.approx(-0.0015)
    assert theory.closed_form(1.0, 10, 0.3) == 0.0


@pytest.mark.parametrize("k,theta", [(-1, 1.0), (1.5, 1.0), (1, 0.0), (1, -1.0)])
def test_bad_arguments(k, theta):
    with pytest.raises(ValueError):
        theory.closed_form(theta, k)


@pytest.mark.parametrize("text", [
    "",                                                  # missing
    "# only a comment\n",
    "k \\ theta 0.995\n",                                # header, no rows
    "0.995 0.99\n1 0.005 0.01\n",                        # no header
    "k \\ theta 0.995 0.99\n1 0.0050\n",                 # short row
    "k \\ theta 0.995 0.99\n1 0.0050 O.0100\n",          # letter O for zero
    "k \\ theta 0.995\n1 0.005\n1 0.005\n",              # k twice
    "k \\ theta\n1\n",                                   # no theta
])
def test_garbled_table_fails(text):
    with pytest.raises(ValueError):
        theory.parse_table(text)
