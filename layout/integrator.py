# Integrator core layout: klayout -zz -r layout/integrator.py (KLAYOUT_PATH set by make layout)
import math
import os
import sys

import pya

OUT_GDS = os.environ.get("INTEGRATOR_GDS", "build/gds/integrator.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("integrator")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "EXTBlock": (111, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def grid(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(grid(min(x1, x2)), grid(min(y1, y2)),
                                            grid(max(x1, x2)), grid(max(y1, y2))))


def via(x, y, lower, upper):
    """Vias from metal `lower` up to metal `upper` at one point, with landing pads.

    Pads between two cuts are drawn long upwards to meet the minimum metal area.
    """
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        cut = VIAS[level]
        if cut == "TopVia1":
            rect(cut, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            rect("Metal5", x - 0.32, y - 0.32, x + 0.32, y + 0.32)
            rect("TopMetal1", x - 0.9, y - 0.9, x + 0.9, y + 0.9)
            continue
        rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal, inner in ((METALS[level], level > first), (METALS[level + 1], level + 1 < last)):
            rect(metal, x - 0.145, y - 0.145, x + 0.145, y + (0.375 if inner else 0.145))


def pcell(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"PCell {name} not found: is KLAYOUT_PATH set?")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))
    return cell


# Ports collected while placing: net, x, y, metal, side ("up" or "down" towards the channel)
ports = []


def port(net, x, y, metal, side):
    ports.append((net, grid(x), grid(y), metal, side))


# MOS with strapped fingers

# Grounded stubs beside the gate stubs of the unit switches, drawn with the other stubs
shields = []  # (x, side, gate net, y of the gate port, x and y of the shielded port, x of its strip)
SHIELD_JOG = 0.7


def mos(kind, w, l, ng, x, y, gate, drain, source, side, spots=(0.2, 0.5, 0.8), shielded=()):
    """One PCell instance at Activ origin (x, y); fingers at most 10 um wide.

    A single-finger device may have its source ("S") or drain ("D") stub moved out and a grounded
    stub drawn between it and the gate stub.
    """
    finger = w / ng
    assert finger <= 10.0 + 1e-9 and ng <= 100, (kind, w, ng)
    pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)
    pitch = l + 0.38
    strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
    right = x + 0.3 + ng * pitch
    # gate bar: poly above the fingers, Metal1 over it
    poly_left, poly_right = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
    rect("GatPoly", poly_left, y + finger + 0.1, poly_right, y + finger + 0.58)
    for k in range(ng):
        xc = x + 0.34 + k * pitch + l / 2
        rect("Cont", xc - 0.08, y + finger + 0.28, xc + 0.08, y + finger + 0.44)
    rect("Metal1", poly_left, y + finger + 0.215, poly_right, y + finger + 0.505)
    gate_y = y + finger + 0.36
    if ng == 1:
        # single finger: S and D jog sideways on Metal2 so that three stubs fit
        x_source = x - 0.65 - (SHIELD_JOG if "S" in shielded else 0.0)
        x_drain = right + 0.5 + (SHIELD_JOG if "D" in shielded else 0.0)
        x_gate = (poly_left + poly_right) / 2
        for xs, xp in ((strips[0], x_source), (strips[1], x_drain)):
            via(xs, y + finger / 2, "Metal1", "Metal2")
            rect("Metal1", xs - 0.145, y + finger / 2 - 0.3, xs + 0.145, y + finger / 2 + 0.145)
            rect("Metal2", min(xs, xp) - 0.15, y + finger / 2 - 0.15, max(xs, xp) + 0.15,
                 y + finger / 2 + 0.15)
        port(source, x_source, y + finger / 2, "Metal2", side)
        port(drain, x_drain, y + finger / 2, "Metal2", side)
        port(gate, x_gate, gate_y, "Metal1", side)
        for key, xp, xs in (("S", x_source, strips[0]), ("D", x_drain, strips[1])):
            if key in shielded:
                shields.append(((xp + x_gate) / 2, side, gate, gate_y, xp, y + finger / 2, xs))
        return (x_source - 0.3, x_drain + 0.3)
    assert finger >= 2.0, (kind, w, ng)
    straps = {"S": y + 0.25 * finger, "D": y + 0.75 * finger}
    for k, xs in enumerate(strips):
        via(xs, straps["S" if k % 2 == 0 else "D"], "Metal1", "Metal2")
    for key in straps:
        rect("Metal2", strips[0] - 0.15, straps[key] - 0.15, strips[-1] + 0.15, straps[key] + 0.15)
    span = right - x
    port(gate, x + spots[0] * span, gate_y, "Metal1", side)
    port(source, x + spots[1] * span, straps["S"], "Metal2", side)
    port(drain, x + spots[2] * span, straps["D"], "Metal2", side)
    return (x, right)


# Resistors, horizontal, in series segments

RAIL_NETS = ("AVSS", "AVDD")


def resistor(w, length, segments, x, y, first_net, last_net, side, rail_y=None, pitch=None):
    """rppd of total `length` as horizontal pieces stacked upwards and joined in series.

    The first terminal is the left end of the lowest piece, the last one the far end of the
    highest piece. A supply terminal runs straight on Metal1 to the rail at rail_y.
    """
    piece = grid(length / segments)
    pitch = pitch or (w + 2.0)
    ends = []
    for k in range(segments):
        yk = y + k * pitch
        # R90 puts the body along x from x to x + piece, across yk .. yk + w
        pcell("rppd", {"w": f"{w:g}u", "l": f"{piece:g}u", "b": "0"}, x + piece, yk, 1)
        # Magic writes rppd without its EXTBlock, so the marker is drawn in the top cell as well
        rect("EXTBlock", x - 0.61, yk - 0.2, x + piece + 0.61, yk + w + 0.2)
        ends.append(((x - 0.28, yk + w / 2), (x + piece + 0.28, yk + w / 2)))
    for k in range(segments - 1):
        (a, b) = (ends[k][1], ends[k + 1][1]) if k % 2 == 0 else (ends[k][0], ends[k + 1][0])
        rect("Metal1", a[0] - 0.15, a[1], b[0] + 0.15, b[1])
    last = ends[-1][1] if segments % 2 == 1 else ends[-1][0]
    for net, (xe, ye) in ((first_net, ends[0][0]), (last_net, last)):
        if net in RAIL_NETS and rail_y is not None:
            rect("Metal1", xe - 0.15, ye, xe + 0.15, rail_y)
        else:
            port(net, xe, ye, "Metal1", side)
    return (x - 0.7, x + piece + 0.7)


def tap(kind, x, y, length, net, side, spots=(0.5,)):
    """Horizontal ptap1 or ntap1 bar, 1 um wide, from x to x + length."""
    pcell(kind, {"w": "1u", "l": f"{length:g}u"}, x + length, y, 1)
    for s in spots:
        port(net, x + s * length, y + 0.5, "Metal1", side)


def well(x1, x2, y1, y2, net, side, tap_x=None):
    """NWell of one bulk net with its ntap1 bar along the bottom."""
    rect("NWell", x1, y1, x2, y2)
    length = x2 - x1 - 1.6
    tap("ntap1", x1 + 0.8, y1 + 0.8, length, net, side, spots=(0.4 / length, 1 - 0.4 / length))


# Track order in the channel, bottom to top

# The float controls swing by the supply while the units float, so their tracks lie at the bottom, far from
# the plates, V_CMI hold and IN, and the unit switches' gates reach the nearest track. close_b has a second
# track at the top for the PMOS gates, and AVSS a second one between IN and OUT. A track named NET/SUFFIX
# belongs to NET and is joined to every stub of NET that crosses it.
NETS = [
    "close", "close_b/low", "nand_mid", "float_b", "float_late", "FLOAT", "float_rc", "TRACK", "RST",
    "srcr", "srcl", "srcb0", "srcb1", "srcb2", "ncasr", "srctail", "srcmr", "srcml", "srcpb0",
    "srcpb1", "pcasr", "AVDD", "tail", "topr", "topl", "IBIAS", "foldr", "foldl", "ncas", "pbias",
    "pcas", "mirror", "plate1", "plate2", "plate3", "plate4", "plate5", "plate6", "plate7",
    "VCMI", "vhold", "IN", "AVSS/between", "OUT", "TRACK_B", "RST_B", "close_b", "AVSS",
]
TRACK_PITCH = 0.8
track_y = {net: 1.5 + k * TRACK_PITCH for k, net in enumerate(NETS)}
CHANNEL = 1.5 + len(NETS) * TRACK_PITCH + 1.0

# Sizes per drawn instance (w, l, fingers); MN1 and MN2 are four instances each, MP1, MP2, MN3,
# MN4, MP5, MP6 and MNB1 two each, the others one
BIAS = {
    "MNB0": (50, 4, 5), "MNB1": (100, 4, 10), "MNB2": (50, 4, 5), "MNCB": (60, 3, 6),
    "MPB0": (20, 2, 2), "MPB1": (5, 2, 1), "MPCB": (10, 1, 1),
}
OTA = {
    "MN1": (200, 4, 20), "MN3": (120, 3, 12), "MP0": (120, 2, 12), "MP1": (100, 1, 10),
    "MP5": (30, 2, 3), "MP3": (40, 1, 4),
}


def place_row(items, x, y, gap, side):
    """Place MOS in a row from x; items are (kind, size, gate, drain, source[, spots[, shielded]])."""
    for item in items:
        kind, (w, l, ng), gate, drain, source = item[:5]
        spots = item[5] if len(item) > 5 and item[5] else (0.2, 0.5, 0.8)
        shielded = item[6] if len(item) > 6 else ()
        left, right = mos(kind, w, l, ng, x, y, gate, drain, source, side, spots, shielded)
        x = right + gap + 1.0
    return x


# Row B: NMOS below the channel, stubs up on Metal5

N, P = "nmosHV", "pmosHV"
Y_N0, Y_N1, Y_N2 = -14.0, -30.0, -46.0
x = 2.0
x = place_row([
    (N, BIAS["MNB0"], "IBIAS", "IBIAS", "srcb0"),
    (N, BIAS["MNB1"], "IBIAS", "pbias", "srcb1"),
    (N, BIAS["MNB1"], "IBIAS", "pbias", "srcb1", (0.3, 0.6, 0.9)),
    (N, BIAS["MNB2"], "IBIAS", "pcas", "srcb2"),
    (N, BIAS["MNCB"], "ncas", "ncas", "ncasr"),
    (N, OTA["MN3"], "ncas", "OUT", "foldr"),
    (N, OTA["MN3"], "ncas", "mirror", "foldl"),
    (N, OTA["MN3"], "ncas", "mirror", "foldl", (0.3, 0.6, 0.9)),
    (N, OTA["MN3"], "ncas", "OUT", "foldr", (0.3, 0.6, 0.9)),
], x, Y_N0, 2.0, "up")
ota_n_right = x

# folding sinks, common centroid over two rows
x = place_row([
    (N, OTA["MN1"], "IBIAS", "foldr", "srcr", (0.1, 0.3, 0.55)),
    (N, OTA["MN1"], "IBIAS", "foldl", "srcl", (0.1, 0.3, 0.55)),
    (N, OTA["MN1"], "IBIAS", "foldl", "srcl", (0.1, 0.3, 0.55)),
    (N, OTA["MN1"], "IBIAS", "foldr", "srcr", (0.1, 0.3, 0.55)),
], 2.0, Y_N1, 2.0, "up")
sink_right = x
place_row([
    (N, OTA["MN1"], "IBIAS", "foldl", "srcl", (0.16, 0.36, 0.62)),
    (N, OTA["MN1"], "IBIAS", "foldr", "srcr", (0.16, 0.36, 0.62)),
    (N, OTA["MN1"], "IBIAS", "foldr", "srcr", (0.16, 0.36, 0.62)),
    (N, OTA["MN1"], "IBIAS", "foldl", "srcl", (0.16, 0.36, 0.62)),
], 2.0, Y_N2, 2.0, "up")


# NMOS resistors and the substrate rail below them

Y_RN, Y_RAIL_N = -58.0, -61.5
x = 2.0
for w, length, segments, net, gap in ((8, 38.5, 1, "srcr", 2.0), (8, 38.5, 1, "srcl", 2.0),
                                      (0.5, 38.5, 1, "srcb0", 2.0), (2, 38.5, 1, "srcb1", 2.0),
                                      (0.5, 38.5, 1, "srcb2", 3.0), (0.5, 115.5, 3, "ncasr", 2.0)):
    left, right = resistor(w, length, segments, x, Y_RN, "AVSS", net, "up", rail_y=Y_RAIL_N)
    x = right + gap
ota_right = max(ota_n_right, sink_right, x) + 4.0

for y_bar in (Y_N0 - 2.2, Y_N1 - 2.2, Y_N2 - 2.2):
    tap("ptap1", 1.0, y_bar, ota_right - 2.0, "AVSS", "up", spots=(0.02, 0.98))

# Switch NMOS, beside the OTA

SWITCH_X = ota_right + 6.0
Y_SN = -8.0
# The unit switches alternate in direction, so that their OUT stubs stand in pairs, the first beside the reset
# switch's, and no plate stub has an OUT stub beside it. The reset switch stays at the left end, where the IN
# track ends.
switch_n = [(N, (1, 0.45, 1), "TRACK", "VCMI", "vhold"), (N, (2, 0.45, 1), "RST", "OUT", "IN", None, ("D",))]
for k in range(1, 8):
    dummy = (N, (0.3, 0.45, 1), "close_b/low", f"plate{k}", f"plate{k}", None, ("S", "D"))
    if k % 2:
        switch_n += [(N, (1, 0.45, 1), "close", f"plate{k}", "OUT", None, ("D",)), dummy]
    else:
        switch_n += [dummy, (N, (1, 0.45, 1), "close", "OUT", f"plate{k}", None, ("S",))]
units_right = place_row(switch_n, SWITCH_X, Y_SN, 1.2, "up")
driver_n = [
    (N, (1, 0.45, 1), "FLOAT", "float_b", "AVSS"), (N, (1, 0.45, 1), "float_rc", "float_late", "AVSS"),
    (N, (2, 0.45, 1), "FLOAT", "close", "nand_mid"), (N, (2, 0.45, 1), "float_late", "nand_mid", "AVSS"),
    (N, (2, 0.45, 1), "close", "close_b", "AVSS"),
]
switch_right = place_row(driver_n, units_right, Y_SN, 1.2, "up")
left, switch_right = resistor(0.5, 38.5, 1, switch_right + 2.0, Y_SN - 6.0, "float_b", "float_rc", "up")
length = switch_right - SWITCH_X + 4.0
tap("ptap1", SWITCH_X - 2.0, Y_SN - 2.2, length, "AVSS", "up", spots=(0.4 / length, 1 - 0.4 / length))
rect("ThickGateOx", SWITCH_X - 2.5, Y_SN - 3.0, SWITCH_X + length - 1.0, Y_SN + 3.5)
rect("ThickGateOx", 0.0, Y_N2 - 3.0, ota_right, Y_N0 + 11.5)

# Row A: PMOS above the channel, stubs down on Metal3

Y_P = CHANNEL + 4.0
WELL_LOW, WELL_HIGH = Y_P - 3.0, Y_P + 11.5


def pmos_group(items, x, net, gap=2.0):
    right = place_row(items, x + 2.5, Y_P, gap, "down")
    well(x - 1.0, right, WELL_LOW, WELL_HIGH, net, "down")
    return right + 4.5


x = 2.0
x = pmos_group([
    (P, BIAS["MPB0"], "pbias", "pbias", "srcpb0"),
    (P, BIAS["MPB1"], "pbias", "ncas", "srcpb1"),
    (P, BIAS["MPCB"], "pcas", "pcas", "pcasr"),
    (P, OTA["MP0"], "pbias", "tail", "srctail"),
], x, "AVDD")
# input pair, common centroid with a dummy at each end
x = pmos_group([
    (P, (20, 1, 2), "tail", "tail", "tail"),
    (P, OTA["MP1"], "IN", "foldr", "tail"),
    (P, OTA["MP1"], "vhold", "foldl", "tail"),
    (P, OTA["MP1"], "vhold", "foldl", "tail", (0.3, 0.6, 0.9)),
    (P, OTA["MP1"], "IN", "foldr", "tail", (0.3, 0.6, 0.9)),
    (P, (20, 1, 2), "tail", "tail", "tail", (0.3, 0.6, 0.9)),
], x, "tail")
x = pmos_group([
    (P, OTA["MP5"], "mirror", "topr", "srcmr"),
    (P, OTA["MP5"], "mirror", "topl", "srcml"),
    (P, OTA["MP5"], "mirror", "topl", "srcml", (0.3, 0.6, 0.9)),
    (P, OTA["MP5"], "mirror", "topr", "srcmr", (0.3, 0.6, 0.9)),
    (P, OTA["MP3"], "pcas", "OUT", "topr"),
    (P, OTA["MP3"], "pcas", "mirror", "topl"),
], x, "AVDD")
rect("ThickGateOx", 0.0, WELL_LOW - 0.5, x, WELL_HIGH + 0.5)

x = SWITCH_X
# As in the NMOS row, with an OUT stub at each end beside the well's OUT taps
x = pmos_group([(P, (1, 0.4, 1), "RST_B", "IN", "OUT", None, ("D",))]
               + [(P, (2, 0.4, 1), "close_b", "OUT", f"plate{k}", None, ("S",)) if k % 2 else
                  (P, (2, 0.4, 1), "close_b", f"plate{k}", "OUT", None, ("D",)) for k in range(1, 8)],
               x, "OUT", 1.2)
x = pmos_group([(P, (0.5, 0.4, 1), "TRACK_B", "VCMI", "vhold")], x, "VCMI", 1.2)
# the float driver stays clear of the unit switches below, whose plate stubs would cross its tracks
x = pmos_group([
    (P, (2, 0.4, 1), "FLOAT", "float_b", "AVDD"), (P, (2, 0.4, 1), "float_rc", "float_late", "AVDD"),
    (P, (2, 0.4, 1), "FLOAT", "close", "AVDD"), (P, (2, 0.4, 1), "float_late", "close", "AVDD"),
    (P, (4, 0.4, 1), "close", "close_b", "AVDD"),
], max(x, units_right - 2.5), "AVDD", 1.2)
rect("ThickGateOx", SWITCH_X - 2.0, WELL_LOW - 0.5, x, WELL_HIGH + 0.5)
right_edge = max(x, SWITCH_X + length - 2.0) + 2.0

# Substrate rings around the OTA and around the switches, tied to AVSS where they cross the channel


def ring(x1, x2, y1, y2):
    tap("ptap1", x1, y1, x2 - x1, "AVSS", "up", spots=())
    tap("ptap1", x1, y2 - 1.0, x2 - x1, "AVSS", "up", spots=())
    for xb in (x1, x2 - 1.0):
        pcell("ptap1", {"w": "1u", "l": f"{y2 - y1 - 2.0:g}u"}, xb, y1 + 1.0)
        ring_ties.append(xb + 0.5)
        # the PCell's Metal1 inset depends on the bar's length, so the corners are bridged on Metal1
        rect("Metal1", xb + 0.08, y1 + 0.08, xb + 0.92, y1 + 1.5)
        rect("Metal1", xb + 0.08, y2 - 1.5, xb + 0.92, y2 - 0.08)


ring_ties = []
ring(-2.0, ota_right + 1.5, Y_RAIL_N - 0.5, WELL_HIGH + 2.0)
ring(ota_right + 2.0, right_edge + 1.0, Y_SN - 9.5, WELL_HIGH + 2.0)
right_edge += 1.0

# PMOS resistors above row A, supply rail on top

Y_RP = WELL_HIGH + 3.0
Y_RAIL_P = Y_RP + 11.0
x = 10.0
rail_taps = []
# the gaps keep the resistor stubs clear of the row A stubs
for w, length, segments, net, gap in ((1, 57.5, 1, "srcpb0", 2.0), (0.5, 115, 2, "srcpb1", 2.0),
                                      (0.5, 173, 3, "pcasr", 3.0), (6, 57.5, 1, "srctail", 2.0),
                                      (1, 36, 1, "srcmr", 2.0), (1, 36, 1, "srcml", 2.0)):
    left, right = resistor(w, length, segments, x, Y_RP, net, "AVDD", "down", rail_y=Y_RAIL_P)
    x = right + gap
    rail_taps.append(right + 1.0)
rect("Metal1", 6.0, Y_RAIL_P, x, Y_RAIL_P + 1.0)
for xs in (rail_taps[0], rail_taps[-1]):
    port("AVDD", xs, Y_RAIL_P + 0.5, "Metal1", "down")

# Feedback array: eight units in the middle of a 5 x 5 field, dummies around

UNIT, PLATE, GAP = 31.55, 32.75, 4.5
PITCH = PLATE + GAP
AX, AY = 4.0, Y_RAIL_P + 8.0
ARRAY = {(1, 3): "plate1", (2, 3): "plate2", (3, 3): "plate3", (1, 2): "plate4", (2, 2): "OUT",
         (3, 2): "plate5", (1, 1): "plate6", (2, 1): "plate7", (3, 1): "dummy"}
lines = []  # (net, x, y_from, metal, width) lines that come down from the caps


def plate_box(c, r):
    x0, y0 = AX + c * PITCH, AY + r * PITCH
    return x0, y0, x0 + PLATE, y0 + PLATE


def cap(x0, y0, size):
    pcell("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x0 + 0.6, y0 + 0.6)


# The gap left of the OUT unit holds its column's lanes with grounded lanes between them. OUT's lane runs for
# over 100 um beside the plate lanes and would otherwise add tens of fF to the feedback at gain 8. OUT's branch
# to its unit runs below the top plates' bridge, which is IN.
SHIELDED_GAP = 1
OUT_BRANCH_DROP = 6.0


def lane(gap_column, k):
    if gap_column == SHIELDED_GAP:
        return AX + gap_column * PITCH + PLATE + 0.75 + 1.4 * k
    return AX + gap_column * PITCH + PLATE + 0.85 + 1.1 * k


def lane_width(gap_column):
    return 0.3 if gap_column == SHIELDED_GAP else 0.5


def short_dummy(xc, yc, dx, dy, length=2.0):
    """Ties a dummy's top plate to its bottom plate through TopVia1 beside the MIM."""
    x1, y1 = xc + dx * length, yc + dy * length
    rect("Metal5", min(xc, x1) - 1.0, min(yc, y1) - 1.0, max(xc, x1) + 1.0, max(yc, y1) + 1.0)
    rect("TopMetal1", min(xc, x1) - 1.0, min(yc, y1) - 1.0, max(xc, x1) + 1.0, max(yc, y1) + 1.0)
    via(x1, y1, "Metal5", "TopMetal1")


for c in range(5):
    for r in range(5):
        x0, y0, x1, y1 = plate_box(c, r)
        cap(x0, y0, UNIT)
        xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
        net = ARRAY.get((c, r))
        if net is None or net == "dummy":
            if r == 0:
                short_dummy(xm, y0 - 0.2, 0, -1)
            elif r == 4:
                short_dummy(xm, y1 + 0.2, 0, 1)
            elif c == 0:
                short_dummy(x0 - 0.2, ym, -1, 0)
            elif c == 4:
                short_dummy(x1 + 0.2, ym, 1, 0)
            else:
                short_dummy(xm, y0 - 0.2, 0, -1)
            continue
        # bottom plate out through the gap beside the unit
        yb = ym - OUT_BRANCH_DROP if net == "OUT" else ym
        if c in (1, 2):
            xl, wl = lane(c - 1, 3 - r), lane_width(c - 1)
            rect("Metal5", xl - wl / 2, yb - 0.5, x0, yb + 0.5)
        else:
            xl, wl = lane(c, r - 2), lane_width(c)
            rect("Metal5", x1, yb - 0.5, xl + wl / 2, yb + 0.5)
        lines.append((net, xl, yb + 0.5, "Metal5", wl))
# Grounded lanes beside OUT's lane, the right one short of OUT's branch to its unit, and a grounded frame
# in the gaps along the OUT unit's other three sides, between its bottom plate and its neighbours'.
x0, y0, x1, y1 = plate_box(2, 2)
x_left, x_right = lane(SHIELDED_GAP, 0.5), lane(SHIELDED_GAP, 1.5)
x_frame, y_top, y_bottom = x1 + GAP / 2, y1 + GAP / 2, y0 - GAP / 2
for xs, top_y in ((x_left, y_top + 0.5), (x_right, (y0 + y1) / 2 - OUT_BRANCH_DROP - 0.9)):
    lines.append(("AVSS/between", xs, top_y, "Metal5", 0.3))
rect("Metal5", x_left - 0.15, y_top - 0.5, x_frame + 0.5, y_top + 0.5)
rect("Metal5", x_frame - 0.5, y_bottom - 0.5, x_frame + 0.5, y_top + 0.5)
rect("Metal5", x_right - 0.15, y_bottom - 0.5, x_frame + 0.5, y_bottom + 0.5)

# top plates: bridges between the units, and a ring of bridges between the dummies


def bridge(c0, r0, c1, r1):
    a, b = plate_box(c0, r0), plate_box(c1, r1)
    if r0 == r1:
        ym = (a[1] + a[3]) / 2
        rect("TopMetal1", a[2] - 1.0, ym - 1.5, b[0] + 1.0, ym + 1.5)
    else:
        xm = (a[0] + a[2]) / 2
        rect("TopMetal1", xm - 1.5, a[3] - 1.0, xm + 1.5, b[1] + 1.0)


for pair in (((1, 3), (2, 3)), ((2, 3), (3, 3)), ((1, 2), (2, 2)), ((2, 2), (3, 2)), ((1, 1), (2, 1)),
             ((1, 1), (1, 2)), ((1, 2), (1, 3))):
    bridge(*pair[0], *pair[1])
for pair in (((0, 0), (1, 0)), ((1, 0), (2, 0)), ((3, 0), (4, 0)), ((0, 4), (1, 4)), ((1, 4), (2, 4)),
             ((2, 4), (3, 4)), ((3, 4), (4, 4))) + tuple(((0, r), (0, r + 1)) for r in range(4)) \
        + tuple(((4, r), (4, r + 1)) for r in range(4)):
    bridge(*pair[0], *pair[1])
# the inner dummy joins the ring below it
x0, y0, x1, y1 = plate_box(3, 1)
rect("TopMetal1", (x0 + x1) / 2 - 1.5, y0 - 3.0, (x0 + x1) / 2 + 1.5, y0 + 1.0)
rect("TopMetal1", (x0 + x1) / 2 - 1.5, y0 - GAP - 1.0, (x0 + x1) / 2 + 1.5, y0 - 2.0)

# summing node out of the array between the bottom dummies
x0, y0, x1, y1 = plate_box(2, 1)
x_in = AX + 2 * PITCH + PLATE + GAP / 2
y_gap = y0 - GAP / 2
rect("TopMetal1", (x0 + x1) / 2 - 1.0, y_gap - 1.0, (x0 + x1) / 2 + 1.0, y0 + 1.0)
rect("TopMetal1", (x0 + x1) / 2 - 1.0, y_gap - 1.0, x_in + 1.0, y_gap + 1.0)
lines.append(("IN", x_in, y_gap + 1.0, "TopMetal1", 2.0))
# dummy ring to ground from the lower left dummy
x0, y0, x1, y1 = plate_box(0, 0)
lines.append(("AVSS", (x0 + x1) / 2, y0 - 1.0, "Metal5", 2.0))

# Output and hold capacitors to the right of the array. A MIM may cover at most 5625 um2,
# so the 10 pF hold capacitor is two squares of half the area each, in parallel.
x = AX + 5 * PITCH + 4.0
for size, pieces, net in ((25.8, 1, "OUT"), (81.5, 2, "vhold")):
    side = grid(size / math.sqrt(pieces))
    plate = side + 1.2
    for k in range(pieces):
        cap(x, AY + k * (plate + GAP), side)
    if pieces == 2:
        rect("Metal5", x + 1.0, AY + plate - 1.0, x + 4.0, AY + plate + GAP + 1.0)
        rect("TopMetal1", x + plate / 2 - 1.5, AY + plate - 2.0, x + plate / 2 + 1.5, AY + plate + GAP + 2.0)
    lines.append(("AVSS", x + 2.5, AY + 0.5, "Metal5", 2.0))
    lines.append((net, x + plate / 2, AY + 2.0, "TopMetal1", 2.0))
    x += plate + 6.0
# The delay capacitor sits above the float driver's resistor, so that the float_rc track stays short of
# the unit switches' plate stubs.
x = right_edge - 16.2
cap(x, AY, 14.0)
lines.append(("AVSS", x + 2.5, AY + 0.5, "Metal5", 2.0))
lines.append(("float_rc", x + 7.6, AY + 2.0, "TopMetal1", 2.0))
top_edge = AY + 5 * PITCH + 4.0

# Stubs from every port to its track, and the tracks

segments = []  # (metal, net, x, y_low, y_high, width) for the spacing check below
reach = {}


def land(net, xs):
    reach.setdefault(net, []).append(xs)


for net, xp, yp, metal, side in ports:
    yt = track_y[net]
    if side == "down":
        via(xp, yp, metal, "Metal3")
        rect("Metal3", xp - 0.15, yt, xp + 0.15, yp)
        via(xp, yt, "Metal3", "Metal4")
        segments.append(("Metal3", net, xp, yt - 0.15, yp + 0.15, 0.3))
    else:
        via(xp, yp, metal, "Metal5")
        rect("Metal5", xp - 0.15, yp, xp + 0.15, yt)
        via(xp, yt, "Metal4", "Metal5")
        segments.append(("Metal5", net, xp, yp - 0.15, yt + 0.15, 0.3))
    land(net, xp)

for net, xl, yl, metal, width in lines:
    yt = track_y[net]
    rect(metal, xl - width / 2, yt - 0.3, xl + width / 2, yl)
    via(xl, yt, "Metal4", metal)
    segments.append((metal, net, xl, yt - 0.3, yl, width))
    if metal == "TopMetal1":
        segments.append(("Metal5", net, xl, yt - 0.32, yt + 0.32, 0.64))
    land(net, xl)

for xb in ring_ties:
    via(xb, track_y["AVSS"], "Metal1", "Metal4")
    land("AVSS", xb)

# Second tracks joined where their net's stubs cross them
for track, yt in track_y.items():
    if "/" not in track:
        continue
    net = track.split("/")[0]
    for name, xp, yp, metal, side in ports:
        if name != net:
            continue
        if side == "up" and yp < yt < track_y[net]:
            via(xp, yt, "Metal4", "Metal5")
            land(track, xp)
        elif side == "down" and track_y[net] < yt < yp:
            via(xp, yt, "Metal3", "Metal4")
            land(track, xp)

# Shields from the switch row's substrate bar up to the AVSS track between IN and OUT, or from the gate
# down to it. Past the end of the gate stub they keep the switch's two channel stubs apart.
y_between = track_y["AVSS/between"]
for xs, side, gate, y_gate, xp, yp, x_strip in shields:
    if side == "up":
        via(xs, Y_SN - 1.7, "Metal1", "Metal5")
        rect("Metal5", xs - 0.15, Y_SN - 1.7, xs + 0.15, y_between + 0.15)
        via(xs, y_between, "Metal4", "Metal5")
        segments.append(("Metal5", "AVSS", xs, Y_SN - 1.85, y_between + 0.3, 0.3))
    else:
        rect("Metal3", xs - 0.15, y_between - 0.15, xs + 0.15, y_gate + 0.3)
        via(xs, y_between, "Metal3", "Metal4")
        via(xs, track_y["AVSS"], "Metal3", "Metal4")
        land("AVSS", xs)
        segments.append(("Metal3", "AVSS", xs, y_between - 0.3, y_gate + 0.3, 0.3))
        # A Metal2 tab from the shield under the shielded stub, as far as the well's edge, and a Metal1 tab
        # under the stub's jog take their fringe to the well, which is OUT's in the unit switches.
        rect("Metal2", min(xp - 0.45, xs - 0.15), WELL_LOW - 0.3, max(xp + 0.45, xs + 0.15), yp - 0.45)
        via(xs, WELL_LOW + 0.5, "Metal2", "Metal3")
        x_outer, x_inner = (xp - 0.45, x_strip - 0.345) if xp < x_strip else (xp + 0.45, x_strip + 0.345)
        rect("Metal1", x_outer, yp - 0.95, x_inner, yp + 0.3)
        via(grid((x_outer + x_inner) / 2), yp - 0.75, "Metal1", "Metal2")
    land("AVSS/between", xs)

for net, xs in reach.items():
    yt = track_y[net]
    rect("Metal4", min(xs) - 0.3, yt - 0.15, max(xs) + 0.3, yt + 0.15)

# Ports on Metal4 at the left end of their tracks
PORTS = ["AVDD", "AVSS", "IBIAS", "VCMI", "IN", "OUT", "RST", "RST_B", "TRACK", "TRACK_B", "FLOAT"]
pin = layout.layer(50, 2)
text = layout.layer(50, 25)
for net in PORTS:
    xs, yt = min(reach[net]), track_y[net]
    top.shapes(pin).insert(pya.DBox(xs - 0.3, yt - 0.15, xs + 0.3, yt + 0.15))
    top.shapes(text).insert(pya.DText(net, pya.DTrans(xs, yt)))

# Spacing check of the vertical stubs: a clash here would short two nets


def clashes():
    found = []
    ordered = sorted(segments, key=lambda s: (s[0], s[2]))
    for i, a in enumerate(ordered):
        for b in ordered[i + 1:]:
            if b[0] != a[0] or b[2] - a[2] > 4.0:
                break
            space = 1.64 if a[0] == "TopMetal1" else 0.3
            if a[1] != b[1] and abs(a[2] - b[2]) < (a[5] + b[5]) / 2 + space \
                    and a[3] < b[4] + space and b[3] < a[4] + space:
                found.append((a, b))
    return found


problems = clashes()
for a, b in problems:
    print(f"clash: {a} / {b}", file=sys.stderr)
if problems:
    sys.exit(f"{len(problems)} stub clashes")

os.makedirs(os.path.dirname(OUT_GDS), exist_ok=True)
layout.write(OUT_GDS)
box = top.dbbox()
print(f"wrote {OUT_GDS}: {box.width():.1f} x {box.height():.1f} um, {len(ports)} ports")
