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
VIAS = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4", "metal5": "topvia1"}

# kit rules used below (um)
CONT, CONT_SPACE, CONT_ACTIV, CONT_POLY, CONT_GATE = 0.16, 0.18, 0.07, 0.07, 0.11
GATE_ENDCAP, HEAD_OVERLAP = 0.18, 0.07
VIA, VIA_SPACE, VIA_ARRAY_SPACE, VIA_MARGIN, VIA_END = 0.19, 0.22, 0.29, 0.06, 0.05
M1_WIDTH, MN_WIDTH = 0.21, 0.2
TIE_WIDTH = 0.5

Device = namedtuple("Device", "nets model size")
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def read_subckt(path, name):
    # sizes in um, ng and m as counts
    text = re.sub(r"\n\+", " ", "\n".join(line.split("$")[0] for line in Path(path).read_text().splitlines()))
    ports, devices, inside = None, {}, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            ports = [word for word in words[2:] if "=" not in word] if inside else ports
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "XxMm":
            nets = [word for word in words[1:] if "=" not in word]
            size = {"ng": 1}
            for key, value in (word.lower().split("=", 1) for word in words[1:] if "=" in word):
                number, unit = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", value).groups()
                number = float(number) * SCALE[unit or ""]
                size[key] = int(round(number)) if key in ("ng", "m") else round(number * 1e6, 6)
            devices[words[0]] = Device(nets[:-1], nets[-1], size)
    if ports is None:
        raise SystemExit(f"{path}: no subcircuit {name}")
    return ports, devices


# primitives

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
    cell.add(*gdstk.boolean(gdstk.rectangle(outer[:2], outer[2:]), gdstk.rectangle(inner[:2], inner[2:]), "not",
                            layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def label(cell, metal, text, x, y, pin=False):
    layer = LAYERS[metal][0]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=25))
    if pin:
        cell.add(gdstk.rectangle((snap(x - 0.1), snap(y - 0.1)), (snap(x + 0.1), snap(y + 0.1)), layer=layer, datatype=2))


def fit(low, high, size, space):
    count = int(math.floor((high - low + space) / (size + space) + 1e-6))
    if count < 1:
        return []
    # split the leftover on the grid with any odd step on the high side, so snapping never pushes a cut past low
    slack = high - low - count * size - (count - 1) * space
    first = snap(low + math.floor(slack / 2 / GRID + 1e-6) * GRID + size / 2)
    return [first + i * snap(size + space) for i in range(count)]


def cut_array(cell, layer, box, size=VIA, space=VIA_ARRAY_SPACE, margin=VIA_MARGIN):
    for x in fit(box[0] + margin, box[2] - margin, size, space):
        for y in fit(box[1] + margin, box[3] - margin, size, space):
            centered(cell, layer, x, y, size)


def via_point(cell, x, y, bottom, top, pads=None, ends=True, along="y"):
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels[:-1]:
        centered(cell, VIAS[metal], x, y, 0.42 if metal == "metal5" else VIA)
    for index, metal in enumerate(levels):
        if ends or 0 < index < len(levels) - 1:
            width, length = pads[metal] if pads else (M1_WIDTH if metal == "metal1" else MN_WIDTH, VIA + 2 * VIA_END)
            centered(cell, metal, x, y, *((length, width) if along == "x" else (width, length)))


def tie_contacts(cell, box, end=0.0):
    x0, y0, x1, y1 = box
    if x1 - x0 >= y1 - y0:
        for x in fit(x0 + CONT_ACTIV + end, x1 - CONT_ACTIV - end, CONT, CONT_SPACE):
            centered(cell, "cont", x, (y0 + y1) / 2, CONT)
    else:
        for y in fit(y0 + CONT_ACTIV + end, y1 - CONT_ACTIV - end, CONT, CONT_SPACE):
            centered(cell, "cont", (x0 + x1) / 2, y, CONT)


def tie_bar(cell, box, kind, end=0.0):
    rect(cell, "activ", *box)
    rect(cell, "metal1", *box)
    if kind == "p":
        rect(cell, "psd", box[0] - 0.1, box[1] - 0.1, box[2] + 0.1, box[3] + 0.1)
    tie_contacts(cell, box, end)


def tie_ring(cell, outer, kind, width=TIE_WIDTH):
    # a substrate tie for kind "p", a well tie for "n"; the caller draws the well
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


def fingers(cell, columns, lengths, y0, y1, head=None, implant=None):
    # the device of every block: Activ across the diffusion columns with a contact column on each, a gate
    # midway between neighbours, optionally a contacted head on each gate at head above y1 (below y0 if
    # negative), and p+ implant around it
    activ = (columns[0] - CONT / 2 - CONT_ACTIV, y0, columns[-1] + CONT / 2 + CONT_ACTIV, y1)
    rect(cell, "activ", *activ)
    cuts = fit(y0 + CONT_ACTIV, y1 - CONT_ACTIV, CONT, CONT_SPACE)
    for x in columns:
        for y in cuts:
            centered(cell, "cont", x, y, CONT)
    centres = [(left + right) / 2 for left, right in zip(columns, columns[1:])]
    edge, side = (y1, 1) if head is None or head > 0 else (y0, -1)
    ends = {y1: GATE_ENDCAP, y0: GATE_ENDCAP}
    if head is not None:
        ends[edge] = HEAD_OVERLAP
    for x, length in zip(centres, lengths):
        rect(cell, "gatpoly", x - length / 2, y0 - ends[y0], x + length / 2, y1 + ends[y1])
        if head is not None:
            width = max(length, CONT + 2 * CONT_POLY)
            rect(cell, "gatpoly", x - width / 2, edge + side * HEAD_OVERLAP, x + width / 2, edge + head + side * (CONT / 2 + CONT_POLY))
            centered(cell, "cont", x, edge + head, CONT)
    if implant:
        rect(cell, "psd", activ[0] - implant[0], y0 - implant[1], activ[2] + implant[0], y1 + implant[1])
    return cuts, centres, activ


def place(cell, source, dx=0.0, mirror=False, flip=None):
    # copy the shapes of source, moved by dx, mirrored about x = 0, or with y mapped by flip
    for polygon in source.polygons:
        points = polygon.points.copy()
        points[:, 0] = -points[:, 0] if mirror else points[:, 0] + dx
        if flip:
            points[:, 1] = flip(points[:, 1])
        cell.add(gdstk.Polygon(points.round(3), polygon.layer, polygon.datatype))


# td_switches

STRIP_METAL = 0.26
HEAD_GAP = 1.2


def finger_row(cell, x0, y0, width, length, heads, band_nets, strip_net):
    # gate pairs around the odd diffusion columns, each pair joined by a poly bar above or below the row,
    # and a Metal2 band a net across the row
    pitch = length + 2 * CONT_GATE + CONT
    strips = [snap(x0 + CONT_ACTIV + CONT / 2 + i * pitch) for i in range(2 * len(heads) + 1)]
    y1 = snap(y0 + width)
    cuts, _, _ = fingers(cell, strips, [length] * 2 * len(heads), y0, y1)
    for pair, head in enumerate(heads):
        left = strips[2 * pair + 1] - CONT / 2 - CONT_GATE - length
        right = strips[2 * pair + 1] + CONT / 2 + CONT_GATE + length
        if head == "top":
            bar = (y1 + GATE_ENDCAP, y1 + GATE_ENDCAP + CONT + 2 * CONT_POLY)
        else:
            bar = (y0 - GATE_ENDCAP - CONT - 2 * CONT_POLY, y0 - GATE_ENDCAP)
        rect(cell, "gatpoly", left, bar[0], right, bar[1])
        for x in fit(left + CONT_POLY, right - CONT_POLY, CONT, CONT_SPACE):
            centered(cell, "cont", x, (bar[0] + bar[1]) / 2, CONT)

    height = (width - 0.4 - (len(band_nets) - 1) * 0.3) / len(band_nets)
    bands = {net: (snap(y0 + 0.2 + i * (height + 0.3)), snap(y0 + 0.2 + i * (height + 0.3) + height))
             for i, net in enumerate(band_nets)}
    for index, x in enumerate(strips):
        band = bands[strip_net(index)]
        rect(cell, "metal1", x - STRIP_METAL / 2, cuts[0] - CONT / 2 - 0.05, x + STRIP_METAL / 2, cuts[-1] + CONT / 2 + 0.05)
        cut_array(cell, "via1", (x - VIA / 2 - VIA_MARGIN, band[0], x + VIA / 2 + VIA_MARGIN, band[1]), VIA, VIA_SPACE)
    for band in bands.values():
        rect(cell, "metal2", strips[0] - STRIP_METAL / 2, band[0], strips[-1] + STRIP_METAL / 2, band[1])
    return bands, (strips[0] - STRIP_METAL / 2, strips[-1] + STRIP_METAL / 2)


def gate_bus(cell, x0, x1, gap_bottom):
    box = (x0, gap_bottom + 0.2, x1, gap_bottom + HEAD_GAP - 0.2)
    rect(cell, "metal1", *box)
    return box


def straps(cell, x0, x1, nets, rows, reach, space=0.4):
    # equal Metal3 straps across x0..x1, one a net, each cut down to its band in every row
    width = (x1 - x0 - (len(nets) - 1) * space) / len(nets)
    placed = [[net, snap(x0 + i * (width + space)), snap(x0 + i * (width + space) + width)] for i, net in enumerate(nets)]
    for net, s0, s1 in placed:
        for bands in rows:
            cut_array(cell, "via2", (max(s0, reach[0]), bands[net][0], min(s1, reach[1]), bands[net][1]))
    return placed


def double_metal(cell, metal):
    # repeat every shape one level up, tied by vias on one grid so that overlaps stay legal
    merged = gdstk.boolean([p for p in cell.polygons if (p.layer, p.datatype) == LAYERS[metal]], [], "or")
    for polygon in merged:
        cell.add(gdstk.Polygon(polygon.points, *LAYERS[METALS[METALS.index(metal) + 1]]))
    pitch = snap(VIA + VIA_ARRAY_SPACE)
    for polygon in gdstk.offset(merged, -(VIA_MARGIN + VIA / 2)):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        points = [(i * pitch, j * pitch) for i in range(math.ceil(x0 / pitch), math.floor(x1 / pitch) + 1)
                  for j in range(math.ceil(y0 / pitch), math.floor(y1 / pitch) + 1)]
        for (x, y), inside in zip(points, gdstk.inside(points, [polygon])):
            if inside:
                centered(cell, VIAS[metal], x, y, VIA)


def switch_half(devices, inner, bottom):
    # the series switch on V1, left of x = -inner; the one on V2 is its mirror image
    cell = gdstk.Cell("switch_half")
    small, large = devices["XM1A"].size, devices["XM1B"].size
    finger, length = snap(small["w"] / small["ng"]), small["l"]
    if (small, large) != (devices["XM2A"].size, devices["XM2B"].size) or small["ng"] % 2 or large["ng"] % 2 \
            or abs(large["w"] / large["ng"] - finger) > 1e-6 or large["l"] != length:
        raise SystemExit("td_switches: the series switches must match, with even finger counts of one size")

    # a pairs spread evenly among b pairs, ten pairs a row, gaps alternating b (even) and a (odd)
    count_a, count, per_row = small["ng"] // 2, (small["ng"] + large["ng"]) // 2, 10
    places_a = {int((k + 0.5) * count / count_a) for k in range(count_a)}
    rows = math.ceil(count / per_row)
    pitch = finger + HEAD_GAP
    row_width = 2 * per_row * (length + 2 * CONT_GATE + CONT) + CONT + 2 * CONT_ACTIV
    x_left = snap(-inner - row_width)
    row_bands = []
    for row in range(rows):
        heads = ["bottom" if (pair in places_a) == (row % 2 == 1) else "top"
                 for pair in range(row * per_row, min(count, (row + 1) * per_row))]
        bands, reach = finger_row(cell, x_left, snap(bottom + HEAD_GAP + row * pitch), finger, length, heads,
                                  ["V1", "VOUT"], lambda i: "V1" if i % 2 else "VOUT")
        row_bands.append(bands)
    top = snap(bottom + HEAD_GAP + rows * pitch)

    # gate buses to the risers outside the array
    risers = ((x_left - 2.8, x_left - 2.0), (x_left - 1.6, x_left - 0.8))
    for gap in range(rows + 1):
        riser = risers[0] if gap % 2 else risers[1]
        bus = gate_bus(cell, riser[0], -inner, snap(bottom + gap * pitch))
        rect(cell, "metal2", riser[0], bus[1], riser[1], bus[3])
        cut_array(cell, "via1", (riser[0], bus[1], riser[1], bus[3]), VIA, VIA_SPACE)
    rect(cell, "psd", x_left - 0.3, bottom + 0.1, -inner + 0.3, top - 0.1)

    # Metal3 straps, V1 down to its collector and VOUT up to the output bus
    nets = ["V1" if i % 2 else "VOUT" for i in range(2 * int((row_width + 0.4) / 3.8))]
    placed = straps(cell, x_left + 0.3, -inner - 0.3, nets, row_bands, reach)
    return cell, dict(x_left=x_left, top=top, risers=risers, straps=placed)


def nmos_pair(cell, devices, bottom):
    # two rows of pairs centred on x = 0; pair j of row r belongs to XM1 where j + r is even
    m1 = devices["XM1"].size
    if m1 != devices["XM2"].size or m1["ng"] % 4:
        raise SystemExit("td_switches: XM1 and XM2 must match, with a finger count divisible by 4")
    finger, length, per_row = snap(m1["w"] / m1["ng"]), m1["l"], m1["ng"] // 2
    row_width = snap(2 * per_row * (length + 2 * CONT_GATE + CONT) + CONT + 2 * CONT_ACTIV)
    x0 = snap(-row_width / 2)
    x1 = snap(x0 + row_width)
    rows = []
    for row in range(2):
        owner = ["V1" if (pair + row) % 2 == 0 else "V2" for pair in range(per_row)]
        heads = ["bottom" if who == ("V2" if row == 0 else "V1") else "top" for who in owner]
        bands, reach = finger_row(cell, x0, snap(bottom + HEAD_GAP + row * (finger + HEAD_GAP)), finger, length, heads,
                                  ["V1", "VIN", "V2"] if row == 0 else ["V2", "VIN", "V1"],
                                  lambda i: "VIN" if i % 2 == 0 else owner[i // 2])
        rows.append(bands)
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
        for metal in ("metal1", "metal2", "metal3"):
            rect(cell, metal, *end)
        cut_array(cell, "via1", end)
        cut_array(cell, "via2", end)

    placed = straps(cell, x0, x1, ["V1", "VIN", "V1", "VIN", "V2", "VIN", "V2"], rows, reach)
    placed[0][1], placed[-1][2] = snap(x0 - 1.6), snap(x1 + 1.6)
    return dict(x0=x0, x1=x1, top=top, straps=placed)


def draw_switches(ports, devices):
    cell = gdstk.Cell("td_switches")
    ring = TIE_WIDTH

    # cross-coupled pair, its ring and the input bus below it
    pair = nmos_pair(cell, devices, 0.0)
    nmos_ring = (pair["x0"] - 3.0, -1.1, pair["x1"] + 3.0, pair["top"] + 1.1)
    tie_ring(cell, nmos_ring, "p")
    vin_bus = (nmos_ring[0], nmos_ring[1] - 4.0, nmos_ring[2], nmos_ring[1] - 0.6)
    rect(cell, "metal3", *vin_bus)

    # well: switches mirrored about x = 0 around a centre well tie
    collector = (nmos_ring[3] + 0.6, nmos_ring[3] + 3.6)
    guard_bottom = nmos_ring[3] + 1.2
    ntie_bottom = snap(guard_bottom + ring + 0.6 + 0.62)
    array_bottom = snap(ntie_bottom + ring + 0.4)
    half, places = switch_half(devices, 1.5, array_bottom)
    place(cell, half, mirror=True)
    place(cell, half)
    riser_a, riser_b = places["risers"]
    ntie_left = snap(riser_a[0] - 0.6 - ring)
    ntie = (ntie_left, ntie_bottom, -ntie_left, snap(places["top"] + 0.4 + ring))
    tie_ring(cell, ntie, "n")
    tie_bar(cell, (-ring / 2, ntie[1] + ring, ring / 2, ntie[3] - ring), "n", CONT_SPACE + 0.06)
    well = (ntie[0] - 0.62, ntie[1] - 0.62, ntie[2] + 0.62, ntie[3] + 0.62)
    rect(cell, "nwell", *well)
    rect(cell, "thickox", *well)
    guard = (well[0] - 0.6 - ring, guard_bottom, well[2] + 0.6 + ring, well[3] + 0.6 + ring)
    tie_ring(cell, guard, "p")

    # the pair's ring joins the guard ring through two substrate tie bars
    for x in (nmos_ring[0], nmos_ring[2] - ring):
        tie_bar(cell, (x, nmos_ring[3], x + ring, guard[1]), "p", 0.1)

    # output bus, switch straps and the collectors from the switches to the pair
    vout_bus = (guard[0], guard[3] + 0.6, guard[2], guard[3] + 4.0)
    rect(cell, "metal3", *vout_bus)
    for net, s0, s1 in places["straps"]:
        span = (array_bottom + 0.2, vout_bus[3]) if net == "VOUT" else (collector[0], places["top"] - 0.2)
        rect(cell, "metal3", s0, span[0], s1, span[1])
        rect(cell, "metal3", -s1, span[0], -s0, span[1])
    rect(cell, "metal3", places["x_left"], collector[0], -0.3, collector[1])
    rect(cell, "metal3", 0.3, collector[0], -places["x_left"], collector[1])

    # pair straps: drains up to the collectors, sources down to the input bus
    for net, s0, s1 in pair["straps"]:
        span = (vin_bus[1], pair["top"] - 0.2) if net == "VIN" else (0.2, collector[1])
        rect(cell, "metal3", s0, span[0], s1, span[1])

    # gate risers up to the top edge
    for riser, net in ((riser_a, "G1A"), (riser_b, "G1B")):
        rect(cell, "metal2", riser[0], array_bottom + 0.2, riser[1], vout_bus[3])
        rect(cell, "metal2", -riser[1], array_bottom + 0.2, -riser[0], vout_bus[3])
        label(cell, "metal2", net, (riser[0] + riser[1]) / 2, vout_bus[3] - 0.4)
        label(cell, "metal2", net.replace("1", "2"), -(riser[0] + riser[1]) / 2, vout_bus[3] - 0.4)

    # power wiring on Metal3 and Metal4 in parallel
    double_metal(cell, "metal3")
    label(cell, "metal3", "VIN", 0, (vin_bus[1] + vin_bus[3]) / 2)
    label(cell, "metal3", "VOUT", 0, (vout_bus[1] + vout_bus[3]) / 2)
    label(cell, "metal3", "V1", (places["x_left"] - 0.3) / 2, sum(collector) / 2)
    label(cell, "metal3", "V2", -(places["x_left"] - 0.3) / 2, sum(collector) / 2)
    label(cell, "metal1", "NW", 0, ntie[1] + ring / 2)
    label(cell, "metal1", "VSS", 0, guard[3] - ring / 2)
    return cell


# td_lshift

CONT_ON_POLY_TO_ACTIV = 0.14
HEAD_CLEARANCE = 0.12
COLUMN_PITCH = 0.42
STRIP_GAP = 0.84
GATE_PAD = (0.21, 0.45)
PSD_OVER_ACTIV = (0.18, 0.55)
TRACK_SPACE = 0.3

# track widths of the gate drivers' outputs, which keep a drain stub on every column
WIDE = {"GA": 0.8, "GB": 1.2}

# pmos strips, nmos strips and an optional nmos shift in columns; a strip lists nets and gates in turn
LV_GROUPS = [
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

# Metal3 tracks of each channel, top first, and the column of the Metal4 link of each net both channels carry
TRACKS = {
    "lv": [["B2", "NBX", "D", "EFB"], ["INB"], ["IN", "NBD"], ["EF"], ["SHUT", "EFN"], ["EN_FULL"], ["OPEN"]],
    "hv": [["HA", "GB", "HA2", "HB"], ["HAB", "HA1", "GA", "HB1", "HBB"], ["HB2", "D", "NBX"], ["INB", "NBD"]],
}
LINKS = {"INB": 3, "D": 6, "NBX": 40, "NBD": 46}


def gate_to_column(length):
    # keeps every terminal on the column pitch
    gap = max(CONT_GATE, COLUMN_PITCH - CONT / 2 - length / 2)
    return snap(CONT / 2 + gap + length / 2)


def strip_length(strip, devices):
    return sum(2 * gate_to_column(devices[item].size["l"]) for item in strip[1::2])


def mos_strip(cell, strip, devices, x0, edge, facing, p_type, rails, routed):
    gates = strip[1::2]
    widths = {round(devices[g].size["w"] / devices[g].size["ng"], 4) for g in gates}
    if len(widths) != 1:
        raise SystemExit(f"strip {strip}: fingers of unequal width {sorted(widths)}")
    width = snap(widths.pop())
    low, high = sorted((edge, edge - facing * width))
    gate_nets = {devices[g].nets[1] for g in gates}
    bundle = len(gates) > 1 and len(gate_nets) == 1
    terminals = []

    columns = [x0]
    for gate in gates:
        columns.append(snap(columns[-1] + 2 * gate_to_column(devices[gate].size["l"])))
    offset = facing * (CONT_ON_POLY_TO_ACTIV + HEAD_CLEARANCE + CONT / 2)
    cuts, centres, activ = fingers(cell, columns, [devices[g].size["l"] for g in gates], low, high, offset)

    # diffusion columns
    vias = {}
    for index, net in enumerate(strip[0::2]):
        x = columns[index]
        top, bottom = max(cuts) + CONT / 2 + VIA_END, min(cuts) - CONT / 2 - VIA_END
        if net in rails:
            top, bottom = max(top, rails[net]), min(bottom, rails[net])
        elif net in routed:
            near = max(cuts) if facing > 0 else min(cuts)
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
            if net not in WIDE:
                chosen = [point for k, point in enumerate(points) if k % 3 == (len(points) // 2) % 3]
        terminals += [(net, x, y) for x, y in chosen]

    # gates, contact heads on the channel side
    head = edge + offset
    if bundle:
        rect(cell, "metal1", centres[0] - M1_WIDTH / 2, head - 0.13, centres[-1] + M1_WIDTH / 2, head + 0.13)
        x = centres[len(centres) // 2]
        via_point(cell, x, head, "metal1", "metal2")
        if gate_nets & routed:
            terminals.append((gate_nets.pop(), x, head))
        return terminals, activ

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
            near = head - facing * (CONT / 2 + VIA_END + 0.025)
            rect(cell, "metal1", x - GATE_PAD[0] / 2, near, x + GATE_PAD[0] / 2, near + facing * GATE_PAD[1])
        else:
            rect(cell, "metal1", centres[members[0]] - M1_WIDTH / 2, head - 0.13, centres[members[-1]] + M1_WIDTH / 2, head + 0.13)
            x = centres[max(members, key=lambda i: abs(i - middle))]
        via_point(cell, x, head, "metal1", "metal2")
        if net in routed:
            terminals.append((net, x, head))
    return terminals, activ


def inverter_strip(devices, name):
    drain, _, source, _ = devices[name].nets
    strip = [source]
    for finger in range(devices[name].size["ng"]):
        strip += [name, drain if finger % 2 == 0 else source]
    return strip


def pair_strip(devices, first, second):
    # ABBA for even ng, ending in AB for odd ng
    count = devices[first].size["ng"]
    if devices[second].size["ng"] != count:
        raise SystemExit(f"{first} and {second}: unequal finger counts")
    source = devices[first].nets[2]
    strip = [devices[first].nets[0]]
    for letter in "ABBA" * (count // 2) + ("AB" if count % 2 else ""):
        name = first if letter == "A" else second
        drain = devices[name].nets[0]
        if strip[-1] not in (drain, source):
            raise SystemExit(f"{first} and {second}: fingers cannot share diffusion")
        strip += [name, source if strip[-1] == drain else drain]
    return strip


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


def place_strips(groups, devices):
    # the strips of a group start together, each group after the wider side of the one before
    placed, x = [], 0.0
    for pmos, nmos, *shift in groups:
        ends = []
        for strips, p_type in ((pmos, True), (nmos, False)):
            xs = x + (0 if p_type or not shift else shift[0] * COLUMN_PITCH)
            for strip in strips:
                for index, gate in enumerate(strip[1::2]):
                    if {strip[2 * index], strip[2 * index + 2]} != {devices[gate].nets[0], devices[gate].nets[2]}:
                        raise SystemExit(f"{gate}: drawn between {strip[2 * index]} and {strip[2 * index + 2]}")
                placed.append((strip, xs, p_type))
                xs += strip_length(strip, devices) + STRIP_GAP
            ends.append(xs)
        x = max(ends)
    return placed


def draw_lshift(ports, devices):
    cell = gdstk.Cell("td_lshift")
    rows = {"lv": place_strips(LV_GROUPS, devices), "hv": place_strips(hv_groups(devices), devices)}
    drawn = [g for placed in rows.values() for strip, _, _ in placed for g in strip[1::2]]
    for name, device in devices.items():
        if drawn.count(name) != device.size["ng"]:
            raise SystemExit(f"{name}: {drawn.count(name)} fingers drawn, ng={device.size['ng']}")
    routed = {net for tracks in TRACKS.values() for track in tracks for net in track}
    finger = lambda strip: max(devices[g].size["w"] / devices[g].size["ng"] for g in strip[1::2])

    # rows bottom up: substrate ring, nmos, channel, pmos, well ring, for lv then hv
    y = TIE_WIDTH + 0.6
    plan = {}
    for domain, well_margin in (("lv", 0.35), ("hv", 0.62)):
        placed = rows[domain]
        n_edge = y + TIE_WIDTH + 0.6 + max(finger(s) for s, _, p in placed if not p)
        ring_n = (y, n_edge + 0.65 + 0.45 + TIE_WIDTH)
        heights = [max(WIDE.get(net, MN_WIDTH) for net in track) for track in TRACKS[domain]]
        channel = ring_n[1] + 0.4
        ring_p = channel + sum(heights) + TRACK_SPACE * (len(heights) + 1) + 0.4
        p_edge = ring_p + TIE_WIDTH + 1.1
        ring_p_top = p_edge + max(finger(s) for s, _, p in placed if p) + 0.95 + TIE_WIDTH
        plan[domain] = dict(ring_n=ring_n, n_edge=n_edge, channel=channel, heights=heights,
                            ring_p=(ring_p, ring_p_top), p_edge=p_edge)
        y = ring_p_top + well_margin + 1.0

    # devices
    stubs, boxes = {"lv": [], "hv": []}, {}
    for domain, placed in rows.items():
        here = plan[domain]
        for strip, x, p_type in placed:
            if p_type:
                rail = {"VIN": here["ring_p"][1] - TIE_WIDTH / 2, "VH": here["ring_p"][1] - TIE_WIDTH / 2}
                terminals, box = mos_strip(cell, strip, devices, x, here["p_edge"], -1, True, rail, routed)
            else:
                rail = {"VSS": here["ring_n"][0] + TIE_WIDTH / 2}
                terminals, box = mos_strip(cell, strip, devices, x, here["n_edge"], 1, False, rail, routed)
            stubs[domain] += terminals
            boxes.setdefault((domain, p_type), []).append(box)

    # channels: Metal3 tracks with Metal2 stubs from the rows
    links = {net: snap((column + 0.5) * COLUMN_PITCH) for net, column in LINKS.items()}
    levels = {}
    for domain, tracks in TRACKS.items():
        here = plan[domain]
        y = here["channel"] + sum(here["heights"]) + TRACK_SPACE * (len(tracks) + 1)
        levels[domain] = {}
        for track, height in zip(tracks, here["heights"]):
            y -= TRACK_SPACE + height / 2
            for net in track:
                xs = [x for other, x, _ in stubs[domain] if other == net] + ([links[net]] if net in links else [])
                width = WIDE.get(net, MN_WIDTH)
                rect(cell, "metal3", min(xs) - 0.3, y - width / 2, max(xs) + 0.3, y + width / 2)
                levels[domain][net] = (y, min(xs) - 0.3)
            y -= height / 2
        for net, x, y_device in stubs[domain]:
            level, width = levels[domain][net][0], WIDE.get(net, MN_WIDTH)
            cuts = fit(level - width / 2 + 0.005, level + width / 2 - 0.005, VIA, VIA_SPACE)
            for y in cuts:
                centered(cell, "via2", x, y, VIA)
            upward = y_device < level
            y_far = max(cuts) + VIA / 2 + VIA_END if upward else min(cuts) - VIA / 2 - VIA_END
            y_near = y_device - VIA / 2 - VIA_END if upward else y_device + VIA / 2 + VIA_END
            rect(cell, "metal2", x - MN_WIDTH / 2, y_near, x + MN_WIDTH / 2, y_far)
    for net, x in links.items():
        y0, y1 = levels["lv"][net][0], levels["hv"][net][0]
        centered(cell, "via3", x, y0, VIA)
        centered(cell, "via3", x, y1, VIA)
        rect(cell, "metal4", x - MN_WIDTH / 2, y0 - VIA / 2 - VIA_END, x + MN_WIDTH / 2, y1 + VIA / 2 + VIA_END)

    # one pSD over each pmos row, so that no notch is left between strips of unequal width
    for (domain, p_type), group in boxes.items():
        if p_type:
            dx, dy = PSD_OVER_ACTIV
            rect(cell, "psd", min(b[0] for b in group) - dx, min(b[1] for b in group) - dy,
                 max(b[2] for b in group) + dx, max(b[3] for b in group) + dy)

    # tie rings and wells, each domain as wide as its own rows
    extent = {}
    for domain, well_net, margin in (("lv", "VIN", 0.35), ("hv", "VH", 0.62)):
        group = [b for (d, _), bs in boxes.items() if d == domain for b in bs]
        left, right = min(b[0] for b in group) - 0.8 - TIE_WIDTH, max(b[2] for b in group) + 0.8 + TIE_WIDTH
        extent[domain] = (left, right)
        y0, y1 = plan[domain]["ring_n"]
        tie_ring(cell, (left, y0, right, y1), "p")
        y0, y1 = plan[domain]["ring_p"]
        tie_ring(cell, (left, y0, right, y1), "n")
        rect(cell, "nwell", left - margin, y0 - margin, right + margin, y1 + margin)
        label(cell, "metal1", well_net, left + TIE_WIDTH / 2, (y0 + y1) / 2, pin=True)
    left, right = extent["hv"]
    hv_top = plan["hv"]["ring_p"][1] + 0.62 + 0.3
    rect(cell, "thickox", left - 0.62 - 0.3, plan["hv"]["ring_n"][0] - 0.4, right + 0.62 + 0.3, hv_top)

    # outer substrate ring, joined to the inner ones at both sides
    margin = 0.62 + 0.3 + 0.6 + TIE_WIDTH
    x0 = min(e[0] for e in extent.values()) - margin
    x1 = max(e[1] for e in extent.values()) + margin
    tie_ring(cell, (x0, 0.0, x1, hv_top + 0.6 + TIE_WIDTH), "p")
    for domain, (left, right) in extent.items():
        ym = sum(plan[domain]["ring_n"]) / 2
        rect(cell, "metal1", x0, ym - 0.5, left + TIE_WIDTH, ym + 0.5)
        rect(cell, "metal1", right - TIE_WIDTH, ym - 0.5, x1, ym + 0.5)
    label(cell, "metal1", "VSS", x0 + TIE_WIDTH / 2, (hv_top + 0.6 + TIE_WIDTH) / 2, pin=True)

    # ports on their tracks
    for net in ports:
        for domain in rows:
            if net in levels[domain] and net not in links:
                y, x = levels[domain][net]
                label(cell, "metal3", net, x + 0.15, y, pin=True)
                break
    return cell


# td_wellpump

Pin = namedtuple("Pin", "net x y layer", defaults=["metal1"])

PAD = {"metal1": (0.26, 0.36), "metal2": (0.2, 0.72), "metal3": (0.2, 0.72), "metal4": (0.2, 0.72),
       "metal5": (0.62, 0.62), "topmetal1": (1.64, 1.64)}
GAP = 0.8        # between elements of a row
MARGIN = 0.8     # elements to the inner edge of their tie ring
RING = 0.5
WELL = 0.5       # n-well beyond its tie ring
GUARD = 0.6      # n-well to the substrate guard ring
PITCH = 0.6      # channel tracks
C_PITCH = 60.0   # MIM units of 58 um and their plates


def mos(cell, kind, w, l, gates, strips, far=None, far_y=None, thick=False):
    # fingers at a 1 um pitch, gate heads above the active; strips on far run down to the tie ring at far_y
    xs = [float(k) for k in range(len(gates) + 1)]
    implant = 0.4 if thick else 0.3
    _, centres, (ax0, _, ax1, _) = fingers(cell, xs, [l] * len(gates), 0, w, 0.22, (0.18, implant) if kind == "p" else None)
    pins = []
    for x, net in zip(xs, strips):
        if far is not None and net == far:
            rect(cell, "metal1", x - 0.13, far_y, x + 0.13, w)
        else:
            rect(cell, "metal1", x - 0.13, 0, x + 0.13, w)
            centered(cell, "via1", x, w - 0.145, 0.19)
            pins.append(Pin(net, x, w - 0.145))
    for g, net in zip(centres, gates):
        rect(cell, "metal1", g - 0.13, w + 0.04, g + 0.13, w + 0.45)
        centered(cell, "via1", g, w + 0.245, 0.19)
        pins.append(Pin(net, g, w + 0.245))
    if thick:
        rect(cell, "thickox", ax0 - 0.5, -0.6, ax1 + 0.5, w + 0.6)
    return pins, (ax0 - 0.2, -0.2, ax1 + 0.2, w + 0.45)


def transistor(devices, name, far):
    (drain, gate, source, _), model, size = devices[name]
    ng = size["ng"]
    strips = [source if k % 2 == 0 else drain for k in range(ng + 1)]
    return lambda cell, depth: mos(cell, "p" if "pmos" in model else "n", size["w"] / ng, size["l"], [gate] * ng,
                                   strips, far, size["w"] / ng + 0.45 - depth - RING / 2, "_hv_" in model)


def pair(devices, first, second, pattern, far):
    # crossed gates on one active, fingers in pattern order; the drains leave on Metal3 bars above it
    (d1, g1, s1, _), model, size = devices[first]
    (d2, g2, s2, _), _, _ = devices[second]
    if s1 != s2 or size != devices[second].size:
        raise SystemExit(f"{first} and {second} must match and share a source")
    w, l = size["w"] / pattern.count("A"), size["l"]
    gates = [g1 if f == "A" else g2 for f in pattern]
    shared = next(k for k in range(1, len(pattern)) if pattern[k - 1] != pattern[k]) % 2
    drain = {"A": d1, "B": d2}
    strips = [s1 if k % 2 == shared else drain[pattern[min(k, len(pattern) - 1)]] for k in range(len(pattern) + 1)]
    top = w + 1.85

    def draw(cell, depth):
        pins, box = mos(cell, "p" if "pmos" in model else "n", w, l, gates, strips, far, top - depth - RING / 2, "_hv_" in model)
        for index, net in enumerate((d1, d2)):
            y = w + 0.9 + index * 0.6
            rect(cell, "metal3", box[0], y - 0.15, box[2], y + 0.15)
            for pin in pins:
                if pin.net == net:
                    rect(cell, "metal2", pin.x - 0.1, pin.y - 0.145, pin.x + 0.1, y + 0.145)
                    centered(cell, "via2", pin.x, y, 0.19)
            pins.append(Pin(net, box[0], y, "metal3"))
        return [pin for pin in pins if pin.net not in (d1, d2) or pin.layer == "metal3"], (*box[:3], top)
    return draw


def resistor(devices, name, stripes):
    # p+ poly folded into an even number of stripes, both heads on top
    nets, size, space = devices[name].nets, devices[name].size, 0.3
    w = size["w"]
    # Magic takes l as the body's area over w, bends included, so the stripes are cut to make that l
    run = snap((size["l"] - 2 * 0.2 - (stripes - 1) * space) / stripes)

    def draw(cell, depth):
        pitch = w + space
        right = (stripes - 1) * pitch + w
        salblock = run + 0.2
        for k in range(stripes):
            rect(cell, "polyres", k * pitch, 0, k * pitch + w, salblock if k in (0, stripes - 1) else run)
        for k in range(stripes - 1):
            y = 0 if k % 2 == 0 else run - w
            rect(cell, "polyres", k * pitch, y, k * pitch + pitch + w, y + w)
        rect(cell, "salblock", -0.2, -0.2, right + 0.2, salblock)
        pins = []
        for index, k in enumerate((0, stripes - 1)):
            x = k * pitch + w / 2
            rect(cell, "gatpoly", x - w / 2, salblock, x + w / 2, salblock + 0.43)
            centered(cell, "cont", x, salblock + 0.28, 0.16)
            rect(cell, "metal1", x - 0.13, salblock + 0.15, x + 0.13, salblock + 0.51)
            centered(cell, "via1", x, salblock + 0.33, 0.19)
            pins.append(Pin(nets[index], x, salblock + 0.33))
        for layer in ("psd", "extblock"):
            rect(cell, layer, -0.38, -0.38, right + 0.38, salblock + 0.61)
        return pins, (-0.6, -0.6, right + 0.6, salblock + 0.8)
    return draw


def cap_cmim(cell, w, l, x=0.0, y=0.0):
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


def capacitor(devices, name):
    # both plates brought out on Metal5 above the upper edge
    (top, bottom), size = devices[name].nets, devices[name].size
    w, l = size["w"], size["l"]

    def draw(cell, depth):
        cap_cmim(cell, w, l)
        rect(cell, "metal5", 0.4, l, 1.4, l + 1.6)
        island = (w - 1.2, l + 1.4)
        centered(cell, "metal5", *island, 0.62)
        centered(cell, "topvia1", *island, 0.42)
        rect(cell, "topmetal1", island[0] - 0.82, l - 3.0, island[0] + 0.82, island[1] + 0.82)
        return [Pin(bottom, 0.9, l + 1.2, "metal5"), Pin(top, *island, "metal5")], (-0.6, -0.6, w + 0.6, island[1] + 0.82)
    return draw


def row(cell, draws, x, edge, up, depth):
    # elements left to right from x, each with its +y edge on the row edge, mirrored unless up
    pins, start = [], x
    for draw in draws:
        scratch = gdstk.Cell("scratch")
        found, box = draw(scratch, depth)
        dx = snap(x - box[0])
        flip = lambda y: y - box[3] + edge if up else edge + box[3] - y
        place(cell, scratch, dx, flip=flip)
        pins += [Pin(pin.net, pin.x + dx, flip(pin.y), pin.layer) for pin in found]
        x += box[2] - box[0] + GAP
    return pins, start, x - GAP


def box_of(draw):
    return draw(gdstk.Cell("scratch"), 0.0)[1]


def draw_wellpump(ports, devices):
    top = gdstk.Cell("td_wellpump")
    size = lambda name: devices[name].size
    n = lambda *names: [transistor(devices, name, "VSS") for name in names]
    p = lambda *names: [transistor(devices, name, "VIN") for name in names]

    # rows of ringed groups, phase 2 mirroring phase 1
    # each phase inverter sits on the side that uses its output, so p1b and p2b stay short
    n_groups = [
        n("XB1N", "XG1NA", "XG1NB", "XG1NC", "XP2IN", "XT1IN", "XT1N"),
        [resistor(devices, "XT1R", 10), capacitor(devices, "XT1C")],
        [pair(devices, "XN1", "XN2", "ABBA", "VSS")],
        [capacitor(devices, "XT2C"), resistor(devices, "XT2R", 10)],
        n("XT2N", "XT2IN", "XP1IN", "XG2NC", "XG2NB", "XG2NA", "XB2N"),
    ]
    p_groups = [
        (p("XB1P", "XG1PA", "XG1PB", "XG1PC", "XP2IP", "XT1IP", "XT1P"), "VIN"),
        ([pair(devices, "XP1", "XP2", "AABBBBAA", "NW")], "NW"),
        (p("XT2P", "XT2IP", "XP1IP", "XG2PC", "XG2PB", "XG2PA", "XB2P"), "VIN"),
    ]
    span = lambda group: sum(box_of(d)[2] - box_of(d)[0] for d in group) + GAP * (len(group) - 1)
    height = lambda group: max(box_of(d)[3] - box_of(d)[1] for d in group) + MARGIN

    # channel tracks, one a net, bottom first
    tracks = ["VIN", "P1", "P2", "r1", "r2", "t1b", "t2b", "m1", "m2", "u1", "u2",
              "t1", "t2", "p1b", "p2b", "d1", "d2", "B1", "B2"]
    widths = {net: 0.3 for net in ("VIN", "B1", "B2")}

    # floor plan; C1 and C2 sit in the upper row right over the pairs, with a reservoir unit in each corner
    ring_room = MARGIN + RING
    guard = MARGIN + 2 * RING + WELL + GUARD
    n_width = sum(span(group) + 2 * ring_room for group in n_groups)
    p_width = sum(span(group) + 2 * guard for group, _ in p_groups)
    p_depth = max(height(group) for group, _ in p_groups)
    unit = size("XR1")["w"]
    right = max(max(n_width, p_width) + 12.0, 2 * C_PITCH) + C_PITCH
    centre = (unit + right) / 2
    n_depths = [height(group) for group in n_groups]
    n_top = 0.6 + max(n_depths) + MARGIN + 2 * RING
    n_edge = n_top - ring_room
    channel = n_top + 0.8
    p_edge = channel + (len(tracks) - 1) * PITCH + 0.8 + guard - MARGIN
    p_top = p_edge + p_depth

    # N row
    pins_below, x = [], centre - n_width / 2
    for group, depth in zip(n_groups, n_depths):
        found, x0, x1 = row(top, group, x + ring_room, n_edge, True, depth)
        pins_below += found
        tie_ring(top, (x0 - ring_room, n_edge - depth - RING, x1 + ring_room, n_top), "p")
        x = x1 + ring_room
    n_ring = (centre - n_width / 2, 0.6, x, n_top)
    label(top, "metal1", "VSS", n_ring[0] + RING / 2, n_edge)

    # P row: two VIN wells and the NW well between them
    pins_above, x, wells = [], centre - p_width / 2, {}
    for group, net in p_groups:
        found, x0, x1 = row(top, group, x + guard, p_edge, False, p_depth)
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

    # channel: pins below rise on Metal4, pins above fall on Metal2, B1 and B2 leave at its ends
    bars = [pin for pin in pins_below + pins_above if pin.layer == "metal3"]
    x_b, x_d = n_ring[0] - 2.0, n_ring[2] + 2.0
    where = {net: channel + index * PITCH for index, net in enumerate(tracks)}
    reach = {"B1": [x_b], "B2": [x_d]}
    for pin in pins_below + pins_above:
        if pin.layer == "metal3":
            continue
        y = where[pin.net]
        if pin in pins_above:
            rect(top, "metal2", pin.x - 0.1, min(pin.y, y) - 0.145, pin.x + 0.1, max(pin.y, y) + 0.145)
            centered(top, "via2", pin.x, y, 0.19)
        else:
            if pin.layer == "metal1":
                for metal, via in (("metal2", "via2"), ("metal3", "via3")):
                    rect(top, metal, pin.x - 0.13, pin.y - 0.3, pin.x + 0.13, pin.y + 0.3)
                    centered(top, via, pin.x, pin.y, 0.19)
            else:
                centered(top, "via4", pin.x, pin.y, 0.19)
            rect(top, "metal4", pin.x - 0.1, min(pin.y, y) - 0.145, pin.x + 0.1, max(pin.y, y) + 0.145)
            centered(top, "via3", pin.x, y, 0.19)
        reach.setdefault(pin.net, []).append(pin.x)
    for net, xs in reach.items():
        width = widths.get(net, 0.2)
        rect(top, "metal3", min(xs) - 0.145, where[net] - width / 2, max(xs) + 0.145, where[net] + width / 2)
    for net in ("P1", "P2", "VIN"):
        label(top, "metal3", net, min(reach[net]), where[net])

    # upper row
    base = max(unit, p_top + guard) + 4.0
    plates = {}
    for k, name in enumerate(["XR2", "XC1", "XC2", "XR3"]):
        cap_cmim(top, size(name)["w"], size(name)["l"], k * right / 3, base)
        plates[name] = (k * right / 3, k * right / 3 + size(name)["w"])

    # x1 and x2 straps on TopMetal1, from the NMOS pair through the PMOS pair into the plates above
    offset = min(centre - pin.x for pin in bars) - 0.45
    for net, side, name in (("x1", -1, "XC1"), ("x2", 1, "XC2")):
        x = snap(centre + side * offset)
        if not plates[name][0] + 0.82 <= x <= plates[name][1] - 0.82:
            raise SystemExit(f"td_wellpump: the {net} strap misses its plate")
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
        cap_cmim(top, size(name)["w"], size(name)["l"], x0, 0.0)
        rect(top, "metal5", x0 + unit / 2 - 10.0, unit, x0 + unit / 2 + 10.0, base)
        rect(top, "topmetal1", x0 + unit / 2 - 5.0, unit - 1.0, x0 + unit / 2 + 5.0, base + 1.0)

    # well ties out to the lower reservoir units, VIN on Metal5 and NW on TopMetal1
    for ring, x_plate in zip(wells["VIN"], (unit - 0.6, right + 0.6)):
        x, y = snap((ring[0] + ring[2]) / 2), ring[3] - RING / 2
        via_point(top, x, y, "metal1", "metal5", along="x", pads=PAD)
        rect(top, "metal5", x, y - 0.5, x_plate, y + 0.5)
    ring = wells["NW"][0]
    y = ring[3] - RING / 2
    for x, x_plate in ((ring[0] + RING / 2, unit - 1.0), (ring[2] - RING / 2, right + 1.0)):
        via_point(top, x, y, "metal1", "metal5", along="x", pads=PAD)
        centered(top, "topvia1", x, y, 0.42)
        rect(top, "topmetal1", x + (0.82 if x_plate < x else -0.82), y - 1.0, x_plate, y + 1.0)
    label(top, "topmetal1", "NW", ring[0] - 2.0, y)
    return top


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
