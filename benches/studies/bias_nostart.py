"""bias_startup without bias_gen's start-up device XMS3, at all 17 corners."""
import concurrent.futures
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from kascal.sizing import design, ota  # noqa: E402

NAMES = ["bias_live_ua", "bias_final_ua", "bias_settle_us"]


def main():
    """Each corner's figures without the branch, or why it gave none; after make netlist. The listed
    miss of tests/test_bias_startup_miss.py, pending kascal:case:startup_branch."""
    os.chdir(ROOT)
    pt = ota.point_of(ota.params_of(design.load("design/ota_miller.yaml")))
    runner = ota.Runner("build/studies/bias_nostart", os.cpu_count() or 2, "build/netlist", "schematics",
                        "signoff/mismatch_amp.limits.toml")
    cells = ota.cells_text(pt, "build/netlist", "schematics")
    if cells.count("\nXMS3 ") != 1:
        raise SystemExit("bias_gen netlist: expected one XMS3")
    cells = cells.replace("\nXMS3 ", "\n*XMS3 ")
    body = ota.bench_body_plain("benches/bias_startup.sp")

    def job(corner):
        deck = "* bias_startup without XMS3, %s\n" % corner + ota.header(runner.corners[corner]) + cells + "\n" + body
        try:
            return corner, ota.run_deck(os.path.join(runner.out, corner), deck, NAMES, runner.init)
        except ValueError as e:
            return corner, str(e)

    with concurrent.futures.ThreadPoolExecutor(runner.workers) as ex:
        for corner, result in ex.map(job, list(runner.corners)):
            print(corner, result)


if __name__ == "__main__":
    main()
