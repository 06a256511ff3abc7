"""The measuring part of benches/x_switch.sp, run by ngspice on current pulses of known charge
(tests/cases/x_switch_standin.sp): each charge lands in the figures of its window with its sign;
a charge outside both windows counts nowhere; the RST opening keeps its own figures; a missing
probe prints no figure."""
import pytest

import cases
from kascal import figures
from test_bench_decks import control_of, run, with_params

NAMES = ["c1_ff", "q_x_fc", "q_x_edge_fc", "q_a_fc", "q_dummy_fc", "q_main_b_fc", "split_b", "dv_out_mv",
         "dv_out_q_mv", "q_x_rst_fc", "q_x_edge_rst_fc", "q_a_rst_fc", "q_dummy_rst_fc", "q_main_b_rst_fc",
         "split_b_rst", "dv_out_rst_mv"]
DEFAULTS = dict(q_b_edge=0.5, q_b_late=0.1, q_b_decoy=3, q_b_rst=0.25, q_a_edge=9, q_a_rst=7,
                q_dn_edge=-2, q_dp_edge=-9, cout=1e-12)


def standin(**params):
    return with_params("x_switch_standin.sp", **dict(DEFAULTS, **params))


def measure(tmp_path, **params):
    return figures.read(run(tmp_path, standin(**params), control_of("x_switch.sp")), NAMES)


def edge_split(p):
    """The edge's charges of pulses P: q_a, q_dummy, q_main_b and split_b."""
    dummy = p["q_dn_edge"] + p["q_dp_edge"]
    main_b = p["q_b_edge"] - dummy
    return {"q_a_fc": p["q_a_edge"], "q_dummy_fc": dummy, "q_main_b_fc": main_b,
            "split_b": main_b / (main_b + p["q_a_edge"])}


def hand(**params):
    p = dict(DEFAULTS, **params)
    edge = p["q_b_edge"]
    out = {
        "q_x_fc": edge + p["q_b_late"],
        "q_x_edge_fc": edge,
        **edge_split(p),
        # out carries every charge onto it so far: 1 fC on 1 pF is 1 mV
        "dv_out_mv": (p["q_a_rst"] + p["q_a_edge"]) * 1e-15 / p["cout"] * 1e3,
        "dv_out_q_mv": -(edge + p["q_b_late"]) / 1743.4 * 1e3,
        "q_x_rst_fc": p["q_b_rst"],
        "q_x_edge_rst_fc": p["q_b_rst"],
        "q_a_rst_fc": p["q_a_rst"],
        "q_dummy_rst_fc": 0.0,
        "q_main_b_rst_fc": p["q_b_rst"],
        "split_b_rst": p["q_b_rst"] / (p["q_b_rst"] + p["q_a_rst"]),
        "dv_out_rst_mv": p["q_a_rst"] * 1e-15 / p["cout"] * 1e3,
    }
    return out


@pytest.mark.parametrize("params", [{}, dict(q_b_edge=-0.5, q_b_late=-0.1, q_a_edge=-9, q_dn_edge=2, q_dp_edge=9)])
def test_charges_land_in_their_windows_with_their_sign(tmp_path, params):
    got = measure(tmp_path, **params)
    for name, value in hand(**params).items():
        assert got[name] == pytest.approx(value, rel=2e-3, abs=2e-4), name


def test_late_charge_counts_in_the_cycle_not_the_edge(tmp_path):
    got = measure(tmp_path, q_b_late=0.3)
    assert got["q_x_fc"] - got["q_x_edge_fc"] == pytest.approx(0.3, abs=2e-4)


def test_decoy_in_p2_counts_nowhere(tmp_path):
    small = measure(tmp_path, q_b_decoy=0)
    large = measure(tmp_path, q_b_decoy=30)
    for name in ("q_x_fc", "q_x_edge_fc", "q_x_rst_fc"):
        assert small[name] == pytest.approx(large[name], abs=2e-4), name


def test_missing_probe_prints_no_figure(tmp_path):
    text = standin().replace("Vqdn ckb_x dn dc 0", "Rqdn ckb_x dn 1")
    with pytest.raises(ValueError):
        figures.read(run(tmp_path, text, control_of("x_switch.sp")), NAMES)


# ---- the bench follows the block: every instance of A1's half, with its nets ----------------------

from test_block_schematic import NETLIST, instances  # noqa: E402

BENCH = cases.path("__init__.py").parents[2] / "benches" / "x_switch.sp"
# A2's half is left out of the bench: HOLD and s2 are sources there
A2_HALF = {"XA2", "XSA2"}
BLOCK_NETS = {"VDD": "vdd", "VSS": "0"}


def bench_instances(text):
    """(cell, nets) of the bench's X lines, each zero-volt probe Vq* taken as a wire."""
    lines = [ln.split() for ln in text.splitlines() if ln.strip() and not ln.startswith(("*", ".", "+"))]
    same = {}

    def find(n):
        while same.get(n, n) != n:
            n = same[n]
        return n

    for ln in lines:
        if ln[0].lower().startswith("vq") and ln[3:] in (["0"], ["dc", "0"]):
            same[find(ln[1])] = find(ln[2])
    out = []
    for ln in lines:
        if ln[0][0].upper() == "X":
            words = [w for w in ln[1:] if "=" not in w]
            params = sorted(w for w in ln[1:] if "=" in w)
            out.append((words[-1], [find(n) for n in words[:-1]], params))
    return out, find


def test_bench_holds_every_instance_of_a1_half():
    bench, find = bench_instances(BENCH.read_text())
    _, block = instances(NETLIST.read_text())
    for name, (cell, nets, params) in block.items():
        if name in A2_HALF:
            continue
        mapped = [find(BLOCK_NETS.get(n, n.lower())) for n in nets]
        wanted = (cell, mapped, sorted("%s=%s" % kv for kv in params.items()))
        assert wanted in bench, name


def test_bench_check_sees_a_missing_ca():
    text = BENCH.read_text().replace("XCA out 0 cap_cmim", "XCAgone out 0 cap_cmim w=1e-6 l=1e-6 m=1 *")
    bench, find = bench_instances(text)
    _, block = instances(NETLIST.read_text())
    cell, nets, params = block["XCA"]
    wanted = (cell, [find(BLOCK_NETS.get(n, n.lower())) for n in nets], sorted("%s=%s" % kv for kv in params.items()))
    assert wanted not in bench
