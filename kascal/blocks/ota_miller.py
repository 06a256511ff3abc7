"""ota_miller: the two-stage Miller OTA (architecture 4), drawn from design/ota_miller.yaml."""
import math

import klayout.db as db

from kascal import kit, route
from kascal.primitives import mos_row
from kascal.primitives.cap_array import top_plate_bridges
from kascal.primitives.guard_ring import RING_W, guard_ring, tie_left, tie_right
from kascal.primitives.mos_mirror import draw_mirror
from kascal.primitives.mos_pair import draw_pair
from kascal.primitives.resistor import rppd
from kascal.floor import DESIGN, Placer, row_cell, shared, sizes
RINGS = ["ptap:VSS:2", "ntap:VDD"]      # the outer ring and the pair's; the PMOS well's ring
TRACKS = ["o1", "inn", "o1n", "inp", "out"]     # the channel right of the rows, left to right
BELOW, BELOW_OF = ["vcas"], "inn"      # vcas runs in inn's column, below the pair
LEFT_TRACKS = ["nbias", "tail"]         # the channel left of the NMOS rows

SIDE_GAP = 0.50         # bus end to bus end of two rows side by side (M2.b 0.21)
TIE_CLEAR = 0.30        # a row's Metal1 to a ptap ring's Metal1 (M1.b 0.18)
NW_CLEAR = 0.30         # NWell to a ptap ring's P+ Activ (NW.f 0.24)
RING_CLEAR = 0.30       # the well ring's opening around its rows' buses (M1.b 0.18, pSD.d1 0.03)
TRACK_CLEAR = 0.30      # rows, the well or the sheet to the nearest track (M2.b 0.21 past a bus end)
RZ_CLEAR = 0.60         # rppd's EXTBlock to the ring's pSD (EXT.c 0.31)
M5_CLEAR = 0.30         # Metal5 island to the sheet (M5.e 0.24)
M5_OVER = 0.60          # MIM.c: Metal5 around the MIM
TM1_HALF = 0.82         # half of a TopMetal1 tab (TM1.a 1.64)


def _even(s, name):
    if s[name]["m"] % 2:
        raise ValueError("%s has m = %d: its primitive needs units of two fingers" % (name, s[name]["m"]))
    return s[name]["m"] // 2


def _cc(top, x0, y0, unit_um, count):
    """Cc's units in a square with their lower-left MIM corner at (x0, y0); return the bottom
    plates' Metal5 sheet (x1, y1, x2, y2), the units' pitch and their top plate's inset (um)."""
    side = round(count ** 0.5)
    if side * side != count:
        raise ValueError("Cc of %d units: a square array is drawn" % count)
    layout = top.layout()
    unit = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % unit_um, "l": "%gu" % unit_um})
    if unit is None:
        raise kit.KitError("the SG13_dev cmim PCell did not build")
    inset = db.Region(unit.begin_shapes_rec(kit.layer(layout, "TopMetal1"))).bbox().left * layout.dbu
    # MIM to MIM: MIM.b, and the neighbours' top plates (one net, a notch) TM1.b apart
    gap = math.ceil(max(kit.RULES["MIM.b"], kit.RULES["TM1.b"] - 2 * inset) * 20 - 1e-9) / 20
    p = unit_um + gap
    for i in range(side):
        for j in range(side):
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(kit.um(x0 + j * p), kit.um(y0 + i * p))))
    span = (side - 1) * p + unit_um
    # bottom plates: one Metal5 sheet (out)
    sheet = (x0 - M5_OVER, y0 - M5_OVER, x0 + span + M5_OVER, y0 + span + M5_OVER)
    route.rect(top, "Metal5", *sheet)
    # top plates (cz): TopMetal1 bridges, as in cap_array
    top_plate_bridges(top, x0, y0, unit_um, p, side, side)
    return sheet, p, inset


def _clear_of(bus, buses, space=kit.RULES["M2.b"]):
    """True where a Metal2 bus (y1, y2) keeps `space` from every bus of `buses`."""
    return all(bus[1] + space <= y1 or y2 + space <= bus[0] for y1, y2 in buses.values())


def build(layout, path=DESIGN):
    s = sizes("ota_miller", path)
    kit.load_pcells()
    top = layout.create_cell("ota_miller")
    place = Placer(top)

    # --- the rows, each in a cell of its own
    xm8 = s["XM8"]
    g, d = mos_row.device_fingers([("out", "vcas", xm8["m"])], "d7")
    c_xm8, r_xm8 = row_cell(layout, "ota_miller_xm8", "nmos", xm8["w"], xm8["l"], g, d, ["vcas"], ["out", "d7"])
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

    # --- the outer ring's opening has its lower-left corner at (0, 0); the channel's first track
    # right of the widest of the well and the NMOS rows
    x_left_tracks = TIE_CLEAR + route.Channel.WIDTH / 2
    x_rows = x_left_tracks + (len(LEFT_TRACKS) - 1) * route.Channel.PITCH + route.Channel.WIDTH / 2 + TRACK_CLEAR
    x_well = NW_CLEAR + kit.RULES["NW.e"] + RING_W          # the well ring's opening
    w_well = c_load.dbbox().width() + SIDE_GAP + c_xm6.dbbox().width() + 2 * (RING_CLEAR + RING_W + kit.RULES["NW.e"])
    w_nmos = max(c_pair.dbbox().width(), c_src.dbbox().width() + SIDE_GAP + c_xm8.dbbox().width())
    x_ch = round(max(x_well - RING_W - kit.RULES["NW.e"] + w_well, x_rows + w_nmos)
                 + TRACK_CLEAR + route.Channel.WIDTH / 2, 2)
    x_end = x_ch - route.Channel.WIDTH / 2 - TRACK_CLEAR     # the NMOS rows end here

    # --- NMOS rows: XM5/XM7 on the left, XM8 and the pair against the channel (their taps
    # short), XM8's d7 bus level with XM5/XM7's and joined to it
    r_src, b_src = place.put(c_src, r_src, x_rows, TIE_CLEAR)
    y_xm8 = r_src.diff_buses["d7"][0] - (r_xm8.diff_buses["d7"][0] - c_xm8.dbbox().bottom)
    r_xm8, b_xm8 = place.put(c_xm8, r_xm8, round(x_end - c_xm8.dbbox().width(), 2), y_xm8)
    if b_xm8[1] < TIE_CLEAR:
        raise ValueError("XM8 reaches below the outer ring's clearance")
    y = max(b_src[3], b_xm8[3]) + TIE_CLEAR
    r_pair, b_pair = place.put(c_pair, r_pair, round(x_end - c_pair.dbbox().width(), 2), y)

    # --- PMOS well: the load with XM6 on its right. The load's o1n (gate side) and o1 (drain
    # side) buses pass through XM6's Activ band, where XM6 has no Metal2, on their way to the
    # channel: o1 just under XM6's source bus, o1n 8 um below it and clear of XM6's gate bus
    y_well = b_pair[3] + NW_CLEAR + kit.RULES["NW.e"] + RING_W
    lift = round((r_load.diff_buses["dout"][1] - c_load.dbbox().bottom) + mos_row.BUS_SPACE
                 - (min(y1 for y1, _ in r_xm6.diff_buses.values()) - c_xm6.dbbox().bottom), 2)
    y_rows = y_well + RING_CLEAR
    r_load, b_load = place.put(c_load, r_load, x_well + RING_CLEAR, y_rows - min(lift, 0.0))
    r_xm6, b_xm6 = place.put(c_xm6, r_xm6, b_load[2] + SIDE_GAP, y_rows + max(lift, 0.0))
    load_taps = [(r_load.gate_buses["dref"], "o1n"), (r_load.diff_buses["dout"], "o1")]
    xm6_buses = dict(list(r_xm6.gate_buses.items()) + [("d_" + k, v) for k, v in r_xm6.diff_buses.items()])
    for bus, net in load_taps:
        if not _clear_of(bus, xm6_buses):
            raise ValueError("the load's %s bus meets a bus of XM6" % net)
    well = (x_well, y_well, b_xm6[2] + RING_CLEAR, max(b_load[3], b_xm6[3]) + RING_CLEAR)
    guard_ring(top, "ntap", *well)
    nwell_right = well[2] + RING_W + kit.RULES["NW.e"]
    nwell_top = well[3] + RING_W + kit.RULES["NW.e"]

    # --- rails: dummies' gates and sources onto the rings
    for bus in (r_load.gate_buses["VDD"], r_load.diff_buses["VDD"]):
        tie_left(top, bus, r_load.x_left, well[0])
    for bus in (r_xm6.gate_buses["VDD"], r_xm6.diff_buses["VDD"]):
        tie_right(top, bus, r_xm6.x_right, well[2])
    for bus in (r_src.gate_buses["VSS"], r_src.diff_buses["VSS"]):
        tie_left(top, bus, r_src.x_left, 0.0)
    # the pair's own ring to the outer ring: a Metal1 bar along the pair's middle
    y_mid = round((b_pair[1] + b_pair[3]) / 2, 2)
    route.rect(top, "Metal1", -RING_W, y_mid - 0.3, b_pair[0] + RING_W / 2, y_mid + 0.3)
    # d7: XM5/XM7's bus runs on into XM8's
    d7 = r_src.diff_buses["d7"]
    if any(abs(a - b) > 1e-6 for a, b in zip(d7, r_xm8.diff_buses["d7"])):
        raise ValueError("the d7 buses of XM5/XM7 and XM8 are not level")
    route.rect(top, "Metal2", r_src.x_right, d7[0], r_xm8.x_left, d7[1])

    # --- channels
    left = route.Channel(top, x_left_tracks, LEFT_TRACKS)
    for row, nets in ((r_src, {"nbias": "nbias", "tail": "tail"}), (r_pair, {"s": "tail"})):
        for bus_net, net in nets.items():
            y1, y2 = row.gate_buses.get(bus_net) or row.diff_buses[bus_net]
            left.tap(net, row.x_left, y1, y2)
    if nwell_right > x_end + 1e-6:
        raise ValueError("the well reaches into the channel")
    ch = route.Channel(top, x_ch, TRACKS)
    below = route.Channel(top, ch.x(BELOW_OF), BELOW)
    taps = []
    for row, nets in ((r_xm8, {"vcas": "vcas", "out": "out"}),
                      (r_pair, {"ga": "inn", "gb": "inp", "da": "o1n", "db": "o1"}),
                      (r_xm6, {"o1": "o1", "out": "out"})):
        for bus_net, net in nets.items():
            bus = row.gate_buses.get(bus_net) or row.diff_buses[bus_net]
            taps.append((bus, net))
            (below if net in BELOW else ch).tap(net, row.x_right, *bus)
    for bus, net in load_taps:
        taps.append((bus, net))
        ch.tap(net, r_load.x_right, *bus)

    # --- Cc right of the channel, on the outer ring's floor
    units = sorted(k for k in s if k.startswith("XCC"))
    cc_w = s[units[0]]["w"]
    if any((s[k]["w"], s[k]["l"]) != (cc_w, cc_w) for k in units):
        raise ValueError("Cc units must be equal squares: %r" % {k: s[k] for k in units})
    x_sheet = round(ch.right + TRACK_CLEAR, 2)
    x_cc, y_cc = x_sheet + M5_OVER, TIE_CLEAR + M5_OVER
    sheet, p, inset = _cc(top, x_cc, y_cc, cc_w, len(units))
    # out: a via stack on its track and a Metal5 tab into the sheet, level with the lowest units
    y_out = round(y_cc + cc_w / 2, 2)
    route.via_stack(top, ch.x("out"), y_out, "Metal3", "Metal5")
    ch.reach("out", y_out)
    route.rect(top, "Metal5", ch.x("out") - 0.35, y_out - 0.35, sheet[0] + 0.1, y_out + 0.35)

    # --- Rz lying above Cc: head a (o1) to its track; head b (cz) by Metal2 to a Metal5 island
    # clear of the sheet, TopVia1 up to a TopMetal1 tab down onto the top plate of the unit below
    rz = s["XRZ"]
    y_isl = sheet[3] + M5_CLEAR + 0.5
    # head a's Metal2 runs under the channel from the o1 track: above the buses tapped there
    for y1, y2 in sorted(bus for bus, net in taps):
        if y1 - kit.RULES["M2.b"] < y_isl + 0.15 and y_isl - 0.15 < y2 + kit.RULES["M2.b"]:
            y_isl = y2 + kit.RULES["M2.b"] + 0.15
    y_isl = math.ceil(y_isl * 20 - 1e-9) / 20
    res = rppd(top, x_sheet + 0.7, round(y_isl - rz["w"] / 2, 2), rz["w"], rz["l"], rz.get("b", 0),
               horizontal=True)
    x1, y1, x2, y2 = res["a"]
    ch.tap("o1", x1, y1 + 0.05, y2 - 0.05)
    # the island over the top right unit, as near head b as its plate allows
    x_unit = sheet[2] - M5_OVER - cc_w
    lo, hi = x_unit + inset + TM1_HALF + 0.2, x_unit + cc_w - inset - TM1_HALF - 0.2   # 0.2 um on the plate
    if lo > hi:
        raise ValueError("Cc units of %g um hold no TopMetal1 tab" % cc_w)
    bx1, by1, bx2, by2 = res["b"]
    x_isl = round(min(max(bx2 + 0.6, lo), hi), 2)      # the via stack clear of head b's Via1
    route.rect(top, "Metal2", min(bx1, x_isl - 0.35), by1, max(bx2, x_isl + 0.35), by2)
    route.via_stack(top, x_isl, y_isl, "Metal2", "Metal5")
    route.rect(top, "Metal5", x_isl - 0.5, y_isl - 0.5, x_isl + 0.5, y_isl + 0.5)
    route.via(top, "TopVia1", x_isl, y_isl, kit.RULES["TV1.a"])
    y_plate = sheet[3] - M5_OVER - inset - 0.5
    route.rect(top, "TopMetal1", x_isl - TM1_HALF, y_plate, x_isl + TM1_HALF, y_isl + TM1_HALF)

    # --- ports on the tracks, at their lowest point
    for net in ("inp", "inn", "out"):
        ch.pin(net)
    below.pin("vcas")
    left.pin("nbias")
    if below.spans["vcas"][1] + 2 * 0.15 + kit.RULES["M3.b"] > ch.spans[BELOW_OF][0]:
        raise ValueError("vcas's track reaches %s's in their shared column" % BELOW_OF)
    for channel in (left, ch, below):
        channel.finish()

    # --- the outer ring around all of it
    x_hi = round(max(sheet[2] + TIE_CLEAR, res["outline"][2] + RZ_CLEAR), 2)
    y_hi = round(max(nwell_top + NW_CLEAR, res["outline"][3] + RZ_CLEAR, y_isl + TM1_HALF), 2)
    outer = (0.0, 0.0, x_hi, y_hi)
    guard_ring(top, "ptap", *outer)
    route.pin(top, "Metal1", "VSS", -RING_W, -RING_W, 0.0, -RING_W + 0.6)
    route.pin(top, "Metal1", "VDD", well[0] - RING_W, well[3], well[0], well[3] + RING_W)
    return top
