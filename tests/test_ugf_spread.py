"""benches/studies/ugf_spread.py: the groups cover each device once, the mismatch switch reaches only the
devices outside a group, and the hand figure of the bias core against a case worked by hand."""
import math
import os
import sys
from pathlib import Path

import pytest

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
    op = dict(mn1_ids=i, mn1_gm=1 / r, mn2_ids=i, mn2_gm=2 / r, mn2_gmb=0.0, mp1_ids=i, mp1_gm=1e-4,
              m5_ids=3 * i, m5_gm=3 / r, m1_ids=i, m1_gm=1e-4, vr=i * r)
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
    assert 0.5 < got["x"] < 0.62
    assert got["core_ugf_hz"] == pytest.approx(got["x"] * got["core_i_pct"] / 100 * 20e6)


def test_hand_figure_body_effect_and_mirror_error_raise_it_in_the_right_sense():
    area = {"mn1": 1.0, "mn2": 4.0, "mp1": 1.0, "mp2": 1.0, "m5": 4.0, "m1": 25.0}
    base = ugf_spread.hand_figure(hand_op(), 0.004, 0.0, area, 20e6)
    body = ugf_spread.hand_figure(hand_op(mn2_gmb=0.4e-4), 0.004, 0.0, area, 20e6)
    assert body["d_v"] > base["d_v"] and body["core_i_pct"] < base["core_i_pct"]
    pmos = ugf_spread.hand_figure(hand_op(), 0.004, 0.002, area, 20e6)
    # e: gm/I 10 /V x sqrt(2) x 2 mV = 2.83 %, weighed 1 + I / (gm1 D) = 3
    assert pmos["sigma_e_pct"] == pytest.approx(100 * 10 * math.sqrt(2) * 0.002)
    assert pmos["core_i_pct"] == pytest.approx(100 * math.sqrt(0.12 ** 2 + 0.04 ** 2 + (3 * 0.02828427) ** 2), rel=1e-6)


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
