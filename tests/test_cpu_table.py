"""benches/studies/cpu_table.py: each log to its part, wrappers left out, parts largest first whatever
the order they come in, and inputs it can't read."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("cpu_table", ROOT / "benches" / "studies" / "cpu_table.py")
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)


@pytest.mark.parametrize("path, part", [
    ("spec/ratio/tt_1v20/run.log", ("bench ratio", "ratio/tt_1v20")),
    ("spec/mc/ss_wcs_1v08_sample_3/post.log", ("bench mc", "mc/ss_wcs_1v08_sample_3")),
    ("spec/theta/ff_bcs_1v32/command.log", ("bench theta", "theta/ff_bcs_1v32")),
    ("faults/startup_slow/run/spec/startup/tt_1v20/run.log", ("fault startup_slow: bench startup", "startup_slow/startup/tt_1v20")),
    ("faults/cc_quarter/build.log", ("fault cc_quarter: build", "faults/cc_quarter/build.log")),
    ("faults/clean-spec/run/spec/ota_ac/tt_1v20/run.log", ("fault clean spec: bench ota_ac", "clean-spec/ota_ac/tt_1v20")),
    ("faults/clean-a37562b0.log", ("fault clean command", "faults/clean-a37562b0.log")),
    ("cells/tg_12_30/extract.log", ("extraction and lvs", "cells/tg_12_30/extract.log")),
    ("drc/front.log", ("drc", "drc/front.log")),
    ("faults/cc_quarter/patch.log", None),
])
def test_each_log_to_its_part(path, part):
    assert cpu_table.part_of(Path(path)) == part


def test_a_log_signoff_does_not_write_fails():
    with pytest.raises(ValueError):
        cpu_table.part_of(Path("elsewhere/x.log"))


def test_wrapper_of_a_nested_run_is_left_out(tmp_path):
    for name in ("faults/f/run.log", "faults/f/run/spec/ratio/tt_1v20/run.log", "spec/ratio/tt_1v20/run.log"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("x")
    assert [p.relative_to(tmp_path).as_posix() for p in cpu_table.logs(tmp_path)] == [
        "faults/f/run/spec/ratio/tt_1v20/run.log", "spec/ratio/tt_1v20/run.log"]


TIMED = [("v", "bench a", "a/1", 10.0), ("v", "bench b", "b/1", 30.0), ("v", "bench b", "b/2", 30.0),
         ("v", "bench a", "a/1", 2.0)]


@pytest.mark.parametrize("timed", [TIMED, TIMED[::-1]])
def test_largest_part_first_in_either_order(timed):
    lines = cpu_table.table(timed, total=100.0).splitlines()
    assert lines[2] == "| bench b | v | 2 | 30.0 | 60 | 60.0 % |"
    # a post log adds its seconds to its run, not a run of its own
    assert lines[3] == "| bench a | v | 1 | 12.0 | 12 | 12.0 % |"
    assert lines[4] == "| all parts above |  |  |  | 72 | 72.0 % |"


def test_before_beside_with_a_part_only_in_one():
    before = [("v", "bench a", "a/1", 50.0), ("v", "fault x: bench a", "x/a/1", 40.0)]
    lines = cpu_table.table(TIMED, total=80.0, before=before, before_total=100.0).splitlines()
    assert lines[2] == "| bench b | v | 0 | 2 | - | 30.0 | 0 | 60 | 75.0 % |"
    assert lines[3] == "| bench a | v | 1 | 1 | 50.0 | 12.0 | 50 | 12 | 15.0 % |"
    assert lines[4] == "| fault x: bench a | v | 1 | 0 | 40.0 | - | 40 | 0 | 0.0 % |"


def test_nothing_timed_fails():
    with pytest.raises(ValueError):
        cpu_table.table([])


def test_span_of_a_new_file(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("x")
    seconds = cpu_table.spans([log])[str(log)]
    assert 0 <= seconds < 5


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        cpu_table.spans([tmp_path / "none.log"])


@pytest.mark.parametrize("text", ["2026-12-23 18:11:47 +0000", "-", "yesterday"])
def test_garbled_time_fails(text):
    with pytest.raises(ValueError):
        cpu_table._when(text)


def test_time_to_seconds():
    assert cpu_table._when("1970-01-01 00:00:01.5 +0000") == pytest.approx(1.5)
    assert cpu_table._when("1970-01-01 01:00:01.000000001 +0100") == pytest.approx(1.000000001)


def test_missing_or_empty_folder_fails(tmp_path):
    assert cpu_table.main([str(tmp_path / "none")]) == 1
    assert cpu_table.main([str(tmp_path)]) == 1
