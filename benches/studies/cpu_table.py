"""The CPU table of doc/runtime.md from the run folders of one `.ci/run` (outside CI)."""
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
    """{path: seconds from birth to last write}. A tool's log is made when the tool gets its core and
    last written when it ends; with one thread a tool and no more runs than cores, its span is that
    run's CPU time. A file whose birth the file system does not keep, or that ends before it begins,
    raises ValueError."""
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
    """The tool logs of one configuration's folder. A nested signoff run (a fault's or a clean check's
    run.log beside its run/ folder) is a wrapper, left out: only the tools inside it count."""
    return sorted(p for p in folder.rglob("*.log") if not (p.name == "run.log" and (p.parent / "run").is_dir()))


def sums(timed):
    """{(variant, part): (runs, seconds)} of TIMED [(variant, part, run key, seconds)]."""
    parts = defaultdict(lambda: [set(), 0.0])
    for variant, part, run, seconds in timed:
        entry = parts[(variant, part)]
        entry[0].add(run)
        entry[1] += seconds
    return {key: (len(runs), seconds) for key, (runs, seconds) in parts.items()}


def table(timed, total=None, before=None, before_total=None):
    """Markdown rows of one run's TIMED [(variant, part, run key, seconds)], largest part first; with
    BEFORE (an earlier run's timed list) its runs and seconds stand beside each part's. The share is
    of TOTAL, the whole run's CPU (default: the parts' sum)."""
    now, then = sums(timed), sums(before) if before is not None else None
    if not now or (then is not None and not then):
        raise ValueError("no run was timed")
    whole = total if total is not None else sum(seconds for _, seconds in now.values())
    keys = sorted(set(now) | set(then or {}), key=lambda key: (-max(now.get(key, (0, 0))[1], (then or {}).get(key, (0, 0))[1]), key))
    head = ["part", "variant", "runs", "CPU s a run", "CPU s in all", "share"]
    if then is not None:
        head = ["part", "variant", "runs before", "runs", "CPU s a run before", "CPU s a run", "CPU s in all before", "CPU s in all", "share"]
    lines = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]

    def cells(entry):
        runs, seconds = entry or (0, 0.0)
        return ["%d" % runs, "%.1f" % (seconds / runs) if runs else "-", "%.0f" % seconds]

    for key in keys:
        mine = cells(now.get(key))
        row = [key[1], key[0]]
        if then is not None:
            old = cells(then.get(key))
            row += [old[0], mine[0], old[1], mine[1], old[2], mine[2]]
        else:
            row += mine
        lines.append("| " + " | ".join(row + ["%.1f %%" % (100 * now.get(key, (0, 0.0))[1] / whole)]) + " |")
    counted = sum(seconds for _, seconds in now.values())
    if then is not None:
        last = ["all parts above", "", "", "", "", "", "%.0f" % sum(sec for _, sec in then.values()), "%.0f" % counted]
    else:
        last = ["all parts above", "", "", "", "%.0f" % counted]
    lines.append("| " + " | ".join(last + ["%.1f %%" % (100 * counted / whole)]) + " |")
    if before_total is not None and total is not None:
        lines.append("| the whole run (/usr/bin/time) | | | | | | %.0f | %.0f | 100 %% |" % (before_total, total) if then is not None
                     else "| the whole run (/usr/bin/time) | | | | %.0f | 100 %% |" % total)
    return "\n".join(lines)


def timed_of(build_signoff, steps=()):
    """[(variant, part, run key, seconds)] of every tool log under BUILD_SIGNOFF, and STEPS
    (NAME=SECONDS) timed apart."""
    folders = sorted(p for p in build_signoff.iterdir() if p.is_dir()) if build_signoff.is_dir() else []
    if not folders:
        raise ValueError("no configuration folder in %s" % build_signoff)
    timed = []
    for folder in folders:
        found = logs(folder)
        times = spans(found)
        for log in found:
            part = part_of(log.relative_to(folder))
            if part:
                timed.append((folder.name, part[0], part[1], times[str(log)]))
    for step in steps:
        name, _, seconds = step.partition("=")
        timed.append(("", name, name, float(seconds)))
    return timed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("build_signoff", type=Path, help="build/signoff of the run")
    parser.add_argument("--total", type=float,
                        help="the whole run's CPU seconds (user + system, /usr/bin/time -v), for the share")
    parser.add_argument("--step", action="append", default=[], help="NAME=SECONDS, a part timed apart (pytest)")
    parser.add_argument("--before", type=Path, help="build/signoff of an earlier run, printed beside")
    parser.add_argument("--before-total", type=float, help="the earlier run's CPU seconds")
    args = parser.parse_args(argv)
    try:
        before = timed_of(args.before) if args.before else None
        print(table(timed_of(args.build_signoff, args.step), args.total, before, args.before_total))
    except ValueError as e:
        print("cpu_table: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
