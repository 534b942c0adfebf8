import sys

import gdstk

# LAYERS
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
POLY = (66, 20)
POLYRES = (66, 13)
RPM = (86, 20)
NPC = (95, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

SD = 0.29    # source and drain strip, as in the schematic's ad and as
GRID = 0.005

cell = gdstk.Cell("gain")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def cuts(layer, size, pitch, x0, y0, x1, y1):
    """Centred array of square cuts inside a box."""
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(layer, x, y, x + size, y + size)


def via1(x0, y0, x1, y1):
    """met1 to met2 over a box at least 0.32 um on a side."""
    cuts(VIA1, 0.15, 0.32, x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)
    rect(M1, x0, y0, x1, y1)
    rect(M2, x0, y0, x1, y1)


def via2(x0, y0, x1, y1):
    cuts(VIA2, 0.2, 0.4, x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)
    rect(M2, x0, y0, x1, y1)
    rect(M3, x0, y0, x1, y1)


def via3(x0, y0, x1, y1):
    cuts(VIA3, 0.2, 0.4, x0 + 0.09, y0 + 0.09, x1 - 0.09, y1 - 0.09)
    rect(M3, x0, y0, x1, y1)
    rect(M4, x0, y0, x1, y1)


# NFET
def nfet(x0, y0, width, length, fingers, source_down=1.0):
    """Fingers along x; sources (even strips) reach down in met1 by source_down,
    drains (odd strips) get a via to a met2 bar across the middle, gates join in
    a poly bar on top with a met1 strap. Returns the places to wire to."""
    pitch = length + SD
    x1 = x0 + fingers * pitch + SD
    y1 = y0 + width
    rect(DIFF, x0, y0, x1, y1)
    rect(NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    # gates
    bar = y1 + 0.3
    for finger in range(fingers):
        gx = x0 + SD + finger * pitch
        rect(POLY, gx, y0 - 0.13, gx + length, bar)
    rect(POLY, x0, bar, x1, bar + 0.37)
    cuts(LICON, 0.17, 0.34, x0 + 0.1, bar + 0.1, x1 - 0.1, bar + 0.27)
    rect(NPC, x0 - 0.1, bar - 0.1, x1 + 0.1, bar + 0.47)
    rect(LI, x0 + 0.02, bar + 0.02, x1 - 0.02, bar + 0.35)
    cuts(MCON, 0.17, 0.36, x0 + 0.1, bar + 0.1, x1 - 0.1, bar + 0.27)
    rect(M1, x0, bar + 0.02, x1, bar + 0.35)

    # sources and drains
    middle = y0 + width / 2
    for strip in range(fingers + 1):
        sx = x0 + strip * pitch
        cuts(LICON, 0.17, 0.34, sx + 0.06, y0 + 0.06, sx + 0.23, y1 - 0.06)
        rect(LI, sx + 0.06, y0 + 0.02, sx + 0.23, y1 - 0.02)
        cuts(MCON, 0.17, 0.36, sx + 0.06, y0 + 0.1, sx + 0.23, y1 - 0.1)
        if strip % 2 == 0:
            rect(M1, sx + 0.015, y0 - source_down, sx + 0.275, y1 - 0.02)
        else:
            rect(M1, sx + 0.015, y0 + 0.02, sx + 0.275, y1 - 0.02)
            rect(VIA1, sx + 0.07, middle - 0.075, sx + 0.22, middle + 0.075)
    last_drain = fingers if fingers % 2 else fingers - 1
    rect(M2, x0 + pitch, middle - 0.2, x0 + last_drain * pitch + SD, middle + 0.2)
    return dict(x0=x0, x1=x1, y0=y0, y1=y1, middle=middle,
                gate=(x0, bar + 0.02, x1, bar + 0.35))


# SUBSTRATE TAP UNDER A MET1 RAIL
def tap_rail(x0, x1, y0):
    rect(TAP, x0, y0 + 0.07, x1, y0 + 0.43)
    rect(PSDM, x0 - 0.125, y0 - 0.055, x1 + 0.125, y0 + 0.555)
    cuts(LICON, 0.17, 0.34, x0 + 0.12, y0 + 0.165, x1 - 0.12, y0 + 0.335)
    rect(LI, x0 + 0.02, y0 + 0.085, x1 - 0.02, y0 + 0.415)
    cuts(MCON, 0.17, 0.36, x0 + 0.06, y0 + 0.165, x1 - 0.06, y0 + 0.335)
    rect(M1, x0, y0, x1, y0 + 0.5)


# P+ POLY RESISTOR (res_high_po), body along y
def resistor(x0, y0, width, length):
    """Returns the met1 pads of the lower and upper head."""
    head = 2.08
    y1 = y0 + length
    rect(POLY, x0, y0 - head, x0 + width, y1 + head)
    rect(POLYRES, x0, y0, x0 + width, y1)
    pads = []
    for bottom, top in ((y0 - 2.0, y0), (y1, y1 + 2.0)):
        count = max(1, int((width - 0.16 - 0.19) / 0.54 + 1e-6) + 1)
        left = x0 + (width - (count - 1) * 0.54 - 0.19) / 2
        for index in range(count):
            cx = left + index * 0.54
            rect(LICON, cx, bottom, cx + 0.19, top)
        rect(LI, x0, bottom - 0.08, x0 + width, top + 0.08)
        cuts(MCON, 0.17, 0.36, x0 + 0.03, bottom + 0.03, x0 + width - 0.03, top - 0.03)
        rect(M1, x0, bottom - 0.08, x0 + width, top + 0.08)
        pads.append((x0, bottom - 0.08, x0 + width, top + 0.08))
    return pads


def resistor_implants(x0, y0, x1, y1):
    """One RPM, PSDM and NPC over a group of resistors (poly box given)."""
    rect(RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    rect(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


# MIM CAPACITOR, met3 bottom plate, met4 top plate through via3
def mim(x0, y0, size):
    rect(CAPM, x0, y0, x0 + size, y0 + size)
    rect(M3, x0 - 0.14, y0 - 0.14, x0 + size + 0.14, y0 + size + 0.14)
    cuts(VIA3, 0.2, 2.0, x0 + 0.3, y0 + 0.3, x0 + size - 0.3, y0 + size - 0.3)
    rect(M4, x0, y0, x0 + size, y0 + size)


# PLACEMENT
cc = 45.0
mim(0, 0, cc)
label(M3, "src", 1.0, 1.0)

# M_cs with its replica at the same finger pitch, sources on one tapped vss rail
cs_y = 20.0
mcs = nfet(49.0, cs_y, 5.0, 0.18, 52, source_down=2.0)
mrep = nfet(mcs["x1"] + 1.5, cs_y, 5.0, 0.18, 13, source_down=2.0)
rail_y = cs_y - 2.1
tap_rail(mcs["x0"], mrep["x1"], rail_y)
label(M1, "vss", mcs["x0"] + 0.5, rail_y + 0.25)

casc_y = cs_y + 7.2
mcasc = nfet(mcs["x0"] + 9.0, casc_y, 2.5, 0.18, 20, source_down=1.2)
mrcasc = nfet(mrep["x0"], casc_y, 2.5, 0.18, 5, source_down=1.2)

# mid: M_cs drains on met2, cascode sources on a met1 bar under the cascode
mid_bar = casc_y - 1.2
rect(M1, mcasc["x0"], mid_bar, mcasc["x1"], mid_bar + 0.5)
for x in (mcasc["x0"] + 2.0, mcasc["x1"] - 2.0):
    rect(M2, x, mcs["middle"] - 0.2, x + 0.5, mid_bar + 0.5)
    via1(x, mid_bar, x + 0.5, mid_bar + 0.5)
label(M1, "mid", mcasc["x0"] + 0.5, mid_bar + 0.25)

# rep_mid: the same between the replicas
rect(M1, mrcasc["x0"], mid_bar, mrep["x1"], mid_bar + 0.5)
rect(M2, mrep["x1"] - 0.6, mrep["middle"] - 0.2, mrep["x1"] - 0.1, mid_bar + 0.5)
via1(mrep["x1"] - 0.6, mid_bar, mrep["x1"] - 0.1, mid_bar + 0.5)

# RESISTORS
# xrg and xrcasc share their lower row of heads, R_L stands beside them.
res_x = mrep["x1"] + 2.3
rg = resistor(res_x, 27.0, 1.0, 0.6)
rcasc = resistor(res_x + 1.5, 27.0, 4.0, 16.0)
rl = resistor(res_x + 6.0, 30.0, 5.73, 10.0)
resistor_implants(res_x, 27.0 - 2.08, res_x + 6.0 + 5.73, 43.0 + 2.08)

# gate: C_c's top plate to M_cs's gate strap through an island of met3 clear of the bottom plate
gate_cs = mcs["gate"]
gy0, gy1 = gate_cs[1] - 0.5, gate_cs[3] + 0.5
rect(M4, cc - 1.0, gy0, 47.8, gy1)
via3(46.8, gy0, 47.8, gy1)
via2(46.8, gy0, 47.8, gy1)
via1(46.8, gy0, 47.8, gy1)
rect(M1, 47.8, gate_cs[1], gate_cs[0] + 0.1, gate_cs[3])
label(M1, "gate", gate_cs[0] + 0.5, (gate_cs[1] + gate_cs[3]) / 2)

# gate on to xrg's lower head in met3
gx = gate_cs[2] - 1.0
via1(gx, gate_cs[1], gate_cs[2] - 0.2, gate_cs[3])
via2(gx, gate_cs[1], gate_cs[2] - 0.2, gate_cs[3])
rect(M3, gx, gate_cs[1], res_x + 1.0, gate_cs[3])
rect(M3, res_x, gate_cs[1], res_x + 1.0, 26.73)
via2(res_x, 26.33, res_x + 1.0, 26.73)
via1(res_x, 26.33, res_x + 1.0, 26.73)

# bias_cs: replica gate, cascode replica drain, xrcasc's lower head and xrg's upper head in met2
gate_rep = mrep["gate"]
bx = mrcasc["x0"] + 0.41
via1(bx, gate_rep[1], bx + 0.4, gate_rep[3])
rect(M2, bx, gate_rep[1], bx + 0.4, mrcasc["middle"] + 0.2)
rect(M2, bx, mrcasc["middle"] - 0.2, res_x + 2.5, mrcasc["middle"] + 0.2)
rect(M2, res_x + 1.6, 26.0, res_x + 2.4, 29.3)
via1(res_x + 1.6, 26.0, res_x + 2.4, 26.6)
rect(M2, res_x, 28.8, res_x + 2.4, 29.3)
via1(res_x, 28.8, res_x + 1.0, 29.3)

# i_gain: both cascode gates on one met1 strap, xrcasc's upper head, the decoupling MIM
gate_casc = mcasc["gate"]
rect(M1, gate_casc[0], gate_casc[1], mrcasc["gate"][2], gate_casc[3])
label(M1, "i_gain", gate_casc[0] + 0.5, (gate_casc[1] + gate_casc[3]) / 2)
ix = mrcasc["x1"] - 0.4
via1(ix, gate_casc[1], ix + 0.4, gate_casc[3])
rect(M2, ix, gate_casc[1], ix + 0.4, 44.2)
rect(M2, 67.6, 43.8, res_x + 2.5, 44.2)
rect(M2, res_x + 1.6, 43.4, res_x + 2.4, 44.2)
via1(res_x + 1.6, 43.4, res_x + 2.4, 44.0)
dec_x, dec_y = 50.0, 34.0
mim(dec_x, dec_y, 16.0)
rect(M4, dec_x + 15.0, 43.8, 68.6, 44.6)
via3(67.6, 43.8, 68.6, 44.6)
via2(67.6, 43.8, 68.6, 44.6)

# vss to the decoupling MIM's bottom plate
rect(M3, dec_x, rail_y, dec_x + 1.0, dec_y)
via2(dec_x, rail_y, dec_x + 1.0, rail_y + 0.5)
via1(dec_x, rail_y, dec_x + 1.0, rail_y + 0.5)

# drn: cascode drains to R_L's lower head in met3
dx = mcasc["x1"] - 1.2
via2(dx, mcasc["middle"] - 0.2, dx + 0.8, mcasc["middle"] + 0.2)
rect(M3, dx, mcasc["middle"] - 0.2, res_x + 8.0, mcasc["middle"] + 0.2)
rect(M3, res_x + 7.0, mcasc["middle"] - 0.2, res_x + 8.0, 29.0)
via2(res_x + 7.0, 28.6, res_x + 8.0, 29.0)
via1(res_x + 7.0, 28.6, res_x + 8.0, 29.0)
label(M2, "drn", mcasc["x0"] + 1.0, mcasc["middle"])

# vdd at R_L's upper head
label(M1, "vdd", res_x + 8.0, 41.0)

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/gain.gds"
library = gdstk.Library()
library.add(cell)
library.write_gds(out)
