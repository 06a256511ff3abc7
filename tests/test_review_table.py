"""kascal.checks.review_table (design review R22): the table as committed, its HTML rendering, and one
small table for each way it fails, otherwise correct."""
import io
from pathlib import Path

import pytest
from docutils import nodes
from docutils.core import publish_string
from docutils.writers import get_writer_class

import cases
from kascal.checks import review_table

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "doc" / "design_review.rst"
IDS = ["R%d" % n for n in range(1, 30)] + ["S1", "S2", "S3"]


def run(path, capsys):
    code = review_table.main([str(path), str(ROOT)])
    return code, capsys.readouterr().out.splitlines()


def test_the_table_as_committed_passes(capsys):
    assert run(TABLE, capsys) == (0, ["review_table: PASS (32 rows)"])


def test_the_table_has_every_finding_in_order():
    tree, messages = review_table.parse(TABLE.read_text(), str(TABLE))
    head, body = review_table.rows_of(next(tree.findall(nodes.table)))
    assert messages == [] and [cells[0] for cells in body] == IDS


def test_the_table_renders_to_html_without_a_warning():
    stream = io.StringIO()
    html = publish_string(TABLE.read_text(), source_path=str(TABLE), writer=get_writer_class("html")(),
                          settings_overrides={"report_level": 2, "halt_level": 5, "warning_stream": stream})
    assert stream.getvalue() == ""
    assert b"<table" in html and b"kascal:study:runtime_budget" in html


def test_a_run_of_a_document_closes_a_row(capsys):
    assert "doc/block_schematic.md run S1" in cases.text("review_table_run.rst")
    assert run(cases.path("review_table_run.rst"), capsys) == (0, ["review_table: PASS (2 rows)"])


def test_a_missing_file_fails(tmp_path, capsys):
    code, out = run(tmp_path / "design_review.rst", capsys)
    assert code == 1 and out[0].startswith("review_table: cannot read ") and out[-1] == "review_table: FAIL"


@pytest.mark.parametrize("case, problems", [
    ("review_table_no_severity.rst", [
        "R2: severity 'serious: a binding row could pass' does not start with high, medium or low",
        "R3: severity 'high' has no reason after it (WORD: REASON)"]),
    ("review_table_empty_cell.rst", ["R2: cell 'fix or the reason for none' is empty"]),
    ("review_table_closed_unnamed.rst", [
        "R2: closed by tests/test_no_such_table.py, which is not in the project",
        "R2: closed by doc/block_schematic.md run Z9, which is no run of a document"]),
    ("review_table_closed_runs.rst", [
        "R2: closed by doc/x_switch.md run Z9, which is no run of a document"]),
    ("review_table_closed_bare.rst", ["R2: closed, but names no tests/test_NAME.py and no doc/NAME.md run ID"]),
    ("review_table_no_status.rst", [
        "R2: last cell 'done: tests/test_review_table.py' does not start with open: or closed:"]),
    ("review_table_repeated_id.rst", ["R1: id repeated"]),
    ("review_table_bad_header.rst", [
        "header ['id', 'failing case', 'severity', 'fix or the reason for none', 'status'], expected "
        "['id', 'failing case', 'severity', 'fix or the reason for none', 'test or run']"]),
])
def test_a_table_with_one_fault_fails(case, problems, capsys):
    assert run(cases.path(case), capsys) == (1, ["review_table: " + p for p in problems] + ["review_table: FAIL"])


def test_a_list_that_is_no_table_fails(capsys):
    path = cases.path("review_table_not_a_table.rst")
    assert run(path, capsys) == (1, ["review_table: %s holds 0 tables, one list-table expected" % path,
                                     "review_table: FAIL"])


@pytest.mark.parametrize("case, message", [
    ("review_table_docutils_warning.rst", "(WARNING/2) Inline literal start-string without end-string."),
    ("review_table_short_row.rst", "(ERROR/3) Error parsing content block for the \"list-table\" directive"),
])
def test_rst_that_docutils_warns_on_fails(case, message, capsys):
    code, out = run(cases.path(case), capsys)
    assert code == 1 and out[0].startswith("review_table: docutils: ") and message in out[0], out
    assert out[-1] == "review_table: FAIL"
