"""benches/studies/tran_step.py: the deck with only its tran line changed, a move held to a tenth of its
row's margin (just within and just past, in both orders), and inputs it can't read."""
import importlib.util
import shutil
from pathlib import Path

import pytest

import cases

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("tran_step", ROOT / "benches" / "studies" / "tran_step.py")
tran_step = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tran_step)

DECK = "* title\nV1 a 0 1\n.control\ntran 0.5n 10.5u 0 10n\nlet x = 1\n.endc\n.end\n"


def test_only_the_tran_line_changes():
    other = tran_step.with_tran(DECK, "tran 0.5n 10.5u 0 2n")
    assert other == DECK.replace("tran 0.5n 10.5u 0 10n", "tran 0.5n 10.5u 0 2n")


@pytest.mark.parametrize("deck", [DECK.replace("tran 0.5n 10.5u 0 10n\n", ""), DECK.replace("let x = 1", "tran 1n 2u")])
def test_no_tran_or_two_fail(deck):
    with pytest.raises(tran_step.StudyError):
        tran_step.with_tran(deck, "tran 1n 1u")


def test_margin_to_the_nearer_limit():
    assert tran_step.margin(-0.187, (-0.25, 0.25)) == pytest.approx(0.063)
    assert tran_step.margin(0.41, (None, 20)) == pytest.approx(19.59)
    assert tran_step.margin(-5.0, (0, None)) == pytest.approx(-5.0)
    with pytest.raises(tran_step.StudyError):
        tran_step.margin(1.0, (None, None))


# ratio_error at -0.187 %: margin 0.063 %, a tenth of it 0.0063 %; the smaller margin of the two runs counts
@pytest.mark.parametrize("move, within", [(0.0062, True), (-0.0057, True), (-0.0059, False), (0.0064, False)])
def test_move_against_a_tenth_of_the_margin_in_both_orders(move, within):
    bounds = (-0.25, 0.25)
    before, after = -0.187, -0.187 + move
    assert tran_step.judge("err_pct", "ratio_error", before, after, bounds)[1] is within
    assert tran_step.judge("err_pct", "ratio_error", after, before, bounds)[1] is within


# resolve_0999 (0.005 to 0.015) missed at -0.0088 V/V: a move keeps its verdict, or fails in either order
@pytest.mark.parametrize("after, within", [(-0.0087, True), (0.0051, False)])
def test_a_missed_row_must_stay_missed(after, within):
    bounds = (0.005, 0.015)
    assert tran_step.judge("dv10_per_vin", "resolve_0999", -0.0088, after, bounds)[1] is within
    assert tran_step.judge("dv10_per_vin", "resolve_0999", after, -0.0088, bounds)[1] is within


def test_limits_of_the_rows_it_names():
    bounds = tran_step.limits()
    tags = {"theta": ("0995", "1005"), "resolve": ("0999", "1001")}
    for bench, rows in tran_step.ROWS.items():
        for _, row in rows:
            for tag in tags.get(bench, ("",)):
                assert not row or row.format(tag=tag) in bounds


def standin(tmp_path):
    folder = tmp_path / "spec" / "ratio" / "tt_1v20"
    folder.mkdir(parents=True)
    shutil.copy(cases.path("tran_step_standin.sp"), folder / "run.sp")
    return folder


def test_small_move_passes_and_large_move_fails(tmp_path):
    # the stand-in prints err_pct = 0.1 + 1e-4 x its point count: about +0.0005 % from a 10 to a 9 ns
    # ceiling, +0.085 % at 1 ns, against a tenth of ratio_error's margin near 0.013 %
    folder = standin(tmp_path)
    spice = tmp_path / "spice"
    spice.mkdir()
    assert tran_step.main([str(folder), str(spice), "--tran", "tran 1n 1u 0 9n", "--out", str(tmp_path / "a")]) == 0
    assert tran_step.main([str(folder), str(spice), "--tran", "tran 1n 1u 0 1n", "--out", str(tmp_path / "b")]) == 1


def test_missing_folder_or_unknown_bench_fails(tmp_path):
    assert tran_step.main([str(tmp_path / "spec" / "ratio" / "none"), str(tmp_path), "--tran", "tran 1n 1u"]) == 2
    other = tmp_path / "spec" / "no_bench" / "tt_1v20"
    other.mkdir(parents=True)
    (other / "run.sp").write_text(DECK)
    assert tran_step.main([str(other), str(tmp_path), "--tran", "tran 1n 1u"]) == 2


def test_missing_figure_fails(tmp_path):
    folder = standin(tmp_path)
    (folder / "run.sp").write_text((folder / "run.sp").read_text().replace('echo "dv10_v = 0.001"\n', ""))
    assert tran_step.main([str(folder), str(tmp_path), "--tran", "tran 1n 1u 0 9n", "--out", str(tmp_path / "o")]) == 1
