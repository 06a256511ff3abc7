"""benches/a2_switch.sp: its read-out on current pulses of known charge, and its instances against the block."""
import pytest

import cases
from kascal import figures
from test_bench_decks import control_of, run, with_params
from test_block_schematic import NETLIST, instances
from test_x_switch_deck import BLOCK_NETS, bench_instances, edge_split

NAMES = ["c3_ff", "q_s2_fc", "q_s2_edge_fc", "q_a_fc", "q_dummy_fc", "q_main_b_fc", "split_b", "dv_hold_mv",
         "dv_hold_q_mv"]
DEFAULTS = dict(q_b_edge=0.04, q_b_late=0.01, q_b_before=3, q_b_after=5, q_a_edge=3, q_dn_edge=-1, q_dp_edge=-2.5,
                v_out=0.652)
BENCH = cases.path("__init__.py").parents[2] / "benches" / "a2_switch.sp"


def standin(**params):
    return with_params("a2_switch_standin.sp", **dict(DEFAULTS, **params))


def measure(tmp_path, **params):
    return figures.read(run(tmp_path, standin(**params), control_of("a2_switch.sp")), NAMES)


def hand(**params):
    p = dict(DEFAULTS, **params)
    edge = p["q_b_edge"]
    return {
        "c3_ff": 1570.6,
        "q_s2_fc": edge + p["q_b_late"],
        "q_s2_edge_fc": edge,
        **edge_split(p),
        # hold starts at 0.65 V on 1 pF: 1 fC is 1 mV
        "dv_hold_mv": (0.65 + p["q_a_edge"] * 1e-3 - p["v_out"]) * 1e3,
        "dv_hold_q_mv": -(edge + p["q_b_late"]) / 1570.6 * 1e3,
    }


@pytest.mark.parametrize("params", [{}, dict(q_b_edge=-0.04, q_b_late=-0.01, q_a_edge=-3, q_dn_edge=1, q_dp_edge=2.5,
                                             v_out=0.648)])
def test_charges_land_in_their_windows_with_their_sign(tmp_path, params):
    got = measure(tmp_path, **params)
    for name, value in hand(**params).items():
        # dv_hold_mv is a difference of two readings near 0.65 V, each to 0.2 % of the 3 mV pulse
        tolerance = 0.01 if name == "dv_hold_mv" else 2e-4
        assert got[name] == pytest.approx(value, rel=2e-3, abs=tolerance), name


def test_late_charge_counts_in_the_cycle_not_the_edge(tmp_path):
    got = measure(tmp_path, q_b_late=0.3)
    assert got["q_s2_fc"] - got["q_s2_edge_fc"] == pytest.approx(0.3, abs=2e-4)


def test_charge_before_and_after_the_windows_counts_nowhere(tmp_path):
    small = measure(tmp_path, q_b_before=0, q_b_after=0)
    large = measure(tmp_path, q_b_before=30, q_b_after=50)
    for name in ("q_s2_fc", "q_s2_edge_fc", "q_main_b_fc"):
        assert small[name] == pytest.approx(large[name], abs=2e-4), name


def test_missing_probe_prints_no_figure(tmp_path):
    text = standin().replace("Vqdp ck_a2 dp dc 0", "Rqdp ck_a2 dp 1")
    with pytest.raises(ValueError):
        figures.read(run(tmp_path, text, control_of("a2_switch.sp")), NAMES)


def wanted(block, name, find):
    cell, nets, params = block[name]
    return cell, [find(BLOCK_NETS.get(n, n.lower())) for n in nets], sorted("%s=%s" % kv for kv in params.items())


def test_bench_holds_every_instance_of_the_block():
    bench, find = bench_instances(BENCH.read_text())
    _, block = instances(NETLIST.read_text())
    for name in block:
        assert wanted(block, name, find) in bench, name


def test_bench_check_sees_the_switch_turned_round():
    text = BENCH.read_text().replace("Xsa2 sxa sxb ck_a2", "Xsa2 sxb sxa ck_a2")
    bench, find = bench_instances(text)
    _, block = instances(NETLIST.read_text())
    assert wanted(block, "XSA2", find) not in bench
