"""pair_n4: a smaller NMOS pair, 4/0.5 um a side (4 fingers of 1 um, ABBA), ptap ring."""
from kascal.primitives.mos_pair import mos_pair

DEVICE, W_FINGER_UM, L_UM, UNITS_PER_SIDE = "nmos", 1.0, 0.5, 2
RINGS = ["ptap:VSS"]


def build(layout):
    return mos_pair(layout, "pair_n4", DEVICE, W_FINGER_UM, L_UM, UNITS_PER_SIDE)
