#!/usr/bin/env python3
"""Litvane drawn core on IHP SG13G2: python3 layout/core.py [CELL ...] writes build/gds/CELL.gds."""
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005

# layers (sg13g2.map)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
EXTBLOCK = (111, 0)
TEXT_LAYER = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# rules (IHP SG13G2 design rules, um)
CONT_SIZE = 0.16          # Cnt.a
CONT_SPACE = 0.18         # Cnt.b
CONT_SPACE_ARRAY = 0.20   # Cnt.b1, for the long tap rows
ACTIV_OVER_CONT = 0.07    # Cnt.c
POLY_OVER_CONT = 0.07     # Cnt.d
CONT_TO_GATE = 0.11       # Cnt.f
ACTIV_SPACE = 0.21        # Act.b
POLY_ENDCAP = 0.18        # Gat.c
M1_ENDCAP = 0.05          # M1.c1
VIA_SIZE = 0.19           # V1.a, V2.a
VIA_SPACE = 0.29          # V1.b1, kept for every via row so arrays need no second rule
VIA_ENCLOSURE = 0.05      # V1.c1, M2.c1
PSD_OVER_PACTIV = 0.18    # pSD.c
TGO_OVER_ACTIV = 0.27     # TGO.a
TGO_OVER_POLY = 0.34      # TGO.c
NWELL_OVER_NTAP = 0.62    # NW.e1 in thick oxide, also NW.c1 for the pmos rows
SAL_OVER_POLY = 0.20      # Sal.c
SAL_TO_CONT = 0.20        # Sal.e
RPPD_PSD_OVER = 0.18      # Rppd.b

STRIPE_M1 = CONT_SIZE + 2 * M1_ENDCAP
RING = CONT_SIZE + 2 * 0.10
GATE_BUS = 0.36                                 # tall enough for M1.d on a one-finger run
# Cnt.e asks only 0.14 from active to a gate contact; 0.27 lets the gate bus clear stripe Metal1 by 0.19.
GATE_CONT_GAP = 0.27


# drawing helpers

def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def grow(cell, layer, box, margin):
    return rect(cell, layer, box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Centred array of square cuts in a box."""
    pitch = size + space
    nx = max(1, int(math.floor((x1 - x0 + space) / pitch + 1e-6)))
    ny = max(1, int(math.floor((y1 - y0 + space) / pitch + 1e-6)))
    left = snap((x0 + x1 - (nx * pitch - space)) / 2)
    bottom = snap((y0 + y1 - (ny * pitch - space)) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def vias(cell, x0, y0, x1, y1, level=1):
    cuts(cell, VIA1 if level == 1 else VIA2, x0, y0, x1, y1, VIA_SIZE, VIA_SPACE)


def enclosed_vias(cell, box, level=1):
    vias(cell, box[0] + VIA_ENCLOSURE, box[1] + VIA_ENCLOSURE, box[2] - VIA_ENCLOSURE, box[3] - VIA_ENCLOSURE,
         level)


def label(cell, layer, text, x, y):
    text_layer = TEXT_LAYER[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=text_layer[0], texttype=text_layer[1]))


# finger rows

@dataclass
class Row:
    stripes: list       # (x centre, net) of every source/drain stripe, both halves of a break
    gates: list         # (x left, x right, device or None) of every finger
    buses: list         # (side, net, box) of every Metal1 gate bus
    active: tuple       # box over all diffusion
    bbox: tuple         # box over active, poly and gate buses
    stripe_span: tuple  # (y0, y1) of stripe Metal1


def mos_row(cell, kind, x, y, width, length, stripes, fingers, gate_nets, gate_sides="top"):
    """One row of sg13_hv fingers, active's lower left corner at (x, y), with thick oxide around it.

    There is one stripe more than fingers. A stripe is a net, or a (left, right) pair where the diffusion
    breaks between two devices. A finger is a device name or None for a dummy; gate_nets maps both to
    gate nets, and gate_sides ("top", "bottom", "both", or a dict by device) says where the heads go.
    Neighbouring heads on one side with one gate net share a Metal1 bus. A pmos row gets pSD, never
    its n-well.
    """
    assert len(stripes) == len(fingers) + 1, "a row needs one stripe more than fingers"
    sides = gate_sides if isinstance(gate_sides, dict) else {device: gate_sides for device in fingers}
    y0, y1 = y, y + width
    end = ACTIV_OVER_CONT + CONT_SIZE + CONT_TO_GATE
    inner = CONT_SIZE + 2 * CONT_TO_GATE

    # x placement
    stripe_x = []
    gate_x = []
    segments = []
    position = x
    segment_start = x
    for index, entry in enumerate(stripes):
        if index == 0:
            stripe_x.append((position + ACTIV_OVER_CONT + CONT_SIZE / 2, entry))
            position += end
        elif index == len(stripes) - 1:
            stripe_x.append((position + CONT_TO_GATE + CONT_SIZE / 2, entry))
            position += end
            segments.append((segment_start, position))
        elif isinstance(entry, tuple):
            left_net, right_net = entry
            stripe_x.append((position + CONT_TO_GATE + CONT_SIZE / 2, left_net))
            position += end
            segments.append((segment_start, position))
            position += ACTIV_SPACE
            segment_start = position
            stripe_x.append((position + ACTIV_OVER_CONT + CONT_SIZE / 2, right_net))
            position += end
        else:
            stripe_x.append((position + CONT_TO_GATE + CONT_SIZE / 2, entry))
            position += inner
        if index < len(fingers):
            gate_x.append((position, position + length, fingers[index]))
            position += length

    # diffusion and stripe contacts
    for left, right in segments:
        rect(cell, ACTIV, left, y0, right, y1)
    count = int(math.floor((width - 2 * ACTIV_OVER_CONT + CONT_SPACE) / (CONT_SIZE + CONT_SPACE) + 1e-6))
    assert count >= 1, "finger too narrow for a contact"
    span = count * (CONT_SIZE + CONT_SPACE) - CONT_SPACE
    cont_y0 = snap((y0 + y1 - span) / 2)
    metal_span = (cont_y0 - M1_ENDCAP, cont_y0 + span + M1_ENDCAP)
    for centre, _net in stripe_x:
        cuts(cell, CONT, centre - CONT_SIZE / 2, cont_y0, centre + CONT_SIZE / 2, cont_y0 + span,
             CONT_SIZE, CONT_SPACE)
        rect(cell, METAL1, centre - STRIPE_M1 / 2, metal_span[0], centre + STRIPE_M1 / 2, metal_span[1])

    # gate heads and buses
    head = GATE_CONT_GAP + CONT_SIZE + POLY_OVER_CONT
    buses = []
    for side, sign, edge in (("top", 1, y1), ("bottom", -1, y0)):
        cont_near = edge + sign * GATE_CONT_GAP
        cont_far = cont_near + sign * CONT_SIZE
        bus_near = cont_near - sign * (GATE_BUS - CONT_SIZE) / 2
        runs = []
        for left, right, device in gate_x:
            if sides[device] not in (side, "both"):
                continue
            cuts(cell, CONT, left + POLY_OVER_CONT, min(cont_near, cont_far),
                 right - POLY_OVER_CONT, max(cont_near, cont_far), CONT_SIZE, CONT_SPACE)
            net = gate_nets[device]
            if runs and runs[-1][0] == net:
                runs[-1][2] = right
            else:
                runs.append([net, left, right])
        for net, left, right in runs:
            box = rect(cell, METAL1, left, bus_near, right, bus_near + sign * GATE_BUS)
            buses.append((side, net, box))

    poly_low, poly_high = y1, y0
    for left, right, device in gate_x:
        top = y1 + (head if sides[device] in ("top", "both") else POLY_ENDCAP)
        bottom = y0 - (head if sides[device] in ("bottom", "both") else POLY_ENDCAP)
        rect(cell, GATPOLY, left, bottom, right, top)
        poly_low, poly_high = min(poly_low, bottom), max(poly_high, top)

    # implant and thick oxide
    x0, x1 = segments[0][0], segments[-1][1]
    if kind == "pmos":
        rect(cell, PSD, x0 - PSD_OVER_PACTIV, poly_low - PSD_OVER_PACTIV, x1 + PSD_OVER_PACTIV,
             poly_high + PSD_OVER_PACTIV)
    rect(cell, THICKOX, x0 - TGO_OVER_ACTIV, poly_low - TGO_OVER_POLY, x1 + TGO_OVER_ACTIV,
         poly_high + TGO_OVER_POLY)

    low = min([poly_low] + [box[1] for _side, _net, box in buses])
    high = max([poly_high] + [box[3] for _side, _net, box in buses])
    return Row(stripes=stripe_x, gates=gate_x, buses=buses, active=(x0, y0, x1, y1),
               bbox=(x0, low, x1, high), stripe_span=metal_span)


def with_dummies(nets, devices, tie):
    """Stripes and fingers with a dummy at each end tied to one net; diffusion breaks where an end differs."""
    first = nets[0] if nets[0] == tie else (tie, nets[0])
    last = nets[-1] if nets[-1] == tie else (nets[-1], tie)
    return [tie, first] + nets[1:-1] + [last, tie], [None] + list(devices) + [None]


def abba(units):
    """Unit order of two devices, ABBA repeated, so both centroids sit at the row centre."""
    assert units % 2 == 0, "ABBA needs an even number of units per device"
    return ("ABBA" * units)[:2 * units]


def buses_of(row, side, net):
    return [box for bus_side, bus_net, box in row.buses if bus_side == side and bus_net == net]


# taps and straps

def tap_ring(cell, kind, x0, y0, x1, y1):
    """Substrate ("ptap") or n-well ("ntap") tie ring inside the box, Metal1 on top."""
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
             (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    for box in sides:
        rect(cell, ACTIV, *box)
        rect(cell, METAL1, *box)
    margin = (RING - CONT_SIZE) / 2
    clear = RING + CONT_SPACE_ARRAY
    for box in ((x0 + margin, y0 + margin, x1 - margin, y0 + RING - margin),
                (x0 + margin, y1 - RING + margin, x1 - margin, y1 - margin),
                (x0 + margin, y0 + clear, x0 + RING - margin, y1 - clear),
                (x1 - RING + margin, y0 + clear, x1 - margin, y1 - clear)):
        cuts(cell, CONT, *box, CONT_SIZE, CONT_SPACE_ARRAY)
    if kind == "ptap":
        for box in sides:
            grow(cell, PSD, box, 0.10)
    return (x0, y0, x1, y1)


def vss_ring(cell, x0, y0, x1, y1):
    """Substrate ring under thick oxide, labelled vss on its lower side."""
    ring = tap_ring(cell, "ptap", x0, y0, x1, y1)
    grow(cell, THICKOX, ring, TGO_OVER_ACTIV)
    label(cell, METAL1, "vss", (ring[0] + ring[2]) / 2, ring[1] + RING / 2)
    return ring


def strap(cell, row, net, y0, y1, extend=0.15):
    """Metal2 track across the row, with Via1 columns on every stripe of the net."""
    xs = [centre for centre, _net in row.stripes]
    track = rect(cell, METAL2, min(xs) - extend, y0, max(xs) + extend, y1)
    low = max(y0, row.stripe_span[0]) + VIA_ENCLOSURE
    high = min(y1, row.stripe_span[1]) - VIA_ENCLOSURE
    for centre, stripe_net in row.stripes:
        if stripe_net == net:
            vias(cell, centre - VIA_SIZE / 2, low, centre + VIA_SIZE / 2, high)
    return track


def tracks(y0, y1, count, gap=0.40):
    """Equal Metal2 tracks over a height, top first."""
    height = (y1 - y0 - (count - 1) * gap) / count
    return [(snap(y1 - (i + 1) * height - i * gap), snap(y1 - i * height - i * gap)) for i in range(count)]


# litvane_sum

def abba_baab(units):
    """Unit order of two devices, ABBA then BAAB, so the centroids meet and each device has the same islands."""
    assert units % 4 == 0, "ABBA BAAB needs a multiple of four units per device"
    return ("ABBABAAB" * units)[:2 * units]


def tie_dummy(cell, row, box, side):
    """An end dummy's gate bus onto the end stripe of the row beside it."""
    middle = (row.active[0] + row.active[2]) / 2
    outer = row.stripes[0][0] if box[2] < middle else row.stripes[-1][0]
    x0, x1 = outer - STRIPE_M1 / 2, outer + STRIPE_M1 / 2
    rect(cell, METAL1, min(x0, box[0]), box[1], max(x1, box[2]), box[3])
    if side == "top":
        rect(cell, METAL1, x0, row.stripe_span[1] - 0.3, x1, box[3])
    else:
        rect(cell, METAL1, x0, box[1], x1, row.stripe_span[0] + 0.3)


def draw_sum():
    size = {
        "width": 80.0,     # total, per device
        "length": 0.45,
        "fingers": 8,      # per device, a multiple of eight
    }
    cell = gdstk.Cell("litvane_sum")
    source = {"A": "fp", "B": "fn"}
    drain = {"A": "lp", "B": "ln"}

    # Two fingers a unit (source, drain, source), diffusion broken between devices. ABBA BAAB starts
    # with A and ends with B, so fp and fn get the same number of islands, each with the same stripes.
    order = abba_baab(size["fingers"] // 2)
    nets = [source[order[0]]]
    devices = []
    for index, device in enumerate(order):
        if index and device != order[index - 1]:
            nets[-1] = (nets[-1], source[device])
        devices += [device, device]
        nets += [drain[device], source[device]]

    # a dummy at each end on the end source stripe, gate on that source so it is off
    stripes = [nets[0]] + nets + [nets[-1]]
    fingers = ["left"] + devices + ["right"]
    row = mos_row(cell, "nmos", 0, 0, size["width"] / size["fingers"], size["length"], stripes, fingers,
                  gate_nets={"A": "vcg", "B": "vcg", "left": nets[0], "right": nets[-1]},
                  gate_sides={"A": "top", "B": "top", "left": "bottom", "right": "bottom"})
    for _side, net, box in row.buses:
        if net != "vcg":
            tie_dummy(cell, row, box, "bottom")

    # Metal2 tracks, drains outside so each device sees the same neighbours
    x0, y0, x1, y1 = row.active
    for net, (low, high) in zip(("lp", "fp", "fn", "ln"), tracks(y0 + 0.1, y1 - 0.1, 4)):
        track = strap(cell, row, net, low, high)
        label(cell, METAL2, net, (track[0] + track[2]) / 2, (low + high) / 2)

    reach = 0.60 + RING
    vss_ring(cell, row.bbox[0] - reach, row.bbox[1] - reach, row.bbox[2] + reach, row.bbox[3] + reach)
    for box in buses_of(row, "top", "vcg"):
        label(cell, METAL1, "vcg", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return cell


# litvane_load

def pmos_pair(cell, y, size, drains, gates, outer_side):
    """Two PMOS sourced from vdd, one finger a unit in ABBA order, A outside and B inside.

    Each drain is a pair of end stripes on the breaks between A and B, so the two drains match. The
    dummies share the outer vdd stripes, gates on vdd. A's and the dummies' gate heads go to outer_side,
    B's to the other side.
    """
    assert size["fingers"] == 2, "one finger a unit: ABBA"
    inner_side = "bottom" if outer_side == "top" else "top"
    nets = ["vdd", (drains["A"], drains["B"]), "vdd", (drains["B"], drains["A"]), "vdd"]
    stripes, fingers = with_dummies(nets, abba(size["fingers"]), "vdd")
    row = mos_row(cell, "pmos", 0, y, size["width"] / size["fingers"], size["length"], stripes, fingers,
                  gate_nets={"A": gates["A"], "B": gates["B"], None: "vdd"},
                  gate_sides={"A": outer_side, "B": inner_side, None: outer_side})

    for box in buses_of(row, outer_side, "vdd"):
        tie_dummy(cell, row, box, outer_side)
    return row


def bus_vias(cell, box):
    middle = (box[1] + box[3]) / 2
    vias(cell, box[0] + VIA_ENCLOSURE, middle - VIA_SIZE / 2, box[2] - VIA_ENCLOSURE, middle + VIA_SIZE / 2)


def draw_load():
    size = {
        "diode": {"width": 13.0, "length": 1.0, "fingers": 2},   # xmd1, xmd2, totals per device
        "cross": {"width": 7.8, "length": 1.0, "fingers": 2},    # xmx1, xmx2
        "shunt": {"width": 1.0, "length": 34.0},                 # xrsh, one straight rppd body
        "vdd_strap": 0.80,                                       # Metal3, cross row's vdd track to the diodes'
    }
    cell = gdstk.Cell("litvane_load")

    # Diodes above, cross pair below, MD1 and MX1 outside. Both rows have lp on top and ln below, so
    # each net has one outer and one inner track and three gate runs.
    bus_gap = 0.60
    cross = pmos_pair(cell, 0, size["cross"], {"A": "lp", "B": "ln"}, {"A": "ln", "B": "lp"}, "bottom")
    diode_y = cross.active[3] + 2 * (GATE_CONT_GAP - (GATE_BUS - CONT_SIZE) / 2 + GATE_BUS) + bus_gap
    diode = pmos_pair(cell, diode_y, size["diode"], {"A": "lp", "B": "ln"}, {"A": "lp", "B": "ln"}, "top")

    # Metal2 tracks
    diode_tracks = dict(zip(("lp", "vdd", "ln"), tracks(diode.active[1] + 0.1, diode.active[3] - 0.1, 3)))
    cross_tracks = dict(zip(("lp", "vdd", "ln"), tracks(cross.active[1] + 0.1, cross.active[3] - 0.1, 3)))
    for row, table in ((diode, diode_tracks), (cross, cross_tracks)):
        for net, (low, high) in table.items():
            strap(cell, row, net, low, high)

    # n-well ring at vdd around both rows
    clearance = 0.60
    left = min(diode.bbox[0], cross.bbox[0]) - clearance - RING
    right = max(diode.bbox[2], cross.bbox[2]) + clearance + RING
    ring = tap_ring(cell, "ntap", left, cross.bbox[1] - clearance - RING, right, diode.bbox[3] + clearance + RING)
    grow(cell, THICKOX, ring, TGO_OVER_ACTIV)
    well = grow(cell, NWELL, ring, NWELL_OVER_NTAP)

    # vdd tracks out onto both sides of the ring
    for low, high in (diode_tracks["vdd"], cross_tracks["vdd"]):
        rect(cell, METAL2, ring[0], low, ring[2], high)
        for side in (ring[0], ring[2] - RING):
            vias(cell, side, low + VIA_ENCLOSURE, side + RING, high - VIA_ENCLOSURE)
        label(cell, METAL2, "vdd", (ring[0] + ring[2]) / 2, (low + high) / 2)

    # The pin is on the vdd tracks, never on the ring, whose 0.36 um of Metal1 takes only 0.36 mA against
    # the load's 0.77 mA at ss_hot. A Metal3 strap joins the tracks, so the top cell can feed either one.
    middle = (ring[0] + ring[2]) / 2
    strap_width = size["vdd_strap"]
    low, high = cross_tracks["vdd"][0], diode_tracks["vdd"][1]
    rect(cell, METAL3, middle - strap_width / 2, low, middle + strap_width / 2, high)
    for low, high in (diode_tracks["vdd"], cross_tracks["vdd"]):
        via_stack(cell, (middle - strap_width / 2, low, middle + strap_width / 2, high), (2,))

    # gate buses onto their tracks
    for row, table in ((diode, diode_tracks), (cross, cross_tracks)):
        for box in buses_of(row, "top", "lp"):
            rect(cell, METAL2, box[0], table["lp"][0], box[2], box[3])
            bus_vias(cell, box)
        for box in buses_of(row, "bottom", "ln"):
            rect(cell, METAL2, box[0], box[1], box[2], table["ln"][1])
            bus_vias(cell, box)

    # one implant across the gap between the rows (pSD.b)
    rect(cell, PSD, min(diode.active[0], cross.active[0]) - PSD_OVER_PACTIV, cross.active[3],
         max(diode.active[2], cross.active[2]) + PSD_OVER_PACTIV, diode.active[1])

    # shunt below the well, in its own substrate ring
    shunt = size["shunt"]
    head = SAL_TO_CONT + CONT_SIZE + POLY_OVER_CONT
    ring_gap = 0.80
    body_x0 = snap((ring[0] + ring[2]) / 2 - shunt["length"] / 2)
    body_x1 = body_x0 + shunt["length"]
    sub_top = well[1] - 1.5
    body_y1 = sub_top - RING - ring_gap - SAL_OVER_POLY
    body_y0 = body_y1 - shunt["width"]
    rect(cell, GATPOLY, body_x0 - head, body_y0, body_x1 + head, body_y1)
    rect(cell, SALBLOCK, body_x0, body_y0 - SAL_OVER_POLY, body_x1, body_y1 + SAL_OVER_POLY)
    extent = (body_x0 - head - RPPD_PSD_OVER, body_y0 - SAL_OVER_POLY, body_x1 + head + RPPD_PSD_OVER,
              body_y1 + SAL_OVER_POLY)
    rect(cell, PSD, extent[0], body_y0 - RPPD_PSD_OVER, extent[2], body_y1 + RPPD_PSD_OVER)
    # Magic writes no EXTBlock for rppd, so it is drawn here.
    rect(cell, EXTBLOCK, *extent)
    ends = {}
    for net, near in (("lp", body_x0 - SAL_TO_CONT), ("ln", body_x1 + SAL_TO_CONT)):
        far = near - CONT_SIZE if net == "lp" else near + CONT_SIZE
        x0, x1 = sorted((near, far))
        cuts(cell, CONT, x0, body_y0 + POLY_OVER_CONT, x1, body_y1 - POLY_OVER_CONT, CONT_SIZE, CONT_SPACE)
        ends[net] = rect(cell, METAL1, x0 - POLY_OVER_CONT, body_y0, x1 + POLY_OVER_CONT, body_y1)
    sub = tap_ring(cell, "ptap", extent[0] - ring_gap - RING, body_y0 - SAL_OVER_POLY - ring_gap - RING,
                   extent[2] + ring_gap + RING, sub_top)
    label(cell, METAL1, "vss", (sub[0] + sub[2]) / 2, sub[1] + RING / 2)

    # lp down the left side and ln down the right, mirror images of each other; the ln spine runs up
    # as far as the lp one so that both are alike
    width = 0.60
    lp_x = min(ring[0], ends["lp"][0]) - 0.8 - width
    ln_x = max(ring[2], ends["ln"][2]) + 0.8
    top = diode_tracks["lp"][1]
    for low, high in (diode_tracks["lp"], cross_tracks["lp"]):
        rect(cell, METAL2, lp_x, low, diode.stripes[0][0], high)
    for low, high in (diode_tracks["ln"], cross_tracks["ln"]):
        rect(cell, METAL2, diode.stripes[-1][0], low, ln_x + width, high)
    for net, x in (("lp", lp_x), ("ln", ln_x)):
        end = ends[net]
        rect(cell, METAL2, x, end[1], x + width, top)
        rect(cell, METAL2, min(x, end[0]), end[1], max(x + width, end[2]), end[3])
        vias(cell, end[0] + 0.01, end[1] + VIA_ENCLOSURE, end[2] - 0.01, end[3] - VIA_ENCLOSURE)
        label(cell, METAL2, net, x + width / 2, (end[3] + top) / 2)
    return cell


# litvane_vi

def mirrored(stripes):
    return [tuple(reversed(entry)) if isinstance(entry, tuple) else entry for entry in reversed(stripes)]


def alternating(device, count, source, drain, well):
    """One device's fingers, source first, with well-tied dummies at the ends."""
    return with_dummies([source if index % 2 == 0 else drain for index in range(count + 1)], [device] * count, well)


def row_width(width, length, stripes, fingers):
    """Active width of a row, drawn into a throwaway cell so the rows of a well can be centred."""
    row = mos_row(gdstk.Cell("scratch"), "pmos", 0, 0, width, length, stripes, fingers,
                  {None: None, fingers[1]: None})
    return row.active[2] - row.active[0]


def draw_vi():
    size = {
        "mi_width": 220.0,   # total, per device
        "mi_fingers": 10,    # half of each MI in each of its two wells, so an even count
        "ms_width": 31.4,
        "ms_fingers": 2,     # one finger in each well
        "length": 1.0,
        "row_gap": 0.60,     # MI active to MS active, side by side in one well
        "clearance": 0.60,   # row to its n-well tap ring
        "well_gap": 2.0,     # well to well (NW.b1, 1.8 for different nets)
        "ptap_gap": 0.70,    # n-well to the substrate ring (NW.f1, 0.62)
        "gate_track": 0.60,  # inp above the rows and inn below, on Metal2
        "gate_gap": 0.40,
        "drain_track": 2.4,  # dn and dp on Metal2
    }
    cell = gdstk.Cell("litvane_vi")
    length = size["length"]
    mi_finger = size["mi_width"] / size["mi_fingers"]
    ms_finger = size["ms_width"] / size["ms_fingers"]
    mi_half = size["mi_fingers"] // 2
    ms_half = size["ms_fingers"] // 2

    # Four wells of one drawing in ABBA order (sn, sp, sp, sn), so the wells, the drains and the sources
    # of the two sides are alike. The right two are mirrored left to right, and the sn wells top to
    # bottom: inp runs above the rows and inn below, each next to its own source track. Each well holds
    # half of its MI and half of its MS side by side; MS sits at mid-height of MI so that it reaches
    # the sn and sp tracks.
    wells = [("sn", "inp", "dn", "sp", False), ("sp", "inn", "dp", "sn", False),
             ("sp", "inn", "dp", "sn", True), ("sn", "inp", "dn", "sp", True)]
    ms_y = (mi_finger - ms_finger) / 2
    bus_reach = GATE_CONT_GAP - (GATE_BUS - CONT_SIZE) / 2 + GATE_BUS
    gate_tracks = {"inn": (-bus_reach - size["gate_gap"] - size["gate_track"], -bus_reach - size["gate_gap"]),
                   "inp": (mi_finger + bus_reach + size["gate_gap"],
                           mi_finger + bus_reach + size["gate_gap"] + size["gate_track"])}
    dummy_reach = bus_reach + size["clearance"] + RING
    ring_span = {"inn": (gate_tracks["inn"][0] - 0.30 - RING, mi_finger + dummy_reach),
                 "inp": (-dummy_reach, gate_tracks["inp"][1] + 0.30 + RING)}

    x = NWELL_OVER_NTAP
    segments = []
    for well, gate, drain, other, flip in wells:
        heads = "top" if gate == "inp" else "bottom"
        tails = "bottom" if heads == "top" else "top"
        mi_stripes, mi_fingers = alternating("MI", mi_half, well, drain, well)
        ms_stripes, ms_fingers = alternating("MS", ms_half, well, other, well)
        parts = [("MI", mi_finger, 0.0, mi_stripes, mi_fingers), ("MS", ms_finger, ms_y, ms_stripes, ms_fingers)]
        if flip:
            parts = [(name, finger, y, mirrored(stripes), fingers) for name, finger, y, stripes, fingers
                     in reversed(parts)]
        left = x + RING + size["clearance"]
        rows = {}
        for name, finger, y, stripes, fingers in parts:
            rows[name] = mos_row(cell, "pmos", left, y, finger, length, stripes, fingers,
                                 gate_nets={None: well, name: gate}, gate_sides={None: tails, name: heads})
            left = rows[name].active[2] + size["row_gap"]
        inner = (min(row.bbox[0] for row in rows.values()), max(row.bbox[2] for row in rows.values()))

        # one implant across the gap between the rows (pSD.b)
        first, second = sorted(rows.values(), key=lambda row: row.active[0])
        rect(cell, PSD, first.active[2], min(row.bbox[1] for row in rows.values()), second.active[0],
             max(row.bbox[3] for row in rows.values()))

        # n-well ring on the well's own source node
        margin = size["clearance"] + RING
        low, high = ring_span[gate]
        ring = tap_ring(cell, "ntap", inner[0] - margin, low, inner[1] + margin, high)
        well_box = grow(cell, NWELL, ring, NWELL_OVER_NTAP)

        # dummy gates to the ring
        edge = ring[3] - RING / 2 if tails == "top" else ring[1] + RING / 2
        for row in rows.values():
            for _side, net, box in row.buses:
                if net == well:
                    rect(cell, METAL1, box[0], box[1], box[0] + GATE_BUS, edge)
                    rect(cell, METAL1, box[2] - GATE_BUS, box[1], box[2], edge)

        # MS gate bus on to the MI bus, and a stub from there on to the gate track
        (mi_bus,) = [box for _side, net, box in rows["MI"].buses if net == gate]
        (ms_bus,) = [box for _side, net, box in rows["MS"].buses if net == gate]
        rect(cell, METAL1, min(mi_bus[0], ms_bus[0]), mi_bus[1], max(mi_bus[2], ms_bus[2]), mi_bus[3])
        rect(cell, METAL1, ms_bus[0], min(mi_bus[1], ms_bus[1]), ms_bus[2], max(mi_bus[3], ms_bus[3]))
        middle = (mi_bus[0] + mi_bus[2]) / 2
        low, high = gate_tracks[gate]
        stub = rect(cell, METAL1, middle - 0.6, min(low, mi_bus[1]), middle + 0.6, max(high, mi_bus[3]))
        enclosed_vias(cell, (stub[0], low, stub[2], high))
        segments.append({"well": well, "rows": rows, "ring": ring, "nwell": well_box})
        x = well_box[2] + size["well_gap"] + NWELL_OVER_NTAP

    # Metal2 over the rows, drains in the middle so dn and dp see alike neighbours. The drain tracks
    # are narrower than the source tracks, which keeps their long run across the four wells light.
    left_edge = segments[0]["ring"][0]
    right_edge = segments[-1]["ring"][2]
    source_spans = tracks(0.1, mi_finger - 0.1, 4)
    drain_spans = tracks(mi_finger / 2 - size["drain_track"] - 0.2, mi_finger / 2 + size["drain_track"] + 0.2, 2)
    spans = [source_spans[0], drain_spans[0], drain_spans[1], source_spans[3]]
    for net, (low, high) in zip(("sn", "dn", "dp", "sp"), spans):
        rect(cell, METAL2, left_edge, low, right_edge, high)
        for segment in segments:
            for row in segment["rows"].values():
                strap(cell, row, net, low, high)
            if segment["well"] == net:
                ring = segment["ring"]
                for side in (ring[0], ring[2] - RING):
                    vias(cell, side, low + VIA_ENCLOSURE, side + RING, high - VIA_ENCLOSURE)
        label(cell, METAL2, net, (left_edge + right_edge) / 2, (low + high) / 2)

    # inp and inn across every well, alike
    for net, (low, high) in gate_tracks.items():
        rect(cell, METAL2, left_edge, low, right_edge, high)
        label(cell, METAL2, net, (left_edge + right_edge) / 2, (low + high) / 2)

    reach = size["ptap_gap"] + RING
    wells_box = (segments[0]["nwell"][0], min(segment["nwell"][1] for segment in segments),
                 segments[-1]["nwell"][2], max(segment["nwell"][3] for segment in segments))
    vss_ring(cell, wells_box[0] - reach, wells_box[1] - reach, wells_box[2] + reach, wells_box[3] + reach)
    return cell


# litvane_atten

METAL4 = (50, 0)
VIA3 = (49, 0)


def atten_piece(cell, x, y, well, inner, units, mirror, size):
    """Half of each listed unit of one side, with dummies tied to the well at both ends.

    A half-unit is pass x2, own-dump x2, other-dump x2, pass x2, each pair on its own drain stripe. Its
    partner half in the other row is drawn in mirror order (mirror), so the unit's pass device and both
    dump halves share one centroid at the array's centre. Every device is named by its gate net.
    """
    own, other = ("fp", "fn") if well == "dp" else ("fn", "fp")
    nets = [well]
    devices = []
    for unit in units:
        gate_pass, gate_dump = size["gates"][unit]
        drains = (own, own, other, own)
        devices += [gate_pass, gate_pass, gate_dump, gate_dump, gate_dump, gate_dump, gate_pass, gate_pass]
        for drain in drains[::-1] if mirror else drains:
            nets += [drain, well]
    # The end units' pass and dump fingers keep their distance from the diffusion end and the well edge
    # only with more than one dummy there. The ends' heads are told apart, or mos_row would join them
    # into one bus along the row.
    count = size["dummies"]
    stripes = [well] * count + nets + [well] * count
    fingers = ["first dummy"] * count + devices + ["last dummy"] * count
    outer = "top" if inner == "bottom" else "bottom"
    gate_nets = {net: net for net in size["lines"]}
    gate_nets.update({"first dummy": (well, "first"), "last dummy": (well, "last")})
    sides = {net: inner for net in size["lines"]}
    sides.update({"first dummy": outer, "last dummy": outer})
    return mos_row(cell, "pmos", x, y, size["finger"], size["length"], stripes, fingers, gate_nets, sides)


def via_stack(cell, box, levels):
    """Centred cuts of the given via levels (1 to 3) in one box."""
    inner = (box[0] + VIA_ENCLOSURE, box[1] + VIA_ENCLOSURE, box[2] - VIA_ENCLOSURE, box[3] - VIA_ENCLOSURE)
    for level in levels:
        layer = {1: VIA1, 2: VIA2, 3: VIA3}[level]
        cuts(cell, layer, *inner, VIA_SIZE, VIA_SPACE)


def draw_atten():
    size = {
        "finger": 5.85,       # every pass and dump finger
        "length": 0.8,
        # left half of a row, outer end first; the right half holds the same units in mirror order
        "order": ("g2a", "g1a", "g2b", "f", "g0", "g2c", "g1b", "g2d"),
        "gates": {"f": ("vss", "vdd"), "g0": ("pass0", "dump0"), "g1a": ("pass1a", "dump1a"),
                  "g1b": ("pass1b", "dump1b"), "g2a": ("pass2a", "dump2a"), "g2b": ("pass2b", "dump2b"),
                  "g2c": ("pass2c", "dump2c"), "g2d": ("pass2d", "dump2d")},
        "lines": ("vss", "pass2a", "pass2b", "pass2c", "pass2d", "pass1a", "pass1b", "pass0",
                  "dump0", "dump1a", "dump1b", "dump2a", "dump2b", "dump2c", "dump2d", "vdd"),
        "row_gap": 13.5,      # lower active top to upper active bottom; the gate lines run here
        "line_gap": 0.30,
        "line_margin": 1.0,   # fold tracks to the nearest gate line
        "track_gap": 0.80,    # fold tracks to the well-net track between them
        "clearance": 0.60,    # row to its n-tap row
        "well_gap": 2.0,      # between the two wells of a row (NW.b1, 1.8)
        "ptap_gap": 0.70,     # n-well to the substrate ring (NW.f1, 0.62)
        "link": 0.80,         # fp and fn joins between the rows, on Metal3
        "join": 0.80,         # dp and dn joins between the rows, at the centre, 0.77 um at least
        "join_offset": 0.98,  # each join's distance from the centre line; the lower dp reach then
                              # clears the dn track's end by 0.24 um (M2.e, both 1.35 um wide)
        "dummies": 2,         # at each end of every piece
    }
    cell = gdstk.Cell("litvane_atten")
    order = size["order"]

    # Each row holds half of every unit: dp on the upper left and lower right, dn on the others. The
    # halves of one unit sit point-symmetric about the centre, and one column holds a dp and a dn half of
    # the same unit pair, whose facing gate buses are bridged.
    gap = 2 * NWELL_OVER_NTAP + size["well_gap"]
    upper_y = size["finger"] + size["row_gap"]
    pieces = []
    for y, inner, outer, left_well, right_well in ((0.0, "top", "bottom", "dn", "dp"),
                                                   (upper_y, "bottom", "top", "dp", "dn")):
        left = atten_piece(cell, 0.0, y, left_well, inner, order, False, size)
        right = atten_piece(cell, left.active[2] + gap, y, right_well, inner, order[::-1], True, size)
        pieces += [{"well": left_well, "row": left, "outer": outer},
                   {"well": right_well, "row": right, "outer": outer}]

    # n-tap row outside each piece, sources and dummies straight onto it
    for piece in pieces:
        row, outer, well = piece["row"], piece["outer"], piece["well"]
        x0, x1 = row.active[0], row.active[2]
        if outer == "top":
            tap = (x0, row.bbox[3] + size["clearance"], x1, row.bbox[3] + size["clearance"] + RING)
            piece["nwell"] = rect(cell, NWELL, x0 - NWELL_OVER_NTAP, row.active[1] - NWELL_OVER_NTAP,
                                  x1 + NWELL_OVER_NTAP, tap[3] + NWELL_OVER_NTAP)
        else:
            tap = (x0, row.bbox[1] - size["clearance"] - RING, x1, row.bbox[1] - size["clearance"])
            piece["nwell"] = rect(cell, NWELL, x0 - NWELL_OVER_NTAP, tap[1] - NWELL_OVER_NTAP,
                                  x1 + NWELL_OVER_NTAP, row.active[3] + NWELL_OVER_NTAP)
        rect(cell, ACTIV, *tap)
        rect(cell, METAL1, *tap)
        margin = (RING - CONT_SIZE) / 2
        cuts(cell, CONT, tap[0] + margin, tap[1] + margin, tap[2] - margin, tap[3] - margin,
             CONT_SIZE, CONT_SPACE_ARRAY)

        edge = row.stripe_span[1] - 0.3 if outer == "top" else row.stripe_span[0] + 0.3
        far = tap[1] + RING / 2 if outer == "top" else tap[3] - RING / 2
        for centre, net in row.stripes:
            if net == well:
                rect(cell, METAL1, centre - STRIPE_M1 / 2, edge, centre + STRIPE_M1 / 2, far)
        dummies = size["dummies"]
        for left, right in ((row.stripes[0][0], row.stripes[dummies][0]),
                            (row.stripes[-1 - dummies][0], row.stripes[-1][0])):
            rect(cell, METAL1, left - STRIPE_M1 / 2, edge, right + STRIPE_M1 / 2, far)

    # Metal2 over each row: fn on top, the pieces' well nets in the middle, fp below
    rows = {"lower": pieces[:2], "upper": pieces[2:]}
    bands = {}
    for name, (left, right) in rows.items():
        active = left["row"].active
        spans = dict(zip(("fn", "well", "fp"), tracks(active[1] + 0.1, active[3] - 0.1, 3, size["track_gap"])))
        bands[name] = spans
        for net in ("fn", "fp"):
            low, high = spans[net]
            for piece in (left, right):
                strap(cell, piece["row"], net, low, high)
            rect(cell, METAL2, left["row"].stripes[0][0] - 0.15, low, right["row"].stripes[-1][0] + 0.15, high)
            if name == "upper":
                label(cell, METAL2, net, (left["row"].active[0] + right["row"].active[2]) / 2, (low + high) / 2)
        low, high = spans["well"]
        for piece in (left, right):
            piece["track"] = strap(cell, piece["row"], piece["well"], low, high)

    wells = [piece["nwell"] for piece in pieces]
    reach = size["ptap_gap"] + RING
    ring = vss_ring(cell, min(box[0] for box in wells) - reach, min(box[1] for box in wells) - reach,
                    max(box[2] for box in wells) + reach, max(box[3] for box in wells) + reach)

    # gate lines between the rows, vss on to both sides of the ring
    lower_active = pieces[0]["row"].active
    upper_active = pieces[2]["row"].active
    margin = size["line_margin"] - 0.1
    lines = dict(zip(size["lines"], tracks(lower_active[3] + margin, upper_active[1] - margin,
                                           len(size["lines"]), size["line_gap"])))

    # facing gate buses bridged on Metal1, one via row onto their line
    upper = sorted((box, net) for piece in rows["upper"] for side, net, box in piece["row"].buses
                   if side == "bottom")
    lower = sorted((box, net) for piece in rows["lower"] for side, net, box in piece["row"].buses
                   if side == "top")
    assert len(upper) == len(lower), "rows out of step"
    reached = {net: [] for net in size["lines"]}
    for (top_box, top_net), (bottom_box, net) in zip(upper, lower):
        assert top_box[0] == bottom_box[0] and top_box[2] == bottom_box[2] and top_net == net, "rows out of step"
        rect(cell, METAL1, top_box[0], bottom_box[1], top_box[2], top_box[3])
        low, high = lines[net]
        enclosed_vias(cell, (top_box[0], low, top_box[2], high))
        reached[net] += [top_box[0], top_box[2]]

    # Every line runs from the cell's left edge, where the drivers sit, to the end of the rows, so every
    # line has the same length and crosses the same bridges; vss also lands on both sides of the ring.
    start = pieces[0]["row"].stripes[0][0] - 0.15
    end = pieces[1]["row"].stripes[-1][0] + 0.15
    for net, (low, high) in lines.items():
        rect(cell, METAL2, ring[0], low, ring[2] if net == "vss" else end, high)
        if net == "vss":
            for side in (ring[0], ring[2] - RING):
                enclosed_vias(cell, (side, low, side + RING, high))
        label(cell, METAL2, net, ring[0] + RING / 2, (low + high) / 2)

    # fp joined on the left and fn on the right, on Metal3 over the substrate ring
    for net, side in (("fp", ring[0]), ("fn", ring[2] - RING)):
        middle = side + RING / 2
        x0, x1 = middle - size["link"] / 2, middle + size["link"] / 2
        spans = [bands[name][net] for name in rows]
        rect(cell, METAL3, x0, min(low for low, _high in spans), x1, max(high for _low, high in spans))
        for low, high in spans:
            rect(cell, METAL2, min(x0, start), low, max(x1, end), high)
            enclosed_vias(cell, (x0, low, x1, high), level=2)

    # Well pieces joined across the gap between the halves: dp on Metal3 at the left join, dn on Metal3 at
    # the right join and, in the lower row where the two cross, over the dp join on a Metal4 jumper.
    centre = (pieces[0]["row"].active[2] + pieces[1]["row"].active[0]) / 2
    width = size["join"]
    left_join = centre - size["join_offset"]
    right_join = centre + size["join_offset"]
    upper_band = bands["upper"]["well"]
    lower_band = bands["lower"]["well"]
    lower_dn, lower_dp, upper_dp, upper_dn = (piece["track"] for piece in pieces)

    # upper row: dp reaches the left join, dn the right one
    rect(cell, METAL2, upper_dp[2], upper_band[0], left_join + width / 2, upper_band[1])
    rect(cell, METAL2, right_join - width / 2, upper_band[0], upper_dn[0], upper_band[1])
    # lower row: dp reaches back under the right join to the left one
    rect(cell, METAL2, left_join - width / 2, lower_band[0], lower_dp[0], lower_band[1])
    for x in (left_join, right_join):
        rect(cell, METAL3, x - width / 2, lower_band[0], x + width / 2, upper_band[1])
        via_stack(cell, (x - width / 2, upper_band[0], x + width / 2, upper_band[1]), (2,))
    via_stack(cell, (left_join - width / 2, lower_band[0], left_join + width / 2, lower_band[1]), (2,))

    # dn's jumper: right join down to Metal4, over the dp join, down onto the dn track's end
    pad = left_join - width - 0.40
    assert pad + width / 2 <= lower_dn[2], "the dn jumper must land on the dn track"
    rect(cell, METAL4, pad - width / 2, lower_band[0], right_join + width / 2, lower_band[1])
    rect(cell, METAL3, pad - width / 2, lower_band[0], pad + width / 2, lower_band[1])
    via_stack(cell, (pad - width / 2, lower_band[0], pad + width / 2, lower_band[1]), (2, 3))
    via_stack(cell, (right_join - width / 2, lower_band[0], right_join + width / 2, lower_band[1]), (3,))

    label(cell, METAL2, "dp", (upper_dp[0] + upper_dp[2]) / 2, sum(upper_band) / 2)
    label(cell, METAL2, "dn", (upper_dn[0] + upper_dn[2]) / 2, sum(upper_band) / 2)
    return cell


# litvane_sf

def draw_sf():
    size = {
        "follower": {"width": 300.0, "length": 0.4, "fingers": 20},   # xmfp, xmfn, each in its own output well
        "source": {"width": 504.0, "length": 0.5, "fingers": 14},     # xmbp, xmbn, one row in the vdd well
        "clearance": 0.60,   # row to its n-tap ring
        "well_gap": 2.0,     # output well to the vdd well (NW.b1, 1.8)
        "ptap_gap": 0.70,    # n-well to the substrate ring (NW.f1, 0.62)
        "spine": 1.0,        # vss on Metal2 up each side
        "bar": 1.0,          # vss on Metal3 along the bottom, joining the spines
        "stub": 1.0,         # lp, ln and vbf down to the cell's lower edge
        "band_gap": 0.60,    # between the Metal2 bands over the sources, each over 10 um wide (M2.f)
    }
    cell = gdstk.Cell("litvane_sf")
    follower, source = size["follower"], size["source"]
    follower_finger = follower["width"] / follower["fingers"]
    source_finger = source["width"] / source["fingers"]
    margin = size["clearance"] + RING

    # Both current sources in one row, MBP left and MBN right on a shared middle vdd stripe, so the row is
    # its own mirror image. The end dummies' heads are told apart, or mos_row would join them along the top.
    count = source["fingers"]
    left_nets = ["vdd" if index % 2 == 0 else "outp" for index in range(count + 1)]
    right_nets = ["vdd" if index % 2 == 0 else "outn" for index in range(count + 1)]
    stripes = ["vdd"] + left_nets + right_nets[1:] + ["vdd"]
    fingers = ["first dummy"] + ["MBP"] * count + ["MBN"] * count + ["last dummy"]
    sources = mos_row(cell, "pmos", 0, 0, source_finger, source["length"], stripes, fingers,
                      gate_nets={"MBP": "vbf", "MBN": "vbf", "first dummy": ("vdd", "first"),
                                 "last dummy": ("vdd", "last")},
                      gate_sides={"MBP": "bottom", "MBN": "bottom", "first dummy": "top", "last dummy": "top"})
    for _side, net, box in sources.buses:
        if net != "vbf":
            tie_dummy(cell, sources, box, "top")
    axis = (sources.active[0] + sources.active[2]) / 2

    vdd_ring = tap_ring(cell, "ntap", sources.bbox[0] - margin, sources.bbox[1] - margin,
                        sources.bbox[2] + margin, sources.bbox[3] + margin)
    grow(cell, THICKOX, vdd_ring, TGO_OVER_ACTIV)
    vdd_well = grow(cell, NWELL, vdd_ring, NWELL_OVER_NTAP)

    # Metal2 over the sources: vdd above and below, each output over its own half in the middle
    source_bands = tracks(sources.active[1] + 0.1, sources.active[3] - 0.1, 3, size["band_gap"])
    for low, high in (source_bands[0], source_bands[2]):
        strap(cell, sources, "vdd", low, high)
        rect(cell, METAL2, vdd_ring[0], low, vdd_ring[2], high)
        for side in (vdd_ring[0], vdd_ring[2] - RING):
            vias(cell, side, low + VIA_ENCLOSURE, side + RING, high - VIA_ENCLOSURE)
    low, high = source_bands[0]
    label(cell, METAL2, "vdd", axis, (low + high) / 2)
    out_low, out_high = source_bands[1]
    out_tracks = {}
    for out in ("outp", "outn"):
        xs = [centre for centre, net in sources.stripes if net == out]
        out_tracks[out] = rect(cell, METAL2, min(xs) - 0.15, out_low, max(xs) + 0.15, out_high)
        for centre in xs:
            vias(cell, centre - VIA_SIZE / 2, out_low + VIA_ENCLOSURE, centre + VIA_SIZE / 2,
                 out_high - VIA_ENCLOSURE)
        track = out_tracks[out]
        label(cell, METAL2, out, (track[0] + track[2]) / 2, (out_low + out_high) / 2)

    # Followers at the sources' mid-height, outp's well on the left and outn's on the right, drawn as
    # mirror images. The dummies' gates go to the output, which is also their source, drain and well.
    count = follower["fingers"]
    follower_y = (source_finger - follower_finger) / 2
    halves = []
    for out, gate, outer in (("outp", "lp", "left"), ("outn", "ln", "right")):
        nets = [out if index % 2 == 0 else "vss" for index in range(count + 1)]
        stripes = [out] + nets + [out]
        fingers = ["first dummy"] + ["MF"] * count + ["last dummy"]
        gate_nets = {"MF": gate, "first dummy": (out, "first"), "last dummy": (out, "last")}
        sides = {"MF": "bottom", "first dummy": "top", "last dummy": "top"}
        scratch = mos_row(gdstk.Cell("scratch"), "pmos", 0, 0, follower_finger, follower["length"], stripes,
                          fingers, gate_nets, sides)
        width = scratch.active[2] - scratch.active[0]
        right = vdd_well[0] - size["well_gap"] - NWELL_OVER_NTAP - margin
        x = right - width if outer == "left" else 2 * axis - right
        row = mos_row(cell, "pmos", x, follower_y, follower_finger, follower["length"], stripes, fingers,
                      gate_nets, sides)
        for _side, net, box in row.buses:
            if net != gate:
                tie_dummy(cell, row, box, "top")
        ring = tap_ring(cell, "ntap", row.bbox[0] - margin, row.bbox[1] - margin, row.bbox[2] + margin,
                        row.bbox[3] + margin)
        grow(cell, THICKOX, ring, TGO_OVER_ACTIV)
        well = grow(cell, NWELL, ring, NWELL_OVER_NTAP)
        halves.append({"out": out, "gate": gate, "outer": outer, "row": row, "ring": ring, "well": well})

    # Metal2 over each follower: vss above and below, the output in the middle, run across to its
    # track over the sources and onto both sides of the well's ring
    for half in halves:
        row, ring, out = half["row"], half["ring"], half["out"]
        bands = tracks(row.active[1] + 0.1, row.active[3] - 0.1, 3)
        half["vss"] = (bands[0], bands[2])
        for low, high in half["vss"]:
            strap(cell, row, "vss", low, high)
        low, high = bands[1]
        assert out_low <= low and high <= out_high, "output band off the sources' output track"
        strap(cell, row, out, low, high)
        track = out_tracks[out]
        if half["outer"] == "left":
            rect(cell, METAL2, ring[0], low, track[0], high)
        else:
            rect(cell, METAL2, track[2], low, ring[2], high)
        for side in (ring[0], ring[2] - RING):
            vias(cell, side, low + VIA_ENCLOSURE, side + RING, high - VIA_ENCLOSURE)

    # substrate ring round the three wells
    wells = [vdd_well] + [half["well"] for half in halves]
    reach = size["ptap_gap"] + RING
    sub = tap_ring(cell, "ptap", min(box[0] for box in wells) - reach, min(box[1] for box in wells) - reach,
                   max(box[2] for box in wells) + reach, max(box[3] for box in wells) + reach)
    grow(cell, THICKOX, sub, TGO_OVER_ACTIV)

    # vss: a Metal2 spine over each side of the ring takes its follower's drain bands, and a Metal3 bar
    # along the bottom joins the spines, so the top cell can feed either one
    spine = size["spine"]
    bar = (sub[1], sub[1] + size["bar"])
    for half in halves:
        side = sub[0] if half["outer"] == "left" else sub[2] - RING
        middle = side + RING / 2
        box = rect(cell, METAL2, middle - spine / 2, sub[1], middle + spine / 2, sub[3])
        vias(cell, side, sub[1] + VIA_ENCLOSURE, side + RING, sub[3] - VIA_ENCLOSURE)
        strip = half["row"].stripes
        for low, high in half["vss"]:
            if half["outer"] == "left":
                rect(cell, METAL2, box[0], low, strip[-1][0] + 0.15, high)
            else:
                rect(cell, METAL2, strip[0][0] - 0.15, low, box[2], high)
        via_stack(cell, (box[0], bar[0], box[2], bar[1]), (2,))
        label(cell, METAL2, "vss", middle, (sub[1] + sub[3]) / 2)
        half["spine"] = box
    rect(cell, METAL3, halves[0]["spine"][0], bar[0], halves[1]["spine"][2], bar[1])

    # Gate buses down to the cell's lower edge on Metal2. Metal2 covers only the stub, because the sources'
    # vdd band is over 10 um wide and wants 0.6 um of space along a run of more than 10 um (M2.f).
    stub = size["stub"]
    gates = [(half["row"], half["gate"]) for half in halves] + [(sources, "vbf")]
    for row, gate in gates:
        (box,) = buses_of(row, "bottom", gate)
        middle = (box[0] + box[2]) / 2
        pad = (middle - stub / 2, box[1], middle + stub / 2, box[3])
        bus_vias(cell, pad)
        rect(cell, METAL2, pad[0], sub[1], pad[2], box[3])
        label(cell, METAL2, gate, middle, (sub[1] + box[1]) / 2)
    return cell


# litvane_atten_drive

@dataclass
class Part:
    kind: str           # "nmos" or "pmos"
    width: float        # finger width
    length: float
    stripes: list
    fingers: list       # device names
    gates: dict         # device to gate net


DRIVE_TRACK = VIA_SIZE + 2 * VIA_ENCLOSURE    # Metal3 track, Via2 inside
DRIVE_PITCH = DRIVE_TRACK + 0.24              # M3.e, a parallel run over 1 um
PART_GAP = 0.60                         # diffusion to diffusion inside a section
WELL_GAP = 1.40                         # nmos diffusion to pmos diffusion, across the n-well edge (NW.c1, NW.d1)


def alternate(count, rail, drain):
    """Stripes of a device of count fingers, sources on the rail at both ends."""
    return [rail if index % 2 == 0 else drain for index in range(count + 1)]


def track_order(parts):
    """Tracks from the rows upward. A gate's track lies above the tracks of its own finger's stripes, because a
    stripe's Metal2 riser passes the gate's Metal2 pad 0.4 um away."""
    above = {}
    for part in parts:
        rail = "vss" if part.kind == "nmos" else "vdd"
        for index, device in enumerate(part.fingers):
            gate = part.gates[device]
            above.setdefault(gate, set())
            for stripe in part.stripes[index:index + 2]:
                if stripe != rail:
                    above[gate].add(stripe)
                    above.setdefault(stripe, set())
    level = {}

    def depth(net, seen=()):
        assert net not in seen, f"track order has a loop through {net}"
        if net not in level:
            level[net] = max([depth(lower, seen + (net,)) + 1 for lower in above[net]], default=0)
        return level[net]

    names = list(above)
    return sorted(names, key=lambda net: (depth(net), names.index(net)))


def strip(cell, x, y, sections, order=None):
    """One row of parts on a tap rail, nmos sections left of pmos ones, every net on a Metal3 track above.

    Rail stripes run down onto the rail. Every other stripe rises on Metal2 to its net's track, and every
    gate bus on Metal1; the tracks are returned by net, with the rails' and wells' extents.
    """
    rail_y = (y, y + RING)
    row_y = rail_y[1] + 0.80
    placed = []
    position = x
    previous = None
    for part in (part for section in sections for part in section):
        if previous is not None:
            position += WELL_GAP if previous != part.kind else PART_GAP
        row = mos_row(cell, part.kind, position, row_y, part.width, part.length, part.stripes, part.fingers,
                      part.gates, "top")
        placed.append((part, row))
        position = row.active[2]
        previous = part.kind

    order = order or track_order([part for part, _row in placed])
    base = max(row.bbox[3] for _part, row in placed) + 0.35
    tracks_y = {net: base + index * DRIVE_PITCH for index, net in enumerate(order)}
    reach = {net: [] for net in order}

    for part, row in placed:
        rail = "vss" if part.kind == "nmos" else "vdd"
        low, high = row.stripe_span
        for centre, net in row.stripes:
            x0, x1 = centre - STRIPE_M1 / 2, centre + STRIPE_M1 / 2
            if net == rail:
                rect(cell, METAL1, x0, rail_y[0], x1, high)
                continue
            if high - low < VIA_SIZE + 2 * VIA_ENCLOSURE:
                # short stripes grow downward to hold a Via1 and the Metal1 minimum area
                low = high - 0.40
                rect(cell, METAL1, x0, low, x1, high)
            via_top = high - VIA_ENCLOSURE
            vias(cell, centre - VIA_SIZE / 2, via_top - VIA_SIZE, centre + VIA_SIZE / 2, via_top)
            middle = tracks_y[net] + DRIVE_TRACK / 2
            rect(cell, METAL2, centre - DRIVE_TRACK / 2, via_top - VIA_SIZE - VIA_ENCLOSURE, centre + DRIVE_TRACK / 2,
                 middle + DRIVE_TRACK / 2)
            vias(cell, centre - VIA_SIZE / 2, middle - VIA_SIZE / 2, centre + VIA_SIZE / 2, middle + VIA_SIZE / 2,
                 level=2)
            reach[net].append(centre)

        # one riser a bus, at its first finger
        for _side, net, box in row.buses:
            left = next(gate for gate in row.gates if gate[0] >= box[0] - 1e-6)
            centre = (left[0] + left[1]) / 2
            middle = tracks_y[net] + DRIVE_TRACK / 2
            rect(cell, METAL1, centre - STRIPE_M1 / 2, box[1], centre + STRIPE_M1 / 2, middle + DRIVE_TRACK / 2)
            vias(cell, centre - VIA_SIZE / 2, middle - VIA_SIZE / 2, centre + VIA_SIZE / 2, middle + VIA_SIZE / 2)
            # Metal2 pads grow upward to their minimum area, away from the risers of lower tracks
            rect(cell, METAL2, centre - DRIVE_TRACK / 2, middle - DRIVE_TRACK / 2, centre + DRIVE_TRACK / 2, middle + DRIVE_TRACK / 2 + 0.25)
            vias(cell, centre - VIA_SIZE / 2, middle - VIA_SIZE / 2, centre + VIA_SIZE / 2, middle + VIA_SIZE / 2,
                 level=2)
            reach[net].append(centre)

    # rails and wells
    nmos = [row for part, row in placed if part.kind == "nmos"]
    pmos = [row for part, row in placed if part.kind == "pmos"]
    top = max(row.bbox[3] for _part, row in placed)
    result = {"tracks": {}, "rail": rail_y, "top": base + len(order) * DRIVE_PITCH, "x0": x, "x1": position}
    if nmos:
        right = max(row.active[2] for row in nmos)
        box = rect(cell, ACTIV, x, rail_y[0], right, rail_y[1])
        grow(cell, PSD, box, 0.10)
        rect(cell, METAL1, x, rail_y[0], right, rail_y[1])
        margin = (RING - CONT_SIZE) / 2
        cuts(cell, CONT, x + margin, y + margin, right - margin, rail_y[1] - margin, CONT_SIZE, CONT_SPACE_ARRAY)
        result["vss"] = (x, right)
    if pmos:
        left = min(row.active[0] for row in pmos)
        right = max(row.active[2] for row in pmos)
        box = rect(cell, ACTIV, left, rail_y[0], right, rail_y[1])
        rect(cell, METAL1, *box)
        margin = (RING - CONT_SIZE) / 2
        cuts(cell, CONT, left + margin, y + margin, right - margin, rail_y[1] - margin, CONT_SIZE, CONT_SPACE_ARRAY)
        active_top = max(row.active[3] for row in pmos)
        # one pSD over the section: pSD.i1 asks 0.40 um round every gate, more than mos_row's endcap side gives
        rect(cell, PSD, left - 0.42, row_y - 0.42, right + 0.42, max(row.bbox[3] for row in pmos) + 0.18)
        result["well"] = (left - NWELL_OVER_NTAP, y - NWELL_OVER_NTAP, right + NWELL_OVER_NTAP,
                          active_top + NWELL_OVER_NTAP)
        result["vdd"] = (left, right)
    for net in order:
        if reach[net]:
            result["tracks"][net] = rect(cell, METAL3, min(reach[net]) - DRIVE_TRACK / 2, tracks_y[net],
                                         max(reach[net]) + DRIVE_TRACK / 2, tracks_y[net] + DRIVE_TRACK)
    return result


def track_to(cell, strip_result, net, x):
    """A strip's track run on to x."""
    x0, y0, x1, y1 = strip_result["tracks"][net]
    return rect(cell, METAL3, min(x0, x), y0, max(x1, x), y1)


def via2_on(cell, x, track):
    """Via2 where a track crosses a Metal2 column centred on x."""
    vias(cell, x - VIA_SIZE / 2, track[1] + VIA_ENCLOSURE, x + VIA_SIZE / 2, track[3] - VIA_ENCLOSURE, level=2)


def line_tile():
    """One gate line's driver, litvane_atten_line: pull-downs and sense nmos, then switch, booster, starve and
    sense pmos."""
    down = ["early"] * 4 + ["late"] * 8
    nmos = Part("nmos", 1.0, 0.45, alternate(12, "vss", "line")[:-1] + ["vss", "kick", "vss"],
                down + ["sense_n"] * 2, {"early": "early", "late": "late", "sense_n": "line"})
    drive = Part("pmos", 1.0, 0.40, ["line", "up", "vdd", "up", "line"], ["switch", "boost", "boost", "switch"],
                 {"switch": "early", "boost": "kick"})
    starve = Part("pmos", 0.5, 3.5, ["up", "vdd"], ["starve"], {"starve": "vss"})
    sense = Part("pmos", 0.5, 4.0, ["vdd", "kick"], ["sense_p"], {"sense_p": "line"})
    return [[nmos], [drive, starve, sense]]


def inverter_parts(name, source, drain, n_width=1.0, p_width=2.0, n_length=0.45, p_length=0.40):
    """An inverter's nmos and pmos, fingers of 1 um."""
    n_count = max(1, int(round(n_width)))
    p_count = max(1, int(round(p_width)))
    nmos = Part("nmos", n_width / n_count, n_length, alternate(n_count, "vss", drain), [name + "n"] * n_count,
                {name + "n": source})
    pmos = Part("pmos", p_width / p_count, p_length, alternate(p_count, "vdd", drain), [name + "p"] * p_count,
                {name + "p": source})
    return nmos, pmos


def slot_parts(name, source, drain):
    """litvane_atten_slot: starved inverter, its gate load, then an inverter."""
    slow = name + "_slow"
    nmos = [Part("nmos", 1.0, 2.0, ["vss", slow], [name + "sn"], {name + "sn": source}),
            Part("nmos", 1.5, 1.5, ["vss", "vss"], [name + "load"], {name + "load": slow})]
    pmos = [Part("pmos", 2.4, 2.0, ["vdd", slow], [name + "sp"], {name + "sp": source})]
    out_n, out_p = inverter_parts(name + "o", slow, drain)
    return nmos + [out_n], pmos + [out_p]


def hold_parts(bit):
    """litvane_atten_hold of one bit."""
    slow, late, inverted = f"slow{bit}", f"late{bit}", f"inverted_late{bit}"
    source = f"buffered{bit}"
    nmos = [Part("nmos", 0.5, 2.0, ["vss", slow], ["sn"], {"sn": source}),
            Part("nmos", 9.0, 10.0, ["vss", "vss", "vss"], ["load", "load"], {"load": slow}),
            Part("nmos", 1.0, 1.0, alternate(2, "vss", late), ["ln", "ln"], {"ln": slow}),
            Part("nmos", 1.0, 1.0, alternate(2, "vss", inverted), ["in", "in"], {"in": late})]
    pmos = [Part("pmos", 1.2, 2.0, alternate(2, "vdd", slow), ["sp", "sp"], {"sp": source}),
            Part("pmos", 1.0, 0.40, alternate(2, "vdd", late), ["lp", "lp"], {"lp": slow}),
            Part("pmos", 1.0, 0.40, alternate(2, "vdd", inverted), ["ip", "ip"], {"ip": late})]
    return [nmos, pmos]


def logic_strips():
    """The logic behind the tiles, bottom first, each as (sections, nets leaving on the left)."""
    predriver_n, predriver_p = [], []
    for bit in range(3):
        for stage, (source, drain) in enumerate(((f"g{bit}", f"inverted{bit}"),
                                                 (f"inverted{bit}", f"buffered{bit}"))):
            nmos, pmos = inverter_parts(f"pre{bit}{stage}", source, drain, n_width=2.0, p_width=4.0)
            predriver_n.append(nmos)
            predriver_p.append(pmos)
    strips = [([predriver_n, predriver_p], ["g0", "g1", "g2"])]
    strips += [(hold_parts(bit), []) for bit in range(3)]

    chains = [
        [("slot", "s1a", "buffered1", "on1a"), ("slot", "s1b", "on1a", "on1b"), ("inv", "s0", "inverted0", "on0"),
         ("inv", "x0", "on0", "off0"), ("inv", "x1a", "on1a", "off1a"), ("inv", "x1b", "on1b", "off1b")],
        [("slot", "w2a", "buffered2", "wait2a"), ("slot", "w2b", "wait2a", "wait2b"),
         ("slot", "s2a", "wait2b", "on2a"), ("slot", "s2b", "on2a", "on2b")],
        [("slot", "s2c", "on2b", "on2c"), ("slot", "s2d", "on2c", "on2d"), ("inv", "x2a", "on2a", "off2a"),
         ("inv", "x2b", "on2b", "off2b"), ("inv", "x2c", "on2c", "off2c"), ("inv", "x2d", "on2d", "off2d")],
    ]
    for chain in chains:
        nmos, pmos = [], []
        for kind, name, source, drain in chain:
            if kind == "slot":
                more_n, more_p = slot_parts(name, source, drain)
                nmos += more_n
                pmos += more_p
            else:
                more_n, more_p = inverter_parts(name, source, drain)
                nmos.append(more_n)
                pmos.append(more_p)
        strips.append(([nmos, pmos], []))
    return strips


BUS = ("inverted0", "buffered0", "buffered1", "buffered2", "late0", "inverted_late0", "late1", "inverted_late1",
       "late2", "inverted_late2", "on0", "on1a", "on1b", "on2a", "on2b", "on2c", "on2d",
       "off0", "off1a", "off1b", "off2a", "off2b", "off2c", "off2d")


def supply_trunks(cell, x, strips, bottom):
    """vss on Metal2 and vdd on Metal4 up the left of a stack, each strip's rails joined onto them."""
    vss = (x, x + 1.0)
    vdd = (x + 1.4, x + 2.4)
    top = max(result["top"] for result in strips)
    rect(cell, METAL2, vss[0], bottom, vss[1], top)
    rect(cell, METAL4, vdd[0], bottom, vdd[1], top)
    for result in strips:
        low, high = result["rail"]
        if "vss" in result:
            rect(cell, METAL1, vss[0], low, result["vss"][1], high)
            vias(cell, vss[0] + VIA_ENCLOSURE, low + 0.035, vss[1] - VIA_ENCLOSURE, high - 0.035)
        if "vdd" in result:
            rect(cell, METAL2, vdd[0], low, result["vdd"][1], high)
            vias(cell, result["vdd"][0] + 0.2, low + 0.035, result["vdd"][1] - 0.2, high - 0.035)
            rect(cell, METAL3, vdd[0], low - 0.2, vdd[1], high + 0.2)
            via_stack(cell, (vdd[0], low - 0.2, vdd[1], high + 0.2), (2, 3))
            rect(cell, NWELL, *result["well"])
        if "vss" in result and "tracks" in result and "vss" in result["tracks"]:
            via2_on(cell, (vss[0] + vss[1]) / 2, track_to(cell, result, "vss", vss[0]))
    return vss, vdd


def draw_drive():
    size = {
        "lines": ("pass2a", "pass2b", "pass2c", "pass2d", "pass1a", "pass1b", "pass0",
                  "dump0", "dump1a", "dump1b", "dump2a", "dump2b", "dump2c", "dump2d"),
        "line_top": 17.475,     # centre of the attenuator's pass2a line in its own frame
        "line_pitch": 0.75,
        "line_height": 0.45,
        "strip_gap": 2.2,       # logic strip to strip, so that their n-wells keep NW.b1 (1.8 um)
        "gap": 0.60,            # trunks, bus columns and tiles apart
        "end": 1.0,             # the lines' straight run to the cell's right edge
    }
    cell = gdstk.Cell("litvane_atten_drive")

    # logic stack, the predrivers at the bottom
    logic = []
    y = 0.0
    for sections, _left in logic_strips():
        result = strip(cell, 3.0, y, sections)
        logic.append(result)
        y = result["top"] + size["strip_gap"]
    logic_right = max(result["x1"] for result in logic)

    # Tiles, stacked in the attenuator's line order about its lines' centre, the line's track level with a line
    probe = strip(gdstk.Cell("scratch"), 0, 0, line_tile())
    pitch = snap(probe["top"] - probe["rail"][0] + 0.30)
    count = len(size["lines"])
    centre = size["line_top"] - (count - 1) * size["line_pitch"] / 2
    out_offset = probe["tracks"]["line"][1] + DRIVE_TRACK / 2
    bus_x0 = logic_right + size["gap"]
    bus_x = {net: bus_x0 + DRIVE_TRACK / 2 + index * DRIVE_PITCH for index, net in enumerate(BUS)}
    tile_trunk = bus_x0 + len(BUS) * DRIVE_PITCH + 2 * size["gap"]
    first_y = snap(centre + (count - 1) * pitch / 2 - out_offset)
    tiles = [strip(cell, tile_trunk + 3.0, first_y - index * pitch, line_tile()) for index in range(count)]
    for tile in tiles:
        tile["well"] = (tile["well"][0], tile["rail"][0] - NWELL_OVER_NTAP, tile["well"][2],
                        tile["rail"][0] + pitch - NWELL_OVER_NTAP)

    # supplies: trunks up the left of each stack, joined by bars under both
    bottom = min(tiles[-1]["rail"][0], logic[0]["rail"][0]) - 3.0
    bar = (bottom, bottom + 1.0)
    logic_vss, logic_vdd = supply_trunks(cell, 0.0, logic, bottom)
    tile_vss, tile_vdd = supply_trunks(cell, tile_trunk, tiles, bottom)
    rect(cell, METAL1, logic_vss[0], bar[0], tile_vss[1], bar[1])
    for trunk in (logic_vss, tile_vss):
        vias(cell, trunk[0] + VIA_ENCLOSURE, bar[0] + VIA_ENCLOSURE, trunk[1] - VIA_ENCLOSURE, bar[1] - VIA_ENCLOSURE)
    rect(cell, METAL4, logic_vdd[0], bar[0], tile_vdd[1], bar[1])
    label(cell, METAL1, "vss", (logic_vss[0] + logic_vss[1]) / 2, (bar[0] + bar[1]) / 2)
    low, high = logic[0]["rail"]
    label(cell, METAL2, "vdd", logic_vdd[1] + 0.3, (low + high) / 2)

    # code pins on the left edge
    for net in ("g0", "g1", "g2"):
        track = track_to(cell, logic[0], net, 0.0)
        label(cell, METAL3, net, 0.2, (track[1] + track[3]) / 2)

    # bus columns between the logic and the tiles
    ends = {net: [] for net in BUS}
    for result in logic:
        for net, track in result["tracks"].items():
            if net in BUS:
                crossing = track_to(cell, result, net, bus_x[net] + DRIVE_TRACK / 2)
                via2_on(cell, bus_x[net], crossing)
                ends[net].append(crossing[1])
    inputs = [(tile, "early", "on" + line[4:] if line.startswith("pass") else "off" + line[4:])
              for tile, line in zip(tiles, size["lines"])]
    inputs += [(tile, "late", ("late" if line.startswith("pass") else "inverted_late") + line[4])
               for tile, line in zip(tiles, size["lines"])]
    # The tiles' inputs cross the bus on Metal1, since the logic's tracks hold Metal3 there at the same heights.
    drop = tile_trunk - size["gap"]
    for tile, port, net in inputs:
        track = track_to(cell, tile, port, drop - DRIVE_TRACK / 2)
        rect(cell, METAL2, drop - 0.25, track[1], drop + 0.25, track[3])
        for level in (1, 2):
            vias(cell, drop - VIA_SIZE / 2, track[1] + VIA_ENCLOSURE, drop + VIA_SIZE / 2, track[3] - VIA_ENCLOSURE,
                 level=level)
        crossing = rect(cell, METAL1, bus_x[net] - DRIVE_TRACK / 2, track[1], drop + DRIVE_TRACK / 2, track[3])
        vias(cell, bus_x[net] - VIA_SIZE / 2, track[1] + VIA_ENCLOSURE, bus_x[net] + VIA_SIZE / 2,
             track[3] - VIA_ENCLOSURE)
        ends[net].append(crossing[1])
    for net, levels in ends.items():
        assert len(levels) >= 2, f"{net} reaches one place only"
        rect(cell, METAL2, bus_x[net] - DRIVE_TRACK / 2, min(levels), bus_x[net] + DRIVE_TRACK / 2, max(levels) + DRIVE_TRACK)

    # Fan-out: each line's track runs right to a Metal3 column of its own, the outer tiles' columns further
    # out, then down or up to the attenuator's line and straight on Metal2 to the edge.
    fan_x0 = max(tile["x1"] for tile in tiles) + size["gap"] + DRIVE_TRACK / 2
    columns = {}
    for index, (tile, line) in enumerate(zip(tiles, size["lines"])):
        column = fan_x0 + abs(index - (count - 1) / 2) // 1 * DRIVE_PITCH
        columns[line] = column
    edge = max(columns.values()) + DRIVE_TRACK / 2 + size["end"]
    lengths = {}
    for index, (tile, line) in enumerate(zip(tiles, size["lines"])):
        column = columns[line]
        track = track_to(cell, tile, "line", column + DRIVE_TRACK / 2)
        middle = size["line_top"] - index * size["line_pitch"]
        low, high = middle - size["line_height"] / 2, middle + size["line_height"] / 2
        rect(cell, METAL3, column - DRIVE_TRACK / 2, min(track[1], low), column + DRIVE_TRACK / 2, max(track[3], high))
        rect(cell, METAL2, column - DRIVE_TRACK / 2, low, edge, high)
        vias(cell, column - VIA_SIZE / 2, middle - VIA_SIZE / 2, column + VIA_SIZE / 2, middle + VIA_SIZE / 2,
             level=2)
        label(cell, METAL2, line, edge - 0.3, middle)
        lengths[line] = round(column - tile["tracks"]["line"][2] + abs((track[1] + track[3]) / 2 - middle)
                              + edge - column, 2)

    # thick oxide over every device and tap
    (x0, y0), (x1, y1) = cell.bounding_box()
    rect(cell, THICKOX, x0 - TGO_OVER_ACTIV, y0 - TGO_OVER_ACTIV, x1 + TGO_OVER_ACTIV, y1 + TGO_OVER_ACTIV)
    draw_drive.lengths = lengths
    return cell


# litvane_bias

METAL5 = (67, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
MIM = (36, 0)
VMIM = (129, 0)

# cap_cmim, as the kit's PCell draws it (Mim.c, Mim.d, TV1.a, TV1.d), with a Vmim pitch of 1.26 um
MIM_PLATE_OVER = 0.60
VMIM_INSIDE = 0.36
VMIM_SIZE = 0.42
VMIM_SPACE = 0.84
TM1_OVER_VIA = 0.42
TM1_MIN = 1.64

STUB = STRIPE_M1
TRACK = 0.44
TRACK_GAP = 0.36
CHANNEL_MARGIN = 0.60
# Trunks that carry a fold sink's or a tail's DC at 85 C (1.52 mA at most) are 1 um of Metal2 and Metal3
# with at least four vias a level; vss and vdd carry both sinks and both tails.
TRUNK = {"vss": 2.4, "vdd": 1.8, "fp": 1.0, "fn": 1.0, "sp": 1.0, "sn": 1.0, "nsinkp": 1.0, "nsinkn": 1.0,
         "ntailp": 1.0, "ntailn": 1.0}
PAIRS = (("fp", "fn"), ("sp", "sn"), ("dp", "dn"), ("outp", "outn"), ("lp", "ln"), ("inp", "inn"),
         ("nsinkp", "nsinkn"), ("ntailp", "ntailn"))
PARTNER = {a: b for pair in PAIRS for a, b in (pair, pair[::-1])}
BIAS_PINS = ("vdd", "vss", "ibias", "en", "sp", "sn", "dp", "dn", "fp", "fn", "vcg", "vbf", "inp", "inn",
             "outp", "outn", "lp", "ln")


@dataclass
class Terminal:
    net: str
    x: float
    y: float
    direction: str      # "up" into the channel above its strip, "down" into the one below
    width: float = STUB
    layer: tuple = METAL1


def finger_stripes(sequence, terms):
    """Stripes of a finger sequence: neighbours share a stripe where a net allows, else the diffusion breaks."""
    stripes = []
    for device in sequence:
        drain, _gate, source = terms[device]
        if not stripes:
            stripes = [source, drain]
        elif stripes[-1] == source:
            stripes.append(drain)
        elif stripes[-1] == drain:
            stripes.append(source)
        else:
            stripes[-1] = (stripes[-1], source)
            stripes.append(drain)
    return stripes


def mos_item(cell, kind, x, spec, flip=False):
    """A device or an interleaved group at active bottom y = 0; returns its box and terminals.

    Gates face down and stripes up, or the other way round when flipped.
    """
    terms = spec["terms"]
    sequence = spec["sequence"]
    stripes = finger_stripes(sequence, terms)
    gate_nets = {device: terms[device][1] for device in terms}
    side = "top" if flip else "bottom"
    row = mos_row(cell, kind, x, 0.0, spec["finger"], spec["length"], stripes, sequence, gate_nets, side)
    # The gates' far ends stop 0.18 um past active, so pSD is widened there to the 0.40 um it needs
    # around a thick-oxide PFET gate (pSD.i1).
    if kind == "pmos":
        rect(cell, PSD, row.active[0] - PSD_OVER_PACTIV, row.active[1] - 0.45, row.active[2] + PSD_OVER_PACTIV,
             row.active[3] + 0.45)
    if flip:
        terminals = [Terminal(net, centre, row.stripe_span[0], "down") for centre, net in row.stripes]
        for _side, net, box in row.buses:
            terminals.append(Terminal(net, (box[0] + box[2]) / 2, box[3], "up"))
    else:
        terminals = [Terminal(net, centre, row.stripe_span[1], "up") for centre, net in row.stripes]
        for _side, net, box in row.buses:
            terminals.append(Terminal(net, (box[0] + box[2]) / 2, box[1], "down"))
    return row.bbox, terminals


def tap_item(cell, kind, x, height, net, flip=False):
    """Tie column over the strip's height, Metal1 on top."""
    box = rect(cell, ACTIV, x, 0.0, x + RING, height)
    rect(cell, METAL1, *box)
    margin = (RING - CONT_SIZE) / 2
    cuts(cell, CONT, x + margin, margin, x + RING - margin, height - margin, CONT_SIZE, CONT_SPACE_ARRAY)
    if kind == "ptap":
        grow(cell, PSD, box, 0.10)
    if flip:
        return box, [Terminal(net, x + RING / 2, 0.0, "down")]
    return box, [Terminal(net, x + RING / 2, height, "up")]


def rppd_item(cell, x, spec):
    """rppd in straight vertical segments of equal length joined on Metal1 at alternate ends.

    The first segment's lower head is the first net. The segments' lengths add up to the schematic's l,
    and every segment has its EXTBlock, since Magic writes none.
    """
    width, length, count = spec["w"], spec["l"], spec.get("segments", 1)
    first, second = spec["nets"]
    piece = snap(length / count)
    assert abs(piece * count - length) < 1e-6, "segments must add up to the schematic's length"
    head = SAL_TO_CONT + CONT_SIZE + POLY_OVER_CONT
    pitch = width + 1.0
    heads = []
    for index in range(count):
        x0 = x + index * pitch
        x1 = x0 + width
        rect(cell, GATPOLY, x0, -head, x1, piece + head)
        rect(cell, SALBLOCK, x0 - SAL_OVER_POLY, 0.0, x1 + SAL_OVER_POLY, piece)
        rect(cell, PSD, x0 - RPPD_PSD_OVER, -head - RPPD_PSD_OVER, x1 + RPPD_PSD_OVER, piece + head + RPPD_PSD_OVER)
        rect(cell, EXTBLOCK, x0 - SAL_OVER_POLY, -head - RPPD_PSD_OVER, x1 + SAL_OVER_POLY,
             piece + head + RPPD_PSD_OVER)
        ends = {}
        for end, near, far in (("bottom", -SAL_TO_CONT, -SAL_TO_CONT - CONT_SIZE),
                               ("top", piece + SAL_TO_CONT, piece + SAL_TO_CONT + CONT_SIZE)):
            y0, y1 = sorted((near, far))
            cuts(cell, CONT, x0 + POLY_OVER_CONT, y0, x1 - POLY_OVER_CONT, y1, CONT_SIZE, CONT_SPACE)
            ends[end] = rect(cell, METAL1, x0, y0 - POLY_OVER_CONT, x1, y1 + POLY_OVER_CONT)
        heads.append(ends)

    # joins: top of 0 to top of 1, bottom of 1 to bottom of 2, and so on
    for index in range(count - 1):
        end = "top" if index % 2 == 0 else "bottom"
        left, right = heads[index][end], heads[index + 1][end]
        rect(cell, METAL1, left[0], left[1], right[2], right[3])
    last_end = "top" if count % 2 == 1 else "bottom"

    terminals = []
    for net, box, end in ((first, heads[0]["bottom"], "bottom"), (second, heads[-1][last_end], last_end)):
        stubs = max(1, int(math.ceil((box[2] - box[0]) / 3.0)))
        span = box[2] - box[0] - STUB
        for index in range(stubs):
            centre = box[0] + STUB / 2 + (span * (index + 0.5) / stubs if stubs > 1 else span / 2)
            if end == "top":
                terminals.append(Terminal(net, centre, box[3], "up"))
            else:
                terminals.append(Terminal(net, centre, box[1], "down"))
    bbox = (x - RPPD_PSD_OVER, -head - RPPD_PSD_OVER, x + (count - 1) * pitch + width + RPPD_PSD_OVER,
            piece + head + RPPD_PSD_OVER)
    return bbox, terminals


def mim_item(cell, x, spec):
    """cap_cmim with its plates brought down to Metal3 below it, top plate on the left."""
    width, length = spec["w"], spec["l"]
    top_net, bottom_net = spec["nets"]
    y = 0.0
    rect(cell, MIM, x, y, x + width, y + length)
    plate = rect(cell, METAL5, x - MIM_PLATE_OVER, y - MIM_PLATE_OVER, x + width + MIM_PLATE_OVER,
                 y + length + MIM_PLATE_OVER)
    pitch = VMIM_SIZE + VMIM_SPACE
    nx = int(math.floor((width - 2 * VMIM_INSIDE + VMIM_SPACE) / pitch + 1e-6))
    ny = int(math.floor((length - 2 * VMIM_INSIDE + VMIM_SPACE) / pitch + 1e-6))
    x_off = snap((width - (nx * pitch - VMIM_SPACE + 2 * VMIM_INSIDE)) / 2)
    y_off = snap((length - (ny * pitch - VMIM_SPACE + 2 * VMIM_INSIDE)) / 2)
    for i in range(nx):
        for j in range(ny):
            vx = x + x_off + VMIM_INSIDE + i * pitch
            vy = y + y_off + VMIM_INSIDE + j * pitch
            rect(cell, VMIM, vx, vy, vx + VMIM_SIZE, vy + VMIM_SIZE)
    top_x0 = x + x_off + VMIM_INSIDE - TM1_OVER_VIA
    top_x1 = x + x_off + VMIM_INSIDE + (nx - 1) * pitch + VMIM_SIZE + TM1_OVER_VIA
    top_y0 = y + y_off + VMIM_INSIDE - TM1_OVER_VIA
    top_y1 = y + y_off + VMIM_INSIDE + (ny - 1) * pitch + VMIM_SIZE + TM1_OVER_VIA
    rect(cell, TOPMETAL1, top_x0, top_y0, top_x1, top_y1)

    # top plate: a TopMetal1 tab below the Metal5 plate, down through an island of Metal5 to Metal3
    island_y1 = plate[1] - 0.60
    island = (top_x0, island_y1 - TM1_MIN, top_x0 + TM1_MIN, island_y1)
    rect(cell, TOPMETAL1, island[0], island[1], island[2], top_y0 + 0.5)
    rect(cell, METAL5, *island)
    middle_x, middle_y = (island[0] + island[2]) / 2, (island[1] + island[3]) / 2
    rect(cell, TOPVIA1, middle_x - VMIM_SIZE / 2, middle_y - VMIM_SIZE / 2, middle_x + VMIM_SIZE / 2,
         middle_y + VMIM_SIZE / 2)
    # bottom plate: a Metal5 tab from the plate's lower right corner
    tab = (plate[2] - TM1_MIN, island[1], plate[2], plate[1] + 0.5)
    rect(cell, METAL5, *tab)
    terminals = []
    for net, box in ((top_net, island), (bottom_net, (tab[0], island[1], tab[2], island[3]))):
        for layer in (METAL4, METAL3):
            rect(cell, layer, *box)
        via_stack(cell, box, (3,))
        cuts(cell, VIA4, box[0] + VIA_ENCLOSURE, box[1] + VIA_ENCLOSURE, box[2] - VIA_ENCLOSURE,
             box[3] - VIA_ENCLOSURE, VIA_SIZE, VIA_SPACE)
        terminals.append(Terminal(net, (box[0] + box[2]) / 2, box[1], "down", width=1.0, layer=METAL3))
    return (plate[0], island[1], plate[2], plate[3]), terminals


def draw_strip(kind, groups, flip=False):
    """Items of a strip side by side at y = 0 in a cell of their own; wells round each PMOS group.

    A group under the well name "over" starts again at the strip's left edge, so its cap_cmim items
    lie over the items already drawn.
    """
    cell = gdstk.Cell("strip")
    x = 0.0
    terminals = []
    boxes = []
    device_boxes = []
    for well, items in groups:
        group = []
        if well == "over":
            x = 0.0
        for item in items:
            if item[0] == "mos":
                box, found = mos_item(cell, kind, x, item[1], flip)
            elif item[0] == "tap":
                box, found = tap_item(cell, "ntap" if kind == "pmos" else "ptap", x, item[1], item[2], flip)
            elif item[0] == "rppd":
                box, found = rppd_item(cell, x, item[1])
            else:
                box, found = mim_item(cell, x + MIM_PLATE_OVER, item[1])
            group.append(box)
            terminals += found
            x = box[2] + (1.0 if item[0] != "mim" else 2.0)
        bbox = (min(b[0] for b in group), min(b[1] for b in group), max(b[2] for b in group),
                max(b[3] for b in group))
        if kind == "pmos":
            bbox = grow(cell, NWELL, bbox, NWELL_OVER_NTAP + 0.1)
            x = bbox[2] + 2.0 + NWELL_OVER_NTAP + 0.1
        boxes.append(bbox)
        if well != "over":
            device_boxes.append(bbox)
    if kind in ("pmos", "nmos"):
        inner = (min(b[0] for b in device_boxes), min(b[1] for b in device_boxes),
                 max(b[2] for b in device_boxes), max(b[3] for b in device_boxes))
        grow(cell, THICKOX, inner, 0.40)
    (x0, y0), (x1, y1) = cell.bounding_box()
    return cell, (x0, y0, x1, y1), terminals


def bias_plan():
    """Strips bottom to top: kind, groups of items and whether the devices are flipped.

    A PMOS group is one n-well on its net. The NMOS face up and the PMOS down, so both send their
    sources into the channels beside the resistors between them.
    """
    def mos(terms, sequence, finger, length):
        return ("mos", {"terms": terms, "sequence": sequence, "finger": finger, "length": length})

    def single(name, drain, gate, source, width, length, fingers=1):
        return mos({name: (drain, gate, source)}, [name] * fingers, width / fingers, length)

    def res(first, second, width, length, segments=1):
        return ("rppd", {"nets": (first, second), "w": width, "l": length, "segments": segments})

    # Two-finger units (source, drain, source), so every drain is an inner stripe and both devices have
    # ten. The units run ABBA and break source to source. The sinks come in four blocks of five units with
    # substrate ties between them, so that no n+ lies over 20 um from a tie (LU.b).
    def units(order):
        return [device for device in order for _finger in (0, 1)]

    sink_terms = {"A": ("fp", "ibias", "nsinkp"), "B": ("fn", "ibias", "nsinkn")}
    sink_order = abba(10)
    sinks = [mos(sink_terms, units(sink_order[index:index + 5]), 747.0 / 20, 1.0) for index in range(0, 20, 5)]
    tails = mos({"A": ("sp", "vbp", "ntailp"), "B": ("sn", "vbp", "ntailn")}, units(abba(4)), 25.0, 0.5)
    tie = ("tap", 747.0 / 20, "vss")

    # The sink and tail resistors keep their degeneration node on the far side from their devices, so
    # those nets reach them on columns and the pairs keep their nested tracks beside the devices.
    nmos = [tie, single("mref", "ibias", "ibias", "nref", 20.0, 1.0),
            single("mholdsp", "sp", "enb", "vss", 0.5, 2.0),
            single("mclampp", "fp", "enb", "vss", 4.0, 0.45), tie, sinks[0], tie, sinks[1], tie,
            sinks[2], tie, sinks[3], tie, single("mclampn", "fn", "enb", "vss", 4.0, 0.45),
            single("mholdsn", "sn", "enb", "vss", 0.5, 2.0),
            single("mrefoff", "ibias", "enb", "vss", 4.0, 0.45), tie,
            single("mleg1", "dleg1", "ibias", "nleg1", 21.15, 1.0),
            single("mcasc1", "vbp", "vcasn", "dleg1", 20.0, 1.0),
            single("mleg2", "dleg2", "ibias", "nleg2", 21.5, 1.0),
            single("mcasc2", "vbf", "vcasn", "dleg2", 20.0, 1.0),
            single("mcgrep", "vcg", "vcg", "ncgr", 16.0, 0.45, 2),
            single("mcaspleg", "vcasp", "ibias", "ncaspleg", 10.0, 1.0),
            single("mcasnrep", "vcasn", "vcasn", "bcasn", 10.0, 1.0),
            single("mcasnref", "bcasn", "bcasn", "ncasnref", 10.0, 1.0), ("tap", 21.5, "vss"),
            single("meni1", "enb", "en", "vss", 1.0, 0.45),
            single("meni2", "enx", "enb", "vss", 1.0, 0.45),
            single("mcgoff", "vcg", "enb", "vss", 1.0, 0.45),
            single("mcasnoff", "vcasn", "enb", "vss", 1.0, 0.45),
            single("mholddp", "dp", "enb", "vss", 0.5, 2.0),
            single("mholddn", "dn", "enb", "vss", 0.5, 2.0),
            single("mholdop", "outp", "enb", "vss", 0.5, 2.0),
            single("mholdon", "outn", "enb", "vss", 0.5, 2.0),
            single("mholdleg1", "dleg1", "enb", "vss", 0.5, 2.0),
            single("mholdleg2", "dleg2", "enb", "vss", 0.5, 2.0), ("tap", 4.0, "vss")]
    resistors = [res("vss", "nsinkp", 20.75, 2.7), res("nref", "vss", 2.0, 7.3),
                 res("vss", "nsinkn", 20.75, 2.7), res("nleg1", "vss", 2.0, 6.9), res("nleg2", "vss", 2.0, 6.78),
                 res("ncgr", "vss", 1.0, 30.0, 2), res("ncaspleg", "vss", 2.0, 14.6),
                 res("ncasnref", "vss", 2.0, 14.6), res("vss", "vcm", 0.5, 105.0, 6),
                 res("inp", "vcm", 0.5, 38.0, 2), res("inn", "vcm", 0.5, 38.0, 2),
                 res("vcm", "vdd", 0.5, 211.0, 10), res("vdd", "ncgs", 2.0, 21.7),
                 res("ncaspref", "vdd", 2.0, 44.0, 2), res("ncasnsrc", "vdd", 2.0, 44.0, 2),
                 res("vdd", "npref", 2.0, 22.0), res("ntailp", "vdd", 20.0, 11.0), res("ntailn", "vdd", 20.0, 11.0)]
    caps = [("mim", {"nets": ("ibias", "vss"), "w": 10.0, "l": 10.0}),
            ("mim", {"nets": ("vdd", "vbp"), "w": 10.0, "l": 10.0}),
            ("mim", {"nets": ("vcg", "vss"), "w": 10.0, "l": 10.0}),
            ("mim", {"nets": ("vcm", "vss"), "w": 20.0, "l": 20.0})]
    return [
        ("nmos", [(None, nmos)], False),
        ("res", [(None, resistors), ("over", caps)], False),
        ("pmos", [("vdd", [("tap", 25.0, "vdd"), single("mpref", "vbp", "vbp", "npref", 10.0, 0.5), tails,
                           single("mcgsrc", "dcgsrc", "vbp", "ncgs", 10.15, 0.5), ("tap", 25.0, "vdd"),
                           single("mcaspref", "bcasp", "bcasp", "ncaspref", 5.0, 0.5),
                           single("mcasnsrc", "vcasn", "bcasp", "ncasnsrc", 5.0, 0.5),
                           single("mfref", "vbf", "vbf", "vdd", 42.0, 0.5, 2), ("tap", 21.0, "vdd")]),
                  ("bcasp", [("tap", 20.0, "bcasp"), single("mcasprep", "vcasp", "vcasp", "bcasp", 20.0, 0.5)]),
                  ("dcgsrc", [("tap", 20.0, "dcgsrc"),
                              single("mcgcasc", "vcg", "vcasp", "dcgsrc", 40.0, 0.5, 2)]),
                  ("ncgr", [("tap", 25.0, "ncgr"), single("mswrep", "ncgr", "vss", "vss", 200.0, 0.5, 8),
                            ("tap", 25.0, "ncgr")]),
                  ("vdd", [("tap", 2.0, "vdd"),
                           single("mepi1", "enb", "en", "vdd", 2.0, 0.45),
                           single("mepi2", "enx", "enb", "vdd", 2.0, 0.45),
                           single("mpoff", "vbp", "enx", "vdd", 2.0, 0.45),
                           single("mfoff", "vbf", "enx", "vdd", 2.0, 0.45),
                           single("mcaspoff", "vcasp", "enx", "vdd", 1.0, 0.45),
                           single("mcasprefoff", "bcasp", "enx", "vdd", 1.0, 0.45),
                           single("mholdcg", "dcgsrc", "enx", "vdd", 0.5, 2.0),
                           single("mholdlp", "lp", "enx", "vdd", 0.5, 2.0),
                           single("mholdln", "ln", "enx", "vdd", 0.5, 2.0), ("tap", 2.0, "vdd")])], True),
    ]


def channel_tracks(terminals):
    """Nets of one channel nearest the strip first: the matched pairs, then the rest by first terminal."""
    order = []
    for terminal in sorted(terminals, key=lambda terminal: terminal.x):
        if terminal.net not in order:
            order.append(terminal.net)
    # Pairs nest, the drains inside their sources, so each track of a pair has like neighbours.
    present = [pair for pair in PAIRS if pair[0] in order or pair[1] in order]
    paired = [pair[0] for pair in present[::-1]] + [pair[1] for pair in present]
    paired = [net for net in paired if net in order]
    order = paired + [net for net in order if net not in paired]
    return [(net, TRUNK.get(net, TRACK)) for net in order]


def stub_clash(up, down):
    """True where an up stub and a down stub of other nets would sit closer than Metal1 spacing."""
    return any(abs(a.x - b.x) < (a.width + b.width) / 2 + 0.30 for a in up for b in down)


def channel_plan(below, above):
    """Tracks of the channel between two strips, bottom to top: (net, height, side).

    Nets that only the strip below reaches come first, pairs nearest it, then nets that both reach
    on one track, then nets that only the strip above reaches, pairs nearest it. Among the shared
    nets, one whose down stubs would cross another's up stubs goes above it. Where that cannot be
    done, the net with the fewest stubs keeps two tracks and joins them on its column.
    """
    shared = {t.net for t in below} & {t.net for t in above}
    while True:
        order = [net for net, _height in channel_tracks([t for t in below + above if t.net in shared])]
        above_of = {net: {other for other in order if other != net and
                          stub_clash([t for t in below if t.net == net], [t for t in above if t.net == other])}
                    for net in order}
        placed = []
        waiting = list(order)
        while waiting:
            ready = [net for net in waiting if not any(net in above_of[other] for other in waiting)]
            if not ready:
                break
            placed.append(ready[0])
            waiting.remove(ready[0])
        if not waiting:
            break
        shared.discard(min(waiting, key=lambda net: sum(t.net == net for t in below + above)))
    middle = [(net, TRUNK.get(net, TRACK), "both") for net in placed]
    low = [(net, height, "up") for net, height in channel_tracks([t for t in below if t.net not in shared])]
    high = [(net, height, "down") for net, height in channel_tracks([t for t in above if t.net not in shared])]
    return low + middle + high[::-1]


def draw_bias():
    cell = gdstk.Cell("litvane_bias")
    channels = []       # (net, y0, y1, [terminals]) of every track
    right = 0.0

    # strips with a channel below, between and above them
    strips = [draw_strip(kind, groups, flip) for kind, groups, flip in bias_plan()]
    cursor = 0.0
    below = []
    below_offset = 0.0
    for index in range(len(strips) + 1):
        if index < len(strips):
            strip, bbox, terminals = strips[index]
            above = [terminal for terminal in terminals if terminal.direction == "down"]
        else:
            above = []
        y = cursor + CHANNEL_MARGIN
        placed = {}
        for net, height, side in channel_plan(below, above):
            placed[(net, side)] = (y, y + height)
            y += height + TRACK_GAP
        top = y - TRACK_GAP + CHANNEL_MARGIN if placed else cursor
        offset = snap(top - bbox[1]) if index < len(strips) else 0.0
        for (net, side), (low, high) in placed.items():
            mine = []
            if side in ("up", "both"):
                mine += [terminal for terminal in below if terminal.net == net]
                for terminal in below if side == "up" else [t for t in below if t.net == net]:
                    if terminal.net == net:
                        stub(cell, terminal, terminal.y + below_offset, low, high)
            if side in ("down", "both"):
                found = [terminal for terminal in above if terminal.net == net]
                mine += found
                for terminal in found:
                    # a down stub too close to an up stub of its net joins it on the track, one via row
                    near = [other for other in mine if other.direction == "up" and other.layer == METAL1 and
                            terminal.layer == METAL1 and abs(other.x - terminal.x) < 0.75]
                    stub(cell, terminal, terminal.y + offset, low, high, with_vias=not near)
                    for other in near:
                        rect(cell, METAL1, min(other.x, terminal.x) - STUB / 2, low,
                             max(other.x, terminal.x) + STUB / 2, high)
            channels.append((net, low, high, mine))
        if index == len(strips):
            break
        for polygon in strip.polygons:
            cell.add(polygon.copy().translate(0, offset))
        right = max(right, bbox[2])
        below = [terminal for terminal in terminals if terminal.direction == "up"]
        below_offset = offset
        cursor = bbox[3] + offset

    # Metal3 columns at the right for nets that more than one track or a pin needs
    count = {}
    for net, _low, _high, _mine in channels:
        count[net] = count.get(net, 0) + 1
    column_nets = [net for net in count if count[net] > 1 or count.get(PARTNER.get(net), 0) > 1]
    column_nets = [net for net in column_nets if net not in PARTNER] + \
        [net for pair in PAIRS for net in pair if net in column_nets]
    x = right + 2.0
    columns = {}
    for net in column_nets:
        width = max(0.8, TRUNK.get(net, 0.0))
        columns[net] = (x, x + width)
        x += width + 0.6
    reach = {}
    for net, _low, _high, mine in channels:
        xs = [terminal.x for terminal in mine]
        old = reach.get(net, (min(xs), max(xs)))
        reach[net] = (min(old[0], min(xs)), max(old[1], max(xs)))
    for net, low, high, mine in channels:
        xs = [terminal.x for terminal in mine]
        left, end = min(xs) - 0.5, max(xs) + 0.5
        # both tracks of a pair over the same span
        if net in PARTNER and PARTNER[net] in reach:
            other = reach[PARTNER[net]]
            left, end = min(left, other[0] - 0.5), max(end, other[1] + 0.5)
        if net in columns:
            end = max(columns[net][1], columns.get(PARTNER.get(net), (0, 0))[1])
        rect(cell, METAL2, left, low, end, high)
        if net in columns:
            x0, x1 = columns[net]
            enclosed_vias(cell, (x0, low, x1, high), level=2)
    spans = {}
    for net, low, high, _mine in channels:
        if net in columns:
            old = spans.get(net, (low, high))
            spans[net] = (min(old[0], low), max(old[1], high))
    for net, (x0, x1) in columns.items():
        low, high = spans[net]
        rect(cell, METAL3, x0, low, x1, high)

    # pins on their columns, or on their one track
    for net in BIAS_PINS:
        if net in columns:
            x0, x1 = columns[net]
            low, high = spans[net]
            label(cell, METAL3, net, (x0 + x1) / 2, (low + high) / 2)
        else:
            for track_net, low, high, mine in channels:
                if track_net == net:
                    label(cell, METAL2, net, mine[0].x, (low + high) / 2)
                    break
    return cell


def stub(cell, terminal, y, low, high, with_vias=True):
    """A terminal down or up on to its track, with its via row there."""
    half = terminal.width / 2
    if terminal.layer == METAL1:
        far = high if terminal.direction == "up" else low
        rect(cell, METAL1, terminal.x - half, y, terminal.x + half, far)
        if with_vias:
            vias(cell, terminal.x - VIA_SIZE / 2, low + VIA_ENCLOSURE, terminal.x + VIA_SIZE / 2,
                 high - VIA_ENCLOSURE)
    else:
        rect(cell, METAL3, terminal.x - half, y, terminal.x + half, low)
        enclosed_vias(cell, (terminal.x - half, low, terminal.x + half, high), level=2)


CELLS = {"litvane_vi": draw_vi, "litvane_atten": draw_atten, "litvane_sum": draw_sum, "litvane_load": draw_load,
         "litvane_sf": draw_sf, "litvane_bias": draw_bias, "litvane_atten_drive": draw_drive}


def main(names):
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    for name in names or list(CELLS):
        if name not in CELLS:
            sys.exit(f"unknown cell {name}; drawn cells: {' '.join(CELLS)}")
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(CELLS[name]())
        library.write_gds(out / f"{name}.gds")
        print(f"{name}: {out / (name + '.gds')}")


if __name__ == "__main__":
    main(sys.argv[1:])
