"""tg_min: smallest transmission gate with a same-finger half-size dummy: NMOS, PMOS 0.6/0.13 um."""
from kascal.primitives.tgate import tgate

WN_FINGER_UM, WP_FINGER_UM, L_UM, MAIN_FINGERS = 0.3, 0.3, 0.13, 2
RINGS = ["ptap:VSS", "ntap:VDD"]


def build(layout):
    return tgate(layout, "tg_min", WN_FINGER_UM, WP_FINGER_UM, L_UM, MAIN_FINGERS)
