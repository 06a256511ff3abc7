"""kascal.checks.yield_flag: one Monte Carlo sample's all_pass for mc_yield (design review R8)."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import cases
from kascal.checks import yield_flag

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "mismatch_amp.limits.toml"
CASES = ("yield_flag/base_pass.txt", "yield_flag/unfinished.txt", "yield_flag/garbled.txt")
BASE = cases.text("yield_flag/base_pass.txt")
NAMES = ("gain_db", "ugf_hz", "pm_deg", "idd_ua", "err_pct")


def output(tmp_path, capsys, text, limits=LIMITS):
    """What the script prints for TEXT as a run.log; it must exit 0 and print exactly one all_pass
    line, and no other line holding ' = '."""
    log = tmp_path / "run.log"
    log.write_text(text)
    code = yield_flag.main([str(log), "--limits", str(limits)])
    out = capsys.readouterr().out
    figures = [l for l in out.splitlines() if " = " in l]
    assert code == 0 and len(figures) == 1 and re.fullmatch(r"all_pass = [01]", figures[0]), out
    return out


def flag(tmp_path, capsys, text, limits=LIMITS):
    return int(re.search(r"(?m)^all_pass = ([01])$", output(tmp_path, capsys, text, limits)).group(1))


def with_value(text, name, value):
    new, count = re.subn(r"(?m)^%s = .*$" % name, lambda m: "%s = %s" % (name, value), text)
    assert count == 1
    return new


def without(text, name):
    new, count = re.subn(r"(?m)^%s = .*\n" % name, "", text)
    assert count == 1
    return new


def before_done(text, lines):
    assert text.count("\nmc_done = 1\n") == 1
    return text.replace("\nmc_done = 1\n", "\n" + lines + "mc_done = 1\n")


def edited_limits(tmp_path, old, new):
    """A copy of the locked limits file with OLD replaced once by NEW."""
    text = LIMITS.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "edited.limits.toml"
    path.write_text(text.replace(old, new))
    return path


def test_every_case_file_is_named_here():
    # tests/test_cases.py looks at tests/cases/ itself only, not into its folders
    folder = cases.HERE / "yield_flag"
    assert sorted("yield_flag/" + p.name for p in folder.iterdir()) == sorted(CASES)
    assert all(cases.text(c).startswith("yield_flag case: ") for c in CASES)


def test_the_rows_and_names_come_from_the_limits_file():
    limits = yield_flag.read_limits(LIMITS)
    assert [(row, name) for row, name, *_ in limits] == list(zip(yield_flag.ROWS, NAMES))
    assert [(low, high) for _, _, low, high, _ in limits] == \
        [(60, None), (20e6, None), (55, None), (None, 250), (-0.25, 0.25)]


def test_the_base_sample_passes(tmp_path, capsys):
    assert flag(tmp_path, capsys, BASE) == 1


EDGES = [("gain_db", v, ok) for v, ok in (("59.99", 0), ("60", 1), ("60.0", 1), ("60.01", 1), ("6.0e1", 1))] \
    + [("ugf_hz", v, ok) for v, ok in (("19.99e6", 0), ("1.999e+07", 0), ("20e6", 1), ("20.01e6", 1))] \
    + [("pm_deg", v, ok) for v, ok in (("54.99", 0), ("55", 1), ("55.01", 1))] \
    + [("idd_ua", v, ok) for v, ok in (("250.01", 0), ("250", 1), ("249.99", 1))] \
    + [("err_pct", v, ok) for v, ok in (("0.2501", 0), ("+0.2501", 0), ("-0.2501", 0), ("0.25", 1),
                                        ("-0.25", 1), ("+0.2499", 1), ("-0.2499", 1))]


@pytest.mark.parametrize("name, value, expected", EDGES, ids=["%s=%s" % e[:2] for e in EDGES])
def test_each_limit_on_each_side(tmp_path, capsys, name, value, expected):
    assert flag(tmp_path, capsys, with_value(BASE, name, value)) == expected


@pytest.mark.parametrize("name", NAMES)
def test_a_missing_figure_fails(tmp_path, capsys, name):
    out = output(tmp_path, capsys, without(BASE, name))
    assert "%s missing: fail" % name in out and out.endswith("all_pass = 0\n")


def test_the_garbled_case_fails(tmp_path, capsys):
    text = cases.text("yield_flag/garbled.txt")
    assert flag(tmp_path, capsys, text) == 0
    assert flag(tmp_path, capsys, with_value(text, "pm_deg", "60.2")) == 1


@pytest.mark.parametrize("value", ["nan", "NaN", "inf", "-inf", "1e999", "6o.2", "", "63.21 dB", "63,21",
                                   "6_3.21", "0x3f", "63.21 = 64", "1.2.3"])
def test_a_garbled_figure_fails(tmp_path, capsys, value):
    assert flag(tmp_path, capsys, with_value(BASE, "gain_db", value)) == 0


@pytest.mark.parametrize("name", NAMES)
def test_two_values_under_one_name_fail_in_either_order(tmp_path, capsys, name):
    value = yield_flag.read_figures(BASE)[name]
    other = "%s = %r\n" % (name, value * 1.001)
    assert flag(tmp_path, capsys, before_done(BASE, other)) == 0
    assert flag(tmp_path, capsys, other + BASE) == 0


def test_one_value_printed_twice_is_one_figure(tmp_path, capsys):
    assert flag(tmp_path, capsys, before_done(BASE, "gain_db = 6.321e+01\n")) == 1


def test_the_unfinished_case_fails(tmp_path, capsys):
    text = cases.text("yield_flag/unfinished.txt")
    assert flag(tmp_path, capsys, text) == 0
    assert flag(tmp_path, capsys, text + "mc_done = 1\n") == 1   # its figures alone hold


@pytest.mark.parametrize("done", [None, "0", "", "nan", "1.5"])
def test_a_run_without_mc_done_1_fails(tmp_path, capsys, done):
    text = without(BASE, "mc_done") if done is None else with_value(BASE, "mc_done", done)
    assert flag(tmp_path, capsys, text) == 0


def test_an_empty_log_fails(tmp_path, capsys):
    assert flag(tmp_path, capsys, "") == 0


def test_no_run_log_fails_with_exit_0(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    assert yield_flag.main([]) == 0
    out = capsys.readouterr().out
    assert out.endswith("all_pass = 0\n") and out.count("all_pass = ") == 1


def test_figures_in_reverse_order_give_the_same_verdict(tmp_path, capsys):
    failing = with_value(BASE, "pm_deg", "54.99")
    for text, expected in ((BASE, 1), (failing, 0)):
        lines = text.splitlines(keepends=True)
        figures = [l for l in lines if l.startswith(NAMES)]
        reordered = "".join([l for l in lines if l not in figures][:-1] + figures[::-1] + lines[-1:])
        assert reordered != text and reordered.endswith("mc_done = 1\n")
        assert flag(tmp_path, capsys, reordered) == expected


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_two_samples_in_one_process_each_get_their_own_verdict(tmp_path, capsys, order):
    texts = {1: BASE, 0: with_value(BASE, "idd_ua", "250.01")}
    assert [flag(tmp_path, capsys, texts[k]) for k in order] == list(order)
    limits = yield_flag.read_limits(LIMITS)
    figures = {k: yield_flag.read_figures(texts[k]) for k in order}
    assert [yield_flag.verdict(figures[k], limits, True)[0] for k in order] == list(order)


def test_the_limits_are_read_from_the_file(tmp_path, capsys):
    near = with_value(BASE, "gain_db", "60.5")
    assert flag(tmp_path, capsys, near) == 1
    raised = edited_limits(tmp_path, 'figure = "ota_ac.gain_db"\nmin = 60\n', 'figure = "ota_ac.gain_db"\nmin = 61\n')
    assert flag(tmp_path, capsys, near, limits=raised) == 0
    lowered = edited_limits(tmp_path, "max = 250\nunit", "max = 150\nunit")
    assert flag(tmp_path, capsys, BASE, limits=lowered) == 0


def test_the_corners_of_a_row_are_ignored(tmp_path, capsys):
    # supply_current binds at tt_1v20 only in the file; the sample (ss_wcs_1v08) still holds it
    assert 'corners = ["tt_1v20"]' in LIMITS.read_text()
    assert flag(tmp_path, capsys, with_value(BASE, "idd_ua", "250.01")) == 0


def config_error(tmp_path, capsys, limits, args=None):
    log = tmp_path / "run.log"
    log.write_text(BASE)
    code = yield_flag.main(([str(log)] if args is None else args) + ["--limits", str(limits)])
    out = capsys.readouterr().out
    assert code != 0 and "all_pass" not in out and "configuration error" in out, out
    return out


def test_a_missing_limits_file_is_a_configuration_error(tmp_path, capsys):
    assert "no_such.toml" in config_error(tmp_path, capsys, tmp_path / "no_such.toml")


def test_a_garbled_limits_file_is_a_configuration_error(tmp_path, capsys):
    bad = tmp_path / "bad.toml"
    bad.write_text("[[spec]\nname = ota_gain\n")
    config_error(tmp_path, capsys, bad)


@pytest.mark.parametrize("row", yield_flag.ROWS)
def test_a_limits_file_lacking_a_row_is_a_configuration_error(tmp_path, capsys, row):
    text = LIMITS.read_text()
    new, count = re.subn(r'\[\[spec\]\]\nname = "%s"\n.*?\n\n' % row, "", text, flags=re.S)
    assert count == 1
    path = tmp_path / "lacking.toml"
    path.write_text(new)
    assert row in config_error(tmp_path, capsys, path)


def test_a_row_twice_is_a_configuration_error(tmp_path, capsys):
    text = LIMITS.read_text()
    path = tmp_path / "twice.toml"
    path.write_text(text + '\n[[spec]]\nname = "ota_pm"\nfigure = "ota_ac.pm_deg"\nmin = 50\n')
    config_error(tmp_path, capsys, path)


def test_a_row_without_limits_is_a_configuration_error(tmp_path, capsys):
    path = edited_limits(tmp_path, 'figure = "ota_ac.pm_deg"\nmin = 55\n', 'figure = "ota_ac.pm_deg"\n')
    config_error(tmp_path, capsys, path)


@pytest.mark.parametrize("figure", ["pm_deg", "ota_ac.", "ota_ac.pm.deg", ""])
def test_a_figure_not_bench_dot_name_is_a_configuration_error(tmp_path, capsys, figure):
    path = edited_limits(tmp_path, 'figure = "ota_ac.pm_deg"', 'figure = "%s"' % figure)
    config_error(tmp_path, capsys, path)


def test_a_limit_that_is_no_number_is_a_configuration_error(tmp_path, capsys):
    path = edited_limits(tmp_path, "max = 250\nunit", 'max = "250"\nunit')
    config_error(tmp_path, capsys, path)


def test_no_log_and_no_signoff_dir_is_a_configuration_error(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    config_error(tmp_path, capsys, LIMITS, args=[])


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "kascal.checks.yield_flag"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


@pytest.mark.parametrize("case, expected", [("yield_flag/base_pass.txt", "1"),
                                            ("yield_flag/unfinished.txt", "0"),
                                            ("yield_flag/garbled.txt", "0")])
def test_as_signoff_runs_it(tmp_path, case, expected):
    (tmp_path / "run.log").write_text(cases.text(case))
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert [l for l in run.stdout.splitlines() if " = " in l] == ["all_pass = " + expected]
    assert len(run.stdout.splitlines()) >= 6


def test_as_signoff_runs_it_without_a_log(tmp_path):
    run = run_post(tmp_path)
    assert run.returncode == 0
    assert [l for l in run.stdout.splitlines() if " = " in l] == ["all_pass = 0"]
