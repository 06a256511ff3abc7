"""The measuring parts of the OTA decks, run by ngspice on stand-ins with known answers.

Each test keeps a deck's own .control block verbatim and replaces its circuit with ideal
elements whose gain, margin or start-up is known by hand: the crossing and margin of ota_ac and
loop, the smaller of the RST and P2 margins in both orders (case az_pm_rst_p2), and the figure
bias_startup gives or withholds (case startup_dead_bias). A test that no OTA deck biases an OTA
from an ideal source covers case ota_bench_bias."""
import math
import os
import re
import subprocess

import pytest

from kascal import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")


def control_of(deck):
    with open(os.path.join(BENCHES, deck)) as f:
        text = f.read()
    m = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    assert m, deck
    return m.group(0)


def run(tmp_path, circuit, control):
    deck = tmp_path / "run.sp"
    deck.write_text("* stand-in\n" + circuit + "\n" + control + ".end\n")
    p = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                       env=dict(os.environ, HOME=str(tmp_path)))
    return p.stdout + p.stderr


def two_pole(a0, f1, f2):
    """Unity crossing and phase margin of A0 / ((1 + s/w1)(1 + s/w2)), by bisection on |T| = 1."""
    mag = lambda f: a0 / math.sqrt((1 + (f / f1) ** 2) * (1 + (f / f2) ** 2))
    lo, hi = f1, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) > 1 else (lo, mid)
    fc = math.sqrt(lo * hi)
    return fc, 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2))


def loop_case(name, a0, f1, f2):
    """v(x_NAME) = -T v(g_NAME): an inverting gain and two RC poles (1 kohm each)."""
    c1, c2 = 1 / (2 * math.pi * 1e3 * f1), 1 / (2 * math.pi * 1e3 * f2)
    return "\n".join([
        "Vp_%s g_%s 0 dc 0 ac 1" % (name, name),
        "E1_%s a_%s 0 g_%s 0 %g" % (name, name, name, -a0),
        "R1_%s a_%s b_%s 1k" % (name, name, name), "C1_%s b_%s 0 %g" % (name, name, c1),
        "E2_%s c_%s 0 b_%s 0 1" % (name, name, name),
        "R2_%s c_%s x_%s 1k" % (name, name, name), "C2_%s x_%s 0 %g" % (name, name, c2)])


LOOP_NAMES = ["pm_rst_deg", "pm_p2_deg", "pm_az_deg", "pm_p1_deg", "fc_rst_hz", "fc_p2_hz", "fc_p1_hz"]


@pytest.mark.parametrize("worse", ["rst", "p2"])
def test_loop_margin_and_smaller_of_rst_p2(tmp_path, worse):
    f2 = {"rst": 20e6, "p2": 40e6}
    if worse == "p2":
        f2 = {"rst": 40e6, "p2": 20e6}
    circuit = "\n".join([loop_case("rst", 1000, 1e4, f2["rst"]), loop_case("p2", 1000, 1e4, f2["p2"]),
                         loop_case("p1", 500, 1e4, 60e6)])
    got = figures.read(run(tmp_path, circuit, control_of("loop.sp")), LOOP_NAMES)
    for case in ("rst", "p2"):
        fc, pm = two_pole(1000, 1e4, f2[case])
        assert got["pm_%s_deg" % case] == pytest.approx(pm, abs=0.3)
        assert got["fc_%s_hz" % case] == pytest.approx(fc, rel=0.01)
    assert got["pm_az_deg"] == min(got["pm_rst_deg"], got["pm_p2_deg"]) == got["pm_%s_deg" % worse]
    assert got["pm_p1_deg"] == pytest.approx(two_pole(500, 1e4, 60e6)[1], abs=0.3)


def test_loop_no_crossing_is_minus_one(tmp_path):
    circuit = "\n".join([loop_case("rst", 0.5, 1e4, 20e6), loop_case("p2", 1000, 1e4, 40e6),
                         loop_case("p1", 500, 1e4, 60e6)])
    got = figures.read(run(tmp_path, circuit, control_of("loop.sp")), LOOP_NAMES)
    assert got["pm_rst_deg"] == -1 and got["pm_az_deg"] == -1


OTA_STANDIN = """
Vdd vdd 0 dc 1.2
Vddb vddb 0 dc 1.2
Vcm cm 0 dc 0.65
Vin inp cm dc 0 ac 1
* two-pole OTA: gm 100 uS into 10 Mohm || 15.9 pF (1 kHz), then a 1 kohm / 7.96 pF pole at 20 MHz
G1 0 a inp inn 100u
R1 a 0 10Meg
C1 a 0 15.915p
E2 b 0 a 0 1
R2 b out 1k
C2 out 0 7.9577p
Rb vddb 0 40k
Ro vdd 0 12k
Lfb out inn 1e6
Cin inn 0 1
"""


def test_ota_ac_gain_ugf_pm(tmp_path):
    got = figures.read(run(tmp_path, OTA_STANDIN, control_of("ota_ac.sp")),
                       ["gain_db", "ugf_hz", "pm_deg", "idd_ota_ua", "idd_bias_ua"])
    fc, pm = two_pole(1000, 1e3, 20e6)
    assert got["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert got["ugf_hz"] == pytest.approx(fc, rel=0.01)
    assert got["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert got["idd_ota_ua"] == pytest.approx(100.0, rel=1e-3)
    assert got["idd_bias_ua"] == pytest.approx(30.0, rel=1e-3)


def startup_standin(final_ua, live_ua, tau_us):
    """Two supply loads: the ramped copy draws final_ua x v(ctl)/VDD, where ctl follows VDD
    through an RC of tau_us fed from a copy of VDD (so the RC draws nothing from the supply
    measured); the live copy draws live_ua."""
    return "\n".join([
        ".param vdd = 1.2",
        ".param tramp = 10u",
        "Vddr vddr 0 pwl(0 0 {tramp} {vdd})",
        "Ectl r 0 vddr 0 1",
        "Rc r ctl %g" % (tau_us * 1e-6 / 1e-9), "Cc ctl 0 1n",
        "Bload vddr 0 i = %g * v(ctl) / {vdd}" % (final_ua * 1e-6),
        "Vddl vddl 0 dc {vdd}",
        "Rlive vddl nb_live %g" % (1.2 / (live_ua * 1e-6)),
        "Rnb nb_live 0 1m"])


def test_startup_figure_matches_hand(tmp_path):
    # VDD ramps 0 to 1.2 V in 10 us and the load follows through tau = 2 us, so at the ramp's end
    # it lags by slope x tau x (1 - exp(-5)) = 19.87 % and then decays: it enters the 5 % band
    # tau ln(19.87/5) = 2.76 us later, 12.76 us, which is 3.76 us after VDD crossed 90 % (9 us).
    got = run(tmp_path, startup_standin(30.0, 30.0, 2.0), control_of("bias_startup.sp"))
    s = figures.read(got, ["bias_settle_us"])["bias_settle_us"]
    assert s == pytest.approx(3.76, abs=0.05)


def test_startup_slow_is_longer(tmp_path):
    fast = figures.read(run(tmp_path, startup_standin(30.0, 30.0, 1.0), control_of("bias_startup.sp")), ["bias_settle_us"])
    slow = figures.read(run(tmp_path, startup_standin(30.0, 30.0, 4.0), control_of("bias_startup.sp")), ["bias_settle_us"])
    assert slow["bias_settle_us"] > fast["bias_settle_us"] + 5


def test_startup_dead_bias_gives_no_figure(tmp_path):
    got = run(tmp_path, startup_standin(1.0, 30.0, 1.0), control_of("bias_startup.sp"))
    with pytest.raises(ValueError, match="missing"):
        figures.read(got, ["bias_settle_us"])


def test_startup_too_late_gives_no_figure(tmp_path):
    got = run(tmp_path, startup_standin(30.0, 30.0, 15.0), control_of("bias_startup.sp"))
    with pytest.raises(ValueError, match="missing"):
        figures.read(got, ["bias_settle_us"])


# ---- case ota_bench_bias: every OTA in a deck is biased from a bias_gen of the same deck ---------

@pytest.mark.parametrize("deck", ["ota_ac.sp", "loop.sp", "psrr.sp"])
def test_otas_biased_from_bias_gen(deck):
    with open(os.path.join(BENCHES, deck)) as f:
        lines = [ln.split() for ln in f if ln.strip() and not ln.startswith(("*", "."))]
    gens = [ln for ln in lines if ln[0].upper().startswith("X") and ln[-1] == "bias_gen"]
    otas = [ln for ln in lines if ln[0].upper().startswith("X") and ln[-1] == "ota_miller"]
    assert gens and otas
    bias_nets = {n for g in gens for n in g[1:3]}
    for o in otas:
        assert {o[4], o[5]} <= bias_nets, o
    driven = {n for ln in lines if ln[0][0].upper() in "VIEGBL" for n in ln[1:3]}
    assert not bias_nets & driven
