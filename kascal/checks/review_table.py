"""The design review table (design review R22): one list-table, every closed row backed."""
import io
import re
import sys
from pathlib import Path

from docutils import nodes
from docutils.core import publish_doctree

from kascal.checks import report

HEADER = ["id", "failing case", "severity", "fix or the reason for none", "test or run"]
SEVERITIES = ("high", "medium", "low")
TEST = re.compile(r"\btests/test_\w+\.py\b")
# run ids start with a capital, so "run B, and its run P" does not read "and" as a run
RUN = re.compile(r"\bdoc/(\w+)\.md runs? ([A-Z][A-Za-z0-9]*(?:(?:, | and )[A-Z][A-Za-z0-9]*)*)\b")
RUN_ID = re.compile(r"[A-Z][A-Za-z0-9]*")


def parse(text, source):
    """The doctree of TEXT and every docutils message of level 2 (warning) or more, one line each."""
    stream = io.StringIO()
    # report_level 2 keeps warnings and errors in the stream; halt_level 5 never stops the parse
    settings = {"report_level": 2, "halt_level": 5, "warning_stream": stream,
                "file_insertion_enabled": False, "raw_enabled": False}
    tree = publish_doctree(text, source_path=source, settings_overrides=settings)
    messages = [line for line in stream.getvalue().splitlines()
                if re.search(r"\((WARNING|ERROR|SEVERE)/\d\)", line)]
    return tree, messages


def rows_of(table):
    """(header cells, [body rows]) of a table node, each cell its text on one line."""
    def cells(row):
        return [" ".join(entry.astext().split()) for entry in row.findall(nodes.entry)]
    head = [cells(row) for head in table.findall(nodes.thead) for row in head.findall(nodes.row)]
    body = [cells(row) for body in table.findall(nodes.tbody) for row in body.findall(nodes.row)]
    return (head[0] if len(head) == 1 else None), body


def run_exists(root, name, run):
    path = Path(root, "doc", name + ".md")
    return path.is_file() and any(line.startswith("| %s |" % run) for line in path.read_text().splitlines())


def row_problems(cells, root):
    """Problems of one body row of five cells."""
    found = []
    rid, severity, status = cells[0] or "row", cells[2], cells[4]
    for name, cell in zip(HEADER, cells):
        if not cell:
            found.append("%s: cell %r is empty" % (rid, name))
    word = re.match(r"(\w*)(:?)\s*(.*)", severity)
    if word.group(1) not in SEVERITIES:
        found.append("%s: severity %r does not start with high, medium or low" % (rid, severity))
    elif not word.group(2) or not word.group(3):
        found.append("%s: severity %r has no reason after it (WORD: REASON)" % (rid, severity))
    state = re.match(r"(open|closed):", status)
    if not state:
        found.append("%s: last cell %r does not start with open: or closed:" % (rid, status))
    elif state.group(1) == "closed":
        tests = TEST.findall(status)
        runs = [(name, run) for name, ids in RUN.findall(status) for run in RUN_ID.findall(ids)]
        if not tests and not runs:
            found.append("%s: closed, but names no tests/test_NAME.py and no doc/NAME.md run ID" % rid)
        for test in tests:
            if not Path(root, test).is_file():
                found.append("%s: closed by %s, which is not in the project" % (rid, test))
        for name, run in runs:
            if not run_exists(root, name, run):
                found.append("%s: closed by doc/%s.md run %s, which is no run of a document" % (rid, name, run))
    return found


def problems(path, root):
    """Every problem of the table in PATH, and its number of rows."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        return ["cannot read %s: %s" % (path, e)], 0
    tree, found = parse(text, str(path))
    found = ["docutils: %s" % m for m in found]
    tables = list(tree.findall(nodes.table))
    if len(tables) != 1:
        return found + ["%s holds %d tables, one list-table expected" % (path, len(tables))], 0
    head, body = rows_of(tables[0])
    if head != HEADER:
        found.append("header %s, expected %s" % (head, HEADER))
    seen = set()
    for number, cells in enumerate(body, 1):
        if len(cells) != len(HEADER):
            found.append("row %d has %d cells, %d expected" % (number, len(cells), len(HEADER)))
            continue
        if cells[0] in seen:
            found.append("%s: id repeated" % cells[0])
        seen.add(cells[0])
        found += row_problems(cells, root)
    if not body:
        found.append("the table has no rows")
    return found, len(body)


def main(argv):
    if len(argv) not in (1, 2):
        print("review_table: FAIL: usage: python3 -m kascal.checks.review_table FILE [ROOT]")
        return 1
    found, count = problems(argv[0], argv[1] if len(argv) == 2 else ".")
    if found:
        return report("review_table", found)
    print("review_table: PASS (%d rows)" % count)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
