"""kascal.sizing.ota and kascal.sizing.design: a failed, garbled or missing figure makes a trial
infeasible; constraints just past each limit; worst corner and Monte Carlo yield in both orders."""
import os

import pytest

import cases
from kascal.sizing import design, ota

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "design", "ota_miller.yaml")
GOOD_LOG = cases.text("ota_ac_figures_log.txt")        # the figures of an ota_ac run, and no other line
NAMES = ota.BENCH_NAMES["ota_ac"]


def figs(gain=65.0, ugf=30e6, pm=70.0, az=60.0):
    return {"ota_ac": {"gain_db": gain, "ugf_hz": ugf, "pm_deg": pm, "idd_ota_ua": 90.0,
                       "idd_bias_ua": 30.0, "vos_mv": 1.0},
            "loop": {"pm_rst_deg": az, "pm_p2_deg": az + 5, "pm_az_deg": az, "pm_p1_deg": 80.0}}


# ---- a run's figures ----------------------------------------------------------------------------

def test_good_log_reads():
    assert ota.parse_run(0, GOOD_LOG, NAMES)["gain_db"] == 63.1


def test_nonzero_exit_fails():
    with pytest.raises(ValueError, match="exited"):
        ota.parse_run(1, GOOD_LOG, NAMES)


def test_error_line_fails():
    with pytest.raises(ValueError, match="error"):
        ota.parse_run(0, GOOD_LOG + "Error: no such vector ugf\n", NAMES)


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="missing"):
        ota.parse_run(0, GOOD_LOG.replace("pm_deg = 76.8\n", ""), NAMES)


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="unreadable"):
        ota.parse_run(0, GOOD_LOG.replace("pm_deg = 76.8", "pm_deg = 76.8.1"), NAMES)


def test_empty_figure_fails():
    # ngspice echoes an empty value when a vector was never made
    with pytest.raises(ValueError):
        ota.parse_run(0, GOOD_LOG.replace("pm_deg = 76.8", "pm_deg = "), NAMES)


def test_real_ngspice_error_fails(tmp_path):
    deck = cases.text("deck_unknown_subckt.sp")
    with pytest.raises(ValueError):
        ota.run_deck(str(tmp_path / "run"), deck, ["gain_db"], "set num_threads=1\n")


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OSError):
        ota.run_deck(str(tmp_path / "run"), cases.text("deck_empty.sp"), ["gain_db"], "")


# ---- constraints ---------------------------------------------------------------------------------

@pytest.mark.parametrize("row,key,limit", [("ota_gain", "gain", 60.0), ("ota_ugf", "ugf", 20e6),
                                           ("ota_pm", "pm", 55.0), ("az_pm", "az", 45.0)])
def test_just_past_each_limit(row, key, limit):
    below = ota.violations({"c": figs(**{key: limit * (1 - 1e-6)})}, margin=False)
    at = ota.violations({"c": figs(**{key: limit})}, margin=False)
    assert below[row] > 0 and at[row] <= 0


@pytest.mark.parametrize("row,key", [("ota_gain", "gain"), ("ota_ugf", "ugf"), ("ota_pm", "pm"),
                                     ("az_pm", "az")])
def test_margin_is_above_the_limit(row, key):
    goal = ota.target(row)
    assert ota.violations({"c": figs(**{key: goal * (1 - 1e-6)})})[row] > 0
    assert ota.violations({"c": figs(**{key: goal})})[row] <= 0


def test_worst_corner_in_both_orders():
    a, b = figs(gain=59.0), figs(gain=70.0)
    assert ota.violations({"x": a, "y": b})["ota_gain"] == ota.violations({"x": b, "y": a})["ota_gain"] > 0


def test_failed_corner_is_violated():
    assert ota.violations({"x": figs(), "y": None})["ota_pm"] > 0


def test_no_corners_is_violated():
    assert all(v > 0 for v in ota.violations({}).values())


# ---- Monte Carlo yield ---------------------------------------------------------------------------

def test_yield_counts_passes_both_orders():
    good, bad = figs(), figs(pm=54.9)
    assert ota.mc_yield([good, bad, good, good]) == ota.mc_yield([bad, good, good, good]) == 0.75


def test_missing_sample_counts_as_fail():
    assert ota.mc_yield([figs(), None]) == 0.5


def test_sample_missing_a_bench_fails():
    f = figs()
    del f["loop"]
    assert not ota.sample_passes(f)


def test_no_samples_fails():
    with pytest.raises(ValueError):
        ota.mc_yield([])


def test_sample_just_past_limits():
    assert ota.sample_passes(figs(gain=60.0, ugf=20e6, pm=55.0, az=45.0))
    assert not ota.sample_passes(figs(az=44.999))


def ugf(*mhz):
    return [figs(ugf=x * 1e6) for x in mhz]


def test_ugf_tail_hand_value():
    # 22.5 and 27.5 MHz: mean 25, sample sigma 2.5 sqrt(2) MHz, z = sqrt(2), tail erfc(1) / 2 = 0.0786
    mean, sigma, tail = ota.ugf_tail(ugf(22.5, 27.5))
    assert mean == pytest.approx(25e6) and sigma == pytest.approx(3.5355e6, rel=1e-4)
    assert tail == pytest.approx(0.07865, rel=1e-3)


def test_ugf_tail_both_orders():
    assert ota.ugf_tail(ugf(21.0, 24.0, 30.0)) == ota.ugf_tail(ugf(30.0, 24.0, 21.0))


def test_ugf_tail_without_spread():
    assert ota.ugf_tail(ugf(20.0, 20.0))[2] == 0.0
    assert ota.ugf_tail(ugf(19.99, 19.99))[2] == 1.0


def test_ugf_tail_just_past_its_bound():
    assert ota.tail_violation(ota.UGF_TAIL_MAX) <= 0
    assert ota.tail_violation(ota.UGF_TAIL_MAX * 1.001) > 0


def test_ugf_tail_missing_or_garbled_sample_fails():
    assert ota.ugf_tail(ugf(24.0, 25.0) + [None])[2] == 1.0
    bad = ugf(24.0, 25.0)
    bad[1]["ota_ac"]["ugf_hz"] = float("nan")
    assert ota.ugf_tail(bad)[2] == 1.0
    del bad[1]["ota_ac"]["ugf_hz"]
    assert ota.ugf_tail(bad)[2] == 1.0
    assert ota.ugf_tail(ugf(25.0))[2] == 1.0
    assert ota.ugf_tail([])[2] == 1.0


def test_bias_core_finger_keeps_its_ratio():
    # lb scales the core and XMN1's mirrors alike: W/L stays 2, and XM5 and XM7 share a row (one w, l)
    data = design.load(DESIGN)
    for lb in (1.0, 2.5):
        pt = ota.point_of(dict(ota.params_of(data), lb=lb))
        b, o = pt["cells"]["bias_gen"], pt["cells"]["ota_miller"]
        for dev in [b[k] for k in ("XMN1", "XMN2", "XMP1", "XMP2", "XMP3")] + [o["XM5"], o["XM7"]]:
            assert (dev["w"], dev["l"]) == (2 * lb, lb)
        assert ota.params_of({"cells": pt["cells"], "vcm": pt["vcm"], "switch_x": pt["switch_x"]})["lb"] == lb


def test_offset_error_hand_value():
    # 1 mV at 60 dB (A = 1000): 1 uV a cycle each OTA, ten cycles, two OTAs: 0.02 mV
    f = figs(gain=60.0)
    assert ota.offset_error_mv(f) == pytest.approx(0.02)


# ---- decks ---------------------------------------------------------------------------------------

def test_bench_body_sets_vcm_once():
    pt = ota.point_of(ota.params_of(design.load(DESIGN)))
    pt["vcm"] = 0.6
    body = ota.bench_body(os.path.join(ROOT, "benches", "ota_ac.sp"), pt)
    assert ".param vcm = 0.6\n" in body and ".param vcm = 0.65" not in body


def test_bench_without_vcm_fails():
    with pytest.raises(ValueError, match="expected one"):
        ota.bench_body(str(cases.path("deck_without_vcm.sp")), ota.point_of(ota.params_of(design.load(DESIGN))))


def test_loop_switch_swapped_on_all_three():
    pt = ota.point_of(ota.params_of(design.load(DESIGN)))
    pt["switch_x"] = "tg_4_10"
    body = ota.bench_body(os.path.join(ROOT, "benches", "loop.sp"), pt)
    lines = [ln for ln in body.splitlines() if ln.startswith("Xsx_")]
    assert len(lines) == 3 and all(ln.endswith(" tg_4_10") for ln in lines)


def test_header_mismatch_libraries():
    c = {"process": "ss", "res": "wcs", "cap": "wcs", "temp": 27, "vdd": 1.08}
    h = ota.header(c, seed=7)
    assert "mos_ss_mismatch" in h and "cap_wcs_mismatch" in h and "seed=7" in h
    assert "mismatch" not in ota.header(c)


def test_design_point_round_trip():
    data = design.load(DESIGN)
    pt = ota.point_of(ota.params_of(data))
    assert pt["cells"] == data["cells"]


def test_best_feasible_picks_least_in_both_orders():
    class T:
        def __init__(self, n, v, ok):
            self.number, self.value, self.constraints = n, v, {"a": -1.0 if ok else 1.0}
    ts = [T(0, 200.0, True), T(1, 150.0, True), T(2, 100.0, False)]
    assert ota.best_feasible(ts).number == 1
    assert ota.best_feasible(list(reversed(ts))).number == 1
    assert ota.best_feasible([T(3, 1.0, False)]) is None


# ---- the design file and the netlist -------------------------------------------------------------

NET = cases.text("ota_miller_two_devices.spice")


def test_apply_sets_sizes():
    out = design.apply(NET, "ota_miller", {"XM1": {"w": 2.5, "l": 0.5, "m": 6}})
    assert design.sizes_of(out, "ota_miller")["XM1"] == {"w": 2.5, "l": 0.5, "m": 6}


def test_apply_unknown_instance_fails():
    with pytest.raises(ValueError, match="not in"):
        design.apply(NET, "ota_miller", {"XM9": {"w": 1}})


def test_apply_missing_key_fails():
    with pytest.raises(ValueError, match="no b="):
        design.apply(NET, "ota_miller", {"XM1": {"b": 0}})


def test_differences_name_each_change():
    a = {"XM1": {"w": 5.0, "l": 1.0, "m": 4}}
    assert design.differences(a, {"XM1": {"w": 5.0, "l": 1.0, "m": 4}}) == []
    assert design.differences(a, {"XM1": {"w": 5.0, "l": 2.0, "m": 4}}) == ["XM1 l: design 1.0, netlist 2.0"]
    assert design.differences(a, {}) == ["XM1: not in the netlist"]


def test_no_subckt_fails():
    with pytest.raises(ValueError, match="no .subckt"):
        design.sizes_of(NET, "bias_gen")


# ---- headroom ------------------------------------------------------------------------------------

def op(least):
    f = figs()
    f["ota_op"] = {name: 200.0 for name in ota.HEADROOM}
    f["ota_op"]["cascode_headroom_mv"] = least
    return f


def test_headroom_just_past_50_mv():
    assert ota.headroom_violation({"c": op(49.99)}) > 0
    assert ota.headroom_violation({"c": op(50.0)}) <= 0


def test_headroom_worst_corner_both_orders():
    a, b = op(20.0), op(150.0)
    assert ota.headroom_violation({"x": a, "y": b}) == ota.headroom_violation({"x": b, "y": a}) == 0.6


def test_headroom_missing_op_is_violated():
    assert ota.headroom_violation({"x": op(150.0), "y": figs()}) > 0
    assert ota.headroom_violation({}) > 0


# ---- R_on of the switch on X ---------------------------------------------------------------------

def ron(r12, r4):
    return {"tg_ron": {"ron_vcm_12_30": r12, "ron_vcm_4_10": r4}}


def test_ron_limit_is_the_row_of_the_primitives():
    assert ota.ron_limit() == 758.0


def test_ron_just_past_the_limit():
    assert ota.ron_violation(ron(758.01, 100.0), "tg_12_30", 758.0) > 0
    assert ota.ron_violation(ron(758.0, 9999.0), "tg_12_30", 758.0) <= 0


def test_ron_reads_the_chosen_switch():
    assert ota.ron_violation(ron(600.0, 2481.0), "tg_4_10", 758.0) > 0
    assert ota.ron_violation(ron(600.0, 2481.0), "tg_12_30", 758.0) <= 0


def test_ron_missing_is_violated():
    assert ota.ron_violation(None, "tg_12_30", 758.0) > 0
    assert ota.ron_violation(figs(), "tg_12_30", 758.0) > 0


def test_ron_limit_missing_row_fails(monkeypatch):
    monkeypatch.setattr(ota, "ROOT", str(cases.HERE))
    with pytest.raises(ValueError):
        ota.ron_limit("limits_without_tg_x_ron.toml")


def test_tg_ron_moved_to_vcm():
    pt = ota.point_of(ota.params_of(design.load(DESIGN)))
    pt["vcm"] = 0.7
    body = ota.bench_body(os.path.join(ROOT, "benches", "tg_ron.sp"), pt)
    assert "\nVc c 0 dc 0.7\n" in body and "\ndc Vc 0.7 0.7 0.01\n" in body
