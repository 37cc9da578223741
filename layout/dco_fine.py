#!/usr/bin/env python3
import math
import os
import sys

import gdstk

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, M1, VIA1, M2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC, LVTN, POLYRES, URPM = (93, 44), (94, 20), (95, 20), (125, 44), (66, 13), (79, 20)
TEXT = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# cut layer: (size, space, enclosure below, enclosure above)
CUTS = {LICON: (0.17, 0.17, 0.08, 0.08), MCON: (0.17, 0.19, 0.0, 0.06), VIA1: (0.15, 0.17, 0.085, 0.085),
        VIA2: (0.2, 0.2, 0.085, 0.065), VIA3: (0.2, 0.2, 0.09, 0.065)}
METALS = [LI, M1, M2, M3, M4]
BETWEEN = {(LI, M1): MCON, (M1, M2): VIA1, (M2, M3): VIA2, (M3, M4): VIA3}

top = gdstk.Cell("dco_fine")
half = gdstk.Cell("dco_fine_half")
cell = top


def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((grid(x0), grid(x1)))
    y0, y1 = sorted((grid(y0), grid(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(layer, text, x, y):
    box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.add(gdstk.Label(text, (grid(x), grid(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def spread(low, high, size, space):
    count = max(0, math.floor((high - low + space) / (size + space) + 1e-6))
    slack = (high - low) - count * size - (count - 1) * space
    start = low + math.floor(slack / 2 / 0.005 + 1e-6) * 0.005
    return [start + index * (size + space) for index in range(count)]


def cuts(layer, x0, y0, x1, y1, enclosure=None):
    size, space, below, above = CUTS[layer]
    margin = max(below, above) if enclosure is None else enclosure
    mx, my = margin if isinstance(margin, tuple) else (margin, margin)
    xs, ys = spread(x0 + mx, x1 - mx, size, space), spread(y0 + my, y1 - my, size, space)
    if not xs or not ys:
        raise ValueError(f"no room for {layer} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
    for x in xs:
        for y in ys:
            box(layer, x, y, x + size, y + size)
    return xs[0], ys[0], xs[-1] + size, ys[-1] + size


def stack(x0, y0, x1, y1, low, high):
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last + 1):
        box(METALS[index], x0, y0, x1, y1)
    for index in range(first, last):
        cuts(BETWEEN[METALS[index], METALS[index + 1]], x0, y0, x1, y1)


# devices

def mos(x0, y0, fingers, width, length, sd, kind="n", lvt=False):
    strips = [(x0 + index * (sd + length), x0 + index * (sd + length) + sd) for index in range(fingers + 1)]
    x1 = strips[-1][1]
    box(DIFF, x0, y0, x1, y0 + width)
    box(NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    if lvt:
        box(LVTN, x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + width + 0.18)
    for left, right in strips:
        middle = (left + right) / 2
        cuts(LICON, middle - 0.085, y0, middle + 0.085, y0 + width, enclosure=(0, 0.06))
        side = 0.085 if sd < 0.4 else sd / 2 - 0.04
        box(LI, middle - side, y0 - 0.02, middle + side, y0 + width + 0.02)
    return strips


def gates(strips, y0, y1):
    for (_, left), (right, _) in zip(strips, strips[1:]):
        box(POLY, left, y0, right, y1)


def poly_contact(x0, y0, x1, y1):
    box(POLY, x0, y0, x1, y1)
    cuts(LICON, x0, y0, x1, y1, enclosure=0.08)
    box(LI, x0, y0, x1, y1)
    box(NPC, x0 - 0.1 + 0.08, y0 - 0.1 + 0.08, x1 + 0.1 - 0.08, y1 + 0.1 - 0.08)


def tap(x0, y0, x1, y1, kind="p", metal=False):
    box(TAP, x0, y0, x1, y1)
    box(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    along = (0.12, 0.085) if x1 - x0 > y1 - y0 else (0.085, 0.12)
    cuts(LICON, x0, y0, x1, y1, enclosure=along)
    box(LI, x0, y0, x1, y1)
    if metal:
        cuts(MCON, x0, y0, x1, y1, enclosure=(0.06, 0.03) if x1 - x0 > y1 - y0 else (0.03, 0.06))
        box(M1, x0, y0, x1, y1)


def ring(x0, y0, x1, y1, width=0.34, metal=True):
    tap(x0, y0, x1, y0 + width, metal=metal)
    tap(x0, y1 - width, x1, y1, metal=metal)
    for left in (x0, x1 - width):
        box(TAP, left, y0, left + width, y1)
        box(PSDM, left - 0.125, y0 - 0.125, left + width + 0.125, y1 + 0.125)
        box(LI, left, y0, left + width, y1)
        cuts(LICON, left, y0 + width + 0.1, left + width, y1 - width - 0.1, enclosure=(0.085, 0.12))
        if metal:
            box(M1, left, y0, left + width, y1)
            cuts(MCON, left, y0 + width + 0.1, left + width, y1 - width - 0.1, enclosure=(0.03, 0.06))


def xhigh(x0, yc, width, length):
    head = 2.08
    x1 = x0 + 2 * head + length
    y0, y1 = yc - width / 2, yc + width / 2
    box(POLY, x0, y0, x1, y1)
    box(POLYRES, x0 + head, y0, x1 - head, y1)
    for start, sign in ((x0 + head, -1), (x1 - head, 1)):
        end = start + sign * 2.0
        for y in spread(y0 + 0.08, y1 - 0.08, 0.19, 0.52) or [yc - 0.095]:
            box(LICON, start, y, end, y + 0.19)
        box(LI, start - sign * 0.08, y0, start + sign * head, y1)
    return (x0, x0 + head), (x1 - head, x1)


def xhigh_implants(x0, y0, x1, y1):
    box(URPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    box(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    box(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


def device(x0, y0, fingers, width, length, sd, bar, reach, up, down, lvt=False, top=M3):
    # drains are the odd strips and run to y = up, sources to y = down
    strips = mos(x0, y0, fingers, width, length, sd, "n", lvt)
    y1 = y0 + width
    if bar == "top":
        gates(strips, y0 - 0.13, y1 + 0.58)
        bar_y = (y1 + 0.25, y1 + 0.58)
    else:
        gates(strips, y0 - 0.58, y1 + 0.13)
        bar_y = (y0 - 0.58, y0 - 0.25)
    first, last = strips[0][1], strips[-1][0]
    box(POLY, first, *bar_y[:1], last, bar_y[1])
    # npc encloses each poly licon by 0.1 (licon.15), wider than the bar at its ends
    cx0, cy0, cx1, cy1 = cuts(LICON, first, bar_y[0], last, bar_y[1], enclosure=(0.05, 0.08))
    box(NPC, min(first - 0.02, cx0 - 0.1), cy0 - 0.1, max(last + 0.02, cx1 + 0.1), cy1 + 0.1)
    box(LI, min(first, reach), bar_y[0], max(last, reach), bar_y[1])
    pitch = sd + length
    for index, (left, right) in enumerate(strips):
        middle, wide = (left + right) / 2, sd - 0.08
        narrow = min(wide, pitch - 0.3)
        box(M1, middle - wide / 2, y0 - 0.02, middle + wide / 2, y1 + 0.02)
        box(M2, middle - wide / 2, y0 - 0.02, middle + wide / 2, y1 + 0.02)
        cuts(MCON, middle - wide / 2, y0 - 0.02, middle + wide / 2, y1 + 0.02, enclosure=(0.03, 0.08))
        cuts(VIA1, middle - wide / 2, y0, middle + wide / 2, y1)
        end = up if index % 2 else down
        box(M3, middle - narrow / 2, min(y0, end), middle + narrow / 2, max(y1, end))
        cuts(VIA2, middle - narrow / 2, y0, middle + narrow / 2, y1)
        if top == M4:
            box(M4, middle - narrow / 2, min(y0, end), middle + narrow / 2, max(y1, end))
            cuts(VIA3, middle - narrow / 2, y0, middle + narrow / 2, y1)
    return strips, bar_y


# bank

GROUPS = {0: (1, 0.35, 12), 1: (2, 0.69, 10.98), 2: (4, 1.41, 10.15), 3: (8, 2.85, 9.77)}
GROUPS.update({k: (16, 5.73, 9.59) for k in range(4, 19)})

# rows from the bottom; the thermometer groups fill outwards from the middle, one side then
# the other, so each run of groups keeps its centroid near the array's centre
ROWS = ["dummy", 18, 16, 14, 12, 10, 8, 6, 4, 3, 1, 0, 2, 5, 7, 9, 11, 13, 15, 17, "dummy"]

ROW = 6.6
PITCH = 1.84
PLATE = 18.0
HOLD = 33.5
SPINE = (50.5, 56.5)
ARRAY = 34.0
BUS = 9.6
EDGE = 60.0
PAIR = 196.6


def mirrored(layer, d0, y0, d1, y1):
    box(layer, -d0, y0, -d1, y1)


def tiles_of(count):
    if count == 1:
        return [(7, 1)]
    return [(column, row) for column in range(8 - count // 2, 8) for row in (0, 1)]


def plate(yb, count, dummy=False):
    yc = yb + ROW / 2
    places = tiles_of(count)
    first = min(column for column, _ in places)
    rows = sorted({row for _, row in places})
    y0 = min(yc - 0.92 + 1.84 * rows[0] - 0.64, yc - 0.2)
    y1 = yc - 0.92 + 1.84 * rows[-1] + 0.64
    d0 = PLATE + PITCH * first
    d1 = PLATE + 0.28 + 1 + PITCH * 7
    mirrored(M3, d0, y0, d1 + (1.0 if dummy else 0), y1)
    for column, row in places:
        d = PLATE + 0.14 + PITCH * column
        y = yc - 0.92 + 1.84 * row - 0.5
        box(CAPM, -d - 1, y, -d, y + 1)
        box(VIA3, -d - 0.6, y + 0.4, -d - 0.4, y + 0.6)
    for row in rows:
        y = yc - 0.92 + 1.84 * row
        mirrored(M4, d0 + 0.39, y - 0.25, SPINE[0] + 0.5, y + 0.25)
        if dummy:
            mirrored(VIA3, d1 + 0.44, y - 0.1, d1 + 0.64, y + 0.1)
    return y0, d0, d1


def hold(yb, width, length):
    # the heads' metal stays within 0.4 um of the row's middle, between the met4 strips, because
    # pa metal under sa adds to a group's weight, and the binary groups cannot share that evenly
    yc = yb + ROW / 2
    outer, inner = xhigh(-HOLD - 2 * 2.08 - length, yc, width, length)
    band = min(width / 2, 0.4)
    for x0, x1 in (outer, inner):
        cuts(MCON, x0 + 0.03, yc - band, x1 - 0.03, yc + band, enclosure=0.06)
    stack(inner[0] + 0.03, yc - 0.4, inner[1] - 0.03, yc + 0.4, M1, M3)
    stack(outer[0] + 0.03, yc - 0.4, outer[1] - 0.03, yc + 0.4, M1, M4)
    box(M4, outer[1] - 0.03, yc - 1.17, -SPINE[0] - 0.5, yc + 1.17)
    return inner


def row_half(yb, group):
    if group == "dummy":
        plate(yb, 16, dummy=True)
        return
    count, width, length = GROUPS[group]
    y0, d0, d1 = plate(yb, count)
    inner = hold(yb, width, length)
    yc = yb + ROW / 2
    box(M3, -d1 + 0.3, yc - 0.2, inner[1] - 0.5, yc + 0.2)
    pad = switch_span(count) + 0.4
    mirrored(M3, pad, yb + 0.45, d0 + 0.6, yb + 1.5)
    mirrored(M3, d0, yb + 0.45, d0 + 0.6, y0 + 0.3)
    mirrored(M2, pad, yb + 0.5, pad + 0.5, yb + 1.45)
    cuts(VIA2, -pad - 0.5, yb + 0.5, -pad, yb + 1.45)


def switch_span(count):
    return (count * 0.42 + (count - 1) * 0.27) / 2


def switch(yb, count):
    d = switch_span(count)
    x0 = -d
    box(NSDM, -d - 0.125, yb + 0.475, d + 0.125, yb + 1.45)
    for index in range(count):
        x = x0 + index * 0.69
        box(DIFF, x, yb + 0.6, x + 0.42, yb + 1.325)
        for y in (0.66, 1.095):
            box(LICON, x + 0.125, yb + y, x + 0.295, yb + y + 0.17)
            box(MCON, x + 0.125, yb + y, x + 0.295, yb + y + 0.17)
    for y in (0.66, 1.095):
        box(LI, -d + 0.045, yb + y, d - 0.045, yb + y + 0.17)
    box(M1, -d + 0.065, yb + 1.065, d - 0.065, yb + 1.295)
    box(M1, -d + 0.065, yb + 0.63, d - 0.065, yb + 0.86)
    box(POLY, -d - 0.13, yb + 0.885, d + 1.63, yb + 1.035)
    poly_contact(d + 1.3, yb + 0.795, d + 1.63, yb + 1.125)
    box(MCON, d + 1.38, yb + 0.875, d + 1.55, yb + 1.045)
    box(M1, d + 1.35, yb + 0.815, d + 1.58, yb + 2.35)

    # pa to the left plate, pb to the right one
    for sign, y in ((-1, 0.96), (1, 0.52)):
        box(M1, sign * (d + 0.4), yb + y, sign * (d + 0.9), yb + y + 0.45)
        box(M1, sign * (d - 0.1), yb + y + 0.1, sign * (d + 0.5), yb + y + 0.33)
        cuts(VIA1, min(sign * (d + 0.4), sign * (d + 0.9)), yb + y, max(sign * (d + 0.4), sign * (d + 0.9)), yb + y + 0.45)
        box(M2, sign * (d + 0.4), yb + 0.5, sign * (d + 0.9), yb + 1.45)
    return d


def inverter(yb, count, line):
    width = count * 0.15 + (count + 1) * 0.33
    x0 = -width / 2
    nmos = mos(x0, yb + 2.45, count, 0.42, 0.15, 0.33, "n")
    pmos = mos(x0, yb + 3.6, count, 0.84, 0.15, 0.33, "p")
    gates(nmos, yb + 2.32, yb + 4.57)
    box(POLY, nmos[0][1], yb + 3.0, -x0 + 0.58, yb + 3.33)
    poly_contact(-x0 + 0.25, yb + 3.0, -x0 + 0.58, yb + 3.33)
    box(MCON, -x0 + 0.33, yb + 3.08, -x0 + 0.5, yb + 3.25)
    for index, (left, right) in enumerate(nmos):
        middle = (left + right) / 2
        if index % 2:
            for y0, y1 in ((2.45 + 0.06, 2.87 - 0.06), (3.6 + 0.06, 4.44 - 0.06)):
                cuts(MCON, middle - 0.085, yb + y0, middle + 0.085, yb + y1, enclosure=0.0)
            box(M1, middle - 0.115, yb + 2.1, middle + 0.115, yb + 4.44)
        else:
            box(LI, middle - 0.085, yb + 1.9, middle + 0.085, yb + 2.6)
            box(LI, middle - 0.085, yb + 4.3, middle + 0.085, yb + 5.0)
    first = (nmos[1][0] + nmos[1][1]) / 2
    box(M1, first - 0.115, yb + 2.1, switch_span(GROUPS[line][0]) + 1.58, yb + 2.35)

    # n-well and its ties, with vdd to the left line
    box(NWELL, -4.75, yb + 3.3, 4.75, yb + 5.45)
    tap(-4.5, yb + 4.83, 4.5, yb + 5.17, kind="n", metal=True)
    box(M1, -BUS - 0.6, yb + 4.83, -4.4, yb + 5.17)
    cuts(VIA1, -BUS - 0.6, yb + 4.83, -BUS, yb + 5.17, enclosure=0.085)

    # input to its bus line
    x = BUS + 0.4 * line
    box(M1, -x0 + 0.27, yb + 3.05, x + 0.16, yb + 3.28)
    box(M1, x - 0.16, yb + 3.005, x + 0.16, yb + 3.325)
    box(VIA1, x - 0.075, yb + 3.09, x + 0.075, yb + 3.24)
    box(M2, x - 0.16, yb + 3.005, x + 0.16, yb + 3.325)
    return yb + 3.325


def pair_half():
    device(-8.6, PAIR, 8, 10, 0.15, 0.6, "top", -0.6, PAIR + 13.0, PAIR - 2.6, lvt=True)
    stack(-8.6, PAIR + 11.0, -2.0, PAIR + 13.0, M3, M4)
    stack(-SPINE[1], PAIR - 2.6, -2.0, PAIR - 0.6, M3, M4)
    mcon_pad(-0.85, PAIR + 10.25)


def mcon_pad(x, y):
    box(MCON, x - 0.085, y + 0.08, x + 0.085, y + 0.25)
    box(M1, x - 0.2, y + 0.02, x + 0.2, y + 0.31)


def bottom_half():
    _, bar = device(-37.95, 4.0, 20, 10, 0.5, 0.45, "bottom", -17.75, 0.5, 18.4)
    _, bar_sink = device(-37.95, 19.5, 20, 10, 0.5, 0.45, "bottom", -17.75, 32.3, 14.6)
    for y in (bar[0], bar_sink[0]):
        box(M1, -18.25, y, -17.75, y + 0.33)
        box(MCON, -18.085, y + 0.08, -17.915, y + 0.25)
        box(M2, -18.25, y, -17.75, y + 0.33)
        cuts(VIA1, -18.25, y, -17.75, y + 0.33, enclosure=(0.1, 0.09))
    box(M2, -18.2, 0.6, -17.8, bar_sink[1])
    cuts(VIA2, -18.2, 0.6, -17.8, 2.4, enclosure=0.1)
    box(M3, -38.2, 0.5, 0, 2.5)
    stack(-EDGE, 14.6, 0, 18.4, M3, M4)
    stack(-SPINE[1], 30.3, -18.0, 32.3, M3, M4)
    ring(-39.3, 2.7, -16.9, 30.14)
    for x in (-39.3, -16.9 - 0.44):
        stack(x, 14.6, x + 0.44, 18.4, M1, M3)


def draw():
    global cell
    cell = half

    # bank rows, spine, pair and sinks of one side
    for index, group in enumerate(ROWS):
        row_half(ARRAY + index * ROW, group)
    top_row = ARRAY + len(ROWS) * ROW
    rows = [ARRAY + index * ROW for index, group in enumerate(ROWS) if group != "dummy"]
    xhigh_implants(-HOLD - 16.16, rows[0] + 0.2, -HOLD, rows[-1] + ROW - 0.2)
    box(M4, -SPINE[1], 30.3, -SPINE[0], PAIR - 0.6)
    pair_half()
    bottom_half()
    stack(-EDGE - 0.5, 14.6, -EDGE, 18.4, M1, M3)
    box(M1, -EDGE, PAIR + 4.0, -9.6, PAIR + 4.5)

    # the half is placed twice, once mirrored about x = 0, so both sources are drawn alike
    cell = top
    top.add(gdstk.Reference(half), gdstk.Reference(half, rotation=math.pi, x_reflection=True))

    # centre column
    ends = {}
    for index, group in enumerate(ROWS):
        yb = ARRAY + index * ROW
        tap(-7.66, yb - 0.17, 7.66, yb + 0.17)
        if group == "dummy":
            continue
        count = GROUPS[group][0]
        tap(-7.66, yb + 1.73, 7.66, yb + 2.07)
        switch(yb, count)
        ends[group] = inverter(yb, count, group)
    tap(-7.66, top_row - 0.17, 7.66, top_row + 0.17)
    ring(-8.0, ARRAY - 0.51, 8.0, top_row + 0.51, metal=False)
    box(M1, -8.0, ARRAY - 0.51, 8.0, ARRAY - 0.17)
    cuts(MCON, -8.0, ARRAY - 0.51, 8.0, ARRAY - 0.17, enclosure=(0.06, 0.085))
    box(M1, -7.0, 14.6, -6.5, ARRAY - 0.17)
    stack(-7.0, 14.6, -6.5, 16.4, M1, M3)
    box(M2, -BUS - 0.6, ARRAY - 10, -BUS, top_row)
    label(M2, "vdd", -BUS - 0.3, ARRAY - 9.8)
    for group, end in ends.items():
        x = BUS + 0.4 * group
        box(M2, x - 0.07, ARRAY - 10, x + 0.07, end)
        label(M2, f"g{group}", x, ARRAY - 9.8)

    # fixed Cs: top plate on sa, bottom plate on sb
    y0 = top_row + 2.4
    box(CAPM, -8.75, y0, 8.75, y0 + 17.5)
    for x in spread(-8.35, 8.35, 0.2, 0.6):
        for y in spread(y0 + 0.4, y0 + 17.1, 0.2, 0.6):
            box(VIA3, x, y, x + 0.2, y + 0.2)
    box(M3, -8.89, y0 - 0.14, 8.89, y0 + 17.64)
    box(M3, 5.0, y0, 7.8, PAIR - 2.1)
    box(M4, -8.65, y0 + 0.1, 8.65, y0 + 17.4)
    box(M4, -7.8, y0, -5.0, PAIR - 2.1)

    # cross-coupled gates: xpaira's gate to tb in m2 low, xpairb's to ta in m2 high
    box(M2, -1.05, PAIR + 10.25, 2.6, PAIR + 10.58)
    box(VIA1, -0.925, PAIR + 10.34, -0.775, PAIR + 10.49)
    box(M2, 2.1, PAIR + 10.25, 2.6, PAIR + 11.5)
    cuts(VIA2, 2.1, PAIR + 11.05, 2.6, PAIR + 11.5, enclosure=0.085)
    box(M1, 0.68, PAIR + 10.27, 1.02, PAIR + 11.03)
    box(M2, -2.6, PAIR + 10.75, 1.05, PAIR + 11.05)
    cuts(VIA1, 0.65, PAIR + 10.75, 1.05, PAIR + 11.05, enclosure=(0.1, 0.075))
    box(M2, -2.6, PAIR + 10.75, -2.1, PAIR + 11.5)
    cuts(VIA2, -2.6, PAIR + 11.05, -2.1, PAIR + 11.5, enclosure=0.085)

    # ties and ports
    ring(-9.6, PAIR - 1.0, 9.6, PAIR + 11.6)
    label(M4, "ta", -5.3, PAIR + 12.0)
    label(M4, "tb", 5.3, PAIR + 12.0)
    label(M3, "i1", 0, 1.5)
    label(M3, "vss", 0, 16.5)
    ring(-EDGE - 0.5, -0.6, EDGE + 0.5, PAIR + 14.0, width=0.5)


if __name__ == "__main__":
    draw()
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dco_fine.gds"
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, half)
    library.write_gds(path)
