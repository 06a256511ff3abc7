"""ota_miller: the two-stage Miller OTA (architecture 4), drawn from design/ota_miller.yaml."""
import klayout.db as db

from kascal import kit, route
from kascal.primitives import mos_row
from kascal.primitives.cap_array import top_plate_bridges
from kascal.primitives.guard_ring import RING_W, guard_ring, tie_left
from kascal.primitives.mos_mirror import draw_mirror
from kascal.primitives.mos_pair import draw_pair
from kascal.primitives.resistor import rppd
from kascal.floor import DESIGN, Placer, row_cell, shared, sizes
RINGS = ["ptap:VSS:2", "ntap:VDD"]      # the outer ring and the pair's; the PMOS well's ring
TRACKS = ["inn", "inp", "tail", "o1n", "nbias", "d7", "vcas", "o1", "cz", "out"]

ROW_GAP = 1.0           # between rows without a ring of their own (bus to bus >= M2.b)
CLEAR = 1.0             # from a row or a ring to the next ring's opening (NW.c, NW.d 0.31 with room)
RING_CLEAR = 0.60       # a ring's opening around its rows' buses (as in the primitives)
CC_GAP = 3.0            # MIM to MIM between Cc units (as in cap_array)
M5_OVER = 0.60          # MIM.c: Metal5 around the MIM


def _even(s, name):
    if s[name]["m"] % 2:
        raise ValueError("%s has m = %d: its primitive needs units of two fingers" % (name, s[name]["m"]))
    return s[name]["m"] // 2


def _cc(top, x0, y0, unit_um, count):
    """Cc's units in a square with their lower-left MIM corner at (x0, y0); return the bottom
    plates' Metal5 sheet (x1, y1, x2, y2)."""
    side = round(count ** 0.5)
    if side * side != count:
        raise ValueError("Cc of %d units: a square array is drawn" % count)
    layout = top.layout()
    unit = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % unit_um, "l": "%gu" % unit_um})
    if unit is None:
        raise kit.KitError("the SG13_dev cmim PCell did not build")
    p = unit_um + CC_GAP
    for i in range(side):
        for j in range(side):
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(kit.um(x0 + j * p), kit.um(y0 + i * p))))
    span = (side - 1) * p + unit_um
    # bottom plates: one Metal5 sheet (out)
    sheet = (x0 - M5_OVER, y0 - M5_OVER, x0 + span + M5_OVER, y0 + span + M5_OVER)
    route.rect(top, "Metal5", *sheet)
    # top plates (cz): TopMetal1 bridges, as in cap_array
    top_plate_bridges(top, x0, y0, unit_um, p, side, side)
    return sheet


def build(layout, path=DESIGN):
    s = sizes("ota_miller", path)
    kit.load_pcells()
    top = layout.create_cell("ota_miller")
    place = Placer(top)

    # --- the rows, each in a cell of its own
    xm8 = s["XM8"]
    g, d = mos_row.device_fingers([("out", "vcas", xm8["m"])], "d7")
    c_xm8, r_xm8 = row_cell(layout, "ota_miller_xm8", "nmos", xm8["w"], xm8["l"], g, d, ["vcas"], ["d7", "out"])
    # XM5 and XM7 share a row and its W and L, and are matched no further: each mirrors bias_gen
    shared(s, ["XM5", "XM7"])
    g, d = mos_row.device_fingers([("tail", "nbias", s["XM5"]["m"]), ("d7", "nbias", s["XM7"]["m"])],
                                  "VSS", dummy_gate="VSS")
    c_src, r_src = row_cell(layout, "ota_miller_xm5_xm7", "nmos", s["XM5"]["w"], s["XM5"]["l"], g, d,
                             ["nbias", "VSS"], ["VSS", "tail", "d7"])
    shared(s, ["XM1", "XM2"], ("w", "l", "m"))
    c_pair = layout.create_cell("ota_miller_pair")
    r_pair = draw_pair(c_pair, "nmos", s["XM1"]["w"], s["XM1"]["l"], _even(s, "XM1"))
    shared(s, ["XM3", "XM4"])
    c_load = layout.create_cell("ota_miller_load")
    r_load = draw_mirror(c_load, "pmos", s["XM3"]["w"], s["XM3"]["l"], _even(s, "XM3"),
                         s["XM4"]["m"] // s["XM3"]["m"], ring=False)
    if s["XM4"]["m"] % s["XM3"]["m"]:
        raise ValueError("XM4/XM3 = %d/%d is no whole ratio" % (s["XM4"]["m"], s["XM3"]["m"]))
    xm6 = s["XM6"]
    g, d = mos_row.device_fingers([("out", "o1", xm6["m"])], "VDD", dummy_gate="VDD")
    c_xm6, r_xm6 = row_cell(layout, "ota_miller_xm6", "pmos", xm6["w"], xm6["l"], g, d,
                             ["o1", "VDD"], ["VDD", "out"])

    # --- NMOS rows, bottom up, their left edges on x = 0
    # the outer ring's opening, left of the well's ring and its NWell
    opening_left = -RING_CLEAR - RING_W - kit.RULES["NW.e"] - CLEAR
    x_ring = opening_left - RING_W
    y = 0.0
    r_xm8, b_xm8 = place.put(c_xm8, r_xm8, 0.0, y)
    y = b_xm8[3] + ROW_GAP
    r_src, b_src = place.put(c_src, r_src, 0.0, y)
    y = b_src[3] + CLEAR
    r_pair, b_pair = place.put(c_pair, r_pair, 0.0, y)
    # --- PMOS well: ring opening above the pair
    y_well = b_pair[3] + CLEAR + kit.RULES["NW.e"] + RING_W
    y = y_well + RING_CLEAR
    r_load, b_load = place.put(c_load, r_load, 0.0, y)
    y = b_load[3] + ROW_GAP
    r_xm6, b_xm6 = place.put(c_xm6, r_xm6, 0.0, y)
    well = (-RING_CLEAR, y_well, max(b_load[2], b_xm6[2]) + RING_CLEAR, b_xm6[3] + RING_CLEAR)
    x_right_rows = max([b[2] for b in (b_xm8, b_src, b_pair)] + [well[2] + RING_W + kit.RULES["NW.e"]])
    guard_ring(top, "ntap", *well)

    # --- rails: dummies' gates and sources onto the rings
    for row in (r_load, r_xm6):
        tie_left(top, row.gate_buses["VDD"], row.x_left, well[0])
        tie_left(top, row.diff_buses["VDD"], row.x_left, well[0])
    for bus in (r_src.gate_buses["VSS"], r_src.diff_buses["VSS"]):
        tie_left(top, bus, r_src.x_left, opening_left)
    # the pair's own ring to the outer ring: a Metal1 bar along the pair's middle
    y_mid = round((b_pair[1] + b_pair[3]) / 2, 2)
    route.rect(top, "Metal1", x_ring, y_mid - 0.3, b_pair[0] + RING_W / 2, y_mid + 0.3)

    # --- channel
    ch = route.Channel(top, round(x_right_rows + CLEAR, 1), TRACKS)
    for row, nets in ((r_xm8, {"vcas": "vcas", "d7": "d7", "out": "out"}),
                      (r_src, {"nbias": "nbias", "tail": "tail", "d7": "d7"}),
                      (r_pair, {"ga": "inn", "gb": "inp", "s": "tail", "da": "o1n", "db": "o1"}),
                      (r_load, {"dref": "o1n", "dout": "o1"}),
                      (r_xm6, {"o1": "o1", "out": "out"})):
        for bus_net, net in nets.items():
            y1, y2 = row.gate_buses.get(bus_net) or row.diff_buses[bus_net]
            ch.tap(net, row.x_right, y1, y2)
    # Rz right of the channel: its lower head (a) on o1, its upper head (b) on cz
    rz = s["XRZ"]
    x_rz = round(ch.right + 1.5, 1)
    res = rppd(top, x_rz, 1.0, rz["w"], rz["l"], rz.get("b", 0))
    for head, net in (("a", "o1"), ("b", "cz")):
        x1, y1, x2, y2 = res[head]
        ch.tap(net, x1, y1 + 0.05, y2 - 0.05)

    # --- Cc right of the channel
    units = sorted(k for k in s if k.startswith("XCC"))
    cc_w = s[units[0]]["w"]
    if any((s[k]["w"], s[k]["l"]) != (cc_w, cc_w) for k in units):
        raise ValueError("Cc units must be equal squares: %r" % {k: s[k] for k in units})
    x_cc = round(res["outline"][2] + 3.0, 1)
    y_cc = 2.0
    sheet = _cc(top, x_cc, y_cc, cc_w, len(units))
    # out: Metal4 from its track into the gap between the lowest two rows of units, up to the sheet
    y_out = round(y_cc + cc_w + CC_GAP / 2, 2)
    route.via_stack(top, ch.x("out"), y_out, "Metal3", "Metal4")
    ch.reach("out", y_out)
    route.rect(top, "Metal4", ch.x("out"), y_out - 0.35, x_cc + 4.0, y_out + 0.35)
    route.via_stack(top, x_cc + 3.5, y_out, "Metal4", "Metal5")
    # cz: a TopMetal1 tab from the lowest left unit out past the sheet to a Metal5 island,
    # TopVia1 and Via4 down to a Metal4 jog back to its track
    y_cz = round(y_cc + cc_w / 2, 2)
    x_isl = round(sheet[0] - 0.3 - 0.5, 2)
    route.rect(top, "TopMetal1", x_isl - 0.9, y_cz - 0.82, x_cc + 1.0, y_cz + 0.82)
    route.rect(top, "Metal5", x_isl - 0.5, y_cz - 0.5, x_isl + 0.5, y_cz + 0.5)
    route.via(top, "TopVia1", x_isl, y_cz, kit.RULES["TV1.a"])
    route.via_stack(top, x_isl, y_cz, "Metal4", "Metal5")
    route.via_stack(top, ch.x("cz"), y_cz, "Metal3", "Metal4")
    route.rect(top, "Metal4", ch.x("cz"), y_cz - 0.35, x_isl, y_cz + 0.35)
    ch.reach("cz", y_cz)

    # --- ports on the tracks, at their lowest point
    for net in ("inp", "inn", "nbias", "vcas", "out"):
        ch.pin(net)
    ch.finish()

    # --- the outer ring around all of it
    x_hi = max(sheet[2], ch.right) + CLEAR
    y_hi = max(well[3] + RING_W + kit.RULES["NW.e"], sheet[3]) + CLEAR
    y_lo = min(-CLEAR, res["outline"][1] - CLEAR, sheet[1] - CLEAR)
    outer = (opening_left, y_lo, x_hi, y_hi)
    guard_ring(top, "ptap", *outer)
    route.pin(top, "Metal1", "VSS", outer[0] - RING_W, outer[1] - RING_W, outer[0], outer[1] - RING_W + 0.6)
    route.pin(top, "Metal1", "VDD", well[0] - RING_W, well[3], well[0], well[3] + RING_W)
    return top
