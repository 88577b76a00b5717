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

def draw_sum():
    size = {
        "width": 80.0,     # total, per device
        "length": 0.45,
        "fingers": 8,      # per device, a multiple of four
    }
    cell = gdstk.Cell("litvane_sum")
    source = {"A": "fp", "B": "fn"}
    drain = {"A": "lp", "B": "ln"}

    # two fingers a unit (source, drain, source), diffusion broken between devices
    order = abba(size["fingers"] // 2)
    nets = [source[order[0]]]
    devices = []
    for index, device in enumerate(order):
        if index and device != order[index - 1]:
            nets[-1] = (nets[-1], source[device])
        devices += [device, device]
        nets += [drain[device], source[device]]
    stripes, fingers = with_dummies(nets, devices, "vss")
    row = mos_row(cell, "nmos", 0, 0, size["width"] / size["fingers"], size["length"], stripes, fingers,
                  gate_nets={"A": "vcg", "B": "vcg", None: "vss"},
                  gate_sides={"A": "top", "B": "top", None: "bottom"})

    # Metal2 tracks, drains outside so each device sees the same neighbours
    x0, y0, x1, y1 = row.active
    for net, (low, high) in zip(("lp", "fp", "fn", "ln"), tracks(y0 + 0.1, y1 - 0.1, 4)):
        track = strap(cell, row, net, low, high)
        label(cell, METAL2, net, (track[0] + track[2]) / 2, (low + high) / 2)

    reach = 0.60 + RING
    ring = vss_ring(cell, row.bbox[0] - reach, row.bbox[1] - reach, row.bbox[2] + reach, row.bbox[3] + reach)

    # dummies down to the ring
    outer = [centre for centre, net in row.stripes if net == "vss"]
    for box in buses_of(row, "bottom", "vss"):
        rect(cell, METAL1, min(outer) - STRIPE_M1 / 2, ring[1], box[0] + GATE_BUS, box[3])
        rect(cell, METAL1, box[2] - GATE_BUS, ring[1], max(outer) + STRIPE_M1 / 2, box[3])
        for centre in outer:
            rect(cell, METAL1, centre - STRIPE_M1 / 2, box[1], centre + STRIPE_M1 / 2, row.stripe_span[1])
    for box in buses_of(row, "top", "vcg"):
        label(cell, METAL1, "vcg", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return cell


# litvane_load

def pmos_pair(cell, y, size, drains, gates, dummy_side):
    """Two PMOS sourced from vdd, a finger a unit in ABBA order; A's gate heads on top, B's below."""
    order = abba(size["fingers"])
    nets = [drains[order[0]]]
    for index, device in enumerate(order):
        nets.append("vdd" if index % 2 == 0 else drains[device])
    stripes, fingers = with_dummies(nets, order, "vdd")
    return mos_row(cell, "pmos", 0, y, size["width"] / size["fingers"], size["length"], stripes, fingers,
                   gate_nets={"A": gates["A"], "B": gates["B"], None: "vdd"},
                   gate_sides={"A": "top", "B": "bottom", None: dummy_side})


def bus_vias(cell, box):
    middle = (box[1] + box[3]) / 2
    vias(cell, box[0] + VIA_ENCLOSURE, middle - VIA_SIZE / 2, box[2] - VIA_ENCLOSURE, middle + VIA_SIZE / 2)


def draw_load():
    size = {
        "diode": {"width": 13.0, "length": 1.0, "fingers": 2},   # xmd1, xmd2, totals per device
        "cross": {"width": 7.8, "length": 1.0, "fingers": 2},    # xmx1, xmx2
        "shunt": {"width": 1.0, "length": 34.0},                 # xrsh, one straight rppd body
    }
    cell = gdstk.Cell("litvane_load")

    # diodes above, cross pair below, the ln gate buses facing each other
    bus_gap = 0.60
    cross = pmos_pair(cell, 0, size["cross"], {"A": "lp", "B": "ln"}, {"A": "ln", "B": "lp"}, "bottom")
    diode_y = cross.active[3] + 2 * (GATE_CONT_GAP - (GATE_BUS - CONT_SIZE) / 2 + GATE_BUS) + bus_gap
    diode = pmos_pair(cell, diode_y, size["diode"], {"A": "lp", "B": "ln"}, {"A": "lp", "B": "ln"}, "top")

    # Metal2 tracks, lp next to its gate bus in each row
    diode_tracks = dict(zip(("lp", "vdd", "ln"), tracks(diode.active[1] + 0.1, diode.active[3] - 0.1, 3)))
    cross_tracks = dict(zip(("ln", "vdd", "lp"), tracks(cross.active[1] + 0.1, cross.active[3] - 0.1, 3)))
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
    label(cell, METAL1, "vdd", (ring[0] + ring[2]) / 2, ring[3] - RING / 2)

    # dummies straight to the ring
    for row, side in ((diode, "top"), (cross, "bottom")):
        for gate in row.gates:
            if gate[2] is not None:
                continue
            near = [centre for centre, net in row.stripes
                    if net == "vdd" and abs(centre - (gate[0] + gate[1]) / 2) < (gate[1] - gate[0]) / 2 + 0.5]
            x0 = min(near) - STRIPE_M1 / 2
            x1 = max(near) + STRIPE_M1 / 2
            if side == "top":
                rect(cell, METAL1, x0, row.stripe_span[1] - 0.3, x1, ring[3])
            else:
                rect(cell, METAL1, x0, ring[1], x1, row.stripe_span[0] + 0.3)

    # lp gate buses onto the lp tracks
    for box in buses_of(diode, "top", "lp"):
        rect(cell, METAL2, box[0], diode_tracks["lp"][0], box[2], box[3])
        bus_vias(cell, box)
    for box in buses_of(cross, "bottom", "lp"):
        rect(cell, METAL2, box[0], box[1], box[2], cross_tracks["lp"][1])
        bus_vias(cell, box)

    # ln buses joined in the middle on Metal1 and Metal2
    upper = buses_of(diode, "bottom", "ln")[0]
    lower = buses_of(cross, "top", "ln")[0]
    join_x0, join_x1 = max(upper[0], lower[0]), min(upper[2], lower[2])
    rect(cell, METAL1, join_x0, lower[1], join_x1, upper[3])
    rect(cell, METAL2, join_x0, cross_tracks["ln"][0], join_x1, diode_tracks["ln"][1])
    bus_vias(cell, (join_x0, upper[1], join_x1, upper[3]))
    bus_vias(cell, (join_x0, lower[1], join_x1, lower[3]))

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

    # lp down the left side and ln down the right, each onto its end of the shunt
    width = 0.60
    lp_x = min(ring[0], ends["lp"][0]) - 0.8
    ln_x = max(ring[2], ends["ln"][2]) + 0.8
    for low, high in (diode_tracks["lp"], cross_tracks["lp"]):
        rect(cell, METAL2, lp_x - width, low, diode.stripes[0][0], high)
    middle = ((upper[1] + lower[3]) / 2 - width / 2, (upper[1] + lower[3]) / 2 + width / 2)
    rect(cell, METAL2, join_x0, middle[0], ln_x + width, middle[1])
    for net, x, top in (("lp", lp_x - width, diode_tracks["lp"][1]), ("ln", ln_x, middle[1])):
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
        "mi_fingers": 10,    # half of MI1 in each sn well, so an even count
        "ms_width": 31.4,
        "ms_fingers": 2,
        "length": 1.0,
        "row_gap": 2.0,      # MS active top to MI active bottom; every gate bus faces it
        "clearance": 0.60,   # row to its n-well tap ring
        "well_gap": 2.0,     # sn well to sp well (NW.b1, 1.8 for different nets)
        "ptap_gap": 0.70,    # n-well to the substrate ring (NW.f1, 0.62)
        "gate_track": 0.60,  # inp on Metal2 across the gap
    }
    cell = gdstk.Cell("litvane_vi")
    length = size["length"]
    mi_finger = size["mi_width"] / size["mi_fingers"]
    ms_finger = size["ms_width"] / size["ms_fingers"]

    # three wells left to right: sn, sp, and sn again as the mirror of the first
    mi_left = alternating("MI1", size["mi_fingers"] // 2, "sn", "dn", "sn")
    ms_left = alternating("MS1", size["ms_fingers"] // 2, "sn", "sp", "sn")
    wells = [
        ("sn", "inp", mi_left, ms_left),
        ("sp", "inn", alternating("MI2", size["mi_fingers"], "sp", "dp", "sp"),
         alternating("MS2", size["ms_fingers"], "sp", "sn", "sp")),
        ("sn", "inp", (mirrored(mi_left[0]), mi_left[1]), (mirrored(ms_left[0]), ms_left[1])),
    ]

    # MS row below, MI row above, gate heads towards the gap and dummy heads outwards
    ms_y = 0.0
    mi_y = ms_finger + size["row_gap"]
    x = NWELL_OVER_NTAP
    segments = []
    for well, gate, (mi_stripes, mi_fingers), (ms_stripes, ms_fingers) in wells:
        span = max(row_width(mi_finger, length, mi_stripes, mi_fingers),
                   row_width(ms_finger, length, ms_stripes, ms_fingers))
        centre = x + RING + size["clearance"] + span / 2
        rows = []
        for finger, y, stripes, fingers, sides in (
                (mi_finger, mi_y, mi_stripes, mi_fingers, {None: "top", mi_fingers[1]: "bottom"}),
                (ms_finger, ms_y, ms_stripes, ms_fingers, {None: "bottom", ms_fingers[1]: "top"})):
            left = centre - row_width(finger, length, stripes, fingers) / 2
            rows.append(mos_row(cell, "pmos", left, y, finger, length, stripes, fingers,
                                gate_nets={None: well, fingers[1]: gate}, gate_sides=sides))
        mi_row, ms_row = rows

        # n-well ring on the well's own source node
        margin = size["clearance"] + RING
        ring = tap_ring(cell, "ntap", centre - span / 2 - margin, ms_row.bbox[1] - margin,
                        centre + span / 2 + margin, mi_row.bbox[3] + margin)
        well_box = grow(cell, NWELL, ring, NWELL_OVER_NTAP)

        # dummy gates to the ring
        for row in rows:
            for side, net, box in row.buses:
                if net == well:
                    edge = ring[3] - RING / 2 if side == "top" else ring[1] + RING / 2
                    rect(cell, METAL1, box[0], box[1], box[0] + GATE_BUS, edge)
                    rect(cell, METAL1, box[2] - GATE_BUS, box[1], box[2], edge)

        # MI and MS gate buses bridged across the gap
        (mi_bus,) = [box for _side, net, box in mi_row.buses if net == gate]
        (ms_bus,) = [box for _side, net, box in ms_row.buses if net == gate]
        bridge = rect(cell, METAL1, min(mi_bus[0], ms_bus[0]), ms_bus[1], max(mi_bus[2], ms_bus[2]), mi_bus[3])
        segments.append({"well": well, "rows": rows, "ring": ring, "nwell": well_box, "bridge": bridge})
        x = well_box[2] + size["well_gap"] + NWELL_OVER_NTAP

    # Metal2 tracks over all three wells, drains in the middle so dn and dp see alike neighbours
    left_edge = segments[0]["ring"][0]
    right_edge = segments[-1]["ring"][2]
    for index, nets in ((0, ("sn", "dn", "dp", "sp")), (1, ("sn", "sp"))):
        active = segments[0]["rows"][index].active
        for net, (low, high) in zip(nets, tracks(active[1] + 0.1, active[3] - 0.1, len(nets))):
            rect(cell, METAL2, left_edge, low, right_edge, high)
            for segment in segments:
                strap(cell, segment["rows"][index], net, low, high)
                if segment["well"] == net:
                    ring = segment["ring"]
                    for side in (ring[0], ring[2] - RING):
                        vias(cell, side, low + VIA_ENCLOSURE, side + RING, high - VIA_ENCLOSURE)
            if index == 0:
                label(cell, METAL2, net, (left_edge + right_edge) / 2, (low + high) / 2)

    # inp joins the two sn halves over the gap, inn stays on its Metal1 bridge
    middle = (ms_y + ms_finger + mi_y) / 2
    low, high = middle - size["gate_track"] / 2, middle + size["gate_track"] / 2
    first, last = segments[0]["bridge"], segments[-1]["bridge"]
    rect(cell, METAL2, first[0], low, last[2], high)
    for bridge in (first, last):
        enclosed_vias(cell, (bridge[0], low, bridge[2], high))
    label(cell, METAL2, "inp", (first[0] + first[2]) / 2, middle)
    centre_bridge = segments[1]["bridge"]
    label(cell, METAL1, "inn", (centre_bridge[0] + centre_bridge[2]) / 2, middle)

    reach = size["ptap_gap"] + RING
    wells_box = segments[0]["nwell"][:2] + segments[-1]["nwell"][2:]
    vss_ring(cell, wells_box[0] - reach, wells_box[1] - reach, wells_box[2] + reach, wells_box[3] + reach)
    return cell


# litvane_atten

def atten_row(cell, y, well, inner, size):
    """One side's units between two well-tied dummies, gate heads on the inner side.

    A unit is own-dump x2, pass x4, other-dump x4, pass x4, own-dump x2, so both dump halves share the
    pass device's centroid. Every device is named by its gate net.
    """
    own, other = ("fp", "fn") if well == "dp" else ("fn", "fp")
    half_pass = size["pass_fingers"] // 2
    half_dump = size["dump_fingers"] // 2
    nets = [well]
    devices = []
    for group in size["order"]:
        gate_pass, gate_dump = size["gates"][group]
        for gate, drain, count in ((gate_dump, own, half_dump), (gate_pass, own, half_pass),
                                   (gate_dump, other, 2 * half_dump), (gate_pass, own, half_pass),
                                   (gate_dump, own, half_dump)):
            for index in range(count):
                devices.append(gate)
                nets.append(drain if index % 2 == 0 else well)
    stripes, fingers = with_dummies(nets, devices, well)

    outer = "top" if inner == "bottom" else "bottom"
    gate_nets = {net: net for net in size["lines"]}
    gate_nets[None] = well
    sides = {net: inner for net in size["lines"]}
    sides[None] = outer
    return mos_row(cell, "pmos", 0, y, size["finger"], size["length"], stripes, fingers, gate_nets, sides)


def draw_atten():
    size = {
        "finger": 5.85,       # every pass and dump finger
        "length": 0.8,
        "pass_fingers": 8,
        "dump_fingers": 4,    # per half
        "order": ("g2", "g1", "g2", "f", "g0", "g2", "g1", "g2"),
        "gates": {"f": ("vss", "vdd"), "g0": ("pass0", "dump0"), "g1": ("pass1", "dump1"),
                  "g2": ("pass2", "dump2")},
        "lines": ("vss", "pass2", "pass1", "pass0", "dump0", "dump1", "dump2", "vdd"),
        "row_gap": 8.4,       # dn active top to dp active bottom; gate lines run here
        "line_gap": 0.40,
        "line_margin": 1.0,   # fold tracks to the nearest gate line
        "track_gap": 0.80,    # fold tracks to the well-net track between them
        "clearance": 0.60,    # row to its n-tap row
        "ptap_gap": 0.70,     # n-well to the substrate ring (NW.f1, 0.62)
        "link": 0.80,         # fp and fn joins between the rows, on Metal3
    }
    cell = gdstk.Cell("litvane_atten")

    # dn row below, dp row above, gate heads facing each other
    dn_row = atten_row(cell, 0, "dn", "top", size)
    dp_row = atten_row(cell, size["finger"] + size["row_gap"], "dp", "bottom", size)
    rows = {"dp": dp_row, "dn": dn_row}

    # n-tap row outside each well, sources and dummies straight onto it
    wells = {}
    for well, row, outer in (("dp", dp_row, "top"), ("dn", dn_row, "bottom")):
        x0, x1 = row.active[0], row.active[2]
        if outer == "top":
            tap = (x0, row.bbox[3] + size["clearance"], x1, row.bbox[3] + size["clearance"] + RING)
            wells[well] = rect(cell, NWELL, x0 - NWELL_OVER_NTAP, row.active[1] - NWELL_OVER_NTAP,
                               x1 + NWELL_OVER_NTAP, tap[3] + NWELL_OVER_NTAP)
        else:
            tap = (x0, row.bbox[1] - size["clearance"] - RING, x1, row.bbox[1] - size["clearance"])
            wells[well] = rect(cell, NWELL, x0 - NWELL_OVER_NTAP, tap[1] - NWELL_OVER_NTAP,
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
        for left, right in ((row.stripes[0][0], row.stripes[1][0]), (row.stripes[-2][0], row.stripes[-1][0])):
            rect(cell, METAL1, left - STRIPE_M1 / 2, edge, right + STRIPE_M1 / 2, far)

    # Metal2 over each row, own fold node nearest the middle and the well net between fp and fn
    row_tracks = {}
    for well, row in rows.items():
        spans = tracks(row.active[1] + 0.1, row.active[3] - 0.1, 3, size["track_gap"])
        row_tracks[well] = dict(zip(("fn", well, "fp"), spans))
        for net, (low, high) in row_tracks[well].items():
            track = strap(cell, row, net, low, high)
            if net == well or well == "dp":
                label(cell, METAL2, net, (track[0] + track[2]) / 2, (low + high) / 2)

    reach = size["ptap_gap"] + RING
    ring = vss_ring(cell, wells["dn"][0] - reach, wells["dn"][1] - reach, wells["dp"][2] + reach,
                    wells["dp"][3] + reach)

    # gate lines between the rows, vss on to both sides of the ring
    margin = size["line_margin"] - 0.1
    lines = dict(zip(size["lines"], tracks(dn_row.active[3] + margin, dp_row.active[1] - margin,
                                           len(size["lines"]), size["line_gap"])))
    start = dp_row.stripes[0][0] - 0.15
    end = dp_row.stripes[-1][0] + 0.15
    for net, (low, high) in lines.items():
        if net == "vss":
            rect(cell, METAL2, ring[0], low, ring[2], high)
            for side in (ring[0], ring[2] - RING):
                enclosed_vias(cell, (side, low, side + RING, high))
        else:
            rect(cell, METAL2, start, low, end, high)
        label(cell, METAL2, net, (start + end) / 2, (low + high) / 2)

    # facing gate buses bridged on Metal1, one via row onto their line
    upper = sorted(box for side, _net, box in dp_row.buses if side == "bottom")
    lower = sorted((box, net) for side, net, box in dn_row.buses if side == "top")
    for top_box, (bottom_box, net) in zip(upper, lower):
        assert top_box[0] == bottom_box[0] and top_box[2] == bottom_box[2], "rows out of step"
        rect(cell, METAL1, top_box[0], bottom_box[1], top_box[2], top_box[3])
        low, high = lines[net]
        enclosed_vias(cell, (top_box[0], low, top_box[2], high))

    # fp joined on the left and fn on the right, on Metal3 over the substrate ring
    for net, side in (("fp", ring[0]), ("fn", ring[2] - RING)):
        middle = side + RING / 2
        x0, x1 = middle - size["link"] / 2, middle + size["link"] / 2
        spans = [row_tracks[well][net] for well in rows]
        rect(cell, METAL3, x0, min(low for low, _high in spans), x1, max(high for _low, high in spans))
        for low, high in spans:
            rect(cell, METAL2, min(x0, start), low, max(x1, end), high)
            enclosed_vias(cell, (x0, low, x1, high), level=2)
    return cell


CELLS = {"litvane_vi": draw_vi, "litvane_atten": draw_atten, "litvane_sum": draw_sum, "litvane_load": draw_load}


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
