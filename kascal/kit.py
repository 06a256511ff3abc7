"""IHP SG13G2: where the kit lies, its SG13_dev PCells, its layers and the rule values used here."""
import os
import sys
from pathlib import Path

KIT = "ihp-sg13g2"

# GDS layer numbers (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc).
# Each metal has its drawing (0), pin (2) and text (25) datatypes.
METAL_NUMBERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
                 "TopMetal1": 126, "TopMetal2": 134}
VIA_NUMBERS = {"Cont": 6, "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125,
               "TopVia2": 133, "Vmim": 129}
FEOL_NUMBERS = {"Activ": 1, "GatPoly": 5, "nSD": 7, "pSD": 14, "NWell": 31, "nBuLay": 32,
                "Substrate": 40, "ThickGateOx": 44}
MIM_NUMBER = 36
DRAWING, PIN, TEXT = 0, 2, 25

# Rule values in um, keyed by the rule's name in the kit's KLayout DRC documentation
# (libs.tech/klayout/tech/drc/doc/main_rules.md and extra_rules.md); each value is the kit's.
RULES = {
    "Act.a": 0.15, "Act.b": 0.21, "Gat.a": 0.13, "Gat.b": 0.18, "Gat.c": 0.18, "Gat.d": 0.07,
    "Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.c": 0.07, "Cnt.d": 0.07, "Cnt.e": 0.14,
    "Cnt.g1": 0.09, "Cnt.g2": 0.09, "pSD.c": 0.18, "pSD.c1": 0.03, "pSD.d": 0.18, "pSD.i": 0.30,
    "NW.a": 0.62, "NW.b": 0.62, "NW.b1": 1.8, "NW.c": 0.31, "NW.d": 0.31, "NW.e": 0.24, "NW.f": 0.24,
    "M1.a": 0.16, "M1.b": 0.18, "M1.c1": 0.05, "M1.d": 0.09, "M1.e": 0.22,
    "V1.a": 0.19, "V1.b": 0.22, "V1.c": 0.01, "V1.c1": 0.05,
    "M2.a": 0.20, "M2.b": 0.21, "M2.c": 0.005, "M2.c1": 0.05, "M2.e": 0.24,
    "V2.a": 0.19, "V2.b": 0.22, "V2.c1": 0.05,
    "M3.a": 0.20, "M3.b": 0.21, "M3.e": 0.24,
    "M4.a": 0.20, "M4.b": 0.21, "M4.e": 0.24,
    "M5.a": 0.20, "M5.b": 0.21, "M5.e": 0.24,
    "V3.a": 0.19, "V3.b": 0.22, "V3.c": 0.005,
    "V4.a": 0.19, "V4.b": 0.22, "V4.c": 0.005, "M5.c": 0.005,
    "TV1.a": 0.42, "TV1.b": 0.42, "TV1.c": 0.10, "TV1.d": 0.42,
    "TM1.a": 1.64, "TM1.b": 1.64,
    "TV2.a": 0.90, "TV2.b": 1.06, "TV2.c": 0.50, "TV2.d": 0.50,
    "TM2.a": 2.00, "TM2.b": 2.00,
    "TM2.bR": 5.00,         # space beside a line wider than TM2.bR.w, run longer than TM2.bR.cr
    "TM2.bR.w": 5.00,
    "TM2.bR.cr": 50.0,
    "MIM.a": 1.14, "MIM.b": 0.60, "MIM.c": 0.60, "MIM.d": 0.36, "MIM.e": 0.60,
    "MIM.g": 5625.0,        # um2, largest MIM of one device
    "Slt.c.TM2": 30.0,      # widest TopMetal2 without a slit
    "Slt.a.TM2": 2.8,       # narrowest TopMetal2 slit
}

# cap_cmim as the kit's ngspice model states it (libs.tech/ngspice/models/capacitors_mod.lib
# and cornerCAP.lib, cap_typ): area and perimeter capacitance.
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 40e-18


class KitError(RuntimeError):
    """The kit named is not on this machine, or PDK_ROOT is not set."""


def kit_root(kit=KIT):
    """The kit's folder under $PDK_ROOT; a clear error where either is missing."""
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set: Kascal needs $PDK_ROOT/%s" % kit)
    root = Path(pdk_root) / kit
    if not (root / "libs.tech").is_dir():
        raise KitError("kit %r is not installed under PDK_ROOT=%s (no %s)" % (kit, pdk_root, root / "libs.tech"))
    return root


def load_pcells(kit=KIT):
    """Register the kit's SG13_dev PCell library in this Python and return it."""
    import klayout.db as db

    python = kit_root(kit) / "libs.tech" / "klayout" / "python"
    lib = db.Library.library_by_name("SG13_dev")
    if lib is not None:
        return lib
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if not path.is_dir():
            raise KitError("kit %r has no PCell code at %s" % (kit, path))
        if str(path) not in sys.path:
            sys.path.append(str(path))
    # The kit's library writes preprocessed modules to tempfile.gettempdir() under fixed names
    # and deletes them after loading: processes that load it at once (make -j, signoff's
    # faults) delete each other's files. A private temporary folder for the load avoids that.
    import shutil
    import tempfile

    private = tempfile.mkdtemp(prefix="kascal_pcells_")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise KitError("the kit's PCell library SG13_dev did not register")
    return lib


def new_layout(kit=KIT):
    """A layout in the kit's technology (1 nm database unit) with its PCells loaded."""
    import klayout.db as db

    load_pcells(kit)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name, purpose=DRAWING):
    """Layer index of a metal, via, front-end layer or MIM by name; purpose is DRAWING, PIN or TEXT."""
    if name in METAL_NUMBERS:
        number = METAL_NUMBERS[name]
    elif name in VIA_NUMBERS:
        number = VIA_NUMBERS[name]
    elif name in FEOL_NUMBERS:
        number = FEOL_NUMBERS[name]
    elif name == "MIM":
        number = MIM_NUMBER
    else:
        raise KeyError("no layer %r in kascal.kit" % name)
    return layout.layer(number, purpose)


def um(value):
    """um to database units (1 nm), on the 5 nm grid the kit's layers are drawn on."""
    nm = round(value * 1000)
    if nm % 5:
        raise ValueError("%.4f um is off the 5 nm grid" % value)
    return nm
