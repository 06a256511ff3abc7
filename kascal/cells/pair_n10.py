"""pair_n10: NMOS input pair of the OTA, 10/0.5 um a side (4 fingers of 2.5 um, ABBA), ptap ring."""
from kascal.primitives.mos_pair import mos_pair

DEVICE, W_FINGER_UM, L_UM, UNITS_PER_SIDE = "nmos", 2.5, 0.5, 2
RINGS = ["ptap:VSS"]


def build(layout):
    return mos_pair(layout, "pair_n10", DEVICE, W_FINGER_UM, L_UM, UNITS_PER_SIDE)
