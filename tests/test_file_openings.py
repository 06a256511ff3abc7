"""Decks open with their title line and at most one short line; studies and modules with one."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SHORT = 100


def opening(text, kind):
    """The lines a file opens with: a deck's title and the comment lines after it; a Python file's
    comments and docstring, a shell script's comments (a #! line not counted)."""
    lines = text.splitlines()
    if not lines:
        raise ValueError("empty file")
    if kind == "spice":
        n = 1
        while n < len(lines) and lines[n].startswith("*"):
            n += 1
        return lines[:n]
    i = 1 if lines[0].startswith("#!") else 0
    start = i
    while i < len(lines) and lines[i].startswith("#"):
        i += 1
    if kind == "python" and i < len(lines) and lines[i].lstrip("rb").startswith(('"""', "'''")):
        quote = lines[i].lstrip("rb")[:3]
        j = i
        if lines[i].count(quote) < 2:
            j = i + 1
            while j < len(lines) and quote not in lines[j]:
                j += 1
            if j == len(lines):
                raise ValueError("docstring not closed")
        i = j + 1
    return lines[start:i]


def kind_of(path):
    return {".sp": "spice", ".inc": "spice", ".py": "python", ".sh": "shell"}[path.suffix]


def too_long(path):
    """Why PATH's opening is too long, or None."""
    kind = kind_of(path)
    lines = opening(path.read_text(), kind)
    most = 2 if kind == "spice" else 1
    if len(lines) > most:
        return "%d lines (at most %d)" % (len(lines), most)
    # a deck's title may be long; every other line of the opening is short
    for line in lines[1:] if kind == "spice" else lines:
        if len(line) > SHORT:
            return "a line of %d characters (at most %d)" % (len(line), SHORT)
    return None


FILES = sorted(list((ROOT / "benches").glob("*.sp")) + list((ROOT / "benches" / "studies").glob("*.*"))
               + list((ROOT / "kascal").rglob("*.py")))


@pytest.mark.parametrize("path", FILES, ids=[str(p.relative_to(ROOT)) for p in FILES])
def test_file_opens_in_the_style(path):
    assert too_long(path) is None, too_long(path)


def test_there_are_files():
    assert len(FILES) >= 80


@pytest.mark.parametrize("text, kind, count", [
    ("* title\n* one line\n\n.param a = 1\n", "spice", 2),
    ("* title\n* one\n* two\n.param a = 1\n", "spice", 3),
    ('"""Title."""\nimport os\n', "python", 1),
    ('#!/usr/bin/env python3\n"""Title."""\n', "python", 1),
    ('"""Title.\n\nMore."""\nimport os\n', "python", 3),
    ("# comment\n\"\"\"Title.\"\"\"\n", "python", 2),
    ("#!/bin/sh\n# title\nset -e\n", "shell", 1),
    ("#!/bin/sh\n# title\n# more\nset -e\n", "shell", 2),
])
def test_opening_counts(text, kind, count):
    assert len(opening(text, kind)) == count


def test_a_deck_just_past_the_limit_and_at_it(tmp_path):
    at = tmp_path / "at.sp"
    at.write_text("* title\n* one short line\n.end\n")
    past = tmp_path / "past.sp"
    past.write_text("* title\n* one short line\n* a third\n.end\n")
    assert too_long(at) is None
    assert too_long(past) == "3 lines (at most 2)"


def test_a_line_just_past_short_fails(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* " + "t" * 150 + "\n* " + "x" * (SHORT - 2) + "\n.end\n")
    assert too_long(deck) is None
    deck.write_text("* title\n* " + "x" * (SHORT - 1) + "\n.end\n")
    assert too_long(deck) == "a line of %d characters (at most %d)" % (SHORT + 1, SHORT)
    module = tmp_path / "m.py"
    module.write_text('"""' + "x" * (SHORT - 3) + '\n"""\n')
    assert too_long(module) == "2 lines (at most 1)"
    module.write_text('"""' + "x" * (SHORT - 7) + '."""\n')
    assert too_long(module) is None
    module.write_text('"""' + "x" * (SHORT - 6) + '."""\n')
    assert too_long(module) == "a line of %d characters (at most %d)" % (SHORT + 1, SHORT)


def test_a_module_of_two_lines_fails(tmp_path):
    path = tmp_path / "m.py"
    path.write_text('"""Title.\nMore."""\n')
    assert too_long(path) == "2 lines (at most 1)"


@pytest.mark.parametrize("text", ["", '"""Title never closed\nimport os\n'])
def test_an_empty_file_or_an_open_docstring_fails(tmp_path, text):
    path = tmp_path / "m.py"
    path.write_text(text)
    with pytest.raises(ValueError):
        too_long(path)
