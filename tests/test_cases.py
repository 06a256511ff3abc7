"""tests/cases/: every input the project writes for its tests is read by a test, a case that is not
there stops the test that reads it, and no layout is committed as GDS."""
from pathlib import Path

import pytest

import cases

TESTS = Path(__file__).resolve().parent
CASES = sorted(p for p in cases.HERE.iterdir() if p.is_file() and p.name != "__init__.py")


def test_there_are_cases():
    assert CASES


@pytest.mark.parametrize("case", CASES, ids=[p.name for p in CASES])
def test_each_case_is_read_by_a_test(case):
    sources = "".join(p.read_text() for p in TESTS.glob("test_*.py") if p.name != "test_cases.py")
    assert '"%s"' % case.name in sources


def test_a_missing_case_fails():
    with pytest.raises(FileNotFoundError, match="no_such_case.spice"):
        cases.text("no_such_case.spice")


def test_no_layout_is_committed():
    assert [p for p in TESTS.rglob("*") if p.suffix.lower() in (".gds", ".gds2", ".oas")] == []
