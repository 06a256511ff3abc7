"""benches/studies/x_switch_levers.py: each edit of every mode lands exactly once on the deck or
the netlists it edits (the bench, the block's schematic netlists as signoff sim writes them), every
lever starts from the block without CA, and a missing or garbled figure stops the study
(doc/x_switch.md, runs N, L and C)."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("x_switch_levers", ROOT / "benches/studies/x_switch_levers.py")
levers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(levers)


def netlists():
    """The cells' schematic netlists as the bench includes them."""
    parts = [(ROOT / ("build/netlist/%s.spice" % c)).read_text() for c in ("phase_drv", "inverter")]
    parts += [(ROOT / ("schematics/%s.spice" % c)).read_text() for c in ("tg_12_30", "tg_4_10")]
    return "\n".join(parts)


FILES = {"run.sp": (ROOT / "benches/x_switch.sp").read_text()}

VARIANTS = [(mode, name) for mode, (variants, _, _) in levers.MODES.items() for name, edits in variants.items() if edits]


@pytest.mark.parametrize("mode, name", VARIANTS)
def test_each_edit_lands_once(mode, name):
    files = dict(FILES, **{"cells.spice": netlists()})
    for f, old, new in levers.MODES[mode][0][name]:
        edited = levers.edit(files[f], old, new)
        assert edited != files[f]
        files[f] = edited


@pytest.mark.parametrize("mode, name", [(m, n) for m, n in VARIANTS if m in ("levers", "cap")])
def test_every_lever_starts_without_ca(mode, name):
    assert levers.MODES[mode][0][name][0] == levers.NO_CA[0]


def test_ca_is_the_block_s():
    # the bench's CA line is the one the study removes, and the block's schematic has the same device
    assert levers.CA in FILES["run.sp"]
    block = (ROOT / "build/netlist/mismatch_amp.spice").read_text()
    assert "XCA OUT VSS cap_cmim w=11.5e-6 l=11.5e-6 m=1" in block


@pytest.mark.parametrize("count", [0, 2])
def test_edit_not_found_once_fails(count):
    with pytest.raises(levers.StudyError):
        levers.edit("x\n" + levers.CA + "\n" * count, levers.SWITCH, "y")


@pytest.mark.parametrize("text", ["q_x_fc = 1\n", "q_x_fc = nan\n" + "".join("%s = 1\n" % n for n in levers.FIGURES[1:]), ""])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(levers.StudyError):
        levers.figures(text)
