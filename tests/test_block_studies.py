"""The two studies behind doc/ratio.md: benches/studies/ratio_study.py makes ideal exactly the
switch group it names, and fails on a group that matches nothing; benches/studies/ratio_table.py
prints each theta figure against the closed form with the right sign, and stops on a missing log;
its tolerance variants change only their own line, and refuse a deck without it."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "studies" / ("%s.py" % name))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ratio_parts = load("ratio_study")
SWITCHES = ["XSX OUT x ck_x ckb_x ckb_x ck_x VDD VSS tg_12_30",
            "XSA2 HOLD s2 ck_a2 ckb_a2 ckb_a2 ck_a2 VDD VSS tg_4_10"] + \
           ["%s a b c cb cb c VDD VSS tg_4_10" % n for n in ("XS1V", "XS1O", "XS2M", "XS2V", "XS2H", "XS3O", "XS3H")]
CELLS = ".subckt mismatch_amp VIN VCM RST P1 P2 OUT HOLD VDD VSS\n" + "\n".join(SWITCHES) + "\n.ends\n"


@pytest.mark.parametrize("group,count", [("ideal_x", 1), ("ideal_a2", 1), ("ideal_plates", 7)])
def test_ideal_group_is_exactly_its_switches(group, count):
    pattern = dict(ratio_parts.GROUPS)[group]
    text = ratio_parts.with_ideal(CELLS, pattern)
    changed = [l for l in text.splitlines() if l.startswith("XS") and l.endswith(" tg_ideal")]
    assert len(changed) == count
    assert ".subckt tg_ideal" in text
    first = {"ideal_x": "XSX", "ideal_a2": "XSA2", "ideal_plates": "XS1V"}[group]
    assert any(l.startswith(first + " ") for l in changed)


def test_as_drawn_is_unchanged():
    assert ratio_parts.with_ideal(CELLS, None) == CELLS


def test_group_matching_nothing_fails():
    with pytest.raises(ValueError):
        ratio_parts.with_ideal(CELLS.replace("XSX", "XQX"), dict(ratio_parts.GROUPS)["ideal_x"])


ratio_table = load("ratio_table")


def spec_folder(tmp, scale_0995, scale_1005, skip=None):
    """A spec folder with every corner's logs; dv10_0995 and dv10_1005 are the closed form times
    the scales given."""
    from kascal import theory
    for corner in ratio_table.CORNERS:
        for bench, name, text in (
                ("ratio", "run.log", "v_in_v = 0.3\nerr_pct = 0.01\ndv10_v = 0.0003\n"),
                ("supply", "run.log", "idd_ua = 153\n"),
                ("theta", "command.log", "dv10_0995 = %g\ndv10_1005 = %g\n"
                 % (scale_0995 * theory.closed_form(0.995, 10), scale_1005 * theory.closed_form(1.005, 10))
                 + "".join("dv_%s_k%d_v = 0.001\n" % (t, k) for t in ("0995", "1005") for k in range(1, 11))),
                ("resolve", "command.log", "dv10_0999 = 0.00995\ndv10_1001 = -0.01005\n")):
            if (bench, corner) == skip:
                continue
            folder = tmp / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / name).write_text(text)
    return tmp


def table(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/studies/ratio_table.py"), str(folder)],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("s0995,s1005", [(1.01, 0.98), (0.98, 1.01)])
def test_deviation_from_closed_form_has_its_sign(tmp_path, s0995, s1005):
    got = table(spec_folder(tmp_path, s0995, s1005))
    assert got.returncode == 0, got.stderr
    row = next(l for l in got.stdout.splitlines() if l.startswith("| tt_1v20 |")).split(" | ")
    assert row[4] == "%+.1f" % (100 * (s0995 - 1)) and row[6] == "%+.1f" % (100 * (s1005 - 1))


@pytest.mark.parametrize("skip", [("supply", "ff_bcs_1v32"), ("resolve", "tt_1v20")])
def test_missing_log_stops_it(tmp_path, skip):
    got = table(spec_folder(tmp_path, 1.0, 1.0, skip=skip))
    assert got.returncode != 0


DECK = (ROOT / "benches" / "ratio.sp").read_text()


def test_tolerance_variants_change_only_their_line():
    for name, option, step in ratio_parts.TOLERANCES:
        text = ratio_parts.with_options(DECK, option, step)
        if option is None and step is None:
            assert text == DECK, name
        if option:
            assert option + "\n" in text and ".option reltol=1e-4\n" not in text, name
        if step:
            assert "tran 0.5n 10.5u 0 %s\n" % step in text, name


def test_deck_without_its_option_line_fails():
    with pytest.raises(ValueError):
        ratio_parts.with_options(DECK.replace(".option reltol=1e-4\n", ""), ".option reltol=1e-5", None)


# ---- benches/studies/block_table.py: the corner table of doc/block_schematic.md -----------------

block_table = load("block_table")


def values_csv(tmp_path, drop=None, extra=""):
    lines = ["row,where,value,unit,netlist"]
    for _, rows in block_table.GROUPS:
        for r in rows:
            for c in (["tt_1v20"] if r == "supply_current" else block_table.CORNERS):
                if (r, c) != drop:
                    lines.append("%s,%s,1.5,,schematic" % (r, c))
    lines.append('mc_yield,"ss_wcs_1v08, mean of 40 samples",0.95,,schematic')
    p = tmp_path / "values.csv"
    p.write_text("\n".join(lines) + "\n" + extra)
    return p


def test_block_table_a_line_a_corner(tmp_path):
    text = block_table.table(values_csv(tmp_path))
    assert text.count("\n| tt_1v20 |") == 3 and text.count("\n| fs_bcs_1v32 |") == 3
    # supply_current is printed at tt_1v20 only, '-' elsewhere; Hz in MHz
    assert "| 1.5e-06 |" in text and " - |" in text and "ota_ugf (MHz)" in text


def test_block_table_one_missing_value_is_a_dash_but_a_missing_row_stops(tmp_path):
    assert "-" in block_table.table(values_csv(tmp_path, drop=("startup", "ff_bcs_1v32")))
    p = values_csv(tmp_path)
    p.write_text("\n".join(l for l in p.read_text().splitlines() if not l.startswith("startup,")) + "\n")
    with pytest.raises(ValueError, match="no value of startup"):
        block_table.table(p)


@pytest.mark.parametrize("extra", ["startup,nokit_tt,1,,schematic\n", "startup,tt_1v20,2,,schematic\n"],
                         ids=["unknown_corner", "twice"])
def test_block_table_bad_line_stops(tmp_path, extra):
    with pytest.raises(ValueError):
        block_table.table(values_csv(tmp_path, extra=extra))
