"""tg_12_30: transmission gate, switch on X: NMOS 12, PMOS 30 um, L 0.13 um (design review R2)."""
from kascal.primitives.tgate import tgate

WN_FINGER_UM, WP_FINGER_UM, L_UM, MAIN_FINGERS = 2.0, 5.0, 0.13, 6
RINGS = ["ptap:VSS", "ntap:VDD"]


def build(layout):
    return tgate(layout, "tg_12_30", WN_FINGER_UM, WP_FINGER_UM, L_UM, MAIN_FINGERS)
