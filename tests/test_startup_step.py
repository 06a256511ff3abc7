"""benches/studies/startup_step.py: the deck's own .control block with only its step changed, and inputs
it can't read (exit 2)."""
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("startup_step", ROOT / "benches" / "studies" / "startup_step.py")
startup_step = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup_step)

RUN_SP = "* title\nVdd vdd 0 1.2\n.control\nop\n.endc\n.end\n"


def test_only_the_step_changes():
    deck = startup_step.deck_with_step(RUN_SP, "20n")
    control = (ROOT / "benches" / "startup.sp").read_text()
    body = control[control.index(".control\n"):control.index(".endc\n")]
    assert "tran 10n 60u 0 20n" in deck and startup_step.TRAN not in deck
    assert deck.replace("tran 10n 60u 0 20n", startup_step.TRAN).startswith("* title\nVdd vdd 0 1.2\n" + body)


def test_missing_folder_fails(tmp_path):
    assert startup_step.main([str(tmp_path / "none"), str(tmp_path), "--out", str(tmp_path / "o")]) == 2


def test_run_without_control_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* title\nVdd vdd 0 1.2\n.end\n")
    assert startup_step.main([str(tmp_path), str(tmp_path), "--out", str(tmp_path / "o")]) == 2
