"""Runs N, L, C and T of doc/x_switch.md: the X switch's charge in the block against its levers."""
import argparse
import importlib.util
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# the deck edit, the ngspice run and the figure read of the transmission-gate studies
_spec = importlib.util.spec_from_file_location("tg_studies", Path(__file__).resolve().parent / "tg_studies.py")
tg_studies = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tg_studies)
StudyError, edit, ngspice = tg_studies.StudyError, tg_studies.edit, tg_studies.ngspice

CONFIG = "signoff/mismatch_amp.toml"
CORNERS = ["tt_1v20", "ss_wcs_1v08", "ff_bcs_1v32"]
# the specification's 17 corners, as doc/ratio.md's tables read them
_spec = importlib.util.spec_from_file_location("ratio_table", Path(__file__).resolve().parent / "ratio_table.py")
_ratio_table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_ratio_table)
ALL_CORNERS = _ratio_table.CORNERS
FIGURES = ["q_x_fc", "q_x_edge_fc", "q_a_fc", "q_dummy_fc", "split_b", "dv_out_mv"]

SWITCH = "Xsx sxa sxb ck_x ckb_x dn dp vdd 0 tg_12_30"
CA = "XCA out 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1"
NO_CA = [("run.sp", CA + "\n", "")]
TRAN = "tran 0.5n 2.46u 0 2n"
RELTOL = ".option reltol=1e-5"
MAIN_N = "XMN a clk b VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=6"
MAIN_P = "XMP a clkb b VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=6"
DUMMY_N = "XDN b dn b VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=3"
DUMMY_P = "XDP b dp b VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=3"
EDGE_N = "XFx a_x ck_x VDD VSS inverter wn=1.1u wp=2.2u lg=0.13u"
EDGE_P = "XGx b_x ckb_x VDD VSS inverter wn=0.55u wp=2.75u lg=0.13u"
DELAY = ["XD%s VDD VSS inverter wn=0.3u wp=0.6u lg=1u" % nets for nets in
         ("01 RST rst_n", "02 rst_n rst_d", "11 P1 p1_n", "12 p1_n p1_d", "21 P2 p2_n", "22 p2_n p2_d")]


def a_dummy(fraction):
    """Dummies on A1's output, fraction of the switch (NMOS 12 um, PMOS 30 um), driven as those on X."""
    wn, wp = 12 * fraction / 3, 30 * fraction / 3
    extra = ("\nXadn out ckb_x out 0 sg13_lv_nmos w=%.4gu l=0.13u ng=1 m=3"
             "\nXadp out ck_x out vdd sg13_lv_pmos w=%.4gu l=0.13u ng=1 m=3" % (wn, wp))
    return [("run.sp", SWITCH, SWITCH + extra)]


def out_cap(farad):
    """An ideal capacitor from A1's output to ground: how far the a side's softness sets the split."""
    return [("run.sp", SWITCH, SWITCH + "\nCout_study out 0 %s" % farad)]


def b_dummy(fraction_n, fraction_p):
    """The dummies on X at a fraction of the switch, three fingers each as drawn (0.5 as drawn)."""
    edits = []
    if fraction_n != 0.5:
        edits.append(("cells.spice", DUMMY_N, DUMMY_N.replace("w=2u", "w=%.4gu" % (12 * fraction_n / 3))))
    if fraction_p != 0.5:
        edits.append(("cells.spice", DUMMY_P, DUMMY_P.replace("w=5u", "w=%.4gu" % (30 * fraction_p / 3))))
    return edits


def nmos_width(fingers):
    """The NMOS half at fingers x 2 um, its dummy still half of it."""
    return [("cells.spice", MAIN_N, MAIN_N.replace("m=6", "m=%d" % fingers)),
            ("cells.spice", DUMMY_N, DUMMY_N.replace("w=2u", "w=%.4gu" % (fingers / 3)))]


def edge(scale):
    """The X switch's last drivers in phase_drv (ck_x and ckb_x) scaled in width."""
    def wide(line):
        return re.sub(r"w([np])=([\d.]+)u", lambda m: "w%s=%.4gu" % (m.group(1), float(m.group(2)) * scale), line)
    return [("cells.spice", EDGE_N, wide(EDGE_N)), ("cells.spice", EDGE_P, wide(EDGE_P))]


def lead(length):
    """phase_drv's delay inverters (the plate switches' lag behind the early X edge) at gate length."""
    return [("cells.spice", line, line.replace("lg=1u", "lg=%gu" % length)) for line in DELAY]


# each lever from the block before CA (no_ca: CA's line removed), so that each shows what it alone does
LEVERS = {
    "bench": [],
    "no_ca": NO_CA,
    "a_dummy_025": NO_CA + a_dummy(0.25),
    "a_dummy_050": NO_CA + a_dummy(0.5),
    "a_dummy_075": NO_CA + a_dummy(0.75),
    "b_dummy_025": NO_CA + b_dummy(0.25, 0.25),
    "b_dummy_045": NO_CA + b_dummy(0.45, 0.45),
    "b_dummy_052": NO_CA + b_dummy(0.52, 0.52),
    "b_dummy_055": NO_CA + b_dummy(0.55, 0.55),
    "b_dummy_060": NO_CA + b_dummy(0.6, 0.6),
    "b_dummy_075": NO_CA + b_dummy(0.75, 0.75),
    "b_dummy_p051": NO_CA + b_dummy(0.5, 0.51),
    "b_dummy_p055": NO_CA + b_dummy(0.5, 0.55),
    "b_dummy_n060": NO_CA + b_dummy(0.6, 0.5),
    "nmos_6um": NO_CA + nmos_width(3),
    "nmos_18um": NO_CA + nmos_width(9),
    "nmos_24um": NO_CA + nmos_width(12),
    "edge_x050": NO_CA + edge(0.5),
    "edge_x200": NO_CA + edge(2.0),
    "lead_lg05": NO_CA + lead(0.5),
    "lead_lg2": NO_CA + lead(2.0),
    "out_cap_05p": NO_CA + out_cap("0.5p"),
    "out_cap_2p": NO_CA + out_cap("2p"),
    "out_cap_20p": NO_CA + out_cap("20p"),
}
CAPS = dict([("bench", []), ("no_ca", NO_CA)] + [("out_cap_%s" % c.replace(".", "")[:-1] + "p", NO_CA + out_cap(c))
                                               for c in ("0.1p", "0.15p", "0.175p", "0.2p", "0.25p", "0.3p")])
NUMERICS = {
    "bench": [],
    "reltol4_step2n": [("run.sp", RELTOL, ".option reltol=1e-4")],
    "reltol4_step05n": [("run.sp", RELTOL, ".option reltol=1e-4"), ("run.sp", TRAN, "tran 0.1n 2.46u 0 0.5n")],
    "reltol4_step01n": [("run.sp", RELTOL, ".option reltol=1e-4"), ("run.sp", TRAN, "tran 0.1n 2.46u 0 0.1n")],
    "reltol4_step20p": [("run.sp", RELTOL, ".option reltol=1e-4"), ("run.sp", TRAN, "tran 0.02n 2.46u 0 0.02n")],
    "reltol5_step01n": [("run.sp", TRAN, "tran 0.1n 2.46u 0 0.1n")],
    "reltol6_step2n": [("run.sp", RELTOL, ".option reltol=1e-6")],
}
WINDOWS = "compose tw values 0.929e-6 0.954e-6 1.449e-6 1.930e-6 1.955e-6 2.449e-6"
PROFILE = dict([("bench", [])] + [("until_%sns" % end, [("run.sp", WINDOWS, WINDOWS.replace("2.449e-6", "%se-9" % end))])
                                  for end in (1960, 1970, 2000, 2050, 2100, 2200)])
# mode: (variants, corners, views)
MODES = {
    "numerics": (NUMERICS, ["tt_1v20"], ["schematic"]),
    "levers": (LEVERS, CORNERS, ["schematic"]),
    "cap": (CAPS, ALL_CORNERS, ["schematic", "layout"]),
    "profile": (PROFILE, ["tt_1v20", "ff_bcs_1v32"], ["schematic"]),
}


def figures(text):
    return tg_studies.figures(text, FIGURES)


def rerun(base, name, edits):
    """base's run.sp or cells.spice edited, nothing else, in base/name/ with the start-up file signoff wrote."""
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    files = {f: (base / f).read_text() for f in ("run.sp", "cells.spice")}
    for f, old, new in edits:
        files[f] = edit(files[f], old, new)
    for f, text in files.items():
        (folder / f).write_text(text)
    return figures(ngspice(folder / "run.sp", base.parents[2] / "spice"))


def simulate(variants, corners, view, out, jobs):
    """{(corner, variant): figures} of one view."""
    command = ["signoff", "sim", CONFIG, "x_switch", "--corner", ",".join(corners), "--out", str(out)]
    if view == "schematic":
        command.insert(4, "--schematic")
    subprocess.run(command, check=True, stdout=subprocess.DEVNULL)
    work = [(c, v) for c in corners for v in variants]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda job: rerun(out / "spec/x_switch" / job[0], job[1], variants[job[1]]), work))
    for (corner, variant), got in zip(work, results):
        if variant == "bench":
            signed = figures((out / "spec/x_switch" / corner / "run.log").read_text())
            if got != signed:
                raise StudyError("%s: the unedited deck gave %s, signoff %s" % (corner, got, signed))
    return dict(zip(work, results))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=sorted(MODES),
                        help="on the schematic: numerics (run N), reltol and step ceiling at tt_1v20; levers "
                        "(run L), every lever at tt_1v20, ss_wcs_1v08 and ff_bcs_1v32; cap (run C), no CA and CA as "
                        "an ideal capacitor of 0.1 to 0.3 pF at 17 corners, also in the layout variant; profile "
                        "(run T), the cycle window ended early, 1.96 to 2.2 us, at tt_1v20 and ff_bcs_1v32")
    parser.add_argument("--out", help="default build/studies/x_switch/MODE")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    variants, corners, views = MODES[args.mode]
    out = Path(args.out or "build/studies/x_switch/%s" % args.mode)
    try:
        for view in views:
            got = simulate(variants, corners, view, out / view, args.jobs)
            suffix = "" if views == ["schematic"] else "_" + view
            for (corner, variant), values in got.items():
                for name, value in values.items():
                    print("%s_%s_%s%s = %.4g" % (name, variant, corner, suffix, value))
    except (StudyError, subprocess.CalledProcessError, OSError) as err:
        print("x_switch_levers: %s" % err, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
