"""The netlisted mismatch_amp (`make netlist`, build/netlist/mismatch_amp.spice) against the plan:
its pins (architecture 1.2), the switch table of architecture 1.3 (which nets each switch joins
and which of phase_drv's controls closes it, dummies from the opposite polarity), C1 and C2 in the
signed-off cap_cc8, C3 = C1 as eight m=1 units of its unit, CA on A1's output (doc/x_switch.md),
and no ideal element in the cell."""
import re
from pathlib import Path

import pytest

from kascal.cells import cap_cc8

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "mismatch_amp.spice"

PINS = ["VIN", "VCM", "RST", "P1", "P2", "OUT", "HOLD", "VDD", "VSS"]
# switch: (cell, a, b facing the summing node or the plate, control); closed while its control is high
SWITCHES = {
    "XSX": ("tg_12_30", "OUT", "x", "x"),       # RST, P2; early
    "XSA2": ("tg_4_10", "HOLD", "s2", "a2"),    # RST, P1; early
    "XS1V": ("tg_4_10", "VIN", "c1b", "rp2"),   # RST, P2
    "XS1O": ("tg_4_10", "OUT", "c1b", "p1"),
    "XS2M": ("tg_4_10", "VCM", "c2b", "r"),
    "XS2V": ("tg_4_10", "VIN", "c2b", "p1"),
    "XS2H": ("tg_4_10", "HOLD", "c2b", "p2"),
    "XS3O": ("tg_4_10", "OUT", "c3l", "rp1"),   # RST, P1
    "XS3H": ("tg_4_10", "HOLD", "c3l", "p2"),
}
DRIVER_PINS = ["RST", "P1", "P2"] + [n for c in ("x", "a2", "rp2", "rp1", "r", "p1", "p2")
                                       for n in ("ck_" + c, "ckb_" + c)] + ["VDD", "VSS"]


def top_lines(text, cell="mismatch_amp"):
    """Instance lines of .subckt CELL, continuation lines joined; no such subcircuit raises."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = next((i for i, l in enumerate(lines) if l.lower().startswith(".subckt %s " % cell)), None)
    if start is None:
        raise ValueError("no .subckt %s" % cell)
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start], [l for l in lines[start + 1:end] if l.strip() and not l.startswith("*")]


def instances(text):
    header, body = top_lines(text)
    found = {}
    for line in body:
        words = [w for w in line.split() if "=" not in w]
        params = dict(w.split("=", 1) for w in line.split() if "=" in w)
        found[words[0]] = (words[-1], words[1:-1], params)
    return header.split()[2:], found


@pytest.fixture(scope="module")
def block():
    return instances(NETLIST.read_text())


def test_pins(block):
    assert block[0] == PINS


@pytest.mark.parametrize("name", sorted(SWITCHES))
def test_switch_table(block, name):
    cell, a, b, ctl = SWITCHES[name]
    ck, ckb = "ck_" + ctl, "ckb_" + ctl
    assert block[1][name][:2] == (cell, [a, b, ck, ckb, ckb, ck, "VDD", "VSS"])


def test_amplifiers_bias_and_driver(block):
    found = block[1]
    assert found["XA1"][:2] == ("ota_miller", ["VCM", "x", "OUT", "nbias", "vcas", "VDD", "VSS"])
    assert found["XA2"][:2] == ("ota_miller", ["VCM", "s2", "HOLD", "nbias", "vcas", "VDD", "VSS"])
    assert found["XBIAS"][:2] == ("bias_gen", ["nbias", "vcas", "VDD", "VSS"])
    drivers = [v for v in found.values() if v[0] == "phase_drv"]
    assert len(drivers) == 1 and drivers[0][1] == DRIVER_PINS


# CA: one cap_cmim of 11.5 x 11.5 um (0.2 pF at typ) from OUT to VSS, the lever chosen by run C of
# doc/x_switch.md; its bottom plate on VSS
CA = ("cap_cmim", ["OUT", "VSS"], {"w": "11.5e-6", "l": "11.5e-6", "m": "1"})


def test_capacitors(block):
    found = block[1]
    assert found["XC12"][:2] == ("cap_cc8", ["x", "c1b", "c2b", "VSS"])
    assert found["XCA"] == CA
    c3 = {k: v for k, v in found.items() if v[0] == "cap_cmim" and k != "XCA"}
    assert len(c3) == cap_cc8.COUNTS[0], "C3 = C1: as many units as C1"
    unit = "%ge-6" % cap_cc8.UNIT_UM
    for name, (_, nets, params) in c3.items():
        assert nets == ["s2", "c3l"], name
        assert params == {"w": unit, "l": unit, "m": "1"}, name


def test_no_ideal_element(block):
    # only subcircuits (kit devices and the project's cells): no R, C, L, V, I, E, F, G, H, B or S card
    assert all(name[0].upper() == "X" for name in block[1])


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        instances(".subckt ota_miller a b\n.ends\n")
