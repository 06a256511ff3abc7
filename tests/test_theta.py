"""kascal.bench.theta, the theta editor (architecture 1.4; design review R1, R9, R11, R13).

Every C2 unit of a flat, a hierarchical and an R and C split netlist gets the hand-solved w and
nothing else moves; each input it must refuse (7 units, the area 1.1 % off on either side, no
unit, an m=2 unit, four garbled netlists, an ngspice error) makes the whole command exit non-zero;
and the ideal cap_cmim block run through the whole command prints dv10_0995 in V/V (0.0489),
not in volts (0.0147)."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import cases
from kascal import theory
from kascal.bench import theta

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
CAP_LIB = "%s/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib" % PDK_ROOT
TT_HEADER = "* tt, written by tests/test_theta.py\n.lib %s cap_typ\n.param vdd=1.2\n" % CAP_LIB

# cap_cmim by the kit (cmim_core): CJ = cap_carea per um2 (1.5e-15 at typ, x 0.9 at bcs), CJSW =
# 40e-18 per um of perimeter, not scaled by the corner.
CJSW = 40e-18
CAREA = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}


def hand_w_um(theta_, carea, w=12.0, l=12.0):
    """theta (carea w l + 2 cjsw (w + l)) = carea w' l + 2 cjsw (w' + l), solved for w'."""
    c0 = carea * w * l + 2 * CJSW * (w + l)
    return (theta_ * c0 - 2 * CJSW * l) / (carea * l + 2 * CJSW)


def test_hand_solution_at_0995_typ():
    # 0.995 x 217.92 fF = 216.8304 fF; less 2 x 40 aF x 12 um = 0.96 fF leaves 215.8704 fF over
    # 1.5 fF x 12 + 2 x 40 aF = 18.08 fF/um: 11.939735 um.
    assert hand_w_um(0.995, CAREA["typ"]) == pytest.approx(11.939735, abs=1e-6)


@pytest.mark.parametrize("cap", ["typ", "bcs", "wcs"])
def test_kit_terms(cap):
    carea, cjsw = theta.kit_terms(cap, PDK_ROOT)
    assert carea == pytest.approx(CAREA[cap], rel=1e-12)
    assert cjsw == pytest.approx(CJSW, rel=1e-12)


def test_kit_terms_unknown_corner_or_kit_fails(tmp_path):
    with pytest.raises(theta.ThetaError, match="cap_xyz"):
        theta.kit_terms("xyz", PDK_ROOT)
    with pytest.raises(theta.ThetaError, match="cannot read"):
        theta.kit_terms("typ", tmp_path)


def units_by_name(leaves):
    return {e.name: (e.params["w"], e.params["l"]) for e, _, _ in theta.c2_units(leaves)}


@pytest.mark.parametrize("case", ["theta_flat.spice", "theta_hier.spice", "theta_split.spice"])
@pytest.mark.parametrize("theta_", [0.995, 1.005, 0.999, 1.001])
@pytest.mark.parametrize("cap", ["typ", "bcs"])
def test_each_unit_edited_exactly(case, theta_, cap):
    netlist = theta.parse(cases.text(case))
    leaves = theta.flatten(netlist)
    assert theta.check_units(theta.c2_units(leaves)) == (8, pytest.approx(1152.0))
    carea, cjsw = theta.kit_terms(cap, PDK_ROOT)
    edited, dc2 = theta.edit(leaves, theta_, carea, cjsw)
    units = units_by_name(edited)
    assert len(units) == 8
    for w, l in units.values():
        assert float(w) * 1e6 == pytest.approx(hand_w_um(theta_, CAREA[cap]), rel=1e-9)
        assert theta.number(l) == pytest.approx(12e-6)
    c2 = 8 * (CAREA[cap] * 144 + 2 * CJSW * 24)
    assert dc2 == pytest.approx((theta_ - 1) * c2, rel=1e-9)
    before = [e.text() for e in leaves]
    after = [e.text() for e in edited]
    changed = [i for i, (a, b) in enumerate(zip(before, after)) if a != b]
    assert len(before) == len(after) and len(changed) == 8
    assert {edited[i].name for i in changed} == set(units)
    # C1's units are the cap_cmim lines on c1b: untouched
    assert [t for t in after if " c1b cap_cmim" in t] == [t for t in before if " c1b cap_cmim" in t]
    assert len([t for t in after if " c1b cap_cmim" in t]) == 8


@pytest.mark.parametrize("case", ["theta_flat.spice", "theta_hier.spice", "theta_split.spice"])
def test_edited_netlist_reads_back(case):
    netlist = theta.parse(cases.text(case))
    edited, _ = theta.edit(theta.flatten(netlist), 0.995, *theta.kit_terms("typ", PDK_ROOT))
    again = theta.parse(theta.flat_text(netlist, edited, "read back"))
    units = theta.c2_units(theta.flatten(again))
    assert len(units) == 8
    assert all(w == pytest.approx(hand_w_um(0.995, CAREA["typ"]), rel=1e-9) for _, w, _ in units)


def test_hierarchy_keeps_ports_and_prefixes_inner_nets():
    netlist = theta.parse(cases.text("theta_hier.spice"))
    leaves = theta.flatten(netlist)
    text = theta.flat_text(netlist, leaves, "flat")
    assert ".subckt mismatch_amp vin vcm rst p1 p2 out hold vdd vss\n" in text
    # flattened where C2 is: cap_cc8 and the two switches on c2b; the inverter, on no piece of C2,
    # stays an instance with its parameters, and its subcircuit is copied as written
    kept = [e for e in leaves if e.kind == "x" and e.model not in theta.KIT_DEVICES]
    assert [(e.name, e.model, e.params) for e in kept] == [("xdrv", "inverter", {"wn": "0.5u", "wp": "1u", "lg": "0.13u"})]
    assert ".subckt inverter in out VDD VSS wn=1u wp=2u lg=0.13u\n" in text
    assert ".subckt cap_cc8" not in text and ".subckt tg_4_10" not in text
    nets = {n for e in leaves for n in e.nodes}
    assert {"x", "c2b", "c1b", "vss"} <= nets and "top" not in nets


def test_area_just_inside_the_limit_passes():
    leaves = theta.flatten(theta.parse(cases.text("theta_area_0p9.spice")))
    count, area = theta.check_units(theta.c2_units(leaves))
    assert count == 8 and area == pytest.approx(1152 * 1.009)


def env_for(tmp_path, netlist, header=TT_HEADER, cap="typ"):
    (tmp_path / "header.spice").write_text(header)
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    env = dict(os.environ, HOME=str(home), PDK_ROOT=PDK_ROOT, SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_CAP=cap, SIGNOFF_CORNER="tt_1v20")
    env.pop("SPICE_USERINIT_DIR", None)
    return env


def run_command(tmp_path, netlist, module="kascal.bench.theta", root=ROOT, **kw):
    return subprocess.run([sys.executable, "-m", module], cwd=root, capture_output=True,
                          text=True, env=env_for(tmp_path, netlist, **kw))


@pytest.mark.parametrize("case, reason", [
    ("theta_seven_units.spice", "7 units"),
    ("theta_area_1p1.spice", "1.1 % off"),
    ("theta_area_minus1p1.spice", "-1.1 % off"),
    ("theta_no_unit.spice", "no cap_cmim unit"),
    ("theta_unit_m2.spice", "m = 2"),
    ("theta_garbled_no_ends.spice", "no .ends"),
    ("theta_garbled_unknown_subckt.spice", "unknown subcircuit cap_cc16"),
    ("theta_garbled_line.spice", "cannot parse"),
    ("theta_garbled_no_top.spice", "no .subckt mismatch_amp"),
])
def test_refused_inputs_exit_non_zero(tmp_path, case, reason):
    done = run_command(tmp_path, cases.path(case))
    assert done.returncode != 0
    assert reason in done.stderr and len(done.stderr.strip().splitlines()) == 1
    assert "dv10_" not in done.stdout


def test_missing_netlist_fails(tmp_path):
    done = run_command(tmp_path, tmp_path / "no_such_netlist.spice")
    assert done.returncode != 0 and "cannot read the netlist" in done.stderr


def test_ngspice_error_fails(tmp_path):
    # A header without the kit's cap models: ngspice cannot place cap_cmim.
    done = run_command(tmp_path, cases.path("ideal_mismatch_amp_cmim.spice"), header="* no models\n.param vdd=1.2\n")
    assert done.returncode != 0 and "ngspice failed" in done.stderr
    assert "dv10_" not in done.stdout


LOG = "".join("dv%d_v = %g\n" % (k, 0.0015 * k) for k in range(1, 11)) + "v_in_v = 0.3\ndv10_per_vin = 0.05\n"


def test_read_ratio():
    per_vin, dv = theta.read_ratio(LOG)
    assert per_vin == 0.05 and dv[0] == 0.0015 and len(dv) == 10


@pytest.mark.parametrize("log", [LOG.replace("dv7_v = 0.0105\n", ""), LOG + "dv3_v = 0.0045\n",
                                 LOG.replace("dv10_per_vin = 0.05", "dv10_per_vin = nan"), ""])
def test_missing_repeated_or_garbled_figure_fails(log):
    with pytest.raises(theta.ThetaError):
        theta.read_ratio(log)


def test_split_log():
    log = "x\ntheta_deck_begin a\nv = 1\ntheta_deck_end a\ntheta_deck_begin b\nv = 2\ntheta_deck_end b\n"
    assert theta.split_log(log, ["a", "b"]) == {"a": "v = 1\n", "b": "v = 2\n"}


@pytest.mark.parametrize("log", ["theta_deck_begin a\nv = 1\ntheta_deck_end a\n",
                                 "theta_deck_begin a\nv = 1\ntheta_deck_end a\n" * 2 + "theta_deck_begin b\ntheta_deck_end b\n",
                                 "theta_deck_begin a\nv = 1\ntheta_deck_begin b\ntheta_deck_end b\n"])
def test_a_deck_whose_log_is_missing_or_repeated_fails(log):
    with pytest.raises(theta.ThetaError):
        theta.split_log(log, ["a", "b"])


def test_ideal_block_prints_per_volt(tmp_path):
    done = run_command(tmp_path, cases.path("ideal_mismatch_amp_cmim.spice"))
    assert done.returncode == 0, done.stderr
    got = theta.figures.read(done.stdout, ["c2_units", "c2_area_um2", "dc2_ff_0995", "dv10_0995", "dv10_1005",
                                           "dv_0995_k10_v", "dv_0995_k1_v"])
    assert got["c2_units"] == 8 and got["c2_area_um2"] == pytest.approx(1152)
    assert got["dc2_ff_0995"] == pytest.approx(-0.005 * 8 * 217.92, rel=1e-5)
    # closed form per volt: +0.0489 at 0.995 (not the 0.0147 V it makes of 0.3 V), -0.0511 at 1.005
    assert got["dv10_0995"] == pytest.approx(theory.closed_form(0.995, 10), rel=0.01)
    assert got["dv10_0995"] > 0.04
    assert got["dv10_1005"] == pytest.approx(theory.closed_form(1.005, 10), rel=0.01)
    assert got["dv_0995_k10_v"] == pytest.approx(theory.closed_form(0.995, 10, 0.3), rel=0.01)
    assert got["dv_0995_k1_v"] == pytest.approx(theory.closed_form(0.995, 1, 0.3), rel=0.01)
    # the stretch thetas are the resolve bench's
    assert "dv10_0999" not in done.stdout and "dv10_1001" not in done.stdout


def test_resolve_prints_the_stretch_thetas(tmp_path):
    done = run_command(tmp_path, cases.path("ideal_mismatch_amp_cmim.spice"), module="kascal.bench.resolve")
    assert done.returncode == 0, done.stderr
    got = theta.figures.read(done.stdout, ["c2_units", "dc2_ff_0999", "dv10_0999", "dv10_1001", "dv_1001_k10_v"])
    assert got["c2_units"] == 8
    assert got["dc2_ff_0999"] == pytest.approx(-0.001 * 8 * 217.92, rel=1e-5)
    assert got["dv10_0999"] == pytest.approx(theory.closed_form(0.999, 10), rel=0.01)
    assert got["dv10_1001"] == pytest.approx(theory.closed_form(1.001, 10), rel=0.01)
    assert got["dv_1001_k10_v"] == pytest.approx(theory.closed_form(1.001, 10, 0.3), rel=0.01)
    assert "dv10_0995" not in done.stdout and "dv10_1005" not in done.stdout


def test_a_failing_1001_deck_leaves_the_sense_figures(tmp_path):
    # tests/faults/resolve_1001_fails.patch, planted on a copy of kascal and the ratio deck, breaks
    # the 1.001 deck alone (design review R24)
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "kascal", copy / "kascal", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "ratio.sp", copy / "benches" / "ratio.sp")
    patched = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / "tests" / "faults" / "resolve_1001_fails.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    netlist = cases.path("ideal_mismatch_amp_cmim.spice")
    (tmp_path / "theta").mkdir()
    (tmp_path / "resolve").mkdir()
    sense = run_command(tmp_path / "theta", netlist, root=copy)
    stretch = run_command(tmp_path / "resolve", netlist, module="kascal.bench.resolve", root=copy)
    assert stretch.returncode != 0 and "ngspice failed" in stretch.stderr
    assert "dv10_" not in stretch.stdout
    assert sense.returncode == 0, sense.stderr
    got = theta.figures.read(sense.stdout, ["dv10_0995", "dv10_1005"])
    assert got["dv10_0995"] == pytest.approx(theory.closed_form(0.995, 10), rel=0.01)
    assert got["dv10_1005"] == pytest.approx(theory.closed_form(1.005, 10), rel=0.01)
