"""tg_4_10: transmission gate, the block's switch: NMOS 4 um, PMOS 10 um, L 0.13 um."""
from kascal.primitives.tgate import tgate

WN_FINGER_UM, WP_FINGER_UM, L_UM, MAIN_FINGERS = 2.0, 5.0, 0.13, 2
RINGS = ["ptap:VSS", "ntap:VDD"]


def build(layout):
    return tgate(layout, "tg_4_10", WN_FINGER_UM, WP_FINGER_UM, L_UM, MAIN_FINGERS)
