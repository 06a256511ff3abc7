"""bias_gen: the constant-gm bias with its start-up branch, drawn from design/ota_miller.yaml."""
from kascal import kit, route
from kascal.floor import DESIGN, Placer, row_cell, shared, sizes
from kascal.primitives import mos_row
from kascal.primitives.guard_ring import RING_W, guard_ring, tie_left
from kascal.primitives.resistor import rppd

RINGS = ["ptap:VSS", "ntap:VDD"]
TRACKS = ["st", "n2", "nbias", "nr", "vcas", "VSS"]

ROW_GAP = 1.0           # between rows (bus to bus >= M2.b, poly pads clear)
CLEAR = 1.0             # from rows or a ring to the next ring's opening (NW.c, NW.d 0.31 with room)
RING_CLEAR = 0.60       # a ring's opening around its rows (as in the primitives)


def build(layout, path=DESIGN):
    s = sizes("bias_gen", path)
    kit.load_pcells()
    top = layout.create_cell("bias_gen")
    place = Placer(top)

    # --- rows
    w, l = shared(s, ["XMD1", "XMD2"])
    if s["XMD1"]["m"] != 1 or s["XMD2"]["m"] != 1:
        raise ValueError("the diode stack is drawn as one finger each")
    md = row_cell(layout, "bias_gen_md", "nmos", w, l, ["dm", "vcas"], ["VSS", "dm", "vcas"],
                  ["dm", "vcas"], ["VSS", "dm", "vcas"])
    w, l = shared(s, ["XMN1", "XMN2"])
    g, d = mos_row.device_fingers([("nbias", "nbias", s["XMN1"]["m"])], "VSS", dummy_gate="VSS")
    mn1 = row_cell(layout, "bias_gen_mn1", "nmos", w, l, g, d, ["nbias", "VSS"], ["VSS", "nbias"])
    # XMN2's source is nr, so it shares no diffusion with XMN1: a row of its own at the same W and L
    g, d = mos_row.device_fingers([("n2", "nbias", s["XMN2"]["m"])], "nr")
    mn2 = row_cell(layout, "bias_gen_mn2", "nmos", w, l, g, d, ["nbias"], ["nr", "n2"])
    g, d = mos_row.device_fingers([("st", "nbias", s["XMS2"]["m"])], "VSS", dummy_gate="VSS")
    ms2 = row_cell(layout, "bias_gen_ms2", "nmos", s["XMS2"]["w"], s["XMS2"]["l"], g, d, ["nbias", "VSS"], ["VSS", "st"])
    g, d = mos_row.device_fingers([("n2", "st", s["XMS3"]["m"])], "nbias")
    ms3 = row_cell(layout, "bias_gen_ms3", "nmos", s["XMS3"]["w"], s["XMS3"]["l"], g, d, ["st"], ["nbias", "n2"])
    w, l = shared(s, ["XMP1", "XMP2", "XMP3"])
    g, d = mos_row.device_fingers([("nbias", "n2", s["XMP2"]["m"]), ("n2", "n2", s["XMP1"]["m"]),
                                   ("vcas", "n2", s["XMP3"]["m"])], "VDD", dummy_gate="VDD")
    mp = row_cell(layout, "bias_gen_mp", "pmos", w, l, g, d, ["n2", "VDD"], ["VDD", "nbias", "n2", "vcas"])
    # XMS1, the start-up's weak pull-up (L = 10 um)
    g, d = mos_row.device_fingers([("st", "VSS", s["XMS1"]["m"])], "VDD")
    ms1 = row_cell(layout, "bias_gen_ms1", "pmos", s["XMS1"]["w"], s["XMS1"]["l"], g, d, ["VSS"], ["VDD", "st"])

    # --- NMOS rows bottom up, PMOS rows in the well above
    opening_left = -RING_CLEAR - RING_W - kit.RULES["NW.e"] - CLEAR
    nrows, y_top = place.stack([md, mn1, mn2, ms2, ms3], 0.0, 0.0, ROW_GAP)
    (r_md, b_md), (r_mn1, b_mn1), (r_mn2, b_mn2), (r_ms2, b_ms2), (r_ms3, b_ms3) = nrows
    y_well = y_top + CLEAR + kit.RULES["NW.e"] + RING_W
    prows, y_ptop = place.stack([mp, ms1], 0.0, y_well + RING_CLEAR, ROW_GAP)
    (r_mp, b_mp), (r_ms1, b_ms1) = prows
    well = (-RING_CLEAR, y_well, max(b[2] for _, b in prows) + RING_CLEAR, y_ptop + RING_CLEAR)
    guard_ring(top, "ntap", *well)

    # --- rails onto the rings
    tie_left(top, r_mp.gate_buses["VDD"], r_mp.x_left, well[0])
    for row in (r_mp, r_ms1):
        tie_left(top, row.diff_buses["VDD"], row.x_left, well[0])
    for row in (r_md, r_mn1, r_ms2):
        tie_left(top, row.diff_buses["VSS"], row.x_left, opening_left)
    for row in (r_mn1, r_ms2):
        tie_left(top, row.gate_buses["VSS"], row.x_left, opening_left)

    # --- channel and R1
    x_rows = max([b[2] for _, b in nrows] + [well[2] + RING_W + kit.RULES["NW.e"]])
    ch = route.Channel(top, round(x_rows + CLEAR, 1), TRACKS)
    taps = ((r_md, {"vcas": "vcas"}),
            (r_mn1, {"nbias": "nbias"}),
            (r_mn2, {"nbias": "nbias", "nr": "nr", "n2": "n2"}),
            (r_ms2, {"nbias": "nbias", "st": "st"}),
            (r_ms3, {"st": "st", "nbias": "nbias", "n2": "n2"}),
            (r_mp, {"n2": "n2", "nbias": "nbias", "vcas": "vcas"}),
            (r_ms1, {"VSS": "VSS", "st": "st"}))
    for row, nets in taps:
        for bus_net, net in nets.items():
            y1, y2 = row.gate_buses.get(bus_net) or row.diff_buses[bus_net]
            ch.tap(net, row.x_right, y1, y2)
    r1 = s["XR1"]
    res = rppd(top, round(ch.right + 1.5, 1), 1.0, r1["w"], r1["l"], r1.get("b", 0))
    for head, net in (("a", "VSS"), ("b", "nr")):
        x1, y1, x2, y2 = res[head]
        ch.tap(net, x1, y1 + 0.05, y2 - 0.05)

    # --- the outer ring; the VSS track goes down onto its lower side
    y_lo = min(-CLEAR, res["outline"][1] - CLEAR)
    outer = (opening_left, y_lo, res["outline"][2] + CLEAR,
             max(well[3] + RING_W + kit.RULES["NW.e"], res["outline"][3]) + CLEAR)
    guard_ring(top, "ptap", *outer)
    y_tie = round(outer[1] - RING_W / 2, 3)
    route.via_stack(top, ch.x("VSS"), y_tie, "Metal1", "Metal3")
    ch.reach("VSS", y_tie)

    for net in ("nbias", "vcas"):
        ch.pin(net)
    ch.finish()
    route.pin(top, "Metal1", "VSS", outer[0] - RING_W, outer[1] - RING_W, outer[0], outer[1] - RING_W + 0.6)
    route.pin(top, "Metal1", "VDD", well[0] - RING_W, well[3], well[0], well[3] + RING_W)
    return top
