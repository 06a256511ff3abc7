"""benches/studies/ugf_spread.py: the groups cover each device once, the mismatch switch reaches only the
devices outside a group, the hand figure of the bias core and the OTA model's x against cases worked by
hand, and run K3's log held to run G2 within 30 %."""
import math
import os
import sys
from pathlib import Path

import pytest

import cases

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "studies"))
import ugf_spread  # noqa: E402

CELLS = """* cells
.subckt ota_miller inp inn out nbias vcas VDD VSS
XM1 o1n inn tail VSS sg13_lv_nmos w=5u l=1.25u ng=1 m=4
XM2 o1 inp tail VSS sg13_lv_nmos w=5u l=1.25u ng=1 m=4
XM3 o1n o1n VDD VDD sg13_lv_pmos w=5u l=1u ng=1 m=4
XM4 o1 o1n VDD VDD sg13_lv_pmos w=5u l=1u ng=1 m=4
XM5 tail nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=3
XM6 out o1 VDD VDD sg13_lv_pmos w=7.5u l=0.3u ng=1 m=11
XM7 d7 nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6
XM8 out vcas d7 VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=6
XRZ o1 cz VSS rppd w=0.5u l=10.5u m=1 b=0
XCC1 cz out cap_cmim w=14u l=14u m=1
XCC2 cz out cap_cmim w=14u l=14u m=1
XCC3 cz out cap_cmim w=14u l=14u m=1
XCC4 cz out cap_cmim w=14u l=14u m=1
XDUM tail VSS tail VSS sg13_lv_nmos w=5u l=1.25u ng=1 m=2
.ends
.subckt bias_gen nbias vcas VDD VSS
XMN1 nbias nbias VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMN2 n2 nbias nr VSS sg13_lv_nmos w=2u l=1u ng=1 m=4
XR1 nr VSS VSS rppd w=0.5u l=24u m=1 b=0
XMP1 n2 n2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
XMP2 nbias n2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
XMP3 vcas n2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=2
XMD1 vcas vcas dm VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XMD2 dm dm VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XMS1 st VSS VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 m=1
XMS2 st nbias VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMS3 n2 st nbias VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
.ends bias_gen
.subckt tg_12_30 a b clk clkb dn dp VDD VSS
XMN a clk b VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=6
.ends
"""


def test_groups_cover_the_committed_cells():
    cells = (ROOT / "build" / "netlist" / "ota_miller.spice").read_text() + \
        (ROOT / "build" / "netlist" / "bias_gen.spice").read_text()
    ugf_spread.check_groups(cells)


def test_groups_cover_each_device_once():
    ugf_spread.check_groups(CELLS)
    with pytest.raises(ugf_spread.StudyError):
        ugf_spread.check_groups(CELLS.replace("XDUM tail", "XDUM2 tail"))      # a device in no group
    with pytest.raises(ugf_spread.StudyError):
        ugf_spread.check_groups(CELLS.replace("XMS3 n2 st nbias VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1\n", ""))
    twice = CELLS + CELLS.split("* cells\n")[1].split(".subckt bias_gen")[0].replace("XM8 out", "XM9 out")
    with pytest.raises(ugf_spread.StudyError):
        ugf_spread.check_groups(twice)                                         # two definitions that differ


def test_switch_off_reaches_only_the_others():
    out = ugf_spread.switch_off(CELLS, ugf_spread.GROUPS["core"])
    lines = {line.split()[0]: line for line in out.splitlines() if line[:1] == "X"}
    assert "mm_ok" not in lines["XMN1"] and "mm_ok" not in lines["XR1"]
    assert lines["XM5"].endswith(" mm_ok=0") and lines["XMD1"].endswith(" mm_ok=0")
    assert "mm_ok" not in lines["XMN"]                                        # tg_12_30 is no group's cell
    everything = ugf_spread.switch_off(CELLS, ugf_spread.variants()["none"])
    assert everything.count("mm_ok=0") == 25
    with pytest.raises(ugf_spread.StudyError):
        ugf_spread.switch_off(everything, {})


def test_header_wants_the_seed_and_one_include():
    deck = "* run\n.lib k.lib mos_ss_mismatch\n.option seed=7\n.include cells.spice\nXamp a b amp\n"
    assert ugf_spread.header(deck).endswith(".option seed=7\n.include cells.spice\n")
    with pytest.raises(ugf_spread.StudyError):
        ugf_spread.header(deck.replace(".option seed=7\n", ""))
    with pytest.raises(ugf_spread.StudyError):
        ugf_spread.header(deck + ".include cells.spice\n")


def test_areas_read_w_l_m():
    got = ugf_spread.areas(CELLS)
    assert got == {"mn1": 2.0, "mn2": 8.0, "mp1": 4.0, "mp2": 4.0, "m5": 6.0, "m1": 25.0}


def test_kit_parameters_as_installed():
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk") + ugf_spread.MISMATCH_LIB).read_text()
    assert ugf_spread.kit_sigma_vt(lib, "nmos") == pytest.approx(0.0039)
    assert ugf_spread.kit_sigma_vt(lib, "pmos") == pytest.approx(0.0022)
    with pytest.raises(ugf_spread.StudyError):
        ugf_spread.kit_sigma_vt("* nothing\n", "nmos")


def hand_op(**change):
    # strong inversion, K = 4: gm1 = 1/R, gm2 = 2/R, no body effect; I R = 0.1 V, so D = I R / 2 = 0.05 V
    i, r = 10e-6, 1e4
    op = {name: 1e-21 for name in ugf_spread.op_names()}     # capacitances that do not count
    op.update(mn1_ids=i, mn1_gm=1 / r, mn2_ids=i, mn2_gm=2 / r, mn2_gmb=0.0, mp1_ids=i, mp1_gm=1e-4,
              m5_ids=3 * i, m5_gm=3 / r, m1_ids=i, m1_gm=1e-4, vr=i * r)
    # the OTA with Rz = 1/gm2 (no zero) and a load too small to make a pole: ugf = gm1 / (2 pi Cc)
    op.update(m2_ids=i, m2_gm=1e-4, m3_ids=i, m3_gm=1e-4, m4_ids=i, m4_gm=1e-4, m6_ids=1e-3, m6_gm=1e-2,
              m8_gm=1e-3, m8_gmb=0.0, rz_ohm=100.0, cc_f=1e-12, cl_f=1e-15)
    op.update(change)
    return op


def test_hand_figure_worked_case():
    area = {"mn1": 1.0, "mn2": 4.0, "mp1": 1.0, "mp2": 1.0, "m5": 4.0, "m1": 25.0}
    got = ugf_spread.hand_figure(hand_op(), 0.004, 0.0, area, 20e6)
    # by hand: D = 0.05 V, gm/I = 10 /V at MN1 and M5 (k = 1); dVT1 weighs 10 + 20 = 30 /V at 4 mV,
    # dVT2 20 /V at 2 mV: sqrt(0.12^2 + 0.04^2) = 12.65 %; M5: 10 /V x 2 mV = 2 %
    assert got["d_v"] == pytest.approx(0.05)
    assert got["core_i_pct"] == pytest.approx(100 * math.hypot(0.12, 0.04))
    assert got["mirror_i_pct"] == pytest.approx(2.0)
    # the pair at gm/I = 10 /V: g = 10 x 1.3 x 0.02585 = 0.336, strong inversion, so x lies near 0.5
    assert 0.5 < got["x_pair"] < 0.62
    # no zero, no second pole: the model crosses at gm1 / (2 pi Cc) and follows the pair alone
    assert got["ugf_model_hz_full"] == pytest.approx(1e-4 / (2 * math.pi * 1e-12), rel=1e-3)
    assert got["x"] == pytest.approx(got["x_pair"], rel=1e-3)
    assert got["core_ugf_hz"] == pytest.approx(got["x"] * got["core_i_pct"] / 100 * 20e6)
    assert got["x_tail"] == pytest.approx(got["x_pair"], rel=1e-3)
    assert got["mirror_ugf_hz"] == pytest.approx(got["x_tail"] * got["mirror_i_pct"] / 100 * 20e6)


def test_hand_figure_body_effect_and_mirror_error_raise_it_in_the_right_sense():
    area = {"mn1": 1.0, "mn2": 4.0, "mp1": 1.0, "mp2": 1.0, "m5": 4.0, "m1": 25.0}
    base = ugf_spread.hand_figure(hand_op(), 0.004, 0.0, area, 20e6)
    body = ugf_spread.hand_figure(hand_op(mn2_gmb=0.4e-4), 0.004, 0.0, area, 20e6)
    assert body["d_v"] > base["d_v"] and body["core_i_pct"] < base["core_i_pct"]
    pmos = ugf_spread.hand_figure(hand_op(), 0.004, 0.002, area, 20e6)
    # e: gm/I 10 /V x sqrt(2) x 2 mV = 2.83 %, weighed 1 + I / (gm1 D) = 3
    assert pmos["sigma_e_pct"] == pytest.approx(100 * 10 * math.sqrt(2) * 0.002)
    assert pmos["core_i_pct"] == pytest.approx(100 * math.sqrt(0.12 ** 2 + 0.04 ** 2 + (3 * 0.02828427) ** 2), rel=1e-6)


def test_gm_slope_from_weak_to_strong_inversion():
    # g = gm/I n UT = 2 / (1 + sqrt(1 + 4 IC)); IC = 2: root 3, g = 0.5, x = 1 - 4 / 12
    assert ugf_spread.gm_slope(0.5 / (1.3 * 0.02585), 1.0) == pytest.approx(2 / 3)
    assert ugf_spread.gm_slope(0.999 / (1.3 * 0.02585), 1.0) == pytest.approx(1.0, abs=2e-3)
    assert ugf_spread.gm_slope(0.01 / (1.3 * 0.02585), 1.0) == pytest.approx(0.5, abs=6e-3)
    for gm, ids in ((1.0 / (1.3 * 0.02585), 1.0), (1e-4, 0.0), (-1e-4, 1e-5), (float("nan"), 1e-5)):
        with pytest.raises(ugf_spread.StudyError):
            ugf_spread.gm_slope(gm, ids)


def model(**change):
    p = dict(gm1a=1e-4, gm1b=1e-4, gm3=1e-4, gm4=1e-4, gm2=1e-2, g1=1e-12, g2=1e-12,
             cm=0.0, c1=0.0, cf=0.0, cl=1e-15, cc=1e-12, rz=100.0)
    p.update(change)
    return p


SLOPES = {"gm1a": 0.8, "gm1b": 0.8, "gm3": 0.7, "gm4": 0.7, "gm2": 0.6, "g1": 1.0, "g2": 1.0}


def test_model_with_the_zero_far_above_follows_gm1_over_cc():
    # Rz = 1/gm2 puts the zero at infinity; gm2 / CL is far above: ugf = gm1 / (2 pi Cc), x = the pair's
    p = model()
    assert ugf_spread.crossing(p) == pytest.approx(1e-4 / (2 * math.pi * 1e-12), rel=1e-4)
    assert ugf_spread.ugf_slope(p, SLOPES) == pytest.approx(0.8, rel=1e-3)


def test_model_with_the_zero_below_the_crossing_by_hand():
    # C1 = Cm = 0: |A|^2 = (gm1 / w Cc)^2 (1 + w^2 tz^2) / (1 + w^2 tp^2), tz = Cc (Rz - 1/gm2), tp = CL / gm2;
    # |A| = 1 is a quadratic in w^2. Far above the zero and the output pole, w = gm1 (gm2 Rz - 1) / CL
    # and x = x1 + x2 gm2 Rz / (gm2 Rz - 1) = 0.8 + 0.6 x 5 / 4 = 1.55.
    gm1, gm2, rz, cc, cl = 1e-2, 5e-4, 1e4, 1e-12, 2e-12
    p = model(gm1a=gm1, gm1b=gm1, gm2=gm2, rz=rz, cc=cc, cl=cl)

    def by_hand(gm1, gm2):
        tz, tp = cc * (rz - 1 / gm2), cl / gm2
        a, b, c = cc ** 2 * tp ** 2, cc ** 2 - gm1 ** 2 * tz ** 2, -gm1 ** 2
        return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)) / (2 * math.pi)

    assert ugf_spread.crossing(p) == pytest.approx(by_hand(gm1, gm2), rel=1e-6)
    h = 0.01
    up, down = by_hand(gm1 * (1 + h) ** 0.8, gm2 * (1 + h) ** 0.6), by_hand(gm1 * (1 - h) ** 0.8, gm2 * (1 - h) ** 0.6)
    exact = math.log(up / down) / math.log((1 + h) / (1 - h))
    assert ugf_spread.ugf_slope(p, SLOPES) == pytest.approx(exact, rel=1e-5)
    assert ugf_spread.ugf_slope(p, SLOPES) == pytest.approx(1.55, rel=0.01)
    # the tail current alone (M5) leaves gm2 where it is: x = x1
    tail = {k: v for k, v in SLOPES.items() if k in ugf_spread.FIRST_STAGE}
    assert ugf_spread.ugf_slope(p, tail) == pytest.approx(0.8, rel=0.01)


def test_model_the_mirror_pole_lowers_the_crossing():
    p = model(gm1a=1e-2, gm1b=1e-2, gm2=5e-4, rz=1e4, cl=2e-12)
    assert ugf_spread.crossing(dict(p, cm=1e-12)) < ugf_spread.crossing(p)


def test_model_refuses_a_crossing_it_cannot_find():
    with pytest.raises(ugf_spread.StudyError):
        ugf_spread.crossing(model(gm1a=1e-16, gm1b=1e-16))           # |A| under 1 at 1 Hz
    with pytest.raises(ugf_spread.StudyError):
        ugf_spread.crossing(model(cc=1e-24, cl=1e-24))               # no crossing below 100 GHz


def k3():
    return ugf_spread.read_hand_log(cases.text("ugf_spread_hand_k3.txt"))


def test_run_k3_gives_its_printed_figures_and_holds_to_run_g2():
    printed = ugf_spread.tg_studies.figures(cases.text("ugf_spread_hand_k3.txt"),
                                            ["x", "core_ugf_hz", "ugf_model_hz_full", "x_pair", "core_i_pct",
                                             "x_tail", "mirror_ugf_hz"])
    got = ugf_spread.hand_figure(*k3())
    for name, value in printed.items():
        assert got[name] == pytest.approx(value, rel=1e-4), name
    ratios = ugf_spread.g2_ratios(got)
    ugf_spread.hold(ratios)
    assert ratios["x_over_g2"] == pytest.approx(1.034, abs=0.01)
    assert ratios["core_ugf_hz_over_g2"] == pytest.approx(1.157, abs=0.01)
    # the input pair's x alone (runs K, K2) misses run G2 by more than 30 %
    pair = dict(got, x=got["x_pair"], core_ugf_hz=got["core_ugf_hz"] * got["x_pair"] / got["x"])
    with pytest.raises(ugf_spread.StudyError):
        ugf_spread.hold(ugf_spread.g2_ratios(pair))


@pytest.mark.parametrize("ratios", [{"x_over_g2": 1.31, "core_ugf_hz_over_g2": 1.0},
                                    {"x_over_g2": 1.0, "core_ugf_hz_over_g2": 1.31},
                                    {"x_over_g2": 0.69, "core_ugf_hz_over_g2": 1.0},
                                    {"x_over_g2": 1.0, "core_ugf_hz_over_g2": 0.69},
                                    {"x_over_g2": float("nan"), "core_ugf_hz_over_g2": 1.0}])
def test_hold_fails_just_past_the_30_pct_line(ratios):
    with pytest.raises(ugf_spread.StudyError):
        ugf_spread.hold(ratios)


def test_hold_passes_just_inside_the_line():
    ugf_spread.hold({"x_over_g2": 1.29, "core_ugf_hz_over_g2": 0.71})
    ugf_spread.hold({"x_over_g2": 0.71, "core_ugf_hz_over_g2": 1.29})
    got = {"x": 1.86 * 1.31, "core_ugf_hz": 2.85e6}
    assert ugf_spread.g2_ratios(got)["x_over_g2"] == pytest.approx(1.31)
    with pytest.raises(ugf_spread.StudyError):
        ugf_spread.hold(ugf_spread.g2_ratios(got))


@pytest.mark.parametrize("old, new", [("m6_cgdol = 4.14408e-14\n", ""),                # missing
                                      ("rz_ohm = 9787.01", "rz_ohm = 9787.01.5"),      # garbled
                                      ("cc_f = 1.44535e-12", "cc_f = nan"),
                                      ("m6_gm = 0.000481983\n", "m6_gm = 0.000481983\nm6_gm = 0.0005\n")])   # twice
def test_a_missing_or_garbled_operating_point_figure_fails(old, new):
    text = cases.text("ugf_spread_hand_k3.txt")
    assert text.count(old) == 1
    with pytest.raises(ugf_spread.StudyError):
        ugf_spread.read_hand_log(text.replace(old, new))


@pytest.mark.parametrize("name, value", [("m6_ids", -1.95575e-05), ("m3_gm", 0.0), ("cc_f", 0.0), ("rz_ohm", -9787.0)])
def test_an_operating_point_figure_that_reads_but_cannot_be_fails(name, value):
    op, a_n, a_p, area, ugf = k3()
    op[name] = value
    with pytest.raises(ugf_spread.StudyError):
        ugf_spread.hand_figure(op, a_n, a_p, area, ugf)


def test_log_slope_by_hand_in_both_orders():
    # ugf = c I^1.5: slope 1.5 whatever the order of the pairs
    cur = [77.0, 80.0, 84.0, 90.0]
    ugf = [2e7 * (i / 84.0) ** 1.5 for i in cur]
    assert ugf_spread.log_slope(cur, ugf) == pytest.approx(1.5, rel=1e-9)
    assert ugf_spread.log_slope(cur[::-1], ugf[::-1]) == pytest.approx(1.5, rel=1e-9)
    assert ugf_spread.log_slope(cur, ugf[::-1]) < 0      # a UGF that falls with the current


def test_log_slope_refuses_what_it_cannot_read():
    for xs, ys in (([84.0], [2e7]), ([84.0, 84.0], [2e7, 2.1e7]), ([84.0, 0.0], [2e7, 2.1e7]),
                   ([84.0, 85.0], [2e7])):
        with pytest.raises(ugf_spread.StudyError):
            ugf_spread.log_slope(xs, ys)
