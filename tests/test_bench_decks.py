"""The measuring parts of the OTA decks, run by ngspice on stand-ins with known answers.

Each test keeps a deck's own .control block verbatim and replaces its circuit with ideal
elements whose gain, margin or start-up is known by hand (tests/cases/*_standin.sp): the crossing and margin of ota_ac and
loop, the smaller of the RST and P2 margins in both orders (case az_pm_rst_p2), and the figure
bias_startup gives or withholds (case startup_dead_bias). A test that no OTA deck biases an OTA
from an ideal source covers case ota_bench_bias."""
import math
import os
import re
import subprocess

import pytest

import cases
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


def with_params(case, **params):
    """Case CASE with its first .param line set to PARAMS (the one line a test changes)."""
    line = ".param " + " ".join("%s = %g" % kv for kv in params.items())
    text, n = re.subn(r"^\.param .*$", line, cases.text(case), count=1, flags=re.M)
    assert n == 1, case
    return text


def loop_standin(rst, p2, p1):
    """tests/cases/loop_standin.sp with (a0, f1, f2) of each phase."""
    params = {}
    for case, values in (("rst", rst), ("p2", p2), ("p1", p1)):
        params.update(zip(("a0_" + case, "f1_" + case, "f2_" + case), values))
    return with_params("loop_standin.sp", **params)


LOOP_NAMES = ["pm_rst_deg", "pm_p2_deg", "pm_az_deg", "pm_p1_deg", "fc_rst_hz", "fc_p2_hz", "fc_p1_hz"]


@pytest.mark.parametrize("worse", ["rst", "p2"])
def test_loop_margin_and_smaller_of_rst_p2(tmp_path, worse):
    f2 = {"rst": 20e6, "p2": 40e6}
    if worse == "p2":
        f2 = {"rst": 40e6, "p2": 20e6}
    circuit = loop_standin((1000, 1e4, f2["rst"]), (1000, 1e4, f2["p2"]), (500, 1e4, 60e6))
    got = figures.read(run(tmp_path, circuit, control_of("loop.sp")), LOOP_NAMES)
    for case in ("rst", "p2"):
        fc, pm = two_pole(1000, 1e4, f2[case])
        assert got["pm_%s_deg" % case] == pytest.approx(pm, abs=0.3)
        assert got["fc_%s_hz" % case] == pytest.approx(fc, rel=0.01)
    assert got["pm_az_deg"] == min(got["pm_rst_deg"], got["pm_p2_deg"]) == got["pm_%s_deg" % worse]
    assert got["pm_p1_deg"] == pytest.approx(two_pole(500, 1e4, 60e6)[1], abs=0.3)


def test_loop_no_crossing_is_minus_one(tmp_path):
    circuit = loop_standin((0.5, 1e4, 20e6), (1000, 1e4, 40e6), (500, 1e4, 60e6))
    got = figures.read(run(tmp_path, circuit, control_of("loop.sp")), LOOP_NAMES)
    assert got["pm_rst_deg"] == -1 and got["pm_az_deg"] == -1


OTA_STANDIN = cases.text("ota_ac_standin.sp")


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
    """tests/cases/bias_startup_standin.sp: the ramped load settles to final_ua through tau_us, the live
    copy draws live_ua."""
    return with_params("bias_startup_standin.sp", final_ua=final_ua, live_ua=live_ua, tau_us=tau_us)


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


def block_startup(**params):
    """tests/cases/startup_standin.sp with PARAMS over its defaults (all copies at 30 uA)."""
    values = dict(final_ua=30.0, live_ua=30.0, tau_us=2.0, dead_ua=30.0, dead_tau_us=1.0, nb_v=0.42)
    values.update(params)
    return with_params("startup_standin.sp", **values)


def block_settle(tmp_path, **params):
    got = run(tmp_path, block_startup(**params), control_of("startup.sp"))
    return got, figures.read(got, ["live_ua", "final_ua", "dead_final_ua", "exit_us", "dead_exit_us"])


def test_block_startup_figure_matches_hand(tmp_path):
    # as test_startup_figure_matches_hand: the ramped load enters its 5 % band 12.76 us in, 3.76 us
    # after VDD crosses 90 %; the dead copy, let go at 1 us with tau = 1 us, is in band by 4.0 us.
    got, fig = block_settle(tmp_path)
    # by hand: lag at 10 us = (tau / tramp)(1 - exp(-5)) = 0.19865, in band at 10 + 2 ln(0.19865 / 0.05)
    # = 12.7591 us; the crossing is interpolated, so it holds to 5 ns with steps of up to 200 ns
    assert figures.read(got, ["settle_us"])["settle_us"] == pytest.approx(3.7591, abs=0.005)
    assert fig["exit_us"] == pytest.approx(12.7591, abs=0.005)
    assert fig["live_ua"] == pytest.approx(30.0, rel=1e-3)
    assert fig["final_ua"] == pytest.approx(30.0, rel=1e-3)
    # the clamp's step runs from 1.00 to 1.01 us: in band at 1.005 + ln 20 = 4.0007 us
    assert fig["dead_exit_us"] == pytest.approx(1.005 + math.log(20.0), abs=0.005)


def test_block_startup_slow_is_longer(tmp_path):
    fast = figures.read(run(tmp_path, block_startup(tau_us=1.0), control_of("startup.sp")), ["settle_us"])
    slow = figures.read(run(tmp_path, block_startup(tau_us=4.0), control_of("startup.sp")), ["settle_us"])
    assert slow["settle_us"] > fast["settle_us"] + 5


# final current against the live one: 5.33 % and 4.67 % off, on each side
@pytest.mark.parametrize("which", ["final_ua", "dead_ua"])
@pytest.mark.parametrize("value, gives", [(31.6, False), (31.4, True), (28.4, False), (28.6, True)])
def test_block_startup_final_against_live(tmp_path, which, value, gives):
    got = run(tmp_path, block_startup(**{which: value}), control_of("startup.sp"))
    if gives:
        assert figures.read(got, ["settle_us"])["settle_us"] >= 0
    else:
        with pytest.raises(ValueError, match="missing"):
            figures.read(got, ["settle_us"])


# The run ends at 40 us, so a copy that leaves its band after 30 us gives no figure.
# tau 12 us: lag at 10 us 1.2 (1 - exp(-10/12)) = 0.678; the ramped copy ends near 0.94 x 30 uA and
# leaves its band at about 32 us (live and dead set to match);
# dead tau 11 us: the dead copy ends 3.2 % under 30 uA and leaves the live band at 1 + 11 ln 20 = 34.0 us
@pytest.mark.parametrize("params, reason", [
    (dict(final_ua=1.0), "ramped copy ends more than 5 %"),
    (dict(dead_ua=0.02), "started dead ends more than 5 %"),
    (dict(tau_us=12.0, live_ua=28.2, dead_ua=28.2), "ramped copy left its band"),
    (dict(dead_tau_us=11.0), "started dead left its band"),
    (dict(nb_v=0.19), "not live")],
    ids=["ramp_dead", "copy_stays_dead", "ramp_too_late", "dead_too_late", "live_not_live"])
def test_block_startup_gives_no_figure(tmp_path, params, reason):
    got = run(tmp_path, block_startup(**params), control_of("startup.sp"))
    assert reason in got
    with pytest.raises(ValueError, match="missing"):
        figures.read(got, ["settle_us"])


def test_block_startup_garbled_supply_gives_no_figure(tmp_path):
    # the live copy's supply source missing: ngspice can't read i(Vddl), and no settle_us is printed
    circuit = re.sub(r"^Vddl .*$", "", block_startup(), count=1, flags=re.M).replace("Xlive vddl", "Xlive vddx")
    got = run(tmp_path, circuit, control_of("startup.sp"))
    with pytest.raises(ValueError, match="missing"):
        figures.read(got, ["settle_us"])


def test_block_startup_live_just_live(tmp_path):
    got = run(tmp_path, block_startup(nb_v=0.21), control_of("startup.sp"))
    assert figures.read(got, ["settle_us"])["settle_us"] == pytest.approx(3.76, abs=0.05)


# ---- case ota_bench_bias: every OTA in a deck is biased from a bias_gen of the same deck ---------

@pytest.mark.parametrize("deck", ["ota_ac.sp", "loop.sp", "psrr.sp", "mc.sp", "x_switch.sp"])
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
