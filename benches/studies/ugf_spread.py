"""Each device group's share of sigma(ugf_hz) under mismatch at ss_wcs_1v08, and the hand figure beside it; prints `name = value`.

    python3 benches/studies/ugf_spread.py groups MC_RUN [--samples 200] [--out DIR] [--jobs N]
    python3 benches/studies/ugf_spread.py hand MC_RUN [--out DIR]

MC_RUN is the --out folder of a `signoff sim ... mc --samples N` run (`make mc-rate`'s schematic
run): spice/.spiceinit is the start-up file signoff wrote, and spec/mc/ss_wcs_1v08_sample_K holds
sample K's deck (the kit's mismatch sections, the corner, `.option seed=K`) and its cells.
For each sample K, groups writes benches/ota_ac.sp (the bench of row ota_ugf) under sample K's
header, once for each group with the mismatch of every other device of ota_miller and bias_gen
switched off (mm_ok=0), once with all (group all) and once with none (group none), and prints
x_core, the slope of ln ugf_hz on ln idd_ota_ua over the core group's samples. hand runs
group none's operating point at sample 1 and forms sigma(ugf_hz) of the bias core and of the
mirrors from the kit's mismatch parameters (doc/ota_sizing.md gives the derivation).
An edit that does not match, a device in no group or in two, an ngspice error or a missing figure
stops the study.
"""
import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))
import tg_studies  # noqa: E402
from kascal.stats import mean_sigma  # noqa: E402

StudyError = tg_studies.StudyError
CORNER = "ss_wcs_1v08"
BENCH = ROOT / "benches" / "ota_ac.sp"
MISMATCH_LIB = "/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
GROUPS = {
    "core": {"bias_gen": ["XMN1", "XMN2", "XR1", "XMP1", "XMP2", "XMS1", "XMS2", "XMS3"]},
    "mirrors": {"bias_gen": ["XMP3", "XMD1", "XMD2"], "ota_miller": ["XM5", "XM7"]},
    "input": {"ota_miller": ["XM1", "XM2", "XM3", "XM4", "XDUM"]},
    "second": {"ota_miller": ["XM6", "XM8", "XRZ", "XCC1", "XCC2", "XCC3", "XCC4"]},
}
CELLS = ("ota_miller", "bias_gen")
FIGURES = ["ugf_hz", "idd_ota_ua", "idd_bias_ua", "gain_db", "pm_deg"]


def instances(cells_text, cell):
    """The instance names of every definition of CELL in the cells file (signoff may write one twice)."""
    found = []
    for body in re.findall(r"^\.subckt\s+%s\b.*?^\.ends\b" % cell, cells_text, re.M | re.S | re.I):
        found.append([line.split()[0] for line in body.splitlines()[1:-1] if line[:1].upper() == "X"])
    if not found or any(names != found[0] for names in found):
        raise StudyError("cells: %d definitions of %s, or definitions that differ" % (len(found), cell))
    return found[0]


def check_groups(cells_text):
    """Every device of ota_miller and bias_gen in exactly one group."""
    for cell in CELLS:
        names = instances(cells_text, cell)
        owners = {n: [g for g, cells in GROUPS.items() if n in cells.get(cell, [])] for n in names}
        wrong = {n: o for n, o in owners.items() if len(o) != 1}
        listed = {n for cells in GROUPS.values() for n in cells.get(cell, [])}
        if wrong or listed - set(names):
            raise StudyError("%s: devices in no group or in two: %s; listed but absent: %s"
                             % (cell, wrong, sorted(listed - set(names))))


def switch_off(cells_text, keep):
    """cells_text with mm_ok=0 on every instance of ota_miller and bias_gen not in KEEP ({cell: [names]})."""
    out, cell = [], None
    for line in cells_text.splitlines():
        head = line.split()
        if head and head[0].lower() == ".subckt":
            cell = head[1] if head[1] in CELLS else None
        elif head and head[0].lower().startswith(".ends"):
            cell = None
        elif cell and head and head[0][:1].upper() == "X" and head[0] not in keep.get(cell, []):
            if "mm_ok" in line:
                raise StudyError("%s.%s already sets mm_ok" % (cell, head[0]))
            line += " mm_ok=0"
        out.append(line)
    return "\n".join(out) + "\n"


def header(run_sp):
    """Sample K's deck up to its cells: title, the kit's sections, seed, temperature, vdd."""
    lines = run_sp.splitlines()
    ends = [i for i, line in enumerate(lines) if line.strip() == ".include cells.spice"]
    if len(ends) != 1 or not any(line.startswith(".option seed=") for line in lines[:ends[0]]):
        raise StudyError("sample deck: want one `.include cells.spice` after `.option seed=`")
    return "\n".join(lines[:ends[0] + 1]) + "\n"


def body():
    """benches/ota_ac.sp without its title line."""
    return BENCH.read_text().split("\n", 1)[1]


def write_deck(folder, run_sp, cells_text, keep):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells_text if keep is None else switch_off(cells_text, keep))
    (folder / "run.sp").write_text(header(run_sp) + body())
    return folder / "run.sp"


def variants():
    everything = {cell: [] for cell in CELLS}
    out = {"all": None, "none": everything}
    out.update(GROUPS)
    return out


def one(mc_run, out, k, name, keep):
    sample = Path(mc_run) / "spec" / "mc" / ("%s_sample_%d" % (CORNER, k))
    run_sp, cells_text = (sample / "run.sp").read_text(), (sample / "cells.spice").read_text()
    check_groups(cells_text)
    deck = write_deck(Path(out) / name / ("sample_%d" % k), run_sp, cells_text, keep)
    return tg_studies.figures(tg_studies.ngspice(deck, Path(mc_run) / "spice"), FIGURES)


def log_slope(xs, ys):
    """Least-squares slope of ln y on ln x: how steeply ugf_hz follows the OTA's current."""
    if len(xs) != len(ys) or len(xs) < 2 or min(xs + ys) <= 0:
        raise StudyError("slope: want two or more pairs of positive figures")
    lx, ly = [math.log(v) for v in xs], [math.log(v) for v in ys]
    mx, my = sum(lx) / len(lx), sum(ly) / len(ly)
    sxx = sum((a - mx) ** 2 for a in lx)
    if sxx == 0:
        raise StudyError("slope: the current does not move")
    return sum((a - mx) * (b - my) for a, b in zip(lx, ly)) / sxx


def groups(mc_run, out, samples, jobs):
    jobs_list = [(name, keep, k) for name, keep in variants().items() for k in range(1, samples + 1)]
    with ThreadPoolExecutor(jobs) as pool:
        got = list(pool.map(lambda j: one(mc_run, out, j[2], j[0], j[1]), jobs_list))
    by = {}
    for (name, _keep, _k), figures in zip(jobs_list, got):
        by.setdefault(name, []).append(figures)
    print("samples = %d" % samples)
    var_all = mean_sigma([f["ugf_hz"] for f in by["all"]])[1] ** 2
    parts = 0.0
    for name in variants():
        for figure in FIGURES:
            m, s = mean_sigma([f[figure] for f in by[name]])
            print("%s_mean_%s = %.6g" % (figure, name, m))
            print("%s_sigma_%s = %.6g" % (figure, name, s))
        var = mean_sigma([f["ugf_hz"] for f in by[name]])[1] ** 2
        if name in GROUPS:
            parts += var
            print("share_%s = %.4g" % (name, var / var_all))
    print("share_sum = %.4g" % (parts / var_all))
    # The hand figure takes x from the input pair's gm/I; this is the slope the core's draws give.
    core = by["core"]
    print("x_core = %.4g" % log_slope([f["idd_ota_ua"] for f in core], [f["ugf_hz"] for f in core]))


# The operating point of group none: per device id (A), gm, gmb, gds (S), and what the hand figure needs.
OP_DEVICES = {"mn1": "xbias.xmn1", "mn2": "xbias.xmn2", "mp1": "xbias.xmp1", "mp2": "xbias.xmp2",
              "m5": "xota.xm5", "m1": "xota.xm1"}
OP_PARAMS = ["ids", "gm", "gmb", "gds"]


def op_control():
    lines = ["op"]
    for short, path in OP_DEVICES.items():
        model = "nsg13_lv_pmos" if "xmp" in path else "nsg13_lv_nmos"
        for p in OP_PARAMS:
            lines.append("let %s_%s = @n.%s.%s[%s]" % (short, p, path, model, p))
            lines.append('echo "%s_%s = $&%s_%s"' % (short, p, short, p))
    lines += ["let vr = v(xbias.nr)", 'echo "vr = $&vr"']
    return "\n".join(lines) + "\n"


def kit_sigma_vt(lib_text, kind):
    """sigma(V_T) of one um2 of sg13_lv_KIND from the kit's mismatch parameters (V um)."""
    m = re.search(r"^\.param\s+sg13g2_lv_%s_delvto_mm\s*=\s*([0-9.eE+-]+)" % kind, lib_text, re.M)
    if not m:
        raise StudyError("no sg13g2_lv_%s_delvto_mm in the kit's mismatch library" % kind)
    return float(m.group(1))


def hand_figure(op, a_n, a_p, area, ugf):
    """sigma(ugf) of the bias core and of the tail mirror M5, from the operating point OP (doc/ota_sizing.md).

    Bias core (MN1 a diode, MN2 with its source on R, the PMOS mirror MP1-MP2 with relative error e):
    dI/I = (dVT1 - dVT2 + I e / gm1) / D, D = I (1/gm2 + (1 + gmb2/gm2) R - 1/gm1), R = V(nr) / I.
    M5 mirrors MN1: dI5/I5 = k (dI/I + e) + (gm/I)_5 (dVT1 - dVT5), k = (gm/I)_5 / (gm/I)_1. ugf follows the tail
    current as x = d ln gm / d ln I of the input pair, from its gm/I with slope factor n = 1.3 (x = 1
    in weak inversion, 0.5 in strong). R's own mismatch, M7 and the cascode bias are left out."""
    i = op["mn1_ids"]
    r = op["vr"] / op["mn2_ids"]
    s1, s2, s5 = (a_n / math.sqrt(area[d]) for d in ("mn1", "mn2", "m5"))
    sigma_e = abs(op["mp1_gm"] / op["mp1_ids"]) * math.hypot(a_p / math.sqrt(area["mp1"]), a_p / math.sqrt(area["mp2"]))
    d = i * (1 / op["mn2_gm"] + (1 + op["mn2_gmb"] / op["mn2_gm"]) * r - 1 / op["mn1_gm"])
    gm_i_5 = op["m5_gm"] / op["m5_ids"]
    k = gm_i_5 / (op["mn1_gm"] / i)
    core = math.sqrt(((gm_i_5 + k / d) * s1) ** 2 + (k * s2 / d) ** 2 + (k * (1 + i / (op["mn1_gm"] * d)) * sigma_e) ** 2)
    mirror = gm_i_5 * s5
    ut, n = 0.02585, 1.3
    g = op["m1_gm"] / op["m1_ids"] * n * ut         # 2 / (1 + sqrt(1 + 4 IC))
    ic = ((2 / g - 1) ** 2 - 1) / 4
    root = math.sqrt(1 + 4 * ic)
    x = 1 - 2 * ic / (root * (1 + root))
    return {"r_ohm": r, "d_v": d, "gm_i_5": gm_i_5, "k": k, "sigma_e_pct": 100 * sigma_e, "core_i_pct": 100 * core,
            "mirror_i_pct": 100 * mirror, "ic_pair": ic, "x": x,
            "core_ugf_hz": x * core * ugf, "mirror_ugf_hz": x * mirror * ugf}


def areas(cells_text):
    """um2 of each device the hand figure reads (w l m of its line in bias_gen or ota_miller)."""
    out = {}
    for short, path in OP_DEVICES.items():
        cell = "bias_gen" if path.startswith("xbias") else "ota_miller"
        name = path.split(".")[1].upper()
        body = re.search(r"^\.subckt\s+%s\b.*?^\.ends\b" % cell, cells_text, re.M | re.S).group(0)
        line = re.search(r"^%s\s.*$" % name, body, re.M)
        if not line:
            raise StudyError("%s: no device %s" % (cell, name))
        p = dict(kv.split("=", 1) for kv in line.group(0).split() if "=" in kv)
        out[short] = float(p["w"].rstrip("u")) * float(p["l"].rstrip("u")) * float(p.get("m", 1))
    return out


def hand(mc_run, out):
    sample = Path(mc_run) / "spec" / "mc" / ("%s_sample_1" % CORNER)
    run_sp, cells_text = (sample / "run.sp").read_text(), (sample / "cells.spice").read_text()
    check_groups(cells_text)
    none = variants()["none"]
    init = Path(mc_run) / "spice"
    ugf = tg_studies.figures(tg_studies.ngspice(write_deck(out / "ac", run_sp, cells_text, none), init), ["ugf_hz"])["ugf_hz"]
    deck = write_deck(out / "op", run_sp, cells_text, none)
    netlist = body().split(".control", 1)[0]
    deck.write_text(header(run_sp) + netlist + ".control\n" + op_control() + ".endc\n.end\n")
    names = ["%s_%s" % (d, p) for d in OP_DEVICES for p in OP_PARAMS] + ["vr"]
    op = tg_studies.figures(tg_studies.ngspice(deck, init), names)
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk") + MISMATCH_LIB).read_text()
    got = hand_figure(op, kit_sigma_vt(lib, "nmos"), kit_sigma_vt(lib, "pmos"), areas(cells_text), ugf)
    print("ugf_hz_none = %.6g" % ugf)
    for name in names:
        print("%s = %.6g" % (name, op[name]))
    for name, value in got.items():
        print("%s = %.6g" % (name, value))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("mode", choices=["groups", "hand"])
    ap.add_argument("mc_run")
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("--out", default="build/studies/ugf_spread")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    a = ap.parse_args(argv)
    try:
        if a.mode == "groups":
            groups(a.mc_run, Path(a.out) / "groups", a.samples, a.jobs)
        else:
            hand(a.mc_run, Path(a.out) / "hand")
    except (StudyError, OSError) as e:
        print("ugf_spread: %s" % e)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
