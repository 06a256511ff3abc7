"""The block's plain decks (benches/supply.sp) run whole by ngspice on a stand-in with a known
answer (tests/cases/supply_standin.sp); benches/ratio.sp is run the same way by the ideal bench
(tests/test_ideal_bench.py)."""
import os

import pytest

import cases
from kascal import figures
from test_bench_decks import run as run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def deck_body(name):
    """A bench deck without its title line (signoff adds the header in its place)."""
    with open(os.path.join(ROOT, "benches", name)) as f:
        return f.read().split("\n", 1)[1]


def run(tmp_path, circuit, deck, vdd=1.2):
    return run_deck(tmp_path, ".param vdd=%g\n%s" % (vdd, circuit), deck_body(deck))


def test_supply_cycle_average(tmp_path):
    got = figures.read(run(tmp_path, cases.text("supply_standin.sp"), "supply.sp"), ["idd_ua", "idd_peak_ua"])
    assert got["idd_ua"] == pytest.approx(122.5, abs=0.2)
    assert got["idd_peak_ua"] == pytest.approx(150.0, abs=0.2)


def test_supply_no_block_fails(tmp_path):
    # without the block's subcircuit ngspice stops and prints no figure: never a zero
    with pytest.raises(ValueError):
        figures.read(run(tmp_path, "", "supply.sp"), ["idd_ua"])
