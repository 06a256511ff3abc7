"""Each device group's share of sigma(ugf_hz) under mismatch at ss_wcs_1v08, and the hand figure."""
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


# The operating point of group none: per device id (A), gm, gmb, gds (S), the intrinsic gate capacitance cgg,
# the gate overlaps and the drain junction (F), and what the hand figure needs.
OP_DEVICES = {"mn1": ("xbias.xmn1", "nmos"), "mn2": ("xbias.xmn2", "nmos"), "mp1": ("xbias.xmp1", "pmos"),
              "mp2": ("xbias.xmp2", "pmos"), "m5": ("xota.xm5", "nmos"), "m1": ("xota.xm1", "nmos"),
              "m2": ("xota.xm2", "nmos"), "m3": ("xota.xm3", "pmos"), "m4": ("xota.xm4", "pmos"),
              "m6": ("xota.xm6", "pmos"), "m7": ("xota.xm7", "nmos"), "m8": ("xota.xm8", "nmos")}
OP_PARAMS = ["ids", "gm", "gmb", "gds", "cgg", "cgsol", "cgdol", "cjd"]
# Rz as the rppd model gives it at AC, Cc the four cap_cmim units, the bench's load
OP_OTHERS = {"rz_ohm": "@n.xota.xrz.nr1[r_ac]",
             "cc_f": " + ".join("@c.xota.xcc%d.c1[capacitance]" % k for k in range(1, 5)),
             "cl_f": "@cload[capacitance]", "vr": "v(xbias.nr)"}
AREA_DEVICES = ["mn1", "mn2", "mp1", "mp2", "m5", "m1"]
GM_DEVICES = {"gm1a": "m1", "gm1b": "m2", "gm3": "m3", "gm4": "m4", "gm2": "m6"}
FIRST_STAGE = ("gm1a", "gm1b", "gm3", "gm4", "g1")
# run G2 (doc/ota_sizing.md, S6's sizes): x_core and the core group's sigma(ugf_hz)
G2 = {"x": 1.86, "core_ugf_hz": 2.85e6}
WITHIN = 0.30
UT, SLOPE_N = 0.02585, 1.3


def op_names():
    return ["%s_%s" % (d, p) for d in OP_DEVICES for p in OP_PARAMS] + list(OP_OTHERS)


def op_control():
    lines = ["op"]
    for short, (path, kind) in OP_DEVICES.items():
        for p in OP_PARAMS:
            lines.append("let %s_%s = @n.%s.nsg13_lv_%s[%s]" % (short, p, path, kind, p))
            lines.append('echo "%s_%s = $&%s_%s"' % (short, p, short, p))
    for name, expr in OP_OTHERS.items():
        lines += ["let %s = %s" % (name, expr), 'echo "%s = $&%s"' % (name, name)]
    return "\n".join(lines) + "\n"


def kit_sigma_vt(lib_text, kind):
    """sigma(V_T) of one um2 of sg13_lv_KIND from the kit's mismatch parameters (V um)."""
    m = re.search(r"^\.param\s+sg13g2_lv_%s_delvto_mm\s*=\s*([0-9.eE+-]+)" % kind, lib_text, re.M)
    if not m:
        raise StudyError("no sg13g2_lv_%s_delvto_mm in the kit's mismatch library" % kind)
    return float(m.group(1))


def gm_slope(gm, ids):
    """d ln gm / d ln I at this gm/I (EKV, slope factor n = 1.3 assumed): 1 in weak inversion, 0.5 in strong."""
    if not (gm > 0 and ids > 0):
        raise StudyError("gm_slope: gm %g S and I %g A must both be positive" % (gm, ids))
    g = gm / ids * SLOPE_N * UT                     # 2 / (1 + sqrt(1 + 4 IC))
    if g >= 1:
        raise StudyError("gm_slope: gm/I %.3g /V is above weak inversion's 1/(n UT)" % (gm / ids))
    root = 2 / g - 1
    ic = (root ** 2 - 1) / 4
    return 1 - 2 * ic / (root * (1 + root))


def small_signal(op):
    """The OTA's small-signal model from the operating point, and how each element follows the bias current.

    M1's current reaches o1 through the mirror (M3 a diode, M4; node o1n, Cm), M2's directly; o1 carries
    M6's gate (C1) and G1, out the load (CL) and G2 (M6 and the cascoded sink); Rz in series with Cc and
    M6's gate-drain overlap (Cf) join them. A node's capacitance is its gates (cgg and the overlap to the
    source), its drains' junctions and overlaps to AC ground; M2's overlap to inp is left out.
    gm scales as I^x with x from its gm/I, every conductance as I; Rz (rppd), Cc and the capacitances stay."""
    p = {"gm1a": op["m1_gm"], "gm1b": op["m2_gm"], "gm3": op["m3_gm"], "gm4": op["m4_gm"], "gm2": op["m6_gm"],
         "g1": op["m2_gds"] + op["m4_gds"],
         "g2": op["m6_gds"] + op["m7_gds"] * op["m8_gds"] / (op["m8_gm"] + op["m8_gmb"] + op["m8_gds"]),
         "cm": sum(op["%s_%s" % (d, c)] for d in ("m3", "m4") for c in ("cgg", "cgsol"))
         + op["m1_cjd"] + op["m3_cjd"] + op["m1_cgdol"] + op["m4_cgdol"],
         "c1": op["m6_cgg"] + op["m6_cgsol"] + op["m2_cjd"] + op["m4_cjd"], "cf": op["m6_cgdol"],
         "cl": op["cl_f"] + op["m6_cjd"] + op["m8_cjd"] + op["m8_cgdol"], "cc": op["cc_f"], "rz": op["rz_ohm"]}
    bad = {k: v for k, v in p.items() if not v > 0}
    if bad:
        raise StudyError("small-signal model: figures not positive: %s" % bad)
    x = {"gm1a": gm_slope(op["m1_gm"], op["m1_ids"]), "gm1b": gm_slope(op["m2_gm"], op["m2_ids"]),
         "gm3": gm_slope(op["m3_gm"], op["m3_ids"]), "gm4": gm_slope(op["m4_gm"], op["m4_ids"]),
         "gm2": gm_slope(op["m6_gm"], op["m6_ids"]), "g1": 1.0, "g2": 1.0}
    return p, x


def gain(p, f):
    """v(out) / v(inp) of the model at f (Hz), from the nodal equations of o1 and out."""
    s = 2j * math.pi * f
    yz = s * p["cc"] / (1 + s * p["cc"] * p["rz"]) + s * p["cf"]
    gm = (p["gm1a"] * p["gm4"] / (p["gm3"] + s * p["cm"]) + p["gm1b"]) / 2
    y1, y2 = p["g1"] + s * p["c1"], p["g2"] + s * p["cl"]
    return gm * (p["gm2"] - yz) / (y1 * y2 + yz * (y1 + y2 + p["gm2"]))


def crossing(p):
    """The model's unity-gain frequency (Hz): its first fall of |A| through 1, as ota_ac finds it."""
    fs = [10 ** (k / 200) for k in range(0, 11 * 200 + 1)]      # 1 Hz to 100 GHz
    if not abs(gain(p, fs[0])) > 1:
        raise StudyError("model: |A| is not above 1 at 1 Hz")
    for lo, hi in zip(fs, fs[1:]):
        if abs(gain(p, hi)) <= 1:
            for _ in range(60):
                mid = math.sqrt(lo * hi)
                lo, hi = (mid, hi) if abs(gain(p, mid)) > 1 else (lo, mid)
            return math.sqrt(lo * hi)
    raise StudyError("model: no crossing below 100 GHz")


def ugf_slope(p, x, h=0.01):
    """x = d ln ugf / d ln I of the model: its crossing at I (1 + h) and I (1 - h)."""
    up = {k: v * (1 + h) ** x.get(k, 0.0) for k, v in p.items()}
    down = {k: v * (1 - h) ** x.get(k, 0.0) for k, v in p.items()}
    return math.log(crossing(up) / crossing(down)) / math.log((1 + h) / (1 - h))


def model_steps(p, x):
    """The crossing and x of the model built up a step at a time (doc/ota_sizing.md's table)."""
    zero = dict(p, cm=0.0, c1=0.0, cf=0.0)      # Rz's zero and the output pole
    mirror = dict(p, c1=0.0, cf=0.0)            # and the mirror's pole gm3 / Cm
    out = {"model_%s" % k: v for k, v in p.items()}
    # tz = Cc (Rz - 1/gm2): the zero lies at 1 / (2 pi tz), in the right half plane if tz < 0
    out.update({"gm2_rz": p["gm2"] * p["rz"], "tz_s": p["cc"] * (p["rz"] - 1 / p["gm2"]),
                "fout_hz": p["gm2"] / (2 * math.pi * p["cl"]), "fmirror_hz": p["gm3"] / (2 * math.pi * p["cm"]),
                "ugf_model_hz_pair": (p["gm1a"] + p["gm1b"]) / 2 / (2 * math.pi * p["cc"])})
    for name, q in (("zero", zero), ("mirror", mirror), ("full", p)):
        out["ugf_model_hz_%s" % name] = crossing(q)
        out["x_%s" % name] = ugf_slope(q, x)
    # M5 alone moves the first stage's current, not the second's
    out["x_tail"] = ugf_slope(p, {k: v for k, v in x.items() if k in FIRST_STAGE})
    return out


def hand_figure(op, a_n, a_p, area, ugf):
    """sigma(ugf) of the bias core and of the tail mirror M5, from the operating point OP (doc/ota_sizing.md).

    Bias core (MN1 a diode, MN2 with its source on R, the PMOS mirror MP1-MP2 with relative error e):
    dI/I = (dVT1 - dVT2 + I e / gm1) / D, D = I (1/gm2 + (1 + gmb2/gm2) R - 1/gm1), R = V(nr) / I.
    M5 mirrors MN1: dI5/I5 = k (dI/I + e) + (gm/I)_5 (dVT1 - dVT5), k = (gm/I)_5 / (gm/I)_1. The core moves
    both stages' currents and ugf follows them as x = d ln ugf / d ln I of the small-signal model
    (small_signal); M5 moves the first stage's alone (x_tail). x_pair is the input pair's own
    d ln gm / d ln I. R's own mismatch, M7 and the cascode bias are left out."""
    i = op["mn1_ids"]
    r = op["vr"] / op["mn2_ids"]
    s1, s2, s5 = (a_n / math.sqrt(area[d]) for d in ("mn1", "mn2", "m5"))
    sigma_e = abs(op["mp1_gm"] / op["mp1_ids"]) * math.hypot(a_p / math.sqrt(area["mp1"]), a_p / math.sqrt(area["mp2"]))
    d = i * (1 / op["mn2_gm"] + (1 + op["mn2_gmb"] / op["mn2_gm"]) * r - 1 / op["mn1_gm"])
    gm_i_5 = op["m5_gm"] / op["m5_ids"]
    k = gm_i_5 / (op["mn1_gm"] / i)
    core = math.sqrt(((gm_i_5 + k / d) * s1) ** 2 + (k * s2 / d) ** 2 + (k * (1 + i / (op["mn1_gm"] * d)) * sigma_e) ** 2)
    mirror = gm_i_5 * s5
    p, xs = small_signal(op)
    steps = model_steps(p, xs)
    x = steps["x_full"]
    out = {"r_ohm": r, "d_v": d, "gm_i_5": gm_i_5, "k": k, "sigma_e_pct": 100 * sigma_e, "core_i_pct": 100 * core,
           "mirror_i_pct": 100 * mirror, "x_pair": gm_slope(op["m1_gm"], op["m1_ids"])}
    out.update(("x_%s" % device, xs[element]) for element, device in GM_DEVICES.items())
    out.update(steps)
    out.update({"ugf_model_ratio": steps["ugf_model_hz_full"] / ugf, "x": x,
                "core_ugf_hz": x * core * ugf, "mirror_ugf_hz": steps["x_tail"] * mirror * ugf})
    return out


def g2_ratios(got, run=G2):
    """hand / run G2 for x and for the core's sigma(ugf_hz)."""
    return {"%s_over_g2" % name: got[name] / run[name] for name in run}


def hold(ratios, within=WITHIN):
    """A ratio outside 1 +- WITHIN stops the study."""
    off = {k: v for k, v in ratios.items() if not abs(v - 1) <= within}
    if off:
        raise StudyError("hand figure outside %.0f %% of run G2: %s"
                         % (100 * within, ", ".join("%s = %.3g" % kv for kv in off.items())))


def read_hand_log(text):
    """The inputs of hand_figure as a hand run printed them: op, sigma(V_T) of the NMOS and PMOS, areas, ugf."""
    names = op_names() + ["sigma_vt_nmos", "sigma_vt_pmos", "ugf_hz_none"] + ["area_%s" % d for d in AREA_DEVICES]
    got = tg_studies.figures(text, names)
    op = {n: got[n] for n in op_names()}
    return (op, got["sigma_vt_nmos"], got["sigma_vt_pmos"], {d: got["area_%s" % d] for d in AREA_DEVICES},
            got["ugf_hz_none"])


def areas(cells_text):
    """um2 of each device the hand figure reads (w l m of its line in bias_gen or ota_miller)."""
    out = {}
    for short in AREA_DEVICES:
        path = OP_DEVICES[short][0]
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
    names = op_names()
    op = tg_studies.figures(tg_studies.ngspice(deck, init), names)
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk") + MISMATCH_LIB).read_text()
    a_n, a_p, area = kit_sigma_vt(lib, "nmos"), kit_sigma_vt(lib, "pmos"), areas(cells_text)
    got = hand_figure(op, a_n, a_p, area, ugf)
    print("ugf_hz_none = %.6g" % ugf)
    for name in names:
        print("%s = %.6g" % (name, op[name]))
    print("sigma_vt_nmos = %.6g" % a_n)
    print("sigma_vt_pmos = %.6g" % a_p)
    for name in AREA_DEVICES:
        print("area_%s = %.6g" % (name, area[name]))
    for name, value in got.items():
        print("%s = %.6g" % (name, value))
    ratios = g2_ratios(got)
    for name, value in ratios.items():
        print("%s = %.4g" % (name, value))
    hold(ratios)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("mode", choices=["groups", "hand"],
                    help="groups: benches/ota_ac.sp under each sample's header, with the mismatch (mm_ok) of "
                    "every device of ota_miller and bias_gen outside one group switched off, and with all and "
                    "none; hand: sigma(ugf_hz) of the bias core and the mirrors from group none's operating "
                    "point at sample 1 and the kit's mismatch, held to run G2 within 30 %%")
    ap.add_argument("mc_run", help="the --out folder of a `signoff sim ... mc --samples N` run (make mc-rate's "
                    "schematic run), holding spice/.spiceinit and spec/mc/ss_wcs_1v08_sample_K")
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
