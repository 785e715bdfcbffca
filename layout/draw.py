#!/usr/bin/env python3
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "salblock": (28, 0), "nwell": (31, 0), "mim": (36, 0), "thickox": (44, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "extblock": (111, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "polyres": (128, 0), "vmim": (129, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
TEXT = {metal: (LAYERS[metal][0], 25) for metal in METALS}
PIN = {metal: (LAYERS[metal][0], 2) for metal in METALS}
VIAS = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4", "metal5": "topvia1"}

# kit rules used below (um)
CONT, CONT_SPACE, CONT_ACTIV, CONT_POLY, CONT_GATE = 0.16, 0.18, 0.07, 0.07, 0.11
GATE_ENDCAP = 0.18
VIA, VIA_SPACE, VIA_ARRAY_SPACE, VIA_MARGIN, VIA_END = 0.19, 0.22, 0.29, 0.06, 0.05
VIA_SIZE = {"via1": VIA, "via2": VIA, "via3": VIA, "via4": VIA, "topvia1": 0.42}
M1_WIDTH, MN_WIDTH = 0.21, 0.2
TIE_WIDTH = 0.5


# schematic

Device = namedtuple("Device", "nets model size")


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match[1]) * scale[match[2]]


def read_subckt(path, name):
    """Ports and {instance: Device} of one subcircuit, with sizes in um and ng and m as counts (ng is 1 if not given)."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            if inside:
                ports = [word for word in words[2:] if "=" not in word]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "XxMm":
            nets = [word for word in words[1:] if "=" not in word]
            size = {"ng": 1}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.lower().split("=", 1)
                    number = spice_number(value)
                    size[key] = int(round(number)) if key in ("ng", "m") else round(number * 1e6, 6)
            devices[words[0]] = Device(nets[:-1], nets[-1], size)
    if ports is None:
        raise SystemExit(f"{path}: no subcircuit {name}")
    return ports, devices


# drawing primitives

def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    box = [snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))]
    if box[2] > box[0] and box[3] > box[1]:
        cell.add(gdstk.rectangle(box[:2], box[2:], *LAYERS[layer]))


def centered(cell, layer, x, y, width, height=None):
    height = width if height is None else height
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def frame(cell, layer, outer, inner):
    # layer and datatype must go by keyword: by position they land in the precision argument
    shapes = gdstk.boolean(gdstk.rectangle(outer[:2], outer[2:]), gdstk.rectangle(inner[:2], inner[2:]), "not",
                           layer=LAYERS[layer][0], datatype=LAYERS[layer][1])
    cell.add(*shapes)


def label(cell, metal, text, x, y, pin=False):
    """Port text on a metal, and with pin a 0.2 um square under it on the metal's pin layer."""
    layer, texttype = TEXT[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))
    if pin:
        layer, datatype = PIN[metal]
        cell.add(gdstk.rectangle((snap(x - 0.1), snap(y - 0.1)), (snap(x + 0.1), snap(y + 0.1)), layer=layer, datatype=datatype))


def fit(low, high, size, space):
    """Centres of as many cuts of a size as fit between low and high."""
    count = int(math.floor((high - low + space) / (size + space) + 1e-6))
    if count < 1:
        return []
    # split the leftover on the grid with any odd step on the high side, so snapping never pushes a cut past low
    slack = high - low - count * size - (count - 1) * space
    first = snap(low + math.floor(slack / 2 / GRID + 1e-6) * GRID + size / 2)
    return [first + i * snap(size + space) for i in range(count)]


def cut_array(cell, layer, box, size=CONT, space=CONT_SPACE, margin=0.0):
    x0, y0, x1, y1 = box
    for x in fit(x0 + margin, x1 - margin, size, space):
        for y in fit(y0 + margin, y1 - margin, size, space):
            centered(cell, layer, x, y, size)


def via_stack(cell, box, bottom, top):
    """Metal on every level from bottom to top over box, with a via array between each pair."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        rect(cell, metal, *box)
    for metal in levels[:-1]:
        cut_array(cell, VIAS[metal], box, VIA, VIA_ARRAY_SPACE, VIA_MARGIN)


def via_point(cell, x, y, bottom, top, pads=None, ends=True, along="y"):
    """One via a level at a point, with a landing pad on each metal.

    pads gives {metal: (width, length)}, the length along y unless along is "x", and defaults to the narrowest
    pads the rules allow. With ends false only the metals between bottom and top get a pad.
    """
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels[:-1]:
        centered(cell, VIAS[metal], x, y, VIA_SIZE[VIAS[metal]])
    for index, metal in enumerate(levels):
        if ends or 0 < index < len(levels) - 1:
            width, length = pads[metal] if pads else (M1_WIDTH if metal == "metal1" else MN_WIDTH, VIA + 2 * VIA_END)
            if along == "x":
                width, length = length, width
            centered(cell, metal, x, y, width, length)


def tie_contacts(cell, box, end=0.0):
    """One line of contacts along the longer side of box, end kept clear at both ends."""
    x0, y0, x1, y1 = box
    if x1 - x0 >= y1 - y0:
        y = (y0 + y1) / 2
        for x in fit(x0 + CONT_ACTIV + end, x1 - CONT_ACTIV - end, CONT, CONT_SPACE):
            centered(cell, "cont", x, y, CONT)
    else:
        x = (x0 + x1) / 2
        for y in fit(y0 + CONT_ACTIV + end, y1 - CONT_ACTIV - end, CONT, CONT_SPACE):
            centered(cell, "cont", x, y, CONT)


def tie_bar(cell, box, kind, end=0.0):
    """Contacted Activ and Metal1 over box, a substrate tie with pSD for kind "p" and a well tie for "n"."""
    rect(cell, "activ", *box)
    rect(cell, "metal1", *box)
    if kind == "p":
        rect(cell, "psd", box[0] - 0.1, box[1] - 0.1, box[2] + 0.1, box[3] + 0.1)
    tie_contacts(cell, box, end)


def tie_ring(cell, outer, kind, width=TIE_WIDTH):
    """Tie ring whose outer edge is the box given, of a kind as for tie_bar. The caller draws the well."""
    x0, y0, x1, y1 = outer
    inner = (x0 + width, y0 + width, x1 - width, y1 - width)
    frame(cell, "activ", outer, inner)
    frame(cell, "metal1", outer, inner)
    if kind == "p":
        frame(cell, "psd", (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1), (inner[0] + 0.1, inner[1] + 0.1, inner[2] - 0.1, inner[3] - 0.1))
    tie_contacts(cell, (x0, y0, x1, y0 + width))
    tie_contacts(cell, (x0, y1 - width, x1, y1))
    tie_contacts(cell, (x0, y0 + width, x0 + width, y1 - width), CONT_SPACE + 0.06)
    tie_contacts(cell, (x1 - width, y0 + width, x1, y1 - width), CONT_SPACE + 0.06)


def mos_row(cell, columns, y0, y1):
    """Activ from y0 to y1 across diffusion columns centred on the x given, with a contact column on each.

    The gates between the columns are left to the caller. Returns the y of the contacts, the same in every column.
    """
    rect(cell, "activ", columns[0] - CONT / 2 - CONT_ACTIV, y0, columns[-1] + CONT / 2 + CONT_ACTIV, y1)
    cuts = fit(y0 + CONT_ACTIV, y1 - CONT_ACTIV, CONT, CONT_SPACE)
    for x in columns:
        for y in cuts:
            centered(cell, "cont", x, y, CONT)
    return cuts


# td_switches

STRIP_METAL = 0.26
HEAD_GAP = 1.2


def gate_pairs(cell, x0, y0, width, length, heads):
    """Gate pairs on one active, each pair around its own drain column (the odd columns).

    heads gives, for each pair, the side where a poly bar joins its two gates. The bar takes the
    lower or upper half of a HEAD_GAP shared with the next row, under a Metal1 bus (gate_bus).
    """
    pitch = length + 2 * CONT_GATE + CONT
    strips = [snap(x0 + CONT_ACTIV + CONT / 2 + i * pitch) for i in range(2 * len(heads) + 1)]
    y1 = snap(y0 + width)
    cuts = mos_row(cell, strips, y0, y1)
    for x in strips:
        rect(cell, "metal1", x - STRIP_METAL / 2, cuts[0] - CONT / 2 - 0.05, x + STRIP_METAL / 2, cuts[-1] + CONT / 2 + 0.05)

    bar_near, bar_far = GATE_ENDCAP, GATE_ENDCAP + CONT + 2 * CONT_POLY
    for pair, head in enumerate(heads):
        drain = strips[2 * pair + 1]
        left = drain - CONT / 2 - CONT_GATE - length
        right = drain + CONT / 2 + CONT_GATE + length
        if head == "top":
            bar = (y1 + bar_near, y1 + bar_far)
            span = (y0 - GATE_ENDCAP, bar[1])
        else:
            bar = (y0 - bar_far, y0 - bar_near)
            span = (bar[0], y1 + GATE_ENDCAP)
        rect(cell, "gatpoly", left, span[0], left + length, span[1])
        rect(cell, "gatpoly", right - length, span[0], right, span[1])
        rect(cell, "gatpoly", left, bar[0], right, bar[1])
        y = (bar[0] + bar[1]) / 2
        for x in fit(left + CONT_POLY, right - CONT_POLY, CONT, CONT_SPACE):
            centered(cell, "cont", x, y, CONT)
    return strips


def gate_bus(cell, x0, x1, gap_bottom):
    """Metal1 over the head bars in one gap between rows."""
    box = (x0, gap_bottom + 0.2, x1, gap_bottom + HEAD_GAP - 0.2)
    rect(cell, "metal1", *box)
    return box


def strip_vias(cell, x, band):
    cut_array(cell, "via1", (x - VIA / 2 - VIA_MARGIN, band[0], x + VIA / 2 + VIA_MARGIN, band[1]), VIA, VIA_SPACE, VIA_MARGIN)


def bands(y0, width, count, margin=0.2, space=0.3):
    """Metal2 bands across a row's active, bottom first."""
    height = (width - 2 * margin - (count - 1) * space) / count
    return [(snap(y0 + margin + i * (height + space)), snap(y0 + margin + i * (height + space) + height))
            for i in range(count)]


def straps(x0, x1, nets, space=0.4):
    """Equal vertical straps across x0..x1, one a net."""
    width = (x1 - x0 - (len(nets) - 1) * space) / len(nets)
    return [(net, snap(x0 + i * (width + space)), snap(x0 + i * (width + space) + width)) for i, net in enumerate(nets)]


def double_metal(cell, metal):
    """Repeat every shape of a metal one level up, tied by vias on one grid so that overlaps stay legal."""
    upper = METALS[METALS.index(metal) + 1]
    layer, datatype = LAYERS[metal]
    shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
    merged = gdstk.boolean(shapes, [], "or")
    for polygon in merged:
        cell.add(gdstk.Polygon(polygon.points, *LAYERS[upper]))
    inset = gdstk.offset(merged, -(VIA_MARGIN + VIA / 2))
    pitch = snap(VIA + VIA_ARRAY_SPACE)
    for polygon in inset:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        points = [(i * pitch, j * pitch) for i in range(math.ceil(x0 / pitch), math.floor(x1 / pitch) + 1)
                  for j in range(math.ceil(y0 / pitch), math.floor(y1 / pitch) + 1)]
        for (x, y), inside in zip(points, gdstk.inside(points, [polygon])):
            if inside:
                centered(cell, VIAS[metal], x, y, VIA)


def switch_half(devices, inner, bottom):
    """Series switch on V1, left of x = -inner; the switch on V2 is its mirror image."""
    cell = gdstk.Cell("switch_half")
    small, large = devices["XM1A"].size, devices["XM1B"].size
    if (small, large) != (devices["XM2A"].size, devices["XM2B"].size):
        raise SystemExit("td_switches: the two series switches must match")
    finger = snap(small["w"] / small["ng"])
    length = small["l"]
    if abs(large["w"] / large["ng"] - finger) > 1e-6 or large["l"] != length:
        raise SystemExit("td_switches: segments a and b must share finger width and length")
    if small["ng"] % 2 or large["ng"] % 2:
        raise SystemExit("td_switches: each segment needs an even finger count")

    # a pairs spread evenly among b pairs, ten pairs a row
    count_a, count = small["ng"] // 2, (small["ng"] + large["ng"]) // 2
    places_a = {int((k + 0.5) * count / count_a) for k in range(count_a)}
    per_row = 10
    rows = math.ceil(count / per_row)
    pitch = finger + HEAD_GAP
    row_width = 2 * per_row * (length + 2 * CONT_GATE + CONT) + CONT + 2 * CONT_ACTIV
    x_right = -inner
    x_left = snap(x_right - row_width)

    # rows, gaps alternating b (even) and a (odd)
    strip_bands = []
    for row in range(rows):
        y = snap(bottom + HEAD_GAP + row * pitch)
        pairs = list(range(row * per_row, min(count, (row + 1) * per_row)))
        below_is_a = row % 2 == 1
        heads = ["bottom" if (pair in places_a) == below_is_a else "top" for pair in pairs]
        strips = gate_pairs(cell, x_left, y, finger, length, heads)
        drain_band, source_band = bands(y, finger, 2)
        for i, x in enumerate(strips):
            strip_vias(cell, x, drain_band if i % 2 else source_band)
        for band in (drain_band, source_band):
            rect(cell, "metal2", strips[0] - STRIP_METAL / 2, band[0], strips[-1] + STRIP_METAL / 2, band[1])
        strip_bands.append((drain_band, source_band))
    top = snap(bottom + HEAD_GAP + rows * pitch)

    # gate buses to the risers outside the array
    riser_b = (x_left - 1.6, x_left - 0.8)
    riser_a = (x_left - 2.8, x_left - 2.0)
    for gap in range(rows + 1):
        y = snap(bottom + gap * pitch)
        riser = riser_a if gap % 2 else riser_b
        bus = gate_bus(cell, riser[0], x_right, y)
        rect(cell, "metal2", riser[0], bus[1], riser[1], bus[3])
        cut_array(cell, "via1", (riser[0], bus[1], riser[1], bus[3]), VIA, VIA_SPACE, VIA_MARGIN)

    # pSD over the array
    rect(cell, "psd", x_left - 0.3, bottom + 0.1, x_right + 0.3, top - 0.1)

    # Metal3 straps: V1 down to its collector, VOUT up to the output bus
    strap_count = 2 * int((row_width + 0.4) / 3.8)
    nets = ["V1" if i % 2 else "VOUT" for i in range(strap_count)]
    placed = straps(x_left + 0.3, x_right - 0.3, nets)
    for net, s0, s1 in placed:
        for drain_band, source_band in strip_bands:
            band = drain_band if net == "V1" else source_band
            cut_array(cell, "via2", (s0, band[0], s1, band[1]), VIA, VIA_ARRAY_SPACE, VIA_MARGIN)
    return cell, dict(x_left=x_left, x_right=x_right, top=top, risers=(riser_a, riser_b), straps=placed)


def nmos_pair(cell, devices, bottom):
    """Cross-coupled pair, two rows of pairs in a common-centroid pattern, centred on x = 0."""
    m1, m2 = devices["XM1"].size, devices["XM2"].size
    if m1 != m2 or m1["ng"] % 4:
        raise SystemExit("td_switches: XM1 and XM2 must match, with a finger count divisible by 4")
    finger, length = snap(m1["w"] / m1["ng"]), m1["l"]
    per_row = m1["ng"] // 2
    pitch = length + 2 * CONT_GATE + CONT
    row_width = snap(2 * per_row * pitch + CONT + 2 * CONT_ACTIV)
    x0 = snap(-row_width / 2)
    x1 = snap(x0 + row_width)

    # pair j of row r belongs to XM1 where j + r is even; gaps hold XM2, XM1, XM2 gates
    rows = []
    for row in range(2):
        y = snap(bottom + HEAD_GAP + row * (finger + HEAD_GAP))
        owner = ["XM1" if (pair + row) % 2 == 0 else "XM2" for pair in range(per_row)]
        below = "XM2" if row == 0 else "XM1"
        heads = ["bottom" if who == below else "top" for who in owner]
        strips = gate_pairs(cell, x0, y, finger, length, heads)
        row_bands = dict(zip(["V1", "VIN", "V2"] if row == 0 else ["V2", "VIN", "V1"], bands(y, finger, 3)))
        for i, x in enumerate(strips):
            net = "VIN" if i % 2 == 0 else ("V1" if owner[i // 2] == "XM1" else "V2")
            strip_vias(cell, x, row_bands[net])
        for band in row_bands.values():
            rect(cell, "metal2", strips[0] - STRIP_METAL / 2, band[0], strips[-1] + STRIP_METAL / 2, band[1])
        rows.append(row_bands)
    top = snap(bottom + 3 * HEAD_GAP + 2 * finger)

    # gate buses: XM2 gates (V1) reach out to the left, XM1 gates (V2) to the right
    for gap, net in enumerate(["V1", "V2", "V1"]):
        y = snap(bottom + gap * (finger + HEAD_GAP))
        if net == "V1":
            bus = gate_bus(cell, x0 - 1.6, x1 + 0.1, y)
            end = (x0 - 1.6, bus[1], x0 - 0.4, bus[3])
        else:
            bus = gate_bus(cell, x0 - 0.1, x1 + 1.6, y)
            end = (x1 + 0.4, bus[1], x1 + 1.6, bus[3])
        via_stack(cell, end, "metal1", "metal3")

    placed = straps(x0, x1, ["V1", "VIN", "V1", "VIN", "V2", "VIN", "V2"])
    placed[0] = ("V1", snap(x0 - 1.6), placed[0][2])
    placed[-1] = ("V2", placed[-1][1], snap(x1 + 1.6))
    band_x = (x0 + CONT_ACTIV + CONT / 2 - STRIP_METAL / 2, x1 - CONT_ACTIV - CONT / 2 + STRIP_METAL / 2)
    for net, s0, s1 in placed:
        for row_bands in rows:
            band = row_bands[net]
            box = (max(s0, band_x[0]), band[0], min(s1, band_x[1]), band[1])
            cut_array(cell, "via2", box, VIA, VIA_ARRAY_SPACE, VIA_MARGIN)
    return dict(x0=x0, x1=x1, top=top, straps=placed)


def draw_switches(ports, devices):
    top_cell = gdstk.Cell("td_switches")
    ring = TIE_WIDTH

    # cross-coupled pair and its ring
    nmos_bottom = 0.0
    pair = nmos_pair(top_cell, devices, nmos_bottom)
    nmos_ring = (pair["x0"] - 3.0, nmos_bottom - 1.1, pair["x1"] + 3.0, pair["top"] + 1.1)
    tie_ring(top_cell, nmos_ring, "p")

    # input bus below the pair
    vin_bus = (nmos_ring[0], nmos_ring[1] - 4.0, nmos_ring[2], nmos_ring[1] - 0.6)
    rect(top_cell, "metal3", *vin_bus)

    # well: switches mirrored about x = 0 around a centre well tie
    collector = (nmos_ring[3] + 0.6, nmos_ring[3] + 3.6)
    guard_bottom = nmos_ring[3] + 1.2
    ntie_bottom = snap(guard_bottom + ring + 0.6 + 0.62)
    array_bottom = snap(ntie_bottom + ring + 0.4)
    half, places = switch_half(devices, 1.5, array_bottom)
    for polygon in half.polygons:
        top_cell.add(polygon.copy().mirror((0, 0), (0, 1)))
    for polygon in half.polygons:
        top_cell.add(polygon.copy())

    riser_a, riser_b = places["risers"]
    ntie_left = snap(riser_a[0] - 0.6 - ring)
    ntie = (ntie_left, ntie_bottom, -ntie_left, snap(places["top"] + 0.4 + ring))
    tie_ring(top_cell, ntie, "n")
    tie_bar(top_cell, (-ring / 2, ntie[1] + ring, ring / 2, ntie[3] - ring), "n", CONT_SPACE + 0.06)
    well = (ntie[0] - 0.62, ntie[1] - 0.62, ntie[2] + 0.62, ntie[3] + 0.62)
    rect(top_cell, "nwell", *well)
    rect(top_cell, "thickox", *well)
    guard = (well[0] - 0.6 - ring, guard_bottom, well[2] + 0.6 + ring, well[3] + 0.6 + ring)
    tie_ring(top_cell, guard, "p")

    # the pair's ring joins the guard ring through two substrate tie bars
    for x in (nmos_ring[0], nmos_ring[2] - ring):
        tie_bar(top_cell, (x, nmos_ring[3], x + ring, guard[1]), "p", 0.1)

    # output bus above the well
    vout_bus = (guard[0], guard[3] + 0.6, guard[2], guard[3] + 4.0)
    rect(top_cell, "metal3", *vout_bus)

    # switch straps, V1 on the left, V2 on the right
    for net, s0, s1 in places["straps"]:
        if net == "VOUT":
            span = (array_bottom + 0.2, vout_bus[3])
        else:
            span = (collector[0], places["top"] - 0.2)
        rect(top_cell, "metal3", s0, span[0], s1, span[1])
        rect(top_cell, "metal3", -s1, span[0], -s0, span[1])

    # collectors from the switches to the pair
    rect(top_cell, "metal3", places["x_left"], collector[0], -0.3, collector[1])
    rect(top_cell, "metal3", 0.3, collector[0], -places["x_left"], collector[1])

    # pair straps: drains up to the collectors, sources down to the input bus
    for net, s0, s1 in pair["straps"]:
        if net == "VIN":
            span = (vin_bus[1], pair["top"] - 0.2)
        else:
            span = (nmos_bottom + 0.2, collector[1])
        rect(top_cell, "metal3", s0, span[0], s1, span[1])

    # gate risers up to the top edge
    for riser, net in ((riser_a, "G1A"), (riser_b, "G1B")):
        rect(top_cell, "metal2", riser[0], array_bottom + 0.2, riser[1], vout_bus[3])
        rect(top_cell, "metal2", -riser[1], array_bottom + 0.2, -riser[0], vout_bus[3])
        label(top_cell, "metal2", net, (riser[0] + riser[1]) / 2, vout_bus[3] - 0.4)
        label(top_cell, "metal2", net.replace("1", "2"), -(riser[0] + riser[1]) / 2, vout_bus[3] - 0.4)

    # power wiring on Metal3 and Metal4 in parallel
    double_metal(top_cell, "metal3")

    # ports
    label(top_cell, "metal3", "VIN", 0, (vin_bus[1] + vin_bus[3]) / 2)
    label(top_cell, "metal3", "VOUT", 0, (vout_bus[1] + vout_bus[3]) / 2)
    label(top_cell, "metal3", "V1", (places["x_left"] - 0.3) / 2, sum(collector) / 2)
    label(top_cell, "metal3", "V2", -(places["x_left"] - 0.3) / 2, sum(collector) / 2)
    label(top_cell, "metal1", "NW", 0, ntie[1] + ring / 2)
    label(top_cell, "metal1", "VSS", 0, guard[3] - ring / 2)
    return top_cell


# td_lshift

CONT_ON_POLY_TO_ACTIV = 0.14
HEAD_CLEARANCE = 0.12
COLUMN_PITCH = 0.42
STRIP_GAP = 0.84
GATE_PAD = (0.21, 0.45)
PSD_OVER_ACTIV = (0.18, 0.55)
TRACK_SPACE = 0.3

# output track widths in um, with a drain stub on every column
WIDE = {"GA": 0.8, "GB": 1.2}

LV_GROUPS = [
    # pmos strips, nmos strips and an optional nmos shift in columns
    # a strip lists nets and gate instances in turn
    ([["VIN", "XI1P", "INB"]], [["VSS", "XI1N", "INB"]]),
    ([["VIN", "XI2P", "D"]], [["VSS", "XI2N", "D"]]),
    ([["VIN", "XCKP1", "CK1", "XCKP2", "OPEN"]], [["OPEN", "XCKN1", "VSS", "XCKN2", "OPEN"]]),
    ([["VIN", "XCKIP", "SHUT"]], [["VSS", "XCKIN", "SHUT"]]),
    ([["VIN", "XLP1", "L1", "XLP2", "EFB"]], [["EFB", "XLN2", "L2", "XLN1", "VSS"]]),
    ([["EFB", "XLFP2", "L3", "XLFP1", "VIN"]], [["EFB", "XLFN2", "L4", "XLFN1", "VSS"]], 2),
    ([["VIN", "XLKP", "EF"]], [["VSS", "XLKN", "EF"]]),
    ([["VIN", "XLIP", "EFN"]], [["VSS", "XLIN", "EFN"]]),
    ([["NBX", "XBNP1", "VIN", "XBNP2", "NBX"]], [["NBX", "XBNN1", "B1", "XBNN2", "VSS"]]),
    ([["VIN", "XBRP1", "B2", "XBRP2", "NBD", "XBRP2", "B2", "XBRP1", "VIN"]], [["NBD", "XBRN1", "VSS", "XBRN2", "NBD"]]),
]


def gate_to_column(length):
    """Centre distance from a diffusion contact column to the next gate; keeps every terminal on the column pitch."""
    gap = max(CONT_GATE, COLUMN_PITCH - CONT / 2 - length / 2)
    return snap(CONT / 2 + gap + length / 2)


def strip_length(strip, devices):
    return sum(2 * gate_to_column(devices[item].size["l"]) for item in strip[1::2])


def mos_strip(cell, strip, devices, x0, edge, facing, p_type, rails, routed, bundle=False, wide=()):
    """Diffusion strip of nets and gate instances in turn, e.g. [VIN, XI1P, INB], gate heads toward the channel.

    Columns of the nets in rails run away from the channel to rails[net]. A bundled strip of one gate net
    joins its gates on Metal1 and its drains on Metal2, and sends only a few stubs to the channel, except
    for the nets in wide, which keep a stub on every column.
    Returns the routed terminals (net, x, y of the via) and the Activ box.
    """
    gates = strip[1::2]
    widths = {round(devices[g].size["w"] / devices[g].size["ng"], 4) for g in gates}
    if len(widths) != 1:
        raise SystemExit(f"strip {strip}: fingers of unequal width {sorted(widths)}")
    width = snap(widths.pop())
    inner, outer = edge, edge - facing * width
    low, high = min(inner, outer), max(inner, outer)
    gate_nets = {devices[g].nets[1] for g in gates}
    bundle = bundle and len(gates) > 1 and len(gate_nets) == 1
    terminals = []

    x = x0
    columns = [x]
    for gate in gates:
        step = gate_to_column(devices[gate].size["l"])
        columns.append(snap(x + 2 * step))
        x += 2 * step
    centres = mos_row(cell, columns, low, high)
    activ = (columns[0] - CONT / 2 - CONT_ACTIV, low, columns[-1] + CONT / 2 + CONT_ACTIV, high)
    if p_type:
        dx, dy = PSD_OVER_ACTIV
        rect(cell, "psd", activ[0] - dx, low - dy, activ[2] + dx, high + dy)

    # diffusion columns
    vias = {}
    for index, net in enumerate(strip[0::2]):
        x = columns[index]
        top, bottom = max(centres) + CONT / 2 + VIA_END, min(centres) - CONT / 2 - VIA_END
        if net in rails:
            rail = rails[net]
            top, bottom = max(top, rail), min(bottom, rail)
        elif net in routed:
            near = max(centres) if facing > 0 else min(centres)
            via_point(cell, x, near, "metal1", "metal2")
            vias.setdefault(net, []).append((x, near))
        if top - bottom < 0.45:
            middle = (top + bottom) / 2
            top, bottom = middle + 0.225, middle - 0.225
        rect(cell, "metal1", x - M1_WIDTH / 2, bottom, x + M1_WIDTH / 2, top)
    for net, points in vias.items():
        chosen = points
        if bundle and len(points) > 1:
            near = points[0][1]
            rect(cell, "metal2", points[0][0] - 0.15, near + facing * 0.1, points[-1][0] + 0.15, near - facing * 0.3)
            if net not in wide:
                chosen = [point for k, point in enumerate(points) if k % 3 == (len(points) // 2) % 3]
        terminals += [(net, x, y) for x, y in chosen]

    # gates, contact heads on the channel side
    head = edge + facing * (CONT_ON_POLY_TO_ACTIV + HEAD_CLEARANCE + CONT / 2)
    centres = [(columns[i] + columns[i + 1]) / 2 for i in range(len(gates))]
    for x, gate in zip(centres, gates):
        length = devices[gate].size["l"]
        far = outer - facing * GATE_ENDCAP
        tip = head + facing * (CONT / 2 + CONT_POLY)
        rect(cell, "gatpoly", x - length / 2, far, x + length / 2, tip)
        head_width = max(length, CONT + 2 * CONT_POLY)
        rect(cell, "gatpoly", x - head_width / 2, edge + facing * 0.07, x + head_width / 2, tip)
        centered(cell, "cont", x, head, CONT)
    if bundle:
        rect(cell, "metal1", centres[0] - M1_WIDTH / 2, head - 0.13, centres[-1] + M1_WIDTH / 2, head + 0.13)
        x = centres[len(centres) // 2]
        via_point(cell, x, head, "metal1", "metal2")
        if gate_nets & routed:
            terminals.append((gate_nets.pop(), x, head))
    else:
        # neighbouring gates of one net share a head bar and a stub, taken at the member farther from the middle
        runs = []
        for index, gate in enumerate(gates):
            net = devices[gate].nets[1]
            if runs and runs[-1][0] == net:
                runs[-1][1].append(index)
            else:
                runs.append((net, [index]))
        middle = (len(gates) - 1) / 2
        for net, members in runs:
            if len(members) == 1:
                x = centres[members[0]]
                pad_width, pad_height = GATE_PAD
                near = head - facing * (CONT / 2 + VIA_END + 0.025)
                rect(cell, "metal1", x - pad_width / 2, near, x + pad_width / 2, near + facing * pad_height)
            else:
                rect(cell, "metal1", centres[members[0]] - M1_WIDTH / 2, head - 0.13, centres[members[-1]] + M1_WIDTH / 2, head + 0.13)
                x = centres[max(members, key=lambda i: abs(i - middle))]
            via_point(cell, x, head, "metal1", "metal2")
            if net in routed:
                terminals.append((net, x, head))
    return terminals, activ


def check_strip(strip, devices):
    for index, gate in enumerate(strip[1::2]):
        drain, _, source, _ = devices[gate].nets
        sides = {strip[2 * index], strip[2 * index + 2]}
        if sides != {drain, source}:
            raise SystemExit(f"{gate}: drawn between {sorted(sides)}, schematic has {drain} and {source}")


def inverter_strip(devices, name):
    drain, _, source, _ = devices[name].nets
    strip = [source]
    for finger in range(devices[name].size["ng"]):
        strip += [name, drain if finger % 2 == 0 else source]
    return strip


def pair_strip(devices, first, second):
    """Two devices of one source, fingers in ABBA order (common centroid) ending in AB for odd ng."""
    count = devices[first].size["ng"]
    if devices[second].size["ng"] != count:
        raise SystemExit(f"{first} and {second}: unequal finger counts")
    source = devices[first].nets[2]
    order = "ABBA" * (count // 2) + ("AB" if count % 2 else "")
    strip = [devices[first].nets[0]]
    for letter in order:
        name = first if letter == "A" else second
        drain = devices[name].nets[0]
        left = strip[-1]
        if left not in (drain, source):
            raise SystemExit(f"{first} and {second}: fingers cannot share diffusion")
        strip += [name, source if left == drain else drain]
    return strip


def assign_tracks(nets, below, above):
    """Track assignment, top track first, for nets {net: (x_min, x_max)}.

    below and above map a column to the net whose stub arrives there from the row under or over the
    channel. The net from above must get the higher track, so that the two stubs do not overlap.
    Nets fed mostly from above are taken first, which keeps the stubs short.
    """
    higher = {net: set() for net in nets}
    for column, low_net in below.items():
        high_net = above.get(column)
        if high_net and high_net != low_net:
            higher[low_net].add(high_net)
    share = {net: sum(n == net for n in below.values()) / max(1, sum(n == net for n in list(below.values()) + list(above.values())))
             for net in nets}
    tracks, placed = [], set()
    while len(placed) < len(nets):
        ready = sorted((net for net in nets if net not in placed and higher[net] <= placed), key=lambda n: (share[n], nets[n][0]))
        if not ready:
            raise SystemExit(f"channel has a constraint cycle among {sorted(set(nets) - placed)}")
        track = []
        for net in ready:
            x0, x1 = nets[net]
            if all(x1 + TRACK_SPACE + MN_WIDTH < nets[other][0] or nets[other][1] + TRACK_SPACE + MN_WIDTH < x0 for other in track):
                track.append(net)
        tracks.append(track)
        placed.update(track)
    return tracks


def plan_channel(nets, sides, widths):
    """Tracks of a channel, top first, and its height. sides: (net, x, +1 from above or -1 from below)."""
    below = {round(x / COLUMN_PITCH): net for net, x, side in sides if side < 0}
    above = {round(x / COLUMN_PITCH): net for net, x, side in sides if side > 0}
    tracks = assign_tracks(nets, below, above)
    heights = [max(widths.get(net, MN_WIDTH) for net in track) for track in tracks]
    return tracks, heights, sum(heights) + TRACK_SPACE * (len(tracks) + 1)


def channel(cell, bottom, nets, tracks, heights, stubs, links, widths):
    """Metal3 tracks over bottom for nets {net: (x_min, x_max)} and Metal2 stubs from the vias (net, x, y)
    of the rows to them; links {net: x} get a Via3 for the Metal4 that leaves the track. Returns {net: y}."""
    y = bottom + sum(heights) + TRACK_SPACE * (len(tracks) + 1)
    level = {}
    for track, height in zip(tracks, heights):
        y -= TRACK_SPACE + height / 2
        for net in track:
            width = widths.get(net, MN_WIDTH)
            x0, x1 = nets[net]
            rect(cell, "metal3", x0, y - width / 2, x1, y + width / 2)
            level[net] = y
        y -= height / 2
    for net, x, y_device in stubs:
        width = widths.get(net, MN_WIDTH)
        centres = fit(level[net] - width / 2 + 0.005, level[net] + width / 2 - 0.005, VIA, VIA_SPACE)
        for y in centres:
            centered(cell, "via2", x, y, VIA)
        upward = y_device < level[net]
        y_far = max(centres) + VIA / 2 + VIA_END if upward else min(centres) - VIA / 2 - VIA_END
        y_near = y_device - VIA / 2 - VIA_END if upward else y_device + VIA / 2 + VIA_END
        rect(cell, "metal2", x - MN_WIDTH / 2, y_near, x + MN_WIDTH / 2, y_far)
    for net, x in links.items():
        if net in level:
            centered(cell, "via3", x, level[net], VIA)
    return level


def hv_groups(devices):
    inverter = lambda name: [inverter_strip(devices, name)]
    return [
        ([pair_strip(devices, "XPA1", "XPA2")], [pair_strip(devices, "XNA1", "XNA2")]),
        (inverter("XA1P"), inverter("XA1N")),
        (inverter("XA2P"), inverter("XA2N")),
        (inverter("XA3P"), inverter("XA3N")),
        ([pair_strip(devices, "XPB1", "XPB2")], [pair_strip(devices, "XNB1", "XNB2")]),
        (inverter("XB1P"), inverter("XB1N")),
        (inverter("XB2P"), inverter("XB2N")),
        (inverter("XB3P"), inverter("XB3N")),
    ]


def place_strips(groups, devices, x_start):
    """x of every strip, P and N strips of a group starting together, everything on the column pitch."""
    placed, x = [], x_start
    for pmos, nmos, *shift in groups:
        ends = []
        for strips, p_type in ((pmos, True), (nmos, False)):
            xs = x + (0 if p_type or not shift else shift[0] * COLUMN_PITCH)
            for strip in strips:
                check_strip(strip, devices)
                placed.append((strip, xs, p_type))
                xs += strip_length(strip, devices) + STRIP_GAP
            ends.append(xs)
        x = max(ends)
    return placed, x - STRIP_GAP


def draw_lshift(ports, devices):
    cell = gdstk.Cell("td_lshift")
    finger = lambda strip: max(devices[g].size["w"] / devices[g].size["ng"] for g in strip[1::2])

    hv = hv_groups(devices)
    used = [g for group in LV_GROUPS + hv for strips in group[:2] for strip in strips for g in strip[1::2]]
    for name, device in devices.items():
        if used.count(name) != device.size["ng"]:
            raise SystemExit(f"{name}: {used.count(name)} fingers drawn, ng={device.size['ng']}")

    lv, _ = place_strips(LV_GROUPS, devices, 0.0)
    hv_placed, _ = place_strips(hv, devices, 0.0)
    rows = {"lv": lv, "hv": hv_placed}
    wells = {("lv", True): "VIN", ("hv", True): "VH", ("lv", False): "VSS", ("hv", False): "VSS"}
    for domain, placed in rows.items():
        for strip, _, p_type in placed:
            for gate in strip[1::2]:
                model = f"sg13_{domain}_{'p' if p_type else 'n'}mos"
                if devices[gate].model != model or devices[gate].nets[3] != wells[domain, p_type]:
                    raise SystemExit(f"{gate}: drawn as {model} on {wells[domain, p_type]}")

    # nets that leave their own diffusion
    count = {}
    for strip, _, _ in lv + hv_placed:
        for net in strip[0::2]:
            count[net] = count.get(net, 0) + 1
        for gate in strip[1::2]:
            net = devices[gate].nets[1]
            count[net] = count.get(net, 0) + 2
    rails = {"VIN", "VH", "VSS"}
    internal = {net for net, n in count.items() if n == 1 and net not in ports}
    routed = {net for net in count if net not in rails and net not in internal}

    # terminal columns of each domain, found by a dry run
    scratch = gdstk.Cell("scratch")
    columns, sides = {}, {"lv": [], "hv": []}
    for domain, placed in rows.items():
        for strip, x, p_type in placed:
            terminals, _ = mos_strip(scratch, strip, devices, x, 0.0, -1 if p_type else 1, p_type, {}, routed, True, WIDE)
            for net, xt, _ in terminals:
                columns.setdefault(domain, {}).setdefault(net, []).append(xt)
                sides[domain].append((net, xt, 1 if p_type else -1))

    # Metal4 links for the nets of both domains, at spaced columns inside both spans
    links, taken = {}, []
    for net in sorted(set(columns["lv"]) & set(columns["hv"])):
        lv_span = (min(columns["lv"][net]), max(columns["lv"][net]))
        hv_span = (min(columns["hv"][net]), max(columns["hv"][net]))
        x = min(max((hv_span[0] + hv_span[1]) / 2, lv_span[0]), lv_span[1])
        x = round(x / COLUMN_PITCH) * COLUMN_PITCH + COLUMN_PITCH / 2
        while any(abs(x - other) < 2 * COLUMN_PITCH for other in taken):
            x += COLUMN_PITCH
        links[net] = snap(x)
        taken.append(x)
    spans = {}
    for domain in rows:
        spans[domain] = {}
        for net, xs in columns[domain].items():
            xs = xs + ([links[net]] if net in links else [])
            spans[domain][net] = (min(xs) - 0.3, max(xs) + 0.3)
    widths = WIDE

    # vertical plan, bottom up
    y = TIE_WIDTH + 0.6
    plan = {}
    for domain, well_margin in (("lv", 0.35), ("hv", 0.62)):
        placed = rows[domain]
        n_width = max(finger(s) for s, _, p in placed if not p)
        p_width = max(finger(s) for s, _, p in placed if p)
        ring_n = y
        n_edge = ring_n + TIE_WIDTH + 0.6 + n_width
        ring_n_top = n_edge + 0.65 + 0.45 + TIE_WIDTH
        plan[domain] = {"ring_n": (ring_n, ring_n_top), "n_edge": n_edge}
        y = ring_n_top + 0.4
        plan[domain]["channel"] = y
        tracks, heights, height = plan_channel(spans[domain], sides[domain], widths)
        plan[domain]["tracks"] = (tracks, heights)
        ring_p = y + height + 0.4
        p_edge = ring_p + TIE_WIDTH + 1.1
        ring_p_top = p_edge + p_width + 0.95 + TIE_WIDTH
        plan[domain].update({"ring_p": (ring_p, ring_p_top), "p_edge": p_edge})
        y = ring_p_top + well_margin + 1.0

    # devices
    stubs = {"lv": [], "hv": []}
    boxes = {}
    for domain, placed in rows.items():
        for strip, x, p_type in placed:
            if p_type:
                rail = {"VIN": plan[domain]["ring_p"][1] - TIE_WIDTH / 2, "VH": plan[domain]["ring_p"][1] - TIE_WIDTH / 2}
                terminals, box = mos_strip(cell, strip, devices, x, plan[domain]["p_edge"], -1, True, rail, routed, True, WIDE)
            else:
                rail = {"VSS": plan[domain]["ring_n"][0] + TIE_WIDTH / 2}
                terminals, box = mos_strip(cell, strip, devices, x, plan[domain]["n_edge"], 1, False, rail, routed, True, WIDE)
            stubs[domain] += terminals
            boxes.setdefault((domain, p_type), []).append(box)

    # channels and links
    levels = {}
    for domain in rows:
        tracks, heights = plan[domain]["tracks"]
        levels[domain] = channel(cell, plan[domain]["channel"], spans[domain], tracks, heights, stubs[domain], links, widths)
    for net, x in links.items():
        y0, y1 = levels["lv"][net], levels["hv"][net]
        rect(cell, "metal4", x - MN_WIDTH / 2, y0 - VIA / 2 - VIA_END, x + MN_WIDTH / 2, y1 + VIA / 2 + VIA_END)

    # one pSD over each pmos row, so that no notch is left between strips of unequal width
    for (domain, p_type), group in boxes.items():
        if p_type:
            dx, dy = PSD_OVER_ACTIV
            rect(cell, "psd", min(b[0] for b in group) - dx, min(b[1] for b in group) - dy,
                 max(b[2] for b in group) + dx, max(b[3] for b in group) + dy)

    # tie rings and wells, each domain as wide as its own rows
    extent = {}
    for domain in rows:
        group = [b for (d, _), bs in boxes.items() if d == domain for b in bs]
        extent[domain] = (min(b[0] for b in group) - 0.8 - TIE_WIDTH, max(b[2] for b in group) + 0.8 + TIE_WIDTH)
    for domain, well_net, margin in (("lv", "VIN", 0.35), ("hv", "VH", 0.62)):
        left, right = extent[domain]
        y0, y1 = plan[domain]["ring_n"]
        tie_ring(cell, (left, y0, right, y1), "p")
        y0, y1 = plan[domain]["ring_p"]
        tie_ring(cell, (left, y0, right, y1), "n")
        rect(cell, "nwell", left - margin, y0 - margin, right + margin, y1 + margin)
        label(cell, "metal1", well_net, left + TIE_WIDTH / 2, (y0 + y1) / 2, pin=True)
    left, right = extent["hv"]
    hv_bottom = plan["hv"]["ring_n"][0] - 0.4
    hv_top = plan["hv"]["ring_p"][1] + 0.62 + 0.3
    rect(cell, "thickox", left - 0.62 - 0.3, hv_bottom, right + 0.62 + 0.3, hv_top)

    # outer substrate ring, joined to the inner ones at both sides
    margin = 0.62 + 0.3 + 0.6 + TIE_WIDTH
    x0 = min(e[0] for e in extent.values()) - margin
    x1 = max(e[1] for e in extent.values()) + margin
    y0, y1 = 0.0, hv_top + 0.6 + TIE_WIDTH
    tie_ring(cell, (x0, y0, x1, y1), "p")
    for domain in rows:
        left, right = extent[domain]
        ya, yb = plan[domain]["ring_n"]
        ym = (ya + yb) / 2
        rect(cell, "metal1", x0, ym - 0.5, left + TIE_WIDTH, ym + 0.5)
        rect(cell, "metal1", right - TIE_WIDTH, ym - 0.5, x1, ym + 0.5)
    label(cell, "metal1", "VSS", x0 + TIE_WIDTH / 2, (y0 + y1) / 2, pin=True)

    # ports on their tracks
    for net in ports:
        for domain in rows:
            if net in levels[domain] and net not in links:
                label(cell, "metal3", net, spans[domain][net][0] + 0.15, levels[domain][net], pin=True)
                break
    return cell


# td_wellpump

class Pin:
    def __init__(self, net, x, y, layer="metal1"):
        self.net, self.x, self.y, self.layer = net, x, y, layer


PAD = {"metal1": (0.26, 0.36), "metal2": (0.2, 0.72), "metal3": (0.2, 0.72), "metal4": (0.2, 0.72),
       "metal5": (0.62, 0.62), "topmetal1": (1.64, 1.64)}


def mos(cell, kind, w, l, gates, strips, far=None, far_y=None, thick=False):
    """A row of gate fingers on one active, gate heads contacted above it (+y).

    gates lists each finger's gate net and strips the nets of the ng + 1 diffusion strips between and beside them.
    Strips on the net far are strapped in Metal1 down to far_y, the tie ring; the others get a pin.
    Returns (pins, (x0, y0, x1, y1) of the drawn device).
    """
    ng = len(gates)
    assert len(strips) == ng + 1
    xs = [float(k) for k in range(ng + 1)]
    ax0, ax1 = xs[0] - 0.15, xs[-1] + 0.15
    mos_row(cell, xs, 0, w)
    pins = []
    for x, net in zip(xs, strips):
        if far is not None and net == far:
            rect(cell, "metal1", x - 0.13, far_y, x + 0.13, w)
        else:
            rect(cell, "metal1", x - 0.13, 0, x + 0.13, w)
            centered(cell, "via1", x, w - 0.145, 0.19)
            pins.append(Pin(net, x, w - 0.145))
    head = max(0.3, l)
    for k, net in enumerate(gates):
        g = xs[k] + 0.5
        rect(cell, "gatpoly", g - l / 2, -0.18, g + l / 2, w + 0.07)
        rect(cell, "gatpoly", g - head / 2, w + 0.07, g + head / 2, w + 0.37)
        centered(cell, "cont", g, w + 0.22, 0.16)
        rect(cell, "metal1", g - 0.13, w + 0.04, g + 0.13, w + 0.45)
        centered(cell, "via1", g, w + 0.245, 0.19)
        pins.append(Pin(net, g, w + 0.245))
    implant = 0.4 if thick else 0.3
    if kind == "p":
        rect(cell, "psd", ax0 - 0.18, -implant, ax1 + 0.18, w + implant)
    if thick:
        rect(cell, "thickox", ax0 - 0.5, -0.6, ax1 + 0.5, w + 0.6)
    return pins, (ax0 - 0.2, -0.2, ax1 + 0.2, w + 0.45)


def bar_straps(cell, pins, nets, y0, x0, x1, pitch=0.6, width=0.3):
    """Join the pins of each net in nets by a Metal3 bar above them (+y), one bar a net from y0 up.

    The bars run from x0 to x1. Returns (the other pins, a Pin on each bar)."""
    bars = []
    for index, net in enumerate(nets):
        y = y0 + index * pitch
        rect(cell, "metal3", x0, y - width / 2, x1, y + width / 2)
        bars.append(Pin(net, x0, y, "metal3"))
        for pin in pins:
            if pin.net == net:
                rect(cell, "metal2", pin.x - 0.1, pin.y - 0.145, pin.x + 0.1, y + 0.145)
                centered(cell, "via2", pin.x, y, 0.19)
    others = [pin for pin in pins if pin.net not in nets]
    return others, bars


def rppd(cell, w, run, stripes, space=0.3):
    """A p+ poly resistor folded into an even number of vertical stripes of the given run, both heads on top (+y).

    Returns (pins of the two heads, box)."""
    assert stripes % 2 == 0
    pitch = w + space
    right = (stripes - 1) * pitch + w
    salblock = run + 0.2
    for k in range(stripes):
        x = k * pitch
        rect(cell, "polyres", x, 0, x + w, salblock if k in (0, stripes - 1) else run)
    for k in range(stripes - 1):
        x = k * pitch
        y = 0 if k % 2 == 0 else run - w
        rect(cell, "polyres", x, y, x + pitch + w, y + w)
    rect(cell, "salblock", -0.2, -0.2, right + 0.2, salblock)
    pins = []
    for index, k in enumerate((0, stripes - 1)):
        x = k * pitch + w / 2
        rect(cell, "gatpoly", x - w / 2, salblock, x + w / 2, salblock + 0.43)
        centered(cell, "cont", x, salblock + 0.28, 0.16)
        rect(cell, "metal1", x - 0.13, salblock + 0.15, x + 0.13, salblock + 0.51)
        centered(cell, "via1", x, salblock + 0.33, 0.19)
        pins.append(Pin(index, x, salblock + 0.33))
    for layer in ("psd", "extblock"):
        rect(cell, layer, -0.38, -0.38, right + 0.38, salblock + 0.61)
    return pins, (-0.6, -0.6, right + 0.6, salblock + 0.8)


def cap_cmim(cell, w, l, x=0.0, y=0.0):
    """A MIM capacitor with its lower left corner at (x, y): MIM, Metal5 bottom plate, Vmim and TopMetal1."""
    rect(cell, "mim", x, y, x + w, y + l)
    rect(cell, "metal5", x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)
    size, space, margin = 0.42, 0.84, 0.36
    xs = fit(x + margin, x + w - margin, size, space)
    ys = fit(y + margin, y + l - margin, size, space)
    for cut_x in xs:
        for cut_y in ys:
            centered(cell, "vmim", cut_x, cut_y, size)
    reach = size / 2 + 0.42
    rect(cell, "topmetal1", max(x, xs[0] - reach), max(y, ys[0] - reach), min(x + w, xs[-1] + reach), min(y + l, ys[-1] + reach))


def cap_element(cell, w, l, top_net, bottom_net):
    """cap_cmim with both plates brought out on Metal5 above its upper edge (+y): (pins, box)."""
    cap_cmim(cell, w, l)
    tab = (0.4, l, 1.4, l + 1.6)
    rect(cell, "metal5", *tab)
    island = (w - 1.2, l + 1.4)
    centered(cell, "metal5", *island, 0.62)
    centered(cell, "topvia1", *island, 0.42)
    rect(cell, "topmetal1", island[0] - 0.82, l - 3.0, island[0] + 0.82, island[1] + 0.82)
    pins = [Pin(bottom_net, 0.9, l + 1.2, "metal5"), Pin(top_net, island[0], island[1], "metal5")]
    return pins, (-0.6, -0.6, w + 0.6, island[1] + 0.82)


def route_channel(cell, pins_below, pins_above, tracks, y0, pitch, widths, exits=()):
    """Horizontal Metal3 tracks, one a net, from y0 upward.

    Pins below the channel rise to their track on Metal4, pins above fall on Metal2; no two pins of one side
    may share a column. exits adds (net, x) points that a track must reach. Returns {net: track y}.
    """
    where = {net: y0 + index * pitch for index, net in enumerate(tracks) if net}
    reach = {net: [] for net in where}
    for pin in pins_below:
        y = where[pin.net]
        if pin.layer == "metal1":
            for metal, via in (("metal2", "via2"), ("metal3", "via3")):
                rect(cell, metal, pin.x - 0.13, pin.y - 0.3, pin.x + 0.13, pin.y + 0.3)
                centered(cell, via, pin.x, pin.y, 0.19)
        else:
            centered(cell, "via4", pin.x, pin.y, 0.19)
        rect(cell, "metal4", pin.x - 0.1, min(pin.y, y) - 0.145, pin.x + 0.1, max(pin.y, y) + 0.145)
        centered(cell, "via3", pin.x, y, 0.19)
        reach[pin.net].append(pin.x)
    for pin in pins_above:
        y = where[pin.net]
        rect(cell, "metal2", pin.x - 0.1, min(pin.y, y) - 0.145, pin.x + 0.1, max(pin.y, y) + 0.145)
        centered(cell, "via2", pin.x, y, 0.19)
        reach[pin.net].append(pin.x)
    for net, x in exits:
        reach[net].append(x)
    for net, xs in reach.items():
        width = widths.get(net, 0.2)
        y = where[net]
        if xs:
            rect(cell, "metal3", min(xs) - 0.145, y - width / 2, max(xs) + 0.145, y + width / 2)
    return where


def place_element(cell, draw, x, edge, up):
    """Copy an element drawn at the origin into cell, its left edge at x and its +y edge on the row edge.

    up keeps +y upward (a row below its channel), otherwise the element is mirrored. Returns (pins, box)."""
    scratch = gdstk.Cell("scratch")
    pins, box = draw(scratch)
    dx = snap(x - box[0])
    for polygon in scratch.polygons:
        points = polygon.points.copy()
        points[:, 0] += dx
        points[:, 1] = points[:, 1] - box[3] + edge if up else edge + box[3] - points[:, 1]
        cell.add(gdstk.Polygon(points.round(3), polygon.layer, polygon.datatype))
    moved = [Pin(pin.net, pin.x + dx, pin.y - box[3] + edge if up else edge + box[3] - pin.y, pin.layer) for pin in pins]
    height = box[3] - box[1]
    return moved, (x, edge - height if up else edge, x + box[2] - box[0], edge if up else edge + height)


GAP = 0.8        # between elements of a row
MARGIN = 0.8     # elements to the inner edge of their tie ring
RING = 0.5
WELL = 0.5       # n-well beyond its tie ring
GUARD = 0.6      # n-well to the substrate guard ring
PITCH = 0.6      # channel tracks
C_PITCH = 60.0   # MIM units of 58 um and their plates


class Block:
    def __init__(self, devices):
        self.devices = devices
        self.cell = gdstk.Cell("td_wellpump")

    def nets(self, name):
        return self.devices[name][0]

    def value(self, name, key, default=None):
        return self.devices[name][2].get(key, default)

    def transistor(self, name, far):
        nets, model, values = self.devices[name]
        drain, gate, source, _ = nets
        ng = int(values.get("ng", 1))
        w, l = values["w"] / ng, values["l"]
        strips = [source if k % 2 == 0 else drain for k in range(ng + 1)]
        kind = "p" if "pmos" in model else "n"
        thick = "_hv_" in model
        return lambda cell, depth: mos(cell, kind, w, l, [gate] * ng, strips, far, w + 0.45 - depth - RING / 2, thick)

    def pair(self, first, second, pattern, far):
        """Two transistors of equal size with crossed gates on one active, fingers in the order given (A, B)."""
        (d1, g1, s1, _), model, values = self.devices[first]
        (d2, g2, s2, _), _, _ = self.devices[second]
        assert s1 == s2 and values == self.devices[second][2]
        fingers = pattern.count("A")
        w, l = values["w"] / fingers, values["l"]
        gates = [g1 if f == "A" else g2 for f in pattern]
        # the strip between fingers of the two devices is their common source
        shared = next(k for k in range(1, len(pattern)) if pattern[k - 1] != pattern[k]) % 2
        drain = {"A": d1, "B": d2}
        strips = [s1 if k % 2 == shared else drain[pattern[min(k, len(pattern) - 1)]] for k in range(len(pattern) + 1)]
        kind = "p" if "pmos" in model else "n"
        thick = "_hv_" in model
        top = w + 1.85

        def draw(cell, depth):
            pins, box = mos(cell, kind, w, l, gates, strips, far, top - depth - RING / 2, thick)
            pins, bars = bar_straps(cell, pins, [d1, d2], w + 0.9, box[0], box[2])
            return pins + bars, (box[0], box[1], box[2], top)
        return draw

    def resistor(self, name, stripes):
        nets = self.nets(name)
        w, l = self.value(name, "w"), self.value(name, "l")
        space = 0.3
        # Magic takes l as the body's area over w, bends included, so the stripes are cut to make that l
        run = (l - 2 * 0.2 - (stripes - 1) * space) / stripes

        def draw(cell, depth):
            pins, box = rppd(cell, w, snap(run), stripes, space)
            for pin in pins:
                pin.net = nets[pin.net]
            return pins, box
        return draw

    def capacitor(self, name):
        top, bottom = self.nets(name)
        w, l = self.value(name, "w"), self.value(name, "l")
        return lambda cell, depth: cap_element(cell, w, l, top, bottom)

    def group(self, draws, x, edge, up, depth):
        """Place elements left to right from x. Returns (pins, x0, x1)."""
        pins, start = [], x
        for draw in draws:
            found, box = place_element(self.cell, lambda cell: draw(cell, depth), x, edge, up)
            pins += found
            x = box[2] + GAP
        return pins, start, x - GAP


def element_height(draw):
    pins, box = draw(gdstk.Cell("scratch"), 0.0)
    return box[3] - box[1]


def element_width(draw):
    pins, box = draw(gdstk.Cell("scratch"), 0.0)
    return box[2] - box[0]


def draw_wellpump(ports, devices):
    block = Block(devices)
    top, device, resistor = block.cell, block.transistor, block.resistor

    # rows of ringed groups, phase 2 mirroring phase 1
    # each phase inverter sits on the side that uses its output, so p1b and p2b stay short
    n_groups = [
        [device("XB1N", "VSS"), device("XG1NA", "VSS"), device("XG1NB", "VSS"), device("XG1NC", "VSS"), device("XP2IN", "VSS"), device("XT1IN", "VSS"), device("XT1N", "VSS")],
        [resistor("XT1R", 10), block.capacitor("XT1C")],
        [block.pair("XN1", "XN2", "ABBA", "VSS")],
        [block.capacitor("XT2C"), resistor("XT2R", 10)],
        [device("XT2N", "VSS"), device("XT2IN", "VSS"), device("XP1IN", "VSS"), device("XG2NC", "VSS"), device("XG2NB", "VSS"), device("XG2NA", "VSS"), device("XB2N", "VSS")],
    ]
    p_groups = [
        ([device("XB1P", "VIN"), device("XG1PA", "VIN"), device("XG1PB", "VIN"), device("XG1PC", "VIN"), device("XP2IP", "VIN"), device("XT1IP", "VIN"), device("XT1P", "VIN")], "VIN"),
        ([block.pair("XP1", "XP2", "AABBBBAA", "NW")], "NW"),
        ([device("XT2P", "VIN"), device("XT2IP", "VIN"), device("XP1IP", "VIN"), device("XG2PC", "VIN"), device("XG2PB", "VIN"), device("XG2PA", "VIN"), device("XB2P", "VIN")], "VIN"),
    ]

    def span(group):
        return sum(map(element_width, group)) + GAP * (len(group) - 1)

    ring_room = MARGIN + RING
    guard = MARGIN + 2 * RING + WELL + GUARD
    n_width = sum(span(group) + 2 * ring_room for group in n_groups)
    p_width = sum(span(group) + 2 * guard for group, _ in p_groups)
    p_depth = max(element_height(draw) for group, _ in p_groups for draw in group) + MARGIN

    # channel tracks, one a net
    tracks = ["VIN", "P1", "P2", "r1", "r2", "t1b", "t2b", "m1", "m2", "u1", "u2",
              "t1", "t2", "p1b", "p2b", "d1", "d2", "B1", "B2"]
    widths = {net: 0.3 for net in ("VIN", "B1", "B2")}

    # floor plan
    # C1 and C2 sit in the upper row right over the pairs, with a reservoir unit in each corner
    size = block.value("XR1", "w")
    logic = max(n_width, p_width) + 10.0
    right = max(logic + 2.0, 2 * C_PITCH) + C_PITCH    # left edge of the right-hand column
    centre = (size + right) / 2

    n_depths = [max(map(element_height, group)) + MARGIN for group in n_groups]
    n_top = 0.6 + max(n_depths) + MARGIN + 2 * RING
    n_edge = n_top - ring_room
    channel = n_top + 0.8
    p_edge = channel + (len(tracks) - 1) * PITCH + 0.8 + guard - MARGIN
    p_top = p_edge + p_depth

    # N row
    pins_below, x = [], centre - n_width / 2
    for group, depth in zip(n_groups, n_depths):
        found, x0, x1 = block.group(group, x + ring_room, n_edge, True, depth)
        pins_below += found
        tie_ring(top, (x0 - ring_room, n_edge - depth - RING, x1 + ring_room, n_top), "p")
        x = x1 + ring_room
    n_ring = (centre - n_width / 2, 0.6, x, n_top)
    label(top, "metal1", "VSS", n_ring[0] + RING / 2, n_edge)

    # P row: two VIN wells and the NW well between them
    pins_above, x = [], centre - p_width / 2
    wells = {}
    for group, net in p_groups:
        found, x0, x1 = block.group(group, x + guard, p_edge, False, p_depth)
        pins_above += found
        ring = (x0 - ring_room, p_edge - ring_room, x1 + ring_room, p_top + RING)
        tie_ring(top, ring, "n")
        rect(top, "nwell", ring[0] - WELL, ring[1] - WELL, ring[2] + WELL, ring[3] + WELL)
        outer = (ring[0] - WELL - GUARD - RING, ring[1] - WELL - GUARD - RING, ring[2] + WELL + GUARD + RING, ring[3] + WELL + GUARD + RING)
        tie_ring(top, outer, "p")
        wells.setdefault(net, []).append(ring)
        x = outer[2]
        if net == "VIN":
            for corner in (ring[0] + RING / 2, ring[2] - RING / 2):
                centered(top, "via1", corner, ring[1] + RING / 2, 0.19)
                pins_above.append(Pin("VIN", corner, ring[1] + RING / 2))
    p_guard = (centre - p_width / 2, outer[1], x, outer[3])

    # guard rings joined across the channel
    for x0 in (p_guard[0], p_guard[2] - RING):
        rect(top, "metal1", x0, n_top - RING, x0 + RING, p_guard[1] + RING)

    # channel, B1 and B2 leaving at its ends
    bars = [pin for pin in pins_below + pins_above if pin.layer == "metal3"]
    pins_below = [pin for pin in pins_below if pin.layer != "metal3"]
    pins_above = [pin for pin in pins_above if pin.layer != "metal3"]
    x_b, x_d = n_ring[0] - 2.0, n_ring[2] + 2.0
    where = route_channel(top, pins_below, pins_above, tracks, channel, PITCH, widths, [("B1", x_b), ("B2", x_d)])
    for net in ("P1", "P2", "VIN"):
        label(top, "metal3", net, min(pin.x for pin in pins_below + pins_above if pin.net == net), where[net])

    # upper row
    base = max(size, p_top + guard) + 4.0
    pitch = right / 3
    upper = ["XR2", "XC1", "XC2", "XR3"]
    plates = {}
    for k, name in enumerate(upper):
        cap_cmim(top, block.value(name, "w"), block.value(name, "l"), k * pitch, base)
        plates[name] = (k * pitch, k * pitch + block.value(name, "w"))

    # x1 and x2 straps on TopMetal1, from the NMOS pair through the PMOS pair into the plates above
    reach = min(centre - pin.x for pin in bars) - 0.45
    for net, side, name in (("x1", -1, "XC1"), ("x2", 1, "XC2")):
        x = snap(centre + side * reach)
        assert plates[name][0] + 0.82 <= x <= plates[name][1] - 0.82, "a strap would miss its plate"
        ys = [pin.y for pin in bars if pin.net == net]
        for y in ys:
            via_point(top, x, y, "metal3", "topmetal1", ends=False, along="x", pads=PAD)
        rect(top, "topmetal1", x - 0.82, min(ys) - 0.82, x + 0.82, base + 2.0)
        label(top, "topmetal1", net, x, base - 1.0)

    # bottom plates, up from the ends of the channel on Metal4
    for net, x in (("B1", x_b), ("B2", x_d)):
        centered(top, "via3", x, where[net], 0.19)
        rect(top, "metal4", x - 0.25, where[net] - 0.25, x + 0.25, base + 1.0)
        for y in (base + 0.3, base + 0.8):
            centered(top, "via4", x, y, 0.19)

    # lower reservoir units, joined to the upper ones at the outer edges
    for name, x0 in (("XR1", 0.0), ("XR4", right)):
        cap_cmim(top, block.value(name, "w"), block.value(name, "l"), x0, 0.0)
        rect(top, "metal5", x0 + size / 2 - 10.0, size, x0 + size / 2 + 10.0, base)
        rect(top, "topmetal1", x0 + size / 2 - 5.0, size - 1.0, x0 + size / 2 + 5.0, base + 1.0)

    # well ties out to the lower reservoir units, VIN on Metal5 and NW on TopMetal1
    for ring, x_plate in zip(wells["VIN"], (size - 0.6, right + 0.6)):
        x = snap((ring[0] + ring[2]) / 2)
        y = ring[3] - RING / 2
        via_point(top, x, y, "metal1", "metal5", along="x", pads=PAD)
        rect(top, "metal5", x, y - 0.5, x_plate, y + 0.5)
    ring = wells["NW"][0]
    y = ring[3] - RING / 2
    for x, x_plate in ((ring[0] + RING / 2, size - 1.0), (ring[2] - RING / 2, right + 1.0)):
        via_point(top, x, y, "metal1", "metal5", along="x", pads=PAD)
        centered(top, "topvia1", x, y, 0.42)
        rect(top, "topmetal1", x + (0.82 if x_plate < x else -0.82), y - 1.0, x_plate, y + 1.0)
    label(top, "topmetal1", "NW", ring[0] - 2.0, y)

    return block.cell


# blocks

BLOCKS = {"td_switches": draw_switches, "td_wellpump": draw_wellpump, "td_lshift": draw_lshift}


def main(arguments):
    folder = Path(arguments[0] if arguments else "build/layout")
    names = arguments[1:] or list(BLOCKS)
    unknown = set(names) - set(BLOCKS)
    if unknown:
        raise SystemExit(f"no drawing for {', '.join(sorted(unknown))}")
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        ports, devices = read_subckt(ROOT / "blocks" / f"{name}.spice", name)
        cell = BLOCKS[name](ports, devices)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(folder / f"{name}.gds")
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
