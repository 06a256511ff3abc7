"""benches/studies/supply_case.py: the package lands on both supplies of every deck it edits, and each lever once."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("supply_case", ROOT / "benches/studies/supply_case.py")
supply_case = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply_case)
DECKS = {name: (ROOT / "benches" / ("%s.sp" % name)).read_text() for name in supply_case.BENCHES}


def instance_lines(text):
    return [ln.split() for ln in text.splitlines() if ln[:1] in "Xx"]


@pytest.mark.parametrize("bench", sorted(DECKS))
def test_every_instance_moves_to_the_package_and_the_sources_stay(bench):
    before, after = DECKS[bench], supply_case.packaged(DECKS[bench])
    assert "Lpkg_vdd vdd_board vdd_l 1n" in after and "Rpkg_vss vss_l vss 1" in after
    assert all("0" not in words[1:] for words in instance_lines(after))
    grounded = [words for words in instance_lines(before) if "0" in words[1:]]
    moved = [words for words in instance_lines(after) if "vss" in words[1:]]
    assert len(grounded) == len(moved) > 0
    for source in ("Vcm vcm 0 dc {vcm}", "Vvin vin 0 dc {vin}"):
        assert source in after
    assert after.count('echo "vss_bounce_mv = $&vss_bounce_mv"') == 1


def test_a_deck_without_the_supply_line_stops():
    with pytest.raises(supply_case.StudyError):
        supply_case.packaged(DECKS["ratio"].replace("Vdd vdd 0 dc {vdd}", "Vdd vdd 0 {vdd}"))


def test_a_deck_with_no_instance_on_ground_stops():
    text = DECKS["ratio"].replace("vdd 0 mismatch_amp", "vdd vss mismatch_amp")
    with pytest.raises(supply_case.StudyError):
        supply_case.packaged(text)


@pytest.mark.parametrize("bench, lever", [(b, v) for b, levers in supply_case.LEVER_BENCHES.items() for v in levers])
def test_each_lever_lands_once(bench, lever):
    text = supply_case.packaged(DECKS[bench])
    for old, new in supply_case.LEVERS[lever]:
        text = supply_case.edit(text, old, new)
    if lever != "as_drawn":
        assert text.count("XMdecap") == 0


def test_verdict_at_the_line_and_just_past_it():
    assert supply_case.verdict(0.157, (-0.157, 0.157)) == "met"
    assert supply_case.verdict(0.1571, (-0.157, 0.157)) == "missed"
    assert supply_case.verdict(-0.1571, (-0.157, 0.157)) == "missed"
