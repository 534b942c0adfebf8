#!/usr/bin/env python3
import os
import sys

from sky130 import DIFF, LI, LICON, M1, M2, M3, MCON, NPC, NSDM, NWELL, POLY, PSDM, VIA1, Layout, snap


# DEVICES
def sd_strip(draw, x0, x1, y0, y1, metal=True):
    """Licons down a diffusion strip, li over them, and mcons and met1 over all or part of it."""
    bottom, top = draw.licon_strip(x0, y0, x1, y1)
    spans = [(bottom, top)] if metal is True else (metal or [])
    for low, high in spans:
        draw.mcon_strip((x0 + x1) / 2, max(bottom, low), min(top, high))
    return bottom, top


def row(draw, x0, y0, width, lengths, strip, implant=NSDM):
    """One diffusion with a gate per length; returns strip boxes and gate x ranges."""
    strips, gates = [], []
    x = x0
    for length in lengths:
        strips.append((x, x + strip))
        gates.append((x + strip, x + strip + length))
        x += strip + length
    strips.append((x, x + strip))
    x += strip
    draw.rect(DIFF, x0, y0, x, y0 + width)
    if implant:
        draw.rect(implant, x0 - 0.125, y0 - 0.125, x + 0.125, y0 + width + 0.125)
    return strips, gates


# PAIR
PAIR_L = 0.46
PAIR_W = 6.0
PAIR_STRIP = 0.29
ORDER = "ABBABAAB"
FINGERS = 5
SIDE_NET = {"A": "lo_p", "B": "lo_n"}


def draw_pair(draw):
    """The pair's row at the origin; returns the finger list for the LOD netlist."""
    count = len(ORDER) * FINGERS
    lengths = [PAIR_L] * (count + 2)
    strips, gates = row(draw, 0, 0, PAIR_W, lengths, PAIR_STRIP)
    row_x1 = strips[-1][1]
    centre = row_x1 / 2

    # Source and drain strips, src on the even ones inside the dummies and vdd on the rest.
    # src takes met1 in the middle of the row and vdd at both ends, so that they never run side by side.
    # The straps lie symmetric about the row's middle, so that the lo_p bar above and the lo_n bar
    # below see the same metal. One via1 a strip carries its 0.15 mA against 0.29 mA a via.
    def strip_net(index):
        return "src" if index % 2 == 0 and 0 < index < count + 2 else "vdd"

    middle = PAIR_W / 2
    bands = [(0.1, 0.6), (middle - 0.25, middle + 0.25), (PAIR_W - 0.6, PAIR_W - 0.1)]
    for index, (x0, x1) in enumerate(strips):
        if strip_net(index) == "src":
            sd_strip(draw, x0, x1, 0, PAIR_W, metal=[(middle - 0.3, middle + 0.3)])
        else:
            sd_strip(draw, x0, x1, 0, PAIR_W, metal=[(0, 0.75), (PAIR_W - 0.75, PAIR_W)])

    # gates, lo_p bar above the row and lo_n below, point-symmetric about the centre
    bar_top = (PAIR_W + 0.34, PAIR_W + 0.74)
    bar_bottom = (-0.74, -0.34)
    fingers = []
    for index, (g0, g1) in enumerate(gates):
        if index in (0, count + 1):
            continue
        side = ORDER[(index - 1) // FINGERS]
        if side == "A":
            draw.rect(POLY, g0, -0.13, g1, bar_top[1])
        else:
            draw.rect(POLY, g0, bar_bottom[0], g1, PAIR_W + 0.13)
        fingers.append((side, g0, g1))
    first, last = gates[1][0], gates[count][1]
    for (y0, y1), net in ((bar_top, "lo_p"), (bar_bottom, "lo_n")):
        yc = (y0 + y1) / 2
        draw.rect(POLY, first, y0, last, y1)
        draw.rect(NPC, first - 0.1, yc - 0.185, last + 0.1, yc + 0.185)
        draw.rect(LI, first + 0.085, yc - 0.165, last - 0.085, yc + 0.165)
        for g0, g1 in gates[1:count + 1]:
            xc = (g0 + g1) / 2
            draw.rect(LICON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
            draw.rect(MCON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)

    # gate lines on met1, each leaving at its own end
    lo_p_line = (PAIR_W + 0.29, PAIR_W + 0.79)
    lo_n_line = (-0.79, -0.29)
    exit_length = 3.0
    draw.rect(M1, -exit_length, lo_p_line[0], last - 0.015, lo_p_line[1])
    draw.rect(M1, first + 0.015, lo_n_line[0], row_x1 + exit_length, lo_n_line[1])
    draw.label(M1, "lo_p", -exit_length + 0.2, sum(lo_p_line) / 2)
    draw.label(M1, "lo_n", row_x1 + exit_length - 0.2, sum(lo_n_line) / 2)

    # dummies, gate to the ring: the left one above, the right one below
    ring_box = (-0.8, -1.6, row_x1 + 0.8, PAIR_W + 1.6)
    for (g0, g1), up in ((gates[0], True), (gates[count + 1], False)):
        xc = (g0 + g1) / 2
        if up:
            draw.rect(POLY, g0, -0.13, g1, PAIR_W + 1.28)
            yc = PAIR_W + 1.1
            draw.rect(LICON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
            draw.rect(LI, xc - 0.085, yc - 0.165, xc + 0.085, ring_box[3] + 0.2)
        else:
            draw.rect(POLY, g0, -1.28, g1, PAIR_W + 0.13)
            yc = -1.1
            draw.rect(LICON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
            draw.rect(LI, xc - 0.085, ring_box[1] - 0.2, xc + 0.085, yc + 0.165)
        draw.rect(NPC, xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)

    # Poly lines from the dummy gates run outside each gate bar. Without them the lo_n bar saw
    # the tail's i_core poly 3 um away, and that coupling alone left h1 at src 38 dB under h2.
    draw.rect(POLY, gates[0][0], PAIR_W + 0.95, row_x1 - first + 0.3, PAIR_W + 1.2)
    draw.rect(POLY, first - 0.3, -1.2, gates[count + 1][1], -0.95)
    draw.ring(*ring_box)

    # met1 over the ring's top and bottom, a grounded shield between the gate lines and the tail
    for y0, y1 in ((ring_box[1] - 0.41, ring_box[1]), (ring_box[3], ring_box[3] + 0.41)):
        draw.rect(M1, ring_box[0] - 0.41, y0 + 0.04, ring_box[2] + 0.41, y1 - 0.04)
        draw.cuts(MCON, 0.17, 0.36, ring_box[0], y0 + 0.08, ring_box[2], y1 - 0.08)

    # met2 straps over the row: vdd, src, vdd
    spine = (-2.2, -1.4)
    spines = [spine, (row_x1 - spine[1], row_x1 - spine[0])]
    src_x = (strips[2][0] + 0.015, strips[count][1] - 0.015)
    for band, (y0, y1) in enumerate(bands):
        net = "src" if band == 1 else "vdd"
        if net == "src":
            draw.rect(M2, src_x[0], y0, src_x[1], y1)
        else:
            draw.rect(M2, spines[0][0], y0, spines[1][1], y1)
            for x0, x1 in spines:
                draw.via2_at((x0 + x1) / 2, (y0 + y1) / 2)
        for index, (x0, x1) in enumerate(strips):
            if strip_net(index) == net:
                draw.via1_at((x0 + x1) / 2, (y0 + y1) / 2)

    return {
        "row_x1": row_x1, "centre": centre, "fingers": fingers,
        "spines": spines, "src_bands": bands[1:2], "ring_box": ring_box,
    }


# TAIL
TAIL_L = 0.25
TAIL_W = 5.0
TAIL_STRIP = 0.29
# 41 units of two fingers: three switched, 16 fixed, the reference's two, 16 fixed, four switched
TAIL_UNITS = ["S"] * 3 + ["F"] * 16 + ["R"] * 2 + ["F"] * 16 + ["S"] * 4


def draw_tail(draw, x0, y0):
    """The tail row with its bottom-left at (x0, y0); returns the nets' anchors."""
    fingers = 2 * len(TAIL_UNITS)
    strips, gates = row(draw, x0, y0, TAIL_W, [TAIL_L] * fingers, TAIL_STRIP)
    y1 = y0 + TAIL_W

    # Strips: even ones are sources on vss, odd ones are unit drains. Sources take met1 at the
    # bottom and the src drains in the middle only, so the two never run side by side, and the
    # row's top edge, nearest the lo_n line, carries no src metal.
    middle = y0 + TAIL_W / 2
    drain_net = []
    for index, (s0, s1) in enumerate(strips):
        if index % 2 == 0:
            drain_net.append("vss")
            sd_strip(draw, s0, s1, y0, y1, metal=[(y0, y0 + 1.1)])
        elif TAIL_UNITS[index // 2] == "R":
            drain_net.append("i_core")
            sd_strip(draw, s0, s1, y0, y1, metal=[(y0, y0 + 1.0)])
        else:
            drain_net.append("src")
            sd_strip(draw, s0, s1, y0, y1, metal=[(middle - 0.3, middle + 0.3)])

    # Fixed units and the reference: gates on the i_core bar below the row, on the side away from
    # the pair. Above the row, 3 um from the lo_n line, the bar took 16 aF from lo_n and none from
    # lo_p, which alone held h1 at the output 74 dB under h2 at ss_hot.
    shared = [i for i, unit in enumerate(TAIL_UNITS) if unit != "S"]
    first = gates[2 * shared[0]][0]
    last = gates[2 * shared[-1] + 1][1]
    bar = (y0 - 0.74, y0 - 0.34)
    yc = sum(bar) / 2
    draw.rect(POLY, first - 0.05, bar[0], last + 0.05, bar[1])
    draw.rect(NPC, first - 0.1, yc - 0.185, last + 0.1, yc + 0.185)
    draw.rect(LI, first, yc - 0.165, last, yc + 0.165)
    for unit in shared:
        for g0, g1 in gates[2 * unit:2 * unit + 2]:
            draw.rect(POLY, g0, bar[0], g1, y1 + 0.13)
            xc = (g0 + g1) / 2
            draw.rect(LICON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
            draw.rect(MCON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    i_core_line = (y0 - 0.79, y0 - 0.29)

    # reference drains down into the i_core line
    for index, (s0, s1) in enumerate(strips):
        if drain_net[index] == "i_core":
            xc = (s0 + s1) / 2
            draw.rect(M1, xc - 0.13, i_core_line[0], xc + 0.13, y0 + 1.0)

    # switched units: each pair of fingers to its own pad below
    pads = []
    for unit, kind in enumerate(TAIL_UNITS):
        if kind != "S":
            continue
        g0 = gates[2 * unit][0]
        g1 = gates[2 * unit + 1][1]
        for f0, f1 in gates[2 * unit:2 * unit + 2]:
            draw.rect(POLY, f0, y0 - 0.74, f1, y1 + 0.13)
        draw.rect(POLY, g0, y0 - 0.74, g1, y0 - 0.34)
        xc = (g0 + g1) / 2
        draw.poly_contact(xc, y0 - 0.54)
        pads.append(xc)

    # met2 straps over the row: vss at the bottom, src in the middle
    bands = [(y0 + 0.2, y0 + 0.9), (middle - 0.25, middle + 0.25)]
    src_x = (strips[1][0] + 0.015, strips[-2][1] - 0.015)
    for band, (b0, b1) in enumerate(bands):
        net = "vss" if band == 0 else "src"
        steps = (-0.16, 0.16) if net == "vss" else (0,)
        if net == "src":
            draw.rect(M2, src_x[0], b0, src_x[1], b1)
        for index, (s0, s1) in enumerate(strips):
            if drain_net[index] == net:
                for step in steps:
                    draw.via1_at((s0 + s1) / 2, (b0 + b1) / 2 + step)

    return {
        "x1": strips[-1][1], "first": first, "last": last, "i_core_line": i_core_line,
        "pads": pads, "vss_bands": bands[:1], "src_bands": bands[1:],
    }


# SWITCH CELL
CELL_PITCH = 4.9


def draw_switch(draw, x0, y0):
    """A tail_segment switch hanging below y0 (the ring's lower edge); returns its pins."""
    strip = 0.7

    # devices: inverter at the left, then the pass and clamp chain
    n1, n1_gates = row(draw, x0 + 0.3, y0 - 1.3, 0.5, [0.15], strip, None)
    p1, _ = row(draw, x0 + 0.3, y0 - 4.4, 1.0, [0.15], strip, None)
    nc, nc_gates = row(draw, x0 + 2.12, y0 - 1.8, 1.0, [0.15, 0.15], strip, None)
    pc, _ = row(draw, x0 + 2.12, y0 - 4.4, 1.0, [0.15], strip, None)
    draw.rect(NSDM, x0 + 0.175, y0 - 1.925, x0 + 4.645, y0 - 0.675)
    draw.rect(PSDM, x0 + 0.175, y0 - 4.525, x0 + 3.795, y0 - 3.275)

    def centre(box):
        return (box[0] + box[1]) / 2

    pad_y = y0 - 2.075
    pad_p = y0 - 3.075

    # gate poly
    g = n1_gates[0]
    draw.rect(POLY, g[0], y0 - 4.53, g[1], y0 - 0.67)
    draw.poly_contact(centre(g), pad_y)
    gd, gf = nc_gates
    draw.rect(POLY, gd[0], pad_y, gd[1], y0 - 0.67)
    draw.poly_contact(centre(gd), pad_y)
    draw.rect(POLY, gf[0], pad_y, gf[1], y0 - 0.67)
    draw.poly_contact(centre(gf), pad_y)
    draw.rect(POLY, gd[0], y0 - 4.53, gd[1], pad_p)
    draw.poly_contact(centre(gd), pad_p)

    # strips
    ring_li = y0 + 0.2
    ntap = (y0 - 5.15, y0 - 4.74)
    b, t = sd_strip(draw, *n1[0], y0 - 1.3, y0 - 0.8, metal=False)      # vss
    draw.rect(LI, centre(n1[0]) - 0.085, b, centre(n1[0]) + 0.085, ring_li)
    b, t = sd_strip(draw, *nc[2], y0 - 1.8, y0 - 0.8, metal=False)      # vss
    draw.rect(LI, centre(nc[2]) - 0.085, b, centre(nc[2]) + 0.085, ring_li)
    b, t = sd_strip(draw, *p1[0], y0 - 4.4, y0 - 3.4, metal=False)      # vdd
    draw.rect(LI, centre(p1[0]) - 0.085, ntap[0] + 0.1, centre(p1[0]) + 0.085, t)
    for top_strip, bottom_strip, y_top in ((n1[1], p1[1], y0 - 1.3), (nc[0], pc[0], y0 - 1.8),
                                           (nc[1], pc[1], y0 - 1.8)):
        _, t = sd_strip(draw, *top_strip, y_top, y0 - 0.8, metal=False)
        b, _ = sd_strip(draw, *bottom_strip, y0 - 4.4, y0 - 3.4, metal=False)
        draw.rect(LI, centre(top_strip) - 0.085, b, centre(top_strip) + 0.085, t)

    # en on met1 between the inverter gate and the pass nfet
    draw.rect(M1, centre(g) - 0.145, pad_y - 0.145, centre(gd) + 0.145, pad_y + 0.145)

    # en_b from the inverter output to the pass pfet and the clamp
    xb = centre(n1[1])
    draw.rect(MCON, xb - 0.085, pad_p - 0.085, xb + 0.085, pad_p + 0.085)
    draw.rect(M1, xb - 0.145, pad_p - 0.145, centre(gf) + 0.145, pad_p + 0.145)
    draw.rect(M1, centre(gf) - 0.145, pad_p - 0.145, centre(gf) + 0.145, pad_y + 0.145)

    # bias input: via to the i_core line on met2
    xi = centre(nc[0])
    yi = y0 - 2.6
    draw.rect(MCON, xi - 0.085, yi - 0.085, xi + 0.085, yi + 0.085)
    draw.rect(M1, xi - 0.22, yi - 0.145, xi + 0.22, yi + 0.145)
    draw.rect(VIA1, xi - 0.075, yi - 0.075, xi + 0.075, yi + 0.075)

    # gate output on met1, taken up from the clamp's drain
    xg = centre(nc[1])
    yg = y0 - 1.115
    draw.rect(MCON, xg - 0.085, yg - 0.085, xg + 0.085, yg + 0.085)

    return {"en": (centre(g) + 0.6, pad_y), "gate": (xg, yg), "i_core": (xi, yi), "ntap": ntap}


# TOP
def build(path):
    draw = Layout("core")

    pair = draw_pair(draw)
    row_x1, centre = pair["row_x1"], pair["centre"]

    # tail below the pair's ring, centred on it
    tail_length = 2 * len(TAIL_UNITS) * (TAIL_L + TAIL_STRIP) + TAIL_STRIP
    tail_x0 = snap(centre - tail_length / 2)
    ring_gap = 0.7
    tail_margin = 0.6
    tail_top = pair["ring_box"][1] - 0.41 - ring_gap - 0.41 - tail_margin
    tail_y0 = tail_top - TAIL_W
    tail = draw_tail(draw, tail_x0, tail_y0)
    tail_ring = (tail_x0 - 0.8, tail_y0 - 3.55, tail["x1"] + 0.8, tail_top + tail_margin)
    draw.ring(*tail_ring)
    draw.rect(M1, tail_ring[0] - 0.41, tail_ring[3] + 0.04, tail_ring[2] + 0.41, tail_ring[3] + 0.37)
    draw.cuts(MCON, 0.17, 0.36, tail_ring[0], tail_ring[3] + 0.08, tail_ring[2], tail_ring[3] + 0.33)
    for x in (pair["ring_box"][0] - 0.3, pair["ring_box"][2] + 0.3):
        draw.rect(LI, x - 0.085, tail_ring[3] + 0.2, x + 0.085, pair["ring_box"][1] - 0.2)

    # vss: the tail's source straps reach the ring sides and the port
    for b0, b1 in tail["vss_bands"]:
        draw.rect(M2, tail_ring[0] - 0.41, b0, tail_ring[2] + 0.41, b1)
        for x in (tail_ring[0] - 0.205, tail_ring[2] + 0.205):
            draw.via1_at(x, (b0 + b1) / 2)
            draw.rect(MCON, x - 0.085, (b0 + b1) / 2 - 0.085, x + 0.085, (b0 + b1) / 2 + 0.085)
    draw.label(M2, "vss", tail_ring[0] - 0.2, sum(tail["vss_bands"][0]) / 2)

    # src: two met3 straps from the pair's src strap down to the tail's, each on four via2 for half
    # the tail current (0.48 mA a via at 90 C in the kit's LEF). Each strap runs on over the pair's
    # ring as it does below the lo_n line, so that it crosses lo_p and lo_n alike.
    strap_top = pair["ring_box"][3] + 0.41
    offsets = (-8.0, 8.0)
    for offset in offsets:
        xs = centre + offset
        draw.rect(M3, xs - 0.4, sum(tail["src_bands"][0]) / 2 - 0.4, xs + 0.4, strap_top)
        for b0, b1 in pair["src_bands"] + tail["src_bands"]:
            draw.rect(M2, xs - 0.4, (b0 + b1) / 2 - 0.4, xs + 0.4, (b0 + b1) / 2 + 0.4)
            for dx in (-0.2, 0.2):
                for dy in (-0.2, 0.2):
                    draw.via2_at(xs + dx, (b0 + b1) / 2 + dy)
    draw.label(M3, "src", centre + offsets[0], strap_top - 0.3)

    # i_core line under the tail, out to the left on met2 over the switched units' pads
    line = tail["i_core_line"]
    i_core_x = (tail_ring[0] - 1.25, tail_ring[0] - 0.85)
    draw.rect(M1, tail["first"], line[0], tail["last"], line[1])
    draw.via1_at(tail["first"] + 0.2, sum(line) / 2)
    draw.rect(M2, i_core_x[0], sum(line) / 2 - 0.2, tail["first"] + 0.33, sum(line) / 2 + 0.2)

    # switch cells under the tail ring
    cells_y0 = tail_ring[1] - 0.41
    cells_x0 = centre - 7 * CELL_PITCH / 2
    pins = [draw_switch(draw, cells_x0 + CELL_PITCH * i, cells_y0) for i in range(7)]
    i_core_y = pins[0]["i_core"][1]
    draw.rect(M2, i_core_x[0], i_core_y - 0.2, pins[-1]["i_core"][0] + 0.2, i_core_y + 0.2)
    draw.rect(M2, i_core_x[0], i_core_y - 0.2, i_core_x[1], sum(line) / 2 + 0.16)
    draw.label(M2, "i_core", sum(i_core_x) / 2, i_core_y)
    for index, pin in enumerate(pins):
        draw.label(M1, f"seg_en{index}", *pin["en"])

    # vdd rail over the switches' n-tap, joined to the pair's spines on met3
    spines = pair["spines"]
    ntap = pins[0]["ntap"]
    rail_x = (spines[0][0] - 0.3, spines[1][1] + 0.3)
    draw.tap(rail_x[0], ntap[0], rail_x[1], ntap[1], NSDM)
    draw.rect(NWELL, rail_x[0] - 0.18, ntap[0] - 0.18, rail_x[1] + 0.18, cells_y0 - 2.9)
    rail = (ntap[0] - 0.1, ntap[1] + 0.1)
    draw.rect(M1, rail_x[0], rail[0], rail_x[1], rail[1])
    draw.cuts(MCON, 0.17, 0.36, rail_x[0] + 0.2, ntap[0] + 0.12, rail_x[1] - 0.2, ntap[1] - 0.12)
    spine_top = PAIR_W + 2.5
    for x0, x1 in spines:
        draw.rect(M3, x0, rail[0], x1, spine_top)
        xc = (x0 + x1) / 2
        draw.via1_at(xc, sum(rail) / 2)
        draw.via2_at(xc, sum(rail) / 2)
    draw.label(M3, "vdd", sum(spines[0]) / 2, spine_top - 0.3)

    # gate lines from the switches to the switched units, on met1 under the tail
    tracks = [tail_y0 - 1.2 - 0.6 * level for level in range(4)]
    left = [i for i, x in enumerate(tail["pads"]) if x < centre]
    right = [i for i, x in enumerate(tail["pads"]) if x > centre]
    levels = {}
    for rank, index in enumerate(left):
        levels[index] = len(left) - rank
    for rank, index in enumerate(reversed(right)):
        levels[index] = 3 - rank
    for index, pad_x in enumerate(tail["pads"]):
        track = tracks[levels[index]]
        gate_x, gate_y = pins[index]["gate"]
        draw.rect(M1, pad_x - 0.13, track - 0.15, pad_x + 0.13, tail_y0 - 0.54)
        draw.rect(M1, min(pad_x, gate_x) - 0.13, track - 0.15, max(pad_x, gate_x) + 0.13,
                  track + 0.15)
        draw.rect(M1, gate_x - 0.13, gate_y - 0.145, gate_x + 0.13, track + 0.15)

    draw.write(path)
    write_lod(os.path.join(os.path.dirname(os.path.abspath(path)), "core_lod.spice"), pair)


# LOD NETLIST
def write_lod(path, pair):
    """The pair as one device per finger, with sa and sb from the drawn row."""
    row_x1 = pair["row_x1"]
    area = PAIR_W * PAIR_STRIP / 2  # half of each shared strip, as the extraction counts it
    perimeter = PAIR_W + PAIR_STRIP
    lines = ["* generated by layout/core.py: the pair one device per finger, sa and sb from the drawn row",
             ".subckt pair_lod lo_p lo_n src vdd vss"]
    for index, (side, g0, g1) in enumerate(pair["fingers"]):
        sa = g0
        sb = row_x1 - g1
        name = f"xm{1 if side == 'A' else 2}f{index}"
        lines.append(f"{name} vdd {SIDE_NET[side]} src vss sky130_fd_pr__nfet_01v8 w={PAIR_W:g} "
                     f"l={PAIR_L:g} sa={sa:.3f} sb={sb:.3f} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    lines.append(".ends pair_lod")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds")
