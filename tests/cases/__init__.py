"""Test inputs the project writes itself, one file each, read by the tests through text() and path().

Inputs taken from elsewhere stay in tests/fixtures/ with their source named. Layouts are never
committed as GDS: a layout case is drawn by its test's own klayout.db code (tests/test_guard_ring_check.py);
drawing code that tests in two files share would move to one module here."""
from pathlib import Path

HERE = Path(__file__).resolve().parent


def path(name):
    """The path of case NAME; a case that is not there stops the test that reads it."""
    found = HERE / name
    if not found.is_file():
        raise FileNotFoundError("no test case %r in %s" % (name, HERE))
    return found


def text(name):
    return path(name).read_text()
