"""The xschem schematics of ota_miller and bias_gen: `make netlist` writes them as the reference
netlists device for device, sized as design/ota_miller.yaml, and kascal.sizing.annotate writes
the design file's sizes back into them."""
import difflib
import os
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

import cases
from kascal.sizing import annotate, design

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "ota_miller.yaml"
CELLS = ("ota_miller", "bias_gen")

# The reference netlists, pin order included.
REFERENCE = {"ota_miller": cases.text("ota_miller_reference.spice"), "bias_gen": cases.text("bias_gen_reference.spice")}
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")


def devices(text, cell):
    """{(instance, model, nodes)} of `.subckt CELL`; the model is the last name before the parameters."""
    found = set()
    for line in design.cell_of(text, cell):
        names = [t for t in line.split() if "=" not in t]
        if names and not names[0].startswith("*"):
            model = next(i for i, t in enumerate(names) if t in MODELS)
            found.add((names[0], names[model], tuple(names[1:model])))
    return found


def pins(text, cell):
    return next(l.split()[2:] for l in text.splitlines() if l.lower().startswith(".subckt %s " % cell))


def make(target, where, home):
    """`make TARGET` with the project's Makefile in WHERE (the project or a copy of its
    schematics), HOME empty."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH: the schematics can't be netlisted")
    # the annotated copies' stamp removed, so that xschem runs even where a netlist is up to date
    # (not -B, which would also reinstall the package)
    (Path(where) / "build" / "sch" / "annotated").unlink(missing_ok=True)
    env = dict(os.environ, HOME=str(home))
    run = subprocess.run(["make", "-s", "-f", str(ROOT / "Makefile"), "-C", str(where), target],
                         capture_output=True, text=True, env=env)
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    make("netlist", ROOT, tmp_path_factory.mktemp("home"))
    return {cell: (ROOT / "build" / "netlist" / ("%s.spice" % cell)).read_text() for cell in CELLS}


@pytest.fixture
def copy(tmp_path):
    """The schematics and the design file copied under tmp_path, in the project's layout."""
    shutil.copytree(ROOT / "schematics", tmp_path / "schematics",
                    ignore=lambda d, names: [n for n in names if not n.endswith((".sch", ".sym"))])
    (tmp_path / "design").mkdir()
    shutil.copy(DESIGN, tmp_path / "design" / "ota_miller.yaml")
    return tmp_path


def edit_design(path, edit):
    data = design.load(path)
    edit(data["cells"])
    path.write_text(yaml.safe_dump(data))


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_has_the_sizes_of_the_design_file(netlists, cell):
    assert design.differences(design.load(DESIGN)["cells"][cell], design.sizes_of(netlists[cell], cell)) == []


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_has_the_reference_devices(netlists, cell):
    assert devices(netlists[cell], cell) == devices(REFERENCE[cell], cell)


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_has_the_reference_pin_order(netlists, cell):
    assert pins(netlists[cell], cell) == pins(REFERENCE[cell], cell)


def test_annotate_of_unchanged_sizes_leaves_the_schematics_byte_for_byte(copy):
    before = {p.name: p.read_bytes() for p in (copy / "schematics").iterdir()}
    assert annotate.main([str(copy / "design" / "ota_miller.yaml"), str(copy / "schematics")]) == 0
    assert {p.name: p.read_bytes() for p in (copy / "schematics").iterdir()} == before


def test_annotate_changes_only_the_value_it_writes(copy):
    sch = copy / "schematics" / "ota_miller.sch"
    before = sch.read_text().splitlines()
    m = design.load(copy / "design" / "ota_miller.yaml")["cells"]["ota_miller"]["XM6"]["m"]
    edit_design(copy / "design" / "ota_miller.yaml", lambda cells: cells["ota_miller"]["XM6"].update(m=m + 2))
    annotate.main([str(copy / "design" / "ota_miller.yaml"), str(copy / "schematics")])
    changed = [l for l in difflib.ndiff(before, sch.read_text().splitlines()) if l[:1] in "+-"]
    assert changed == ["- m=%d" % m, "+ m=%d" % (m + 2)]


def test_annotated_size_reaches_the_netlist(copy, tmp_path_factory):
    w = design.load(copy / "design" / "ota_miller.yaml")["cells"]["ota_miller"]["XM6"]["w"]
    edit_design(copy / "design" / "ota_miller.yaml", lambda cells: cells["ota_miller"]["XM6"].update(w=w + 0.5, m=3))
    assert annotate.main([str(copy / "design" / "ota_miller.yaml"), str(copy / "schematics")]) == 0
    make("build/netlist/ota_miller.spice", copy, tmp_path_factory.mktemp("home"))
    text = (copy / "build" / "netlist" / "ota_miller.spice").read_text()
    sizes = design.load(copy / "design" / "ota_miller.yaml")["cells"]["ota_miller"]
    assert design.differences(sizes, design.sizes_of(text, "ota_miller")) == []


def test_design_file_alone_reaches_the_netlist(copy, tmp_path_factory):
    # make netlists copies annotated from the design file: an edit there (as the fault cc_quarter
    # makes) reaches the netlist with the committed schematics untouched
    before = {p.name: p.read_bytes() for p in (copy / "schematics").iterdir()}
    edit_design(copy / "design" / "ota_miller.yaml",
                lambda cells: [cells["ota_miller"]["XCC%d" % k].update(w=7.0, l=7.0) for k in range(1, 5)])
    make("build/netlist/ota_miller.spice", copy, tmp_path_factory.mktemp("home"))
    text = (copy / "build" / "netlist" / "ota_miller.spice").read_text()
    assert design.sizes_of(text, "ota_miller")["XCC3"] == {"w": 7.0, "l": 7.0, "m": 1}
    assert {p.name: p.read_bytes() for p in (copy / "schematics").iterdir()} == before


def test_annotate_fails_on_an_instance_the_schematic_lacks(copy):
    edit_design(copy / "design" / "ota_miller.yaml", lambda cells: cells["ota_miller"].update(XM9={"w": 1, "l": 1, "m": 1}))
    assert annotate.main([str(copy / "design" / "ota_miller.yaml"), str(copy / "schematics")]) == 1


def test_failed_annotate_writes_no_schematic(copy):
    before = {p.name: p.read_bytes() for p in (copy / "schematics").iterdir()}
    edit_design(copy / "design" / "ota_miller.yaml", lambda cells: (cells["ota_miller"]["XM1"].update(w=7),
                                                     cells["bias_gen"].update(XMN9={"w": 1, "l": 1, "m": 1})))
    annotate.main([str(copy / "design" / "ota_miller.yaml"), str(copy / "schematics")])
    assert {p.name: p.read_bytes() for p in (copy / "schematics").iterdir()} == before


@pytest.mark.parametrize("garbled", ["w=\n", "w\n", "w={W6}\n", "w=5u w=5u\n"])
def test_annotate_fails_on_a_garbled_attribute(copy, garbled):
    sch = copy / "schematics" / "ota_miller.sch"
    text = sch.read_text()
    start = text.index("{name=M6\n")
    now = "w=%gu\n" % design.load(copy / "design" / "ota_miller.yaml")["cells"]["ota_miller"]["XM6"]["w"]
    assert now in text[start:]
    sch.write_text(text[:start] + text[start:].replace(now, garbled, 1))
    assert annotate.main([str(copy / "design" / "ota_miller.yaml"), str(copy / "schematics")]) == 1


def test_annotate_fails_on_an_instance_drawn_twice(copy):
    sch = copy / "schematics" / "bias_gen.sch"
    text = sch.read_text()
    sch.write_text(text.replace("{name=MS3\n", "{name=MS2\n"))
    edit_design(copy / "design" / "ota_miller.yaml", lambda cells: cells["bias_gen"].pop("XMS3"))
    assert annotate.main([str(copy / "design" / "ota_miller.yaml"), str(copy / "schematics")]) == 1
