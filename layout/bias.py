import sys

from sky130 import DIFF, M1, M2, M3, NSDM, NWELL, POLY, PSDM, Layout

SD = 0.28    # source and drain strip, one licon wide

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
def row(x0, y0, width, length, strips, gates, implant, levels, gate_levels):
    """A row of fingers with a net for each strip and each gate. Strips reach their bars over the
    diffusion; each gate has a poly pad above the row and reaches its bar above the pads."""
    pitch = length + SD
    x1 = x0 + len(gates) * pitch + SD
    y1 = y0 + width
    draw.rect(DIFF, x0, y0, x1, y1)
    draw.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    pad_y = y1 + 0.45
    for index, net in enumerate(gates):
        gx = x0 + SD + index * pitch
        xc = gx + length / 2
        draw.rect(POLY, gx, y0 - 0.13, gx + length, pad_y)
        draw.poly_contact(xc, pad_y)
        draw.rect(M1, xc - 0.13, pad_y, xc + 0.13, gate_levels[net])
        draw.via1_at(xc, gate_levels[net])

    for index, net in enumerate(strips):
        xs = x0 + index * pitch
        bottom, top = draw.licon_strip(xs, y0, xs + SD, y1)
        draw.mcon_strip(xs + SD / 2, bottom, top)
        draw.via1_at(xs + SD / 2, levels[net])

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


def units_row(order, drains, gate, lone=None):
    """Strip and gate nets for a mirror row of two-finger units between a dummy at each end; a lone
    finger, if any, stands last before the dummy with its drain on the given net."""
    strips, gates = ["vdd", "vdd"], ["vdd"]
    for unit in order:
        strips += [drains[unit], "vdd"]
        gates += [gate, gate]
    if lone:
        strips.append(lone)
        gates.append(gate)
    return strips + ["vdd"], gates + ["vdd"]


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

# The multiplier: xn1 (A) and xn2 (B), units of two 5/4 fingers, ordered BBBBABBBB BBBBABBBB so that
# A's centroid is the row's. xn1's sources are vss and xn2's degen, so a dummy finger with its gate on
# vss parts every A from its neighbours and ends the row.
rail_y = y
mult_y = y + 1.0
strips, gates = ["vss"], []
for unit in "BBBBABBBBBBBBABBBB":
    if unit == "A":
        gates += ["vss", "nbias", "nbias"]
        strips += ["vss", "nbias", "vss"]
    else:
        if strips[-1] == "vss":
            gates.append("vss")
            strips.append("degen")
        gates += ["nbias", "nbias"]
        strips += ["pbias", "degen"]
gates.append("vss")
strips.append("vss")
mult_levels = {"vss": mult_y + 0.6, "degen": mult_y + 1.7, "nbias": mult_y + 2.8, "pbias": mult_y + 3.9}
mult_x = row(X0, mult_y, 5.0, 4.0, strips, gates, NSDM, mult_levels,
             {"nbias": mult_y + 6.1, "vss": mult_y + 6.9})
rail("vss", mult_x, rail_y, PSDM)
y = mult_y + 7.9

# xmx and xmxgain, 8 um fingers, side by side
rail_y = y
mx_y = y + 1.0
mx_levels = {"vss": mx_y + 0.8, "xdrain": mx_y + 2.6, "gain_drain": mx_y + 4.4}
mx_x = row(X0, mx_y, 8.0, 2.4, ["vss", "xdrain"] * 5 + ["vss"], ["xtap"] * 10, NSDM,
           {"vss": mx_levels["vss"], "xdrain": mx_levels["xdrain"]}, {"xtap": mx_y + 9.1})
mxgain_x = row(mx_x + 3.0, mx_y, 8.0, 1.2, ["vss", "gain_drain"] * 14 + ["vss"], ["gain_tap"] * 28, NSDM,
               {"vss": mx_levels["vss"], "gain_drain": mx_levels["gain_drain"]}, {"gain_tap": mx_y + 9.9})
bar("xtap", mx_y + 9.1, mxgain_x)
rail("vss", mxgain_x, rail_y, PSDM)
y = mx_y + 10.9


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


def mirror_row(y, length, order, drains, gate):
    """A pbias-style mirror row of 20 um fingers over its n-tap rail; returns its right end and the
    next free height."""
    strips, gates = units_row(order, drains, gate)
    return mirror_strips(y, length, strips, gates, gate)


def mirror_strips(y, length, strips, gates, gate):
    row_y = y + 1.0
    nets = ["vdd"] + sorted(set(strips) - {"vdd"}, key=strips.index)
    levels = {net: row_y + 1.5 + index * 2.5 for index, net in enumerate(nets)}
    x1 = row(X0, row_y, 20.0, length, strips, gates, PSDM, levels,
             {gate: row_y + 21.1, "vdd": row_y + 21.9})
    rail("vdd", x1 + 1.0, y, NSDM)
    return x1, row_y + 22.9


# pbias units of 40/4 um: the diode xp2 round the middle unit, every output mirrored about it
PBIAS = {"xp1": "nbias", "xp2": "pbias", "xpx": "xdrain", "xpxgain": "gain_drain", "xmogain": "i_gain",
         "xmobuf": "i_buf"}
PBIAS_ORDER = ["xmogain", "xpx", "xmogain", "xmobuf", "xp1", "xmogain", "xmobuf", "xp1", "xp2", "xp2",
               "xmogain", "xp2", "xp2", "xp1", "xmobuf", "xmogain", "xp1", "xmobuf", "xmogain", "xpxgain",
               "xmogain"]
pbias_x, y = mirror_row(y, 4.0, PBIAS_ORDER, PBIAS, "pbias")

# ptrack units of 40/4 um: the diode in the middle
TRACK = {"xptrack": "ptrack", "xmogaintrack": "i_gain"}
track_x, y = mirror_row(y, 4.0, ["xmogaintrack"] * 9 + ["xptrack"] * 4 + ["xmogaintrack"] * 9, TRACK, "ptrack")

# pgain units of 40/2 um: the diode's two units at both sides of the middle
GAIN = {"xpcgain": "pgain", "xmogaincore": "i_gain"}
gain_x, y = mirror_row(y, 2.0, ["xmogaincore"] * 9 + ["xpcgain", "xmogaincore", "xpcgain"] +
                       ["xmogaincore"] * 9, GAIN, "pgain")

# pcore: xmocore is 63 fingers of 20/2 um, so its last finger stands alone at the right end, where
# the dummy's drain side is i_core
strips, gates = units_row(["xmocore"] * 16 + ["xpc"] * 4 + ["xmocore"] * 15,
                          {"xpc": "pcore", "xmocore": "i_core"}, "pcore", lone="i_core")
core_x, y = mirror_strips(y, 2.0, strips, gates, "pcore")
rail("vdd", core_x, y, NSDM)
y += 0.5

right = max(x_small_n, mult_x, mxgain_x, res_x, x_small_p, pbias_x, track_x, gain_x, core_x) + 1.0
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
