"""Tables of doc/x_switch.md: x_switch_table.py BEFORE_SPEC SCHEMATIC_SPEC LAYOUT_SPEC NO_CA_LOG."""
import importlib.util
import sys
from pathlib import Path

# the specification's corners and the figure read of doc/ratio.md's tables
_spec = importlib.util.spec_from_file_location("ratio_table", Path(__file__).resolve().parent / "ratio_table.py")
ratio_table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ratio_table)
CORNERS, read = ratio_table.CORNERS, ratio_table.read
RESOLVE = {"0999": (0.005, 0.015), "1001": (-0.015, -0.005)}
RATIO_LIMIT = 0.25


def resolve(spec, corner):
    return read(spec / "resolve" / corner / "command.log", ["dv10_0999", "dv10_1001"])


def table(before, schematic, layout):
    """A line a corner: dV10 at theta = 1 before and after, the charge on X in both views, the
    zero-input run, the resolve figures; then the resolve rows met and ratio_error's worst."""
    print("| corner | dV10 before (mV) | dV10 after (mV) | err_pct after (%) | q_x schematic (fC) | q_x layout (fC) "
          "| dV10 at V_IN = 0 (mV) | err_cal_pct (%) | dv10_0999 (V/V) | dv10_1001 (V/V) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    met = {"before": {t: 0 for t in RESOLVE}, "after": {t: 0 for t in RESOLVE}}
    worst = None
    for corner in CORNERS:
        old = read(before / "ratio" / corner / "run.log", ["dv10_v"])["dv10_v"]
        new = read(schematic / "ratio" / corner / "run.log", ["dv10_v", "err_pct"])
        q_sch = read(schematic / "x_switch" / corner / "run.log", ["q_x_fc"])["q_x_fc"]
        q_lay = read(layout / "x_switch" / corner / "run.log", ["q_x_fc"])["q_x_fc"]
        zero = read(schematic / "zero_input" / corner / "run.log", ["dv10_zero_mv", "err_cal_pct"])
        got = {"before": resolve(before, corner), "after": resolve(schematic, corner)}
        for when in got:
            for tag, (lo, hi) in RESOLVE.items():
                met[when][tag] += lo <= got[when]["dv10_" + tag] <= hi
        if worst is None or abs(new["err_pct"]) > abs(worst[1]):
            worst = (corner, new["err_pct"])
        print("| %s | %+.3f | %+.3f | %+.4f | %+.3f | %+.3f | %+.3f | %+.4f | %+.5f | %+.5f |" % (
            corner, 1e3 * old, 1e3 * new["dv10_v"], new["err_pct"], q_sch, q_lay, zero["dv10_zero_mv"],
            zero["err_cal_pct"], got["after"]["dv10_0999"], got["after"]["dv10_1001"]))
    print()
    for when in ("before", "after"):
        print("resolve rows met %s: 0999 at %d of %d corners, 1001 at %d" % (
            when, met[when]["0999"], len(CORNERS), met[when]["1001"]))
    print("ratio_error worst after: %+.4f %% at %s, %.0f %% of the limit left" % (
        worst[1], worst[0], 100 * (1 - abs(worst[1]) / RATIO_LIMIT)))


def second_source(when, spec, bench_log):
    """The block's dV a cycle at theta = 1 (the slope of dV_k over k = 1..10) times C1, against the
    bench's charge on X a cycle, at tt_1v20."""
    dv = read(spec / "ratio" / "tt_1v20" / "run.log", ["dv%d_v" % k for k in range(1, 11)])
    bench = read(bench_log, ["q_x_fc", "c1_ff"])
    slope = (dv["dv10_v"] - dv["dv1_v"]) / 9
    # V x fF is fC
    block_fc = -slope * bench["c1_ff"]
    print("tt_1v20 %s: block dV a cycle %+.4f mV, times C1 (%.1f fF) %+.4f fC; bench q_x_fc %+.4f fC; "
          "bench / block %.3f" % (when, 1e3 * slope, bench["c1_ff"], block_fc, bench["q_x_fc"], bench["q_x_fc"] / block_fc))


def main(argv):
    """BEFORE_SPEC: the schematic variant's spec folder of a run before CA (ratio and resolve only);
    SCHEMATIC_SPEC and LAYOUT_SPEC: those of both variants of `signoff run signoff/mismatch_amp.toml`
    after it; NO_CA_LOG: the x_switch bench's log at tt_1v20 without CA (x_switch_levers.py, run C)."""
    if len(argv) != 4:
        print(__doc__)
        return 2
    before, schematic, layout, no_ca = (Path(a) for a in argv)
    try:
        table(before, schematic, layout)
        second_source("before CA", before, no_ca)
        second_source("after", schematic, schematic / "x_switch" / "tt_1v20" / "run.log")
    except (ValueError, OSError) as err:
        print("x_switch_table: %s" % err, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
