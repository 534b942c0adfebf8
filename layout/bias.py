import sys

from sky130 import DIFF, LI, LICON, M1, M2, M3, NSDM, NWELL, POLY, PSDM, TAP, Layout

SD = 0.28    # source and drain strip, one licon wide
COLUMN = 0.41    # tap column, one licon with its enclosure
GAP = 0.27    # diffusion to tap column

draw = Layout("bias")


# ROUTING
# Each net has a met3 trunk in the channel on the left and met2 bars across the bands that it serves;
# a terminal reaches its bar in met1 through one via1, and a bar meets its trunk through one via2.
TRUNKS = ["vss", "vdd", "bias_en", "bias_enb", "startup", "nbias", "pbias", "degen", "xdrain", "xtap",
          "gain_drain", "gain_tap", "rbottom", "ptrack", "pcore", "pgain", "i_core", "i_gain", "i_buf"]
TRUNK_X = {net: 1.0 + index * 1.4 for index, net in enumerate(TRUNKS)}
X0 = TRUNK_X[TRUNKS[-1]] + 3.0
bars = []
rails = []


def bar(net, y, x_right):
    bars.append((net, y, x_right))


def rail(net, x1, y, implant):
    """A tap rail from the channel's edge; one on vdd spans the whole n-well, drawn at the end."""
    rails.append((net, x1, y, implant))


# DEVICES
def column(x, rail_y, y1, implant):
    """A tap column GAP to the right of x, from the tap rail below up to y1, with its implant reaching
    the implants of the diffusions beside it."""
    x0, x1 = x + GAP, x + GAP + COLUMN
    draw.rect(TAP, x0, rail_y + 0.07, x1, y1)
    draw.rect(implant, x + 0.125, rail_y + 0.07, x + 2 * GAP + COLUMN - 0.125, y1 + 0.125)

    # the column's licons start above the rail's, whose tap it joins
    draw.cuts(LICON, 0.17, 0.34, x0 + 0.12, rail_y + 0.7, x1 - 0.12, y1 - 0.12)
    draw.rect(LI, x0 + 0.04, rail_y + 0.085, x1 - 0.04, y1 - 0.04)
    return x + 2 * GAP + COLUMN


def row(x0, y0, width, length, strips, gates, implant, levels, gate_levels, tap=None, breaks=()):
    """A row of fingers with a net for each strip and each gate. Strips reach their bars over the
    diffusion; each gate has a poly pad above the row and reaches its bar above the pads. With a tap
    implant, a tap column from the rail 1 um below stands at each end and at each strip listed in
    breaks, where the diffusion stops and starts again on that strip's net."""
    pitch = length + SD
    y1 = y0 + width
    pad_y = y1 + 0.45
    x = column(x0 - GAP, y0 - 1.0, y1, tap) if tap else x0
    bounds = [0, *breaks, len(gates)]
    for first, last in zip(bounds, bounds[1:]):
        x1 = x + (last - first) * pitch + SD
        draw.rect(DIFF, x, y0, x1, y1)
        draw.rect(implant, x - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

        for index in range(first, last):
            gx = x + SD + (index - first) * pitch
            xc = gx + length / 2
            net = gates[index]
            draw.rect(POLY, gx, y0 - 0.13, gx + length, pad_y)
            draw.poly_contact(xc, pad_y)
            draw.rect(M1, xc - 0.13, pad_y, xc + 0.13, gate_levels[net])
            draw.via1_at(xc, gate_levels[net])

        for index in range(first, last + 1):
            xs = x + (index - first) * pitch
            bottom, top = draw.licon_strip(xs, y0, xs + SD, y1)
            draw.mcon_strip(xs + SD / 2, bottom, top)
            draw.via1_at(xs + SD / 2, levels[strips[index]])

        x = column(x1, y0 - 1.0, y1, tap) if tap else x1
    x1 = x - GAP if tap else x

    for net, y in list(levels.items()) + list(gate_levels.items()):
        bar(net, y, x1)
    return x1


def device(x0, y0, width, length, strips, gate, implant, rail_net, rail_y, levels):
    """A small device: strips on the rail's net drop to the rail, the others rise to their bars, and
    the fingers join in a poly bar over the diffusion with the gate's pad at its right end."""
    pitch = length + SD
    x1 = x0 + (len(strips) - 1) * pitch + SD
    y1 = y0 + width
    draw.rect(DIFF, x0, y0, x1, y1)
    draw.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    bar_y = y1 + 0.3
    for finger in range(len(strips) - 1):
        gx = x0 + SD + finger * pitch
        draw.rect(POLY, gx, y0 - 0.13, gx + length, bar_y + 0.33)
    draw.rect(POLY, x0 + SD, bar_y, x1 + 0.6, bar_y + 0.33)
    pad_x = x1 + 0.45
    draw.poly_contact(pad_x, bar_y + 0.165)
    draw.rect(M1, pad_x - 0.13, bar_y + 0.165, pad_x + 0.13, levels[gate])
    draw.via1_at(pad_x, levels[gate])

    # an unnamed strip joins two gates in series and takes no contact
    for index, net in enumerate(strips):
        if net is None:
            continue
        xs = x0 + index * pitch
        xc = xs + SD / 2
        bottom, top = draw.licon_strip(xs, y0, xs + SD, y1)
        draw.mcon_strip(xc, bottom, top)
        if net == rail_net:
            draw.rect(M1, xc - 0.13, rail_y + 0.25, xc + 0.13, bottom)
        else:
            draw.rect(M1, xc - 0.13, top, xc + 0.13, levels[net])
            draw.via1_at(xc, levels[net])
    return x1 + 0.8


def device_band(y, devices, implant, rail_net, nets):
    """Small devices in a line over a tap rail, with their bars above them."""
    device_y = y + 1.2
    top = device_y + max(spec[0] for spec in devices.values()) + 0.63
    levels = {net: top + 0.8 + index * 0.8 for index, net in enumerate(nets)}
    x = X0
    for width, length, strips, gate in devices.values():
        x = device(x, device_y, width, length, strips, gate, implant, rail_net, y, levels) + 1.0
    rail(rail_net, x, y, PSDM if implant == NSDM else NSDM)
    for net, level in levels.items():
        bar(net, level, x)
    return x, top + 0.8 * len(nets) + 0.6


def chain(first, fingers):
    """Strip and gate nets of a row from its first strip and a (gate, next strip) pair for each finger."""
    strips, gates = [first], []
    for gate, strip in fingers:
        gates.append(gate)
        strips.append(strip)
    return strips, gates


def mirror(strips, gates):
    """A row and its mirror image about its last strip."""
    return strips + strips[-2::-1], gates + gates[::-1]


def pairs(drains, gate, source="vdd"):
    """Two fingers for each drain net, sharing its strip between sources."""
    fingers = []
    for drain in drains:
        fingers += [(gate, drain), (gate, source)]
    return fingers


# PASSIVES
def series(pads, offset, start):
    """Segments in series, joined alternately at their heads by met2 at the given height in the head;
    returns the entry and exit pads of the chain."""
    end = start
    for index in range(len(pads) - 1):
        end = 1 - end
        a, b = pads[index][end], pads[index + 1][end]
        y = a[1] + offset
        xa, xb = (a[0] + a[2]) / 2, (b[0] + b[2]) / 2
        draw.via1_at(xa, y)
        draw.via1_at(xb, y)
        draw.rect(M2, xa - 0.13, y - 0.15, xb + 0.13, y + 0.15)
    return pads[0][start], pads[-1][1 - end]


def segments(x0, y0, width, length, count, gap=0.7):
    pads = [draw.resistor(x0 + index * (width + gap), y0, width, length) for index in range(count)]
    x1 = x0 + count * (width + gap) - gap
    draw.resistor_implants(x0, y0 - 2.08, x1, y0 + length + 2.08)
    return pads, x1


def interleave(count_a, count_b):
    """Positions of a's segments spread evenly among b's."""
    total = count_a + count_b
    return [int((index + 0.5) * total / count_a) for index in range(count_a)]


def divider(x0, y0, length, top_count, bottom_count):
    """Top and bottom resistor of a divider as segments of one length, interleaved; the top's chain
    starts at its lower head, the bottom's at its upper head."""
    pads, x1 = segments(x0, y0, 0.7, length, top_count + bottom_count)
    top_places = set(interleave(top_count, bottom_count))
    top = [pad for index, pad in enumerate(pads) if index in top_places]
    bottom = [pad for index, pad in enumerate(pads) if index not in top_places]
    return series(top, 0.55, 0), series(bottom, 1.6, 1), x1


def drop(pad, y):
    """A lower head down to a bar."""
    xc = (pad[0] + pad[2]) / 2
    draw.rect(M1, xc - 0.13, y, xc + 0.13, pad[1])
    draw.via1_at(xc, y)


def rise(pad, y):
    """An upper head up to a bar."""
    xc = (pad[0] + pad[2]) / 2
    draw.rect(M1, xc - 0.13, pad[3], xc + 0.13, y)
    draw.via1_at(xc, y)


# NMOS DEVICES
# The start-up, the enable inverter and the switches that pull the n-side lines and the outputs to vss
SMALL_N = {
    "xinvn": (0.5, 0.15, ["vss", "bias_enb"], "bias_en"),
    "xtrackon": (5.0, 0.15, ["vss", "rbottom", "vss"], "bias_en"),
    "xstsense": (4.0, 0.5, ["vss", "startup"], "nbias"),
    "xstinject": (2.0, 0.5, ["vss", "pbias"], "startup"),
    "xoffstartup": (1.0, 0.15, ["vss", "startup"], "bias_enb"),
    "xoffnbias": (1.0, 0.15, ["vss", "nbias"], "bias_enb"),
    "xoffxdrain": (1.0, 0.15, ["vss", "xdrain"], "bias_enb"),
    "xoffgaindrain": (1.0, 0.15, ["vss", "gain_drain"], "bias_enb"),
    "xoffcore": (1.0, 0.15, ["vss", "i_core"], "bias_enb"),
    "xoffgain": (1.0, 0.15, ["vss", "i_gain"], "bias_enb"),
    "xoffbuf": (1.0, 0.15, ["vss", "i_buf"], "bias_enb"),
    "xmr": (2.75, 4.0, ["vss", "pcore", "vss"], "xdrain"),
    "xmrgain": (2.7, 4.0, ["vss", "pgain"], "gain_drain"),
}
x_small_n, y = device_band(0.0, SMALL_N, NSDM, "vss",
                           ["bias_en", "bias_enb", "nbias", "startup", "pbias", "rbottom", "xdrain",
                            "gain_drain", "pcore", "pgain", "i_core", "i_gain", "i_buf"])

# The multiplier, xn1 (A) and xn2 (B) in 10/4 um fingers, and beside it xmx and xmxgain in 16 um fingers.
# The multiplier row runs B4 A B8 A B4, so both centroids sit at its middle, and its right half mirrors
# its left. xn1's source is vss and xn2's degen, so a dummy finger with its gate on vss stands at each
# side of every A and at each end of the row. xmx and xmxgain have a tap column at each end, since a
# 16 um finger reaches too far from the rail below.
rail_y = y
band_y = y + 1.0
levels = {"vss": band_y + 0.8, "degen": band_y + 2.2, "nbias": band_y + 3.6, "pbias": band_y + 5.0,
          "xdrain": band_y + 6.4, "gain_drain": band_y + 7.8}

B2 = pairs(["pbias"], "nbias", "degen")
half = [("vss", "degen")] + B2 * 2 + [("vss", "vss"), ("nbias", "nbias"), ("vss", "degen")] + B2 * 2
strips, gates = mirror(*chain("vss", half))
mult_x = row(X0, band_y, 10.0, 4.0, strips, gates, NSDM, {net: levels[net] for net in set(strips)},
             {"nbias": band_y + 11.1, "vss": band_y + 11.9})

strips, gates = chain("vss", [("xtap", "xdrain"), ("xtap", "vss")] * 2 + [("xtap", "xdrain")])
mx_x = row(mult_x + 3.0, band_y, 16.0, 2.4, strips, gates, NSDM,
           {net: levels[net] for net in set(strips)}, {"xtap": band_y + 17.1}, tap=PSDM)
strips, gates = chain("vss", [("gain_tap", "gain_drain"), ("gain_tap", "vss")] * 7)
mxgain_x = row(mx_x + 3.0, band_y, 16.0, 1.2, strips, gates, NSDM,
               {net: levels[net] for net in set(strips)}, {"gain_tap": band_y + 17.9}, tap=PSDM)
bar("xtap", band_y + 17.1, mxgain_x)
rail("vss", mxgain_x, rail_y, PSDM)
y = band_y + 18.9


# RESISTORS
# Every resistor is straight segments in series, each with its own heads, as in the schematic. Both
# resistors of a divider are one length and interleaved, so their ratio is the count's.
below = {net: y + 0.5 + index * 0.8
         for index, net in enumerate(["vss", "degen", "rbottom", "ptrack", "xdrain", "gain_drain"])}
res_y = y + 0.5 + 6 * 0.8 + 2.08
x = X0
degen_pads, x = segments(x, res_y, 4.0, 17.85, 2)
entry, last = series(degen_pads, 0.55, 0)
drop(entry, below["degen"])
drop(last, below["vss"])

track_pads, x = segments(x + 3.0, res_y, 2.0, 19.055, 4)
entry, last = series(track_pads, 0.55, 0)
drop(entry, below["ptrack"])
drop(last, below["rbottom"])

(top_in, top_out), (bottom_in, bottom_out), x = divider(x + 3.0, res_y, 19.6, 23, 29)
drop(top_in, below["xdrain"])
tap_levels = {"xtap": res_y + 19.6 + 2.08 + 0.8, "gain_tap": res_y + 19.6 + 2.08 + 1.6,
              "vss": res_y + 19.6 + 2.08 + 2.4}
rise(top_out, tap_levels["xtap"])
rise(bottom_in, tap_levels["xtap"])
drop(bottom_out, below["vss"])

(top_in, top_out), (bottom_in, bottom_out), x = divider(x + 3.0, res_y, 18.9, 25, 30)
drop(top_in, below["gain_drain"])
rise(top_out, tap_levels["gain_tap"])
rise(bottom_in, tap_levels["gain_tap"])
rise(bottom_out, tap_levels["vss"])
res_x = x
for net, level in list(below.items()) + list(tap_levels.items()):
    bar(net, level, res_x)
y = tap_levels["vss"] + 2.0


# PMOS DEVICES
# All in one n-well on vdd, with an n-tap rail under each row
well_y = y
SMALL_P = {
    "xinvp": (1.0, 0.15, ["vdd", "bias_enb"], "bias_en"),
    "xstpull": (0.42, 10.0, ["vdd", None, "startup"], "bias_enb"),
    "xpinj": (2.4, 8.0, ["vdd", "xtap"], "pbias"),
    "xoffpbias": (1.0, 0.15, ["vdd", "pbias"], "bias_en"),
    "xoffpcore": (1.0, 0.15, ["vdd", "pcore"], "bias_en"),
    "xofftrack": (1.0, 0.15, ["vdd", "ptrack"], "bias_en"),
    "xoffpgain": (1.0, 0.15, ["vdd", "pgain"], "bias_en"),
}
x_small_p, y = device_band(y + 1.5, SMALL_P, PSDM, "vdd",
                           ["bias_en", "bias_enb", "startup", "xtap", "pbias", "pcore", "ptrack", "pgain"])


def mirror_band(y, rows):
    """Mirror rows of 40 um fingers side by side over one n-tap rail, each a (length, gate, strips,
    gates, breaks). A net's bar crosses the whole band, and each row's gate has its own level above
    the fingers. Returns the band's right end and the next free height."""
    row_y = y + 1.0
    nets = ["vdd"]
    for _, _, strips, _, _ in rows:
        nets += sorted(set(strips) - set(nets), key=strips.index)
    levels = {net: row_y + 1.5 + index * 2.5 for index, net in enumerate(nets)}
    gate_levels = {gate: row_y + 41.1 + 1.6 * index for index, (_, gate, _, _, _) in enumerate(rows)}
    x = X0
    for length, gate, strips, gates, breaks in rows:
        x = row(x, row_y, 40.0, length, strips, gates, PSDM, {net: levels[net] for net in set(strips)},
                {gate: gate_levels[gate], "vdd": row_y + 41.9}, NSDM, breaks) + 3.0
    rail("vdd", x, y, NSDM)
    return x - 3.0, max(gate_levels.values()) + 1.0


# Every diffusion must lie within 15 um of a tap, which a rail under a 40 um finger does not give. Tap
# columns therefore stand at the ends of each row and at vdd strips placed symmetrically about its
# middle, at most 28 um apart; the breaks are listed by strip.

# pbias: 40/4 um fingers, every device's centroid at the middle. xmogain's odd finger takes the middle
# between two dummies, one of them shorted on i_gain, and xpx and xpxgain stand alone at the two ends,
# each with a dummy's inner strip for its drain.
PBIAS = {"xp1": "nbias", "xp2": "pbias", "xmogain": "i_gain", "xmobuf": "i_buf"}
PBIAS_HALF = ["xmobuf", "xmogain", "xp1", "xp2"]
fingers = [("vdd", "xdrain"), ("pbias", "vdd")]
fingers += pairs([PBIAS[unit] for unit in PBIAS_HALF], "pbias")
fingers += [("pbias", "i_gain"), ("vdd", "vdd"), ("pbias", "i_gain"), ("vdd", "i_gain"), ("pbias", "vdd")]
fingers += pairs([PBIAS[unit] for unit in reversed(PBIAS_HALF)], "pbias")
fingers += [("pbias", "gain_drain"), ("vdd", "vdd")]
pbias_row = (4.0, "pbias", *chain("vdd", fingers), [4, 10, 15, 21])

# pgain: 40/2 um fingers, xmogaincore's three middle fingers between xpcgain's two, each parted from
# them by a dummy
fingers = [("vdd", "vdd")] + pairs(["i_gain"] * 4, "pgain")
fingers += [("pgain", "pgain"), ("vdd", "i_gain"), ("pgain", "vdd"), ("pgain", "i_gain"), ("pgain", "vdd"),
            ("vdd", "pgain"), ("pgain", "vdd")]
fingers += pairs(["i_gain"] * 4, "pgain") + [("vdd", "vdd")]
gain_row = (2.0, "pgain", *chain("vdd", fingers), [7, 18])

pbias_x, y = mirror_band(y, [pbias_row, gain_row])

# ptrack: 40/4 um fingers, the diode in the middle and xmogaintrack's odd fingers at the two ends
fingers = [("vdd", "i_gain"), ("ptrack", "vdd")]
fingers += pairs(["i_gain"] * 4 + ["ptrack"] * 2 + ["i_gain"] * 4, "ptrack")
fingers += [("ptrack", "i_gain"), ("vdd", "vdd")]
track_row = (4.0, "ptrack", *chain("vdd", fingers), [6, 12, 18])

# pcore: 40/2 um fingers, the diode in the middle
fingers = [("vdd", "vdd")] + pairs(["i_core"] * 8 + ["pcore"] * 2 + ["i_core"] * 8, "pcore") + [("vdd", "vdd")]
core_row = (2.0, "pcore", *chain("vdd", fingers), [9, 19, 29])

track_x, y = mirror_band(y, [track_row, core_row])
rail("vdd", track_x, y, NSDM)
y += 0.5

right = max(x_small_n, mxgain_x, res_x, x_small_p, pbias_x, track_x) + 1.0
draw.rect(NWELL, X0 - 2.0, well_y, right + 1.0, y + 0.5)


# TRUNKS
spans = {}
for net, level, x_right in bars:
    xt = TRUNK_X[net]
    draw.rect(M2, xt - 0.3, level - 0.15, x_right, level + 0.15)
    draw.via2(xt - 0.3, level - 0.3, xt + 0.3, level + 0.3)
    spans.setdefault(net, []).append(level)
for net, x1, level, implant in rails:
    draw.tap_rail(X0 - 1.0, right if net == "vdd" else x1, level, implant)
    xt = TRUNK_X[net]
    draw.rect(M1, xt - 0.3, level, X0 - 1.0, level + 0.5)
    draw.via1(xt - 0.3, level, xt + 0.3, level + 0.5)
    draw.via2(xt - 0.3, level, xt + 0.3, level + 0.5)
    spans.setdefault(net, []).append(level + 0.25)
for net, levels in spans.items():
    xt = TRUNK_X[net]
    draw.rect(M3, xt - 0.3, min(levels) - 0.3, xt + 0.3, max(levels) + 0.3)

# every trunk is labelled, the ports and the inner nets, so that the extraction keeps their names
for net in TRUNKS:
    draw.label(M3, net, TRUNK_X[net], (min(spans[net]) + max(spans[net])) / 2)

print(f"bias: {right:.1f} by {y + 0.5:.1f} um, {right * (y + 0.5):.0f} um2")
draw.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/bias.gds")
