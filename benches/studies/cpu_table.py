"""The CPU table of doc/runtime.md from the run folders of one `.ci/run` (outside CI).

    python3 benches/studies/cpu_table.py BUILD_SIGNOFF [--total SECONDS] [--step NAME=SECONDS ...]

BUILD_SIGNOFF is build/signoff of the run. Each tool that signoff starts writes one log, created
when the tool gets its core and last written when it ends, so a log's span (last write less birth)
is that run's time; ngspice, Magic, Netgen and KLayout run one thread each, on no more runs than
cores, so the span is its CPU time. A nested signoff run (a fault's or a clean check's run.log
beside its run/ folder) is a wrapper: only the tools inside it count. --total is the whole run's
CPU (user + system, /usr/bin/time -v), for the share; --step adds a part timed apart (pytest).
"""
import argparse
import datetime
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

# logs of a bench run that add to that run's time but are no run of their own
SAME_RUN = {"post.log"}


def part_of(relative):
    """(part, run key) of a log at RELATIVE (a Path inside one configuration's folder), or None
    for a log that is not a tool's run (a patch). A path signoff does not write raises ValueError."""
    parts = relative.parts
    if parts[0] == "faults":
        if len(parts) == 2:
            return ("fault clean command", str(relative))
        name = parts[1]
        label = "fault clean " + name[len("clean-"):] if name.startswith("clean-") else "fault " + name
        if parts[2] == "run" and len(parts) > 3:
            inner = part_of(Path(*parts[3:]))
            return (label + ": " + inner[0], name + "/" + inner[1]) if inner else None
        if parts[2] == "patch.log":
            return None
        if len(parts) == 3:
            return ("%s: %s" % (label, parts[2][:-len(".log")]), str(relative))
    elif parts[0] == "spec" and len(parts) == 4:
        run = "/".join(parts[1:3])
        return ("bench " + parts[1], run)
    elif parts[0] == "cells" and len(parts) >= 3:
        return ("extraction and lvs", str(relative))
    elif parts[0] in ("drc", "lef", "netlists", "spice"):
        return (parts[0], str(relative))
    raise ValueError("%s: not a log that signoff writes" % relative)


def _when(text):
    """A time as stat prints it (2026-12-23 18:11:47.262553055 +0000), in seconds."""
    match = re.fullmatch(r"(\d{4}-\d\d-\d\d \d\d:\d\d:\d\d)\.(\d{1,9}) ([+-]\d{4})", text.strip())
    if not match:
        raise ValueError("cannot read the time %r" % text)
    whole = datetime.datetime.strptime(match[1] + " " + match[3], "%Y-%m-%d %H:%M:%S %z")
    return whole.timestamp() + int(match[2].ljust(9, "0")) / 1e9


def spans(paths):
    """{path: seconds from birth to last write}. A file whose birth the file system does not keep,
    or that ends before it begins, raises ValueError."""
    found = {}
    paths = [str(p) for p in paths]
    for start in range(0, len(paths), 500):
        done = subprocess.run(["stat", "--printf", "%n\t%w\t%y\n", "--"] + paths[start:start + 500],
                              capture_output=True, text=True)
        if done.returncode:
            raise ValueError("stat failed: %s" % done.stderr.strip())
        for line in done.stdout.splitlines():
            name, born, written = line.split("\t")
            if born.strip() == "-":
                raise ValueError("%s: the file system keeps no birth time" % name)
            seconds = _when(written) - _when(born)
            if seconds < 0:
                raise ValueError("%s: last written before it was made" % name)
            found[name] = seconds
    return found


def logs(folder):
    """The tool logs of one configuration's folder, wrappers (run.log beside run/) left out."""
    return sorted(p for p in folder.rglob("*.log") if not (p.name == "run.log" and (p.parent / "run").is_dir()))


def table(timed, total=None):
    """Markdown rows from TIMED [(variant, part, run key, seconds)], largest part first."""
    parts = defaultdict(lambda: [set(), 0.0])
    for variant, part, run, seconds in timed:
        entry = parts[(variant, part)]
        entry[0].add(run)
        entry[1] += seconds
    whole = total if total is not None else sum(seconds for _, seconds in parts.values())
    if not parts or whole <= 0:
        raise ValueError("no run was timed")
    lines = ["| part | variant | runs | CPU s a run | CPU s in all | share |", "|---|---|---|---|---|---|"]
    ordered = sorted(parts.items(), key=lambda item: (-item[1][1], item[0]))
    for (variant, part), (runs, seconds) in ordered:
        lines.append("| %s | %s | %d | %.1f | %.0f | %.1f %% |" % (part, variant, len(runs), seconds / len(runs), seconds, 100 * seconds / whole))
    counted = sum(seconds for _, seconds in parts.values())
    lines.append("| all parts above | | %d | | %.0f | %.1f %% |" % (sum(len(r) for r, _ in parts.values()), counted, 100 * counted / whole))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("build_signoff", type=Path)
    parser.add_argument("--total", type=float, help="the whole run's CPU seconds")
    parser.add_argument("--step", action="append", default=[], help="NAME=SECONDS, a part timed apart")
    args = parser.parse_args(argv)
    folders = sorted(p for p in args.build_signoff.iterdir() if p.is_dir()) if args.build_signoff.is_dir() else []
    if not folders:
        print("cpu_table: no configuration folder in %s" % args.build_signoff, file=sys.stderr)
        return 1
    timed = []
    try:
        for folder in folders:
            found = logs(folder)
            times = spans(found)
            for log in found:
                part = part_of(log.relative_to(folder))
                if part:
                    timed.append((folder.name, part[0], part[1], times[str(log)]))
        for step in args.step:
            name, _, seconds = step.partition("=")
            timed.append(("", name, name, float(seconds)))
        print(table(timed, args.total))
    except ValueError as e:
        print("cpu_table: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
