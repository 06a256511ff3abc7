"""kascal.extracted on a small netlist in the extracted form (tests/cases/extracted_cc_split.spice): nets
in pieces, Cc between two nets."""
import pytest

import cases
from kascal import extracted

NETLIST = cases.text("extracted_cc_split.spice")


def test_pieces_join_the_r_lines_and_name_a_net_by_its_shortest_piece():
    nets = extracted.pieces(NETLIST)
    assert {n for n, net in nets.items() if net == "cz"} == {"cz", "cz__a1", "cz__a2"}
    assert nets["out__b2"] == "out"
    assert nets["o1"] == "o1"              # the rppd is a device, not wire


@pytest.mark.parametrize("a, b", [("cz", "out"), ("out", "cz")])
def test_capacitance_between_in_either_order(a, b):
    devices, wiring = extracted.capacitance_between(NETLIST, a, b)
    # hand: 2 x (1.5 fF/um2 x 196 um2 + 40 aF/um x 56 um) = 2 x 296.24 fF
    assert devices == pytest.approx(2 * 296.24e-15)
    assert wiring == pytest.approx(3.0e-15)


def test_a_cap_to_another_net_is_not_counted():
    assert extracted.capacitance_between(NETLIST, "cz", "VSS") == (0.0, pytest.approx(5.0e-15))


@pytest.mark.parametrize("text, why", [
    (NETLIST.replace("C1 cz__a2 out__b2 2.0e-15", "C1 cz__a2 out__b2 2.0f"), "unreadable value"),
    (NETLIST.replace("R2 cz__a1 cz__a2 1.5", "R2 cz__a1 cz__a2"), "resistor line with no value"),
    (NETLIST.replace("l=14u w=14u", "l=14u"), "cap_cmim without w and l"),
    ("* nothing\n.end\n", "no elements"),
])
def test_garbled_netlists_fail(text, why):
    with pytest.raises(ValueError, match=why):
        extracted.capacitance_between(text, "cz", "out")


def test_a_missing_net_fails():
    with pytest.raises(ValueError, match="no net 'cc'"):
        extracted.capacitance_between(NETLIST, "cc", "out")
