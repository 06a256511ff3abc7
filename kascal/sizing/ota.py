"""Optuna sizing of ota_miller and bias_gen (architecture section 4, issue 4)."""
import argparse
import concurrent.futures
import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import optuna
import yaml

from kascal import figures, stats
from kascal.sizing import design

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PDK = "ihp-sg13g2"

# The binding rows the OTA carries (signoff/mismatch_amp.limits.toml), as (bench figure, min).
ROWS = {
    "ota_gain": ("ota_ac", "gain_db", 60.0),
    "ota_ugf": ("ota_ac", "ugf_hz", 20e6),
    "ota_pm": ("ota_ac", "pm_deg", 55.0),
    "az_pm": ("loop", "pm_az_deg", 45.0),
}
# Design margin over each row at the hard corners, kept for what extraction (issue 11) takes.
# These are the study's targets, not the specification's limits.
MARGIN = {"ota_gain": 2.0, "ota_ugf": 0.1, "ota_pm": 3.0, "az_pm": 5.0}
MARGIN_KIND = {"ota_gain": "add", "ota_ugf": "mul", "ota_pm": "add", "az_pm": "add"}

# The corners where the hand point had the least room on each row (all 17 run, doc/ota_sizing.md,
# run H1): gain at fs_bcs_1v08 and ss_bcs_1v08 (and ff_bcs_1v08), ugf at ss_wcs_1v08, ota_pm and
# az_pm at ff_bcs_1v32.
HARD_CORNERS = ["ss_wcs_1v08", "ff_bcs_1v32", "fs_bcs_1v08", "ss_bcs_1v08", "ff_bcs_1v08"]
MC_CORNER = "ss_wcs_1v08"
MC_SEEDS = list(range(1, 41))
YIELD_MIN = 0.95          # 38 of 40: the OTA's share of the block's 0.9 (row mc_yield)
YIELD_WEIGHT_UA = 500.0   # each of the 40 samples that fails costs 12.5 uA in the objective
# ota_ugf's normal tail below 20 MHz from the 40 samples' mean and sigma, a statistic that follows
# the 400-seed miss rate of `make mc-rate` (doc/ota_sizing.md, runs M1 and M2: 2.55 % tail against
# 1.5 % counted). At 0.3 % a 400-seed count would sit well inside the 3 % of architecture 1.5's
# yield line, with room for the 40 samples' own spread and for extraction.
UGF_TAIL_MAX = 0.003
HEADROOM = ["tail_headroom_mv", "pair_headroom_mv", "sink_headroom_mv", "cascode_headroom_mv",
            "load_headroom_mv", "stage2_headroom_mv"]
# Every device that sets the gain or the tail current keeps V_DS - V_DSAT >= 50 mV at the hard
# corners and at tt_1v20 (study S1 met every row with the sink's cascode at 0 mV at tt_1v20).
HEADROOM_MIN_MV = 50.0
BENCH_NAMES = {
    "ota_ac": ["gain_db", "ugf_hz", "pm_deg", "idd_ota_ua", "idd_bias_ua", "vos_mv"],
    "loop": ["pm_rst_deg", "pm_p2_deg", "pm_az_deg", "pm_p1_deg"],
    "ota_op": HEADROOM + ["nbias_v", "vcas_v", "tail_v", "out_v", "gm_pair_us", "gm_stage2_us"],
}
BENCH_NAMES["tg_ron"] = ["ron_vcm_4_10", "ron_vcm_12_30", "ron_vcm_min", "ron_max_4_10", "ron_max_12_30", "ron_max_min"]
BENCH_PATHS = {"ota_ac": "benches/ota_ac.sp", "loop": "benches/loop.sp", "ota_op": "benches/studies/ota_op.sp",
               "tg_ron": "benches/tg_ron.sp"}
ROW_BENCHES = ["ota_ac", "loop"]
PRIMITIVES = ["tg_4_10", "tg_12_30", "tg_min", "cap_cc8"]
# The switch on X must also meet the project's row tg_x_ron (architecture 1.3: R_on <= 1/(2 pi 3 f_u
# C_X)) at the point's VCM; study S2 met az_pm with tg_4_10 at VCM 0.625 V, 2481 ohm, which that
# rule refuses. R_on is read at ss_wcs_1v08, where it is largest (doc/tgate.md; cap and res
# corners do not touch it), from benches/tg_ron.sp moved to the point's VCM.
RON_CORNER = "ss_wcs_1v08"
RON_NAME = {"tg_12_30": "ron_vcm_12_30", "tg_4_10": "ron_vcm_4_10"}
# VCM, held at 0.65 V since study S6: study S5 (VCM 0.55 to 0.75 V) chose 0.70 V, which would move
# the X switch's charge rows of issue 27 and the primitives' rows measured at VCM (doc/ota_sizing.md).
VCM_RANGE = (0.65, 0.65)
# The drawn cells that can be the switch on X. tg_4_10 left the space after study S3: in 110 of its
# first 116 trials it had the least R_on 815 ohm (VCM 0.75 V), never within row tg_x_ron (758 ohm).
SWITCHES = ["tg_12_30"]


# ---- the search space --------------------------------------------------------------------------

def suggest(trial):
    """The trial's point: design-file sizes of both cells, VCM and the switch on X."""
    s = trial.suggest_float
    i = trial.suggest_int
    w1, l1, m1 = s("w1", 1.0, 10.0, step=0.5), s("l1", 0.5, 2.0, step=0.25), i("m1", 2, 8, step=2)
    w3, l3, m3 = s("w3", 1.0, 5.0, step=0.5), s("l3", 0.5, 3.0, step=0.25), i("m3", 2, 8, step=2)
    m5 = i("m5", 1, 4)
    w6, l6, m6 = s("w6", 2.0, 10.0, step=0.5), s("l6", 0.3, 1.0, step=0.1), i("m6", 2, 12)
    lb, m7 = s("lb", 1.0, 3.0, step=0.5), i("m7", 2, 12)
    l8 = s("l8", 0.3, 1.0, step=0.1)
    lrz = s("lrz", 2.0, 30.0, step=0.5)
    scc = s("scc", 8.0, 16.0, step=0.25)
    lr1 = s("lr1", 8.0, 40.0, step=1.0)
    wd = s("wd", 1.0, 8.0, step=0.5)
    vcm = s("vcm", *VCM_RANGE, step=0.025)
    switch = trial.suggest_categorical("switch_x", SWITCHES)
    return point(w1, l1, m1, w3, l3, m3, m5, w6, l6, m6, lb, m7, l8, lrz, scc, lr1, wd, vcm, switch)


def point(w1, l1, m1, w3, l3, m3, m5, w6, l6, m6, lb, m7, l8, lrz, scc, lr1, wd, vcm, switch):
    """Design-file form of a point. The constant-gm core (XMN1, XMN2, XMP1..3) and the mirrors of
    XMN1 (tail XM5, sink XM7) are drawn of one finger, 2 lb / lb um (W/L = 2 at any lb), so the
    tail carries m5 and the sink m7 times the reference current at any lb, and lb buys the core
    matching by area (doc/ota_sizing.md, run K). XM8, the sink's cascode, is as wide as XM7.
    XDUM: the input pair's two end dummies (mos_pair), off, on tail, as drawn.
    Lengths are rounded to 0.1 nm, so that float steps (0.3 + 7 x 0.1) print as drawn."""
    w1, l1, w3, l3, w6, l6, lb, l8, lrz, scc, lr1, wd, vcm = [
        round(float(v), 4) for v in (w1, l1, w3, l3, w6, l6, lb, l8, lrz, scc, lr1, wd, vcm)]
    wb = round(2.0 * lb, 4)
    cc = {"w": scc, "l": scc, "m": 1}
    ota = {
        "XM1": {"w": w1, "l": l1, "m": m1}, "XM2": {"w": w1, "l": l1, "m": m1},
        "XDUM": {"w": w1, "l": l1, "m": 2},
        "XM3": {"w": w3, "l": l3, "m": m3}, "XM4": {"w": w3, "l": l3, "m": m3},
        "XM5": {"w": wb, "l": lb, "m": m5},
        "XM6": {"w": w6, "l": l6, "m": m6},
        "XM7": {"w": wb, "l": lb, "m": m7},
        "XM8": {"w": wb, "l": l8, "m": m7},
        "XRZ": {"w": 0.5, "l": lrz, "m": 1, "b": 0},
        "XCC1": dict(cc), "XCC2": dict(cc), "XCC3": dict(cc), "XCC4": dict(cc),
    }
    bias = {
        "XMN1": {"w": wb, "l": lb, "m": 1}, "XMN2": {"w": wb, "l": lb, "m": 4},
        "XR1": {"w": 0.5, "l": lr1, "m": 1, "b": 0},
        "XMP1": {"w": wb, "l": lb, "m": 2}, "XMP2": {"w": wb, "l": lb, "m": 2},
        "XMP3": {"w": wb, "l": lb, "m": 2},
        "XMD1": {"w": wd, "l": 1.0, "m": 1}, "XMD2": {"w": wd, "l": 1.0, "m": 1},
        "XMS1": {"w": 0.3, "l": 10.0, "m": 1}, "XMS2": {"w": 1.0, "l": 0.5, "m": 1},
        "XMS3": {"w": 0.5, "l": 0.5, "m": 1},
    }
    return {"vcm": vcm, "switch_x": switch, "cells": {"ota_miller": ota, "bias_gen": bias}}


# ---- decks ---------------------------------------------------------------------------------------

def corners(limits_path):
    with open(limits_path, "rb") as f:
        data = tomllib.load(f)
    return {c["name"]: c for c in data["corner"]}


def header(corner, seed=None):
    """Model and corner lines as signoff writes them; with a seed, the mismatch libraries."""
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), PDK, "libs.tech/ngspice/models")
    mm = "_mismatch" if seed is not None else ""
    proc = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    lines = [
        ".lib %s/cornerMOSlv.lib mos_%s%s" % (models, proc, mm),
        ".lib %s/cornerRES.lib res_%s%s" % (models, res, mm),
        ".lib %s/cornerCAP.lib cap_%s%s" % (models, cap, mm),
        ".option seed=%d" % (seed if seed is not None else 1),
        ".temp %g" % corner["temp"],
        ".param vdd=%g" % corner["vdd"],
    ]
    return "\n".join(lines) + "\n"


def cells_text(pt, netlist_dir, schematic_dir, primitives=PRIMITIVES):
    """The two sized cells (their netlists with the point's sizes) and the primitives the benches use."""
    parts = []
    for cell, sizes in pt["cells"].items():
        with open(os.path.join(netlist_dir, cell + ".spice")) as f:
            parts.append(design.apply(f.read(), cell, sizes))
    for cell in primitives:
        with open(os.path.join(schematic_dir, cell + ".spice")) as f:
            parts.append(f.read())
    return "\n".join(parts)


def _replace_once(text, old, new, what):
    n = text.count(old)
    if n != 1:
        raise ValueError("%s: expected one '%s', found %d" % (what, old.strip(), n))
    return text.replace(old, new)


def bench_body_plain(path):
    """A bench deck without its title line."""
    with open(path) as f:
        text = f.read()
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise ValueError("%s: no title line" % path)
    return body


def tg_ron_body(path, pt):
    """benches/tg_ron.sp with its common level and its first sweep moved to the point's VCM."""
    body = bench_body_plain(path)
    for pattern, line in ((r"^Vc c 0 dc [0-9.]+$", "Vc c 0 dc %g" % pt["vcm"]),
                          (r"^dc Vc ([0-9.]+) \1 0\.01$", "dc Vc %g %g 0.01" % (pt["vcm"], pt["vcm"]))):
        body, n = re.subn(pattern, line, body, flags=re.M)
        if n != 1:
            raise ValueError("%s: expected one line matching %s, found %d" % (path, pattern, n))
    return body


def bench_body(path, pt):
    """A bench deck without its title line, at the point's VCM and switch on X."""
    if os.path.basename(path) == "tg_ron.sp":
        return tg_ron_body(path, pt)
    body = bench_body_plain(path)
    body, n = re.subn(r"^\.param vcm = [0-9.]+$", ".param vcm = %g" % pt["vcm"], body, flags=re.M)
    if n != 1:
        raise ValueError("%s: expected one '.param vcm = ...', found %d" % (path, n))
    if os.path.basename(path) == "loop.sp" and pt["switch_x"] != "tg_12_30":
        lines = body.split("\n")
        hits = [k for k, ln in enumerate(lines) if ln.startswith("Xsx_")]
        if len(hits) != 3:
            raise ValueError("%s: expected three Xsx_ switch lines, found %d" % (path, len(hits)))
        for k in hits:
            lines[k] = _replace_once(lines[k], " tg_12_30", " " + pt["switch_x"], path)
        body = "\n".join(lines)
    return body


def spiceinit():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), PDK, "libs.tech/ngspice/.spiceinit")
    with open(kit) as f:
        return f.read() + "\nset num_threads=1\n"


def run_deck(folder, deck_text, names, init_text, timeout=600):
    """Run one deck in its own folder; its figures, or ValueError with the reason."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(init_text)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(deck_text)
    env = dict(os.environ, PDK=PDK, OMP_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ValueError("ngspice timed out in %s" % folder) from None
    log = p.stdout + p.stderr
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)
    return parse_run(p.returncode, log, names)


def parse_run(returncode, log, names):
    """Figures of a finished run. Non-zero exit, an error line, or a missing or garbled figure
    raises ValueError, which makes the trial infeasible: never read as a pass or a zero."""
    if returncode != 0:
        raise ValueError("ngspice exited %d" % returncode)
    for line in log.splitlines():
        low = line.strip().lower()
        if low.startswith("error") or " error:" in low or low.startswith("fatal"):
            raise ValueError("ngspice error: %s" % line.strip())
    return figures.read(log, names)


# ---- judging -------------------------------------------------------------------------------------

def target(row):
    bench, name, lo = ROWS[row]
    return lo + MARGIN[row] if MARGIN_KIND[row] == "add" else lo * (1 + MARGIN[row])


def violations(per_corner, margin=True):
    """Constraint values, one per row: the largest shortfall below its target over the corners,
    relative to the limit (> 0 is violated). A corner with no figures counts as violated by 1."""
    out = {}
    for row, (bench, name, lo) in ROWS.items():
        goal = target(row) if margin else lo
        worst = -math.inf
        for corner, figs in per_corner.items():
            if figs is None or bench not in figs:
                worst = max(worst, 1.0)
                continue
            worst = max(worst, (goal - figs[bench][name]) / abs(lo))
        out[row] = worst if per_corner else 1.0
    return out


def headroom_violation(per_corner):
    """(50 mV - the least V_DS - V_DSAT over the devices and corners) / 50 mV; > 0 is violated.
    A corner with no operating point counts as violated by 1."""
    worst = -math.inf
    for figs in per_corner.values():
        if figs is None or "ota_op" not in figs:
            worst = max(worst, 1.0)
            continue
        least = min(figs["ota_op"][name] for name in HEADROOM)
        worst = max(worst, (HEADROOM_MIN_MV - least) / HEADROOM_MIN_MV)
    return worst if per_corner else 1.0


def ron_limit(primitives="signoff/primitives.toml"):
    """The bound of row tg_x_ron, read from the configuration that holds it."""
    with open(os.path.join(ROOT, primitives), "rb") as f:
        rows = [r for r in tomllib.load(f).get("spec", []) if r["name"] == "tg_x_ron"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError("%s: no single row tg_x_ron with a max" % primitives)
    return float(rows[0]["max"])


def ron_violation(figs, switch, limit):
    """(R_on of the switch on X at VCM - limit) / limit; > 0 is violated, no figures is violated by 1."""
    if figs is None or "tg_ron" not in figs:
        return 1.0
    return (figs["tg_ron"][RON_NAME[switch]] - limit) / limit


def sample_passes(figs):
    """One Monte Carlo sample: every row at its limit (no margin). A sample with no figures fails."""
    if figs is None:
        return False
    for row, (bench, name, lo) in ROWS.items():
        if bench not in figs or name not in figs[bench] or not figs[bench][name] >= lo:
            return False
    return True


def mc_yield(samples):
    """Share of samples that pass; a missing sample counts as failed."""
    if not samples:
        raise ValueError("no Monte Carlo samples")
    return sum(1 for s in samples if sample_passes(s)) / len(samples)


def ugf_tail(samples):
    """(mean, sigma, tail): ota_ugf's figures over the samples and the share of a normal law of
    that mean and sigma below the row's limit. A missing sample or figure, or fewer than two,
    gives a tail of 1 (the constraint is violated), never a pass."""
    bench, name, lo = ROWS["ota_ugf"]
    xs = []
    for s in samples:
        if s is None or bench not in s or name not in s[bench] or not math.isfinite(s[bench][name]):
            return None, None, 1.0
        xs.append(s[bench][name])
    if len(xs) < 2:
        return None, None, 1.0
    mean, sigma = stats.mean_sigma(xs)
    if sigma == 0:
        return mean, sigma, 0.0 if mean >= lo else 1.0
    return mean, sigma, stats.normal_tail(mean, sigma, lo, None)


def tail_violation(tail):
    """(tail - UGF_TAIL_MAX) / UGF_TAIL_MAX; > 0 is violated."""
    return (tail - UGF_TAIL_MAX) / UGF_TAIL_MAX


def offset_error_mv(figs):
    """Block error after ten cycles from one OTA draw's offset (architecture 1.5, line 'A2
    residual offset and gain error'): auto-zero (A1) and flip-around (A2) leave |Vos|/A a cycle
    each; both OTAs are taken at this draw's offset and gain, ten cycles."""
    a = 10 ** (figs["ota_ac"]["gain_db"] / 20.0)
    return 10 * 2 * abs(figs["ota_ac"]["vos_mv"]) / a


def total_current_ua(figs):
    """Two OTAs and the shared bias at tt_1v20 (the clock driver is not drawn yet)."""
    return 2 * figs["ota_ac"]["idd_ota_ua"] + figs["ota_ac"]["idd_bias_ua"]


# ---- the study -----------------------------------------------------------------------------------

class Runner:
    def __init__(self, out, workers, netlist_dir, schematic_dir, limits):
        self.out = out
        self.workers = workers
        self.netlist_dir = netlist_dir
        self.schematic_dir = schematic_dir
        self.corners = corners(limits)
        self.init = spiceinit()
        self.ron_limit = ron_limit()
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)

    def _job(self, folder, bench, pt_cells, body, corner, seed):
        deck = "* %s %s%s\n" % (bench, corner, "" if seed is None else " seed %d" % seed)
        deck += header(self.corners[corner], seed) + pt_cells + "\n" + body
        return run_deck(folder, deck, BENCH_NAMES[bench], self.init)

    def evaluate(self, tag, pt, jobs):
        """jobs: [(key, bench, corner, seed)] -> {key: {bench: figures} or None}. One folder a job."""
        cells = cells_text(pt, self.netlist_dir, self.schematic_dir)
        bodies = {b: bench_body(os.path.join(ROOT, BENCH_PATHS[b]), pt) for b in BENCH_NAMES}
        futs = {}
        for key, bench, corner, seed in jobs:
            folder = os.path.join(self.out, "runs", tag, "%s_%s" % (bench, key))
            futs[self.pool.submit(self._job, folder, bench, cells, bodies[bench], corner, seed)] = (key, bench)
        result = {}
        errors = []
        for fut, (key, bench) in futs.items():
            try:
                figs = fut.result()
            except (ValueError, OSError) as e:
                errors.append("%s %s: %s" % (key, bench, e))
                result[key] = None
                continue
            if result.get(key, {}) is not None:
                result.setdefault(key, {})[bench] = figs
        return result, errors


def objective_factory(runner, log):
    def objective(trial):
        started = datetime.datetime.now(datetime.timezone.utc)
        pt = suggest(trial)
        tag = "t%04d" % trial.number
        record = {"trial": trial.number, "params": trial.params}
        jobs = [(c, b, c, None) for c in HARD_CORNERS + ["tt_1v20"] for b in ROW_BENCHES + ["ota_op"]]
        jobs.append(("ron", "tg_ron", RON_CORNER, None))
        res, errors = runner.evaluate(tag, pt, jobs)
        hard = {c: res.get(c) for c in HARD_CORNERS}
        cons = violations(hard)
        cons["headroom"] = headroom_violation({c: res.get(c) for c in HARD_CORNERS + ["tt_1v20"]})
        cons["ron_x"] = ron_violation(res.get("ron"), pt["switch_x"], runner.ron_limit)
        record.update(errors=errors, corners=res)
        tt = res.get("tt_1v20")
        current = total_current_ua(tt) if tt else None
        yld = 0.0
        tail = 1.0
        # the Monte Carlo only where every other constraint holds
        if current is not None and max(cons.values()) <= 0:
            mjobs = [("s%02d" % s, b, MC_CORNER, s) for s in MC_SEEDS for b in ROW_BENCHES]
            mres, merrors = runner.evaluate(tag + "_mc", pt, mjobs)
            samples = [mres.get("s%02d" % s) for s in MC_SEEDS]
            yld = mc_yield(samples)
            offs = [offset_error_mv(s) for s in samples if s is not None]
            mean, sigma, tail = ugf_tail(samples)
            record.update(mc_yield=yld, mc_errors=merrors, mc=samples,
                          offset_error_mv_max=max(offs) if offs else None,
                          ugf_mean_hz=mean, ugf_sigma_hz=sigma, ugf_tail=tail)
        cons["yield"] = YIELD_MIN - yld
        cons["ugf_tail"] = tail_violation(tail)
        record["constraints"] = cons
        for key in sorted(cons):
            trial.set_constraint(key, cons[key])
        value = (current if current is not None else 1e4) + YIELD_WEIGHT_UA * (1.0 - yld)
        seconds = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds()
        record.update(current_ua=current, value=value, seconds=round(seconds, 2))
        log.write(json.dumps(record) + "\n")
        log.flush()
        return value
    return objective


def feasible(trial):
    """A finished trial whose every constraint is met; a trial with none recorded is not."""
    cons = getattr(trial, "constraints", None) or {}
    return trial.value is not None and bool(cons) and all(v <= 0 for v in cons.values())


def best_feasible(trials):
    ok = [t for t in trials if feasible(t)]
    if not ok:
        return None
    return min(ok, key=lambda t: (t.value, t.number))


def git_commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def write_design(path, pt, meta, figs):
    data = {"study": meta, "vcm": pt["vcm"], "switch_x": pt["switch_x"], "cells": pt["cells"],
            "best": figs}
    head = ("# design/ota_miller.yaml: written by kascal.sizing.ota (make sizing); do not edit by hand.\n"
            "# Sizes of ota_miller and bias_gen, read by the schematics (kascal.sizing.annotate), the\n"
            "# benches and the study. w, l: finger width and length in um; m: finger count; b: bends.\n")
    with open(path, "w") as f:
        f.write(head)
        yaml.safe_dump(data, f, sort_keys=False, default_flow_style=None, width=100)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--trials", type=int, default=150,
                    help="150 in make sizing, 3 in CI's smoke run (make sizing-smoke)")
    ap.add_argument("--seed", type=int, default=1, help="TPE's seed")
    ap.add_argument("--workers", type=int, default=os.cpu_count() or 2,
                    help="ngspice runs at a time, one thread each")
    ap.add_argument("--out", default="build/sizing",
                    help="emptied first; build/sizing in make sizing, build/sizing_smoke in the smoke run")
    ap.add_argument("--netlists", default="build/netlist")
    ap.add_argument("--schematics", default="schematics")
    ap.add_argument("--limits", default="signoff/mismatch_amp.limits.toml")
    ap.add_argument("--design", default="design/ota_miller.yaml")
    ap.add_argument("--no-write", action="store_true", help="leave design/ota_miller.yaml alone (smoke run)")
    args = ap.parse_args(argv)

    if os.path.isdir(args.out):
        shutil.rmtree(args.out)
    os.makedirs(args.out)
    runner = Runner(args.out, args.workers, args.netlists, args.schematics, args.limits)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=args.seed)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    # Trial 0 is the current design file's point, so the study starts from the hand design; trial 1
    # is the same point with the bias core and its mirrors at lb = 2 um, four times the area that
    # the hand figure of doc/ota_sizing.md (run K) finds the core's spread in.
    start = params_of(design.load(args.design))
    study.enqueue_trial(start)
    study.enqueue_trial(dict(start, lb=2.0))
    started = datetime.datetime.now(datetime.timezone.utc)
    with open(os.path.join(args.out, "trials.jsonl"), "w") as log:
        study.optimize(objective_factory(runner, log), n_trials=args.trials)
    seconds = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds()
    best = best_feasible(study.trials)
    summary = {"trials": args.trials, "seed": args.seed, "workers": args.workers,
               "seconds": round(seconds, 1), "cores": os.cpu_count(),
               "feasible": sum(1 for t in study.trials if feasible(t)),
               "best_trial": best.number if best else None, "best_value": best.value if best else None}
    print(json.dumps(summary))
    with open(os.path.join(args.out, "summary.json"), "w") as f:
        json.dump(summary, f, indent=1)
    if best is None:
        print("no feasible trial: design file left as it is", file=sys.stderr)
        return 1
    if not args.no_write:
        pt = point_of(best.params)
        meta = {"method": "optuna TPE", "seed": args.seed, "trials": args.trials,
                "best_trial": best.number, "commit": git_commit(),
                "date": started.strftime("%Y-%m-%d"),
                "command": "python3 -m kascal.sizing.ota --trials %d --seed %d" % (args.trials, args.seed)}
        rec = _record(args.out, best.number)
        figs = {"total_current_ua_tt": rec["current_ua"], "mc_yield_ss_wcs_1v08": rec.get("mc_yield"),
                "offset_error_mv_max": rec.get("offset_error_mv_max"),
                "ugf_mean_hz_ss_wcs_1v08": rec.get("ugf_mean_hz"), "ugf_sigma_hz_ss_wcs_1v08": rec.get("ugf_sigma_hz"),
                "ugf_tail_ss_wcs_1v08": rec.get("ugf_tail"),
                "hard_corners": {c: rec["corners"][c] for c in HARD_CORNERS}}
        write_design(args.design, pt, meta, figs)
    return 0


def _record(out, number):
    with open(os.path.join(out, "trials.jsonl")) as f:
        for line in f:
            rec = json.loads(line)
            if rec["trial"] == number:
                return rec
    raise ValueError("trial %d not in the log" % number)


PARAMS = ["w1", "l1", "m1", "w3", "l3", "m3", "m5", "w6", "l6", "m6", "lb", "m7", "l8", "lrz",
          "scc", "lr1", "wd", "vcm", "switch_x"]


def point_of(params):
    return point(*[params[k] for k in PARAMS])


def params_of(data):
    """The study's variables read back from a design file (the inverse of `point`)."""
    o, b = data["cells"]["ota_miller"], data["cells"]["bias_gen"]
    return {"w1": o["XM1"]["w"], "l1": o["XM1"]["l"], "m1": o["XM1"]["m"],
            "w3": o["XM3"]["w"], "l3": o["XM3"]["l"], "m3": o["XM3"]["m"], "m5": o["XM5"]["m"],
            "w6": o["XM6"]["w"], "l6": o["XM6"]["l"], "m6": o["XM6"]["m"],
            "lb": b["XMN1"]["l"], "m7": o["XM7"]["m"], "l8": o["XM8"]["l"], "lrz": o["XRZ"]["l"],
            "scc": o["XCC1"]["w"], "lr1": b["XR1"]["l"], "wd": b["XMD1"]["w"],
            "vcm": data["vcm"], "switch_x": data["switch_x"]}


if __name__ == "__main__":
    sys.exit(main())
