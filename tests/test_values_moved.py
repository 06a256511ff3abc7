"""benches/studies/values_moved.py: each row's largest move between two runs against a tenth of its
margin, in either order; a place or a row in one run only, and a garbled file, fail."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("values_moved", ROOT / "benches" / "studies" / "values_moved.py")
values_moved = importlib.util.module_from_spec(spec)
spec.loader.exec_module(values_moved)

BOUNDS = {"ratio_error": (-0.25, 0.25), "startup": (None, 20.0)}


def values(ratio_tt, ratio_ff, startup=0.41):
    return {("ratio_error", "tt_1v20"): ratio_tt, ("ratio_error", "ff_bcs_1v32"): ratio_ff,
            ("startup", "ss_bcs_1v08"): startup}


# ratio_error at ff_bcs_1v32 -0.187 %: a tenth of its margin is 0.0063 % (0.0057 % toward the limit)
@pytest.mark.parametrize("after, within", [(-0.1813, True), (-0.1925, True), (-0.1929, False), (-0.1801, False)])
def test_largest_move_against_a_tenth_of_the_margin_in_either_order(after, within):
    before, moved = values(-0.067, -0.187), values(-0.067, after)
    for first, second in ((before, moved), (moved, before)):
        got = dict((text.split(":")[0], ok) for text, ok in values_moved.compare(first, second, BOUNDS))
        assert got == {"ratio_error": within, "startup": True}


def test_the_larger_move_of_two_places_is_shown():
    got = values_moved.compare(values(-0.067, -0.187), values(-0.070, -0.186), BOUNDS)
    assert "at tt_1v20" in got[0][0] and got[0][1]


def test_a_place_or_a_row_in_one_run_only_fails():
    before = values(-0.067, -0.187)
    after = dict(before)
    del after[("ratio_error", "tt_1v20")]
    assert not values_moved.compare(before, after, BOUNDS)[0][1]
    after = {k: v for k, v in before.items() if k[0] != "startup"}
    assert ("startup: in the first run only", False) in values_moved.compare(before, after, BOUNDS)


def test_a_renamed_row_is_paired():
    before = {("resolve_0999", "tt_1v20"): 0.0032}
    after = {("resolve_bench_0999", "tt_1v20"): 0.0032}
    bounds = {"resolve_bench_0999": (0.005, 0.015)}
    assert values_moved.compare(before, after, bounds, {"resolve_bench_0999": "resolve_0999"}) == [
        ("resolve_bench_0999: 0.0032 -> 0.0032 (+0), row resolve_bench_0999 missed in both runs at tt_1v20", True)]


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\nratio_error,tt_1v20,x,%,schematic\n",
                                  "row,where,value,unit,netlist\nratio_error,tt_1v20,1,%,schematic\nratio_error,tt_1v20,2,%,schematic\n",
                                  "row,where,value,unit,netlist\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    assert values_moved.main([str(path), str(path)]) == 2


def test_missing_file_fails(tmp_path):
    assert values_moved.main([str(tmp_path / "a.csv"), str(tmp_path / "b.csv")]) == 2
