"""The Makefile's set-up: a missing tool, kit or Python stops make with one line."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ["ngspice", "magic", "netgen", "klayout", "xschem", "signoff"]
MAKE = shutil.which("make")


def bin_folder(where, leave_out=None):
    """A folder of links to the machine tools, all but LEAVE_OUT, to be the whole PATH."""
    where.mkdir()
    for tool in TOOLS:
        if tool == leave_out:
            continue
        found = shutil.which(tool)
        if found is None:
            pytest.fail("%s is not on this machine's PATH: the case can't be set up" % tool)
        (where / tool).symlink_to(found)
    return where


def dry_make(goal, path, pdk_root=None, python=sys.executable):
    # -n: if the check did not stop make, nothing of the goal runs
    env = dict(os.environ, PATH=str(path))
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([MAKE, "-n", "--no-print-directory", "-C", str(ROOT), goal, "PYTHON=%s" % python],
                          capture_output=True, text=True, env=env)


def stops_with(run, text):
    lines = [l for l in run.stderr.splitlines() if "***" in l]
    assert run.returncode != 0, run.stdout + run.stderr
    assert len(lines) == 1 and text in lines[0], run.stderr
    assert "Traceback" not in run.stdout + run.stderr
    return lines[0]


@pytest.mark.parametrize("tool", TOOLS)
def test_a_tool_off_path_stops_make_with_one_line(tool, tmp_path):
    line = stops_with(dry_make("test", bin_folder(tmp_path / "bin", leave_out=tool)), "%s is not on PATH: " % tool)
    print(line)


def test_a_kit_folder_without_ihp_sg13g2_stops_make_with_one_line(tmp_path):
    # a made-up kit with the same tree, so that the check must read the kit's name
    rc = tmp_path / "pdk" / "nokit" / "libs.tech" / "xschem" / "xschemrc"
    rc.parent.mkdir(parents=True)
    rc.write_text("")
    run = dry_make("test", bin_folder(tmp_path / "bin"), pdk_root=tmp_path / "pdk")
    print(stops_with(run, "the kit ihp-sg13g2 is not in PDK_ROOT=%s" % (tmp_path / "pdk")))


def test_a_missing_python_stops_make_with_one_line(tmp_path):
    run = dry_make("test", bin_folder(tmp_path / "bin"), python=tmp_path / "python3")
    stops_with(run, "PYTHON=%s does not run Python 3.11 or newer" % (tmp_path / "python3"))


def test_every_tool_and_the_kit_present_pass_the_check():
    run = dry_make("test", os.environ["PATH"])
    assert run.returncode == 0 and "***" not in run.stderr, run.stderr
    assert "-m pytest -q tests" in run.stdout


def test_clean_needs_no_tool(tmp_path):
    run = dry_make("clean", bin_folder(tmp_path / "bin", leave_out="ngspice"))
    assert run.returncode == 0 and run.stdout.strip() == "rm -rf build", run.stderr


def bare_venv(where, kascal_at):
    """A venv without pip whose kascal is the one under KASCAL_AT (a .pth line, as an editable install)."""
    subprocess.run([sys.executable, "-m", "venv", "--without-pip", str(where)], check=True)
    site = next(where.glob("lib/python3*/site-packages"))
    (site / "kascal_at.pth").write_text(str(kascal_at) + "\n")
    return where / "bin" / "python3"


def dry_make_stamped(python):
    """make -n pytest with PYTHON's stamp in place, as after an install."""
    prefix = subprocess.run([str(python), "-c", "import sys; print(sys.prefix)"],
                            capture_output=True, text=True, check=True).stdout.strip()
    stamp = ROOT / "build" / "installed" / prefix.replace("/", "_")
    stamp.parent.mkdir(parents=True, exist_ok=True)
    stamp.touch()
    try:
        return dry_make("pytest", os.environ["PATH"], python=python)
    finally:
        stamp.unlink()


def test_an_interpreter_whose_kascal_is_another_clone_installs_again(tmp_path):
    other = tmp_path / "other"
    (other / "kascal").mkdir(parents=True)
    (other / "kascal" / "__init__.py").write_text("")
    python = bare_venv(tmp_path / "venv", other)
    run = dry_make_stamped(python)
    assert run.returncode == 0, run.stderr
    assert "%s -m pip install" % python in run.stdout


def test_an_interpreter_whose_kascal_is_this_tree_and_stamped_installs_nothing(tmp_path):
    python = bare_venv(tmp_path / "venv", ROOT)
    run = dry_make_stamped(python)
    assert run.returncode == 0, run.stderr
    assert "pip install" not in run.stdout and "-m pytest -q tests" in run.stdout
