"""tg_8_20: transmission gate, switch on X: NMOS 8 um and PMOS 20 um, L 0.13 um (design review R2); half-size dummies on b."""
from kascal.primitives.tgate import tgate

WN_FINGER_UM, WP_FINGER_UM, L_UM, MAIN_FINGERS = 2.0, 5.0, 0.13, 4
RINGS = ["ptap:VSS", "ntap:VDD"]


def build(layout):
    return tgate(layout, "tg_8_20", WN_FINGER_UM, WP_FINGER_UM, L_UM, MAIN_FINGERS)
