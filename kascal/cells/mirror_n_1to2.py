"""mirror_n_1to2: NMOS mirror 1:2, fingers 2/1 um, reference 4 um, output 8 um; ptap ring."""
from kascal.primitives.mos_mirror import mos_mirror

DEVICE, W_FINGER_UM, L_UM, UNITS_REF, RATIO = "nmos", 2.0, 1.0, 1, 2
RINGS = ["ptap:VSS"]


def build(layout):
    return mos_mirror(layout, "mirror_n_1to2", DEVICE, W_FINGER_UM, L_UM, UNITS_REF, RATIO)
