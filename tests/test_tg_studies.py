"""benches/studies/tg_studies.py: each edit lands exactly once on the bench it edits, and a
missing or garbled figure stops the study (doc/tgate.md, runs D to G)."""
import importlib.util
from pathlib import Path

import pytest

import cases

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("tg_studies", ROOT / "benches/studies/tg_studies.py")
tg_studies = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tg_studies)


@pytest.mark.parametrize("variant", [v for v, change in tg_studies.SENS_VARIANTS.items() if change])
def test_each_sens_edit_lands_once_on_tg_inject(variant):
    text = (ROOT / "benches/tg_inject.sp").read_text()
    edited = tg_studies.edit(text, *tg_studies.SENS_VARIANTS[variant])
    assert edited != text


@pytest.mark.parametrize("variant, clkb_edge", [("late20", "{t0 + 20p}"), ("late50", "{t0 + 50p}"), ("early50", "{t0 - 50p}")])
def test_skew_moves_clkb_and_not_clk(variant, clkb_edge):
    text = tg_studies.edit((ROOT / "benches/tg_inject.sp").read_text(), *tg_studies.SENS_VARIANTS[variant])
    clkb = [l for l in text.splitlines() if l.startswith("Vclkb ")][0]
    clk = [l for l in text.splitlines() if l.startswith("Vclk ")][0]
    assert clkb_edge in clkb and clkb_edge.replace("}", " + tedge}") in clkb
    assert clk == "Vclk clk 0 pwl(0 {vdd} {t0} {vdd} {t0 + tedge} 0)"


def test_fine_edit_lands_once_on_tg_ron():
    text = (ROOT / "benches/tg_ron.sp").read_text()
    assert "dc Vc 0.35 1.0 0.0005" in tg_studies.edit(text, *tg_studies.FINE)


@pytest.mark.parametrize("count", [0, 2])
def test_edit_not_found_once_fails(count):
    with pytest.raises(tg_studies.StudyError):
        tg_studies.edit("x = 1\n" + ".param tedge = 200p\n" * count, tg_studies.TEDGE, ".param tedge = 1n")


def test_figures_read():
    assert tg_studies.figures("a = 1.5\nb = -2e-3\n", ["a", "b"]) == {"a": 1.5, "b": -2e-3}


@pytest.mark.parametrize("text", ["a = 1.5\n", "a = 1.5\nb = 1x3\n", "a = 1.5\nb = nan\n", "a = 1\nb = inf\n", ""])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(tg_studies.StudyError):
        tg_studies.figures(text, ["a", "b"])


# Lines of ngspice logs, one a line, each an error that must stop a study.
ERROR_LINES = cases.text("ngspice_error_lines.txt").splitlines(keepends=True)
assert ERROR_LINES, "tests/cases/ngspice_error_lines.txt holds no line"


@pytest.mark.parametrize("log", ERROR_LINES)
def test_ngspice_errors_are_seen(log):
    assert tg_studies.ERROR.search(log)
