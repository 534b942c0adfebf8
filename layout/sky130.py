import os

import gdstk

# LAYERS
DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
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
VIA4 = (71, 44)
M5 = (72, 20)
RPM = (86, 20)
CAPM = (89, 44)
CAPM2 = (97, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
TEXT = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5)}

GRID = 0.005
RES_HEAD = 2.08    # poly past a res_high_po body: its contact head and the end of the implant
RPM_WIDTH = 1.27    # the least rpm, wider than the 0.2 um overhang gives on a 0.69 um body


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    """One cell drawn in rectangles on the kit's layers."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def write(self, path):
        library = gdstk.Library(self.cell.name, unit=1e-6, precision=1e-9)
        library.add(self.cell)
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        library.write_gds(path)

    # SHAPES
    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def cuts(self, layer, size, pitch, x0, y0, x1, y1):
        """A centred array of square cuts inside a box, at least one."""
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.rect(layer, x, y, x + size, y + size)

    # CONTACTS AND VIAS
    def licon_strip(self, x0, y0, x1, y1):
        """Licons and li down a source or drain strip; returns the li's ends."""
        xc = (x0 + x1) / 2
        self.cuts(LICON, 0.17, 0.34, xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06)
        count = int((y1 - y0 - 0.12 + 0.17) / 0.34 + 1e-6)
        span = count * 0.34 - 0.17
        top = (y0 + y1 + span) / 2 + 0.08
        bottom = (y0 + y1 - span) / 2 - 0.08
        self.rect(LI, xc - 0.085, bottom, xc + 0.085, top)
        return bottom, top

    def mcon_strip(self, xc, y0, y1, width=0.26):
        """Mcons and met1 along li from y0 to y1."""
        self.cuts(MCON, 0.17, 0.36, xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06)
        self.rect(M1, xc - width / 2, y0, xc + width / 2, y1)

    def poly_contact(self, xc, yc, mcon=True):
        """Licon on a poly pad with its npc and li; mcon and a met1 pad if asked."""
        self.rect(POLY, xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)
        self.rect(LICON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        self.rect(NPC, xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
        self.rect(LI, xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)
        if mcon:
            self.rect(MCON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
            self.rect(M1, xc - 0.145, yc - 0.145, xc + 0.145, yc + 0.145)

    def gate_bar(self, x0, x1, bar):
        """A poly bar over a row of gates from x0 to x1, with licons, li, mcons and met1."""
        self.rect(POLY, x0, bar, x1, bar + 0.37)
        self.cuts(LICON, 0.17, 0.34, x0 + 0.1, bar + 0.1, x1 - 0.1, bar + 0.27)
        self.rect(NPC, x0 - 0.1, bar - 0.1, x1 + 0.1, bar + 0.47)
        self.rect(LI, x0 + 0.02, bar + 0.02, x1 - 0.02, bar + 0.35)
        self.cuts(MCON, 0.17, 0.36, x0 + 0.1, bar + 0.1, x1 - 0.1, bar + 0.27)
        self.rect(M1, x0, bar + 0.02, x1, bar + 0.35)

    def via1(self, x0, y0, x1, y1):
        """met1 to met2 over a box at least 0.32 um on a side."""
        self.cuts(VIA1, 0.15, 0.32, x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)
        self.rect(M1, x0, y0, x1, y1)
        self.rect(M2, x0, y0, x1, y1)

    def via2(self, x0, y0, x1, y1):
        """met2 to met3 over a box at least 0.37 um on a side."""
        self.cuts(VIA2, 0.2, 0.4, x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)
        self.rect(M2, x0, y0, x1, y1)
        self.rect(M3, x0, y0, x1, y1)

    def via3(self, x0, y0, x1, y1):
        """met3 to met4 over a box at least 0.38 um on a side."""
        self.cuts(VIA3, 0.2, 0.4, x0 + 0.09, y0 + 0.09, x1 - 0.09, y1 - 0.09)
        self.rect(M3, x0, y0, x1, y1)
        self.rect(M4, x0, y0, x1, y1)

    def via4(self, x0, y0, x1, y1):
        """met4 to met5 over a box at least 1.42 um on a side."""
        self.cuts(VIA4, 0.8, 1.6, x0 + 0.31, y0 + 0.31, x1 - 0.31, y1 - 0.31)
        self.rect(M4, x0, y0, x1, y1)
        self.rect(M5, x0, y0, x1, y1)

    def via1_at(self, xc, yc):
        """One via1 with the least metal round it, taller than wide."""
        self.rect(VIA1, xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)
        self.rect(M1, xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)
        self.rect(M2, xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)

    def via2_at(self, xc, yc):
        """One via2 with the least metal round it."""
        self.rect(VIA2, xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
        self.rect(M2, xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
        self.rect(M3, xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)

    # TAPS
    def tap(self, x0, y0, x1, y1, implant=PSDM, li=True):
        """A tap strip with its implant and licons, and li over it if asked."""
        self.rect(TAP, x0, y0, x1, y1)
        self.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if x1 - x0 > y1 - y0:
            self.cuts(LICON, 0.17, 0.34, x0 + 0.2, y0 + 0.12, x1 - 0.2, y1 - 0.12)
        else:
            self.cuts(LICON, 0.17, 0.34, x0 + 0.12, y0 + 0.2, x1 - 0.12, y1 - 0.2)
        if li:
            self.rect(LI, x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)

    def ring(self, x0, y0, x1, y1, width=0.41, implant=PSDM):
        """A tap ring whose inner edge is the given box, with li all round."""
        self.tap(x0 - width, y0 - width, x1 + width, y0, implant, li=False)
        self.tap(x0 - width, y1, x1 + width, y1 + width, implant, li=False)
        self.tap(x0 - width, y0, x0, y1, implant, li=False)
        self.tap(x1, y0, x1 + width, y1, implant, li=False)
        inner, outer = width - 0.04, 0.04
        self.rect(LI, x0 - inner, y0 - inner, x1 + inner, y0 - outer)
        self.rect(LI, x0 - inner, y1 + outer, x1 + inner, y1 + inner)
        self.rect(LI, x0 - inner, y0 - inner, x0 - outer, y1 + inner)
        self.rect(LI, x1 + outer, y0 - inner, x1 + inner, y1 + inner)

    def tap_rail(self, x0, x1, y0, implant=PSDM):
        """A tap under a met1 rail 0.5 um high: substrate with PSDM, n-well with NSDM."""
        self.rect(TAP, x0, y0 + 0.07, x1, y0 + 0.43)
        self.rect(implant, x0 - 0.125, y0 - 0.055, x1 + 0.125, y0 + 0.555)
        self.cuts(LICON, 0.17, 0.34, x0 + 0.12, y0 + 0.165, x1 - 0.12, y0 + 0.335)
        self.rect(LI, x0 + 0.02, y0 + 0.085, x1 - 0.02, y0 + 0.415)
        self.cuts(MCON, 0.17, 0.36, x0 + 0.06, y0 + 0.165, x1 - 0.06, y0 + 0.335)
        self.rect(M1, x0, y0, x1, y0 + 0.5)

    # PASSIVES
    def resistor(self, x0, y0, width, length):
        """A res_high_po body along y from (x0, y0); returns the met1 pads of its lower and upper head."""
        y1 = y0 + length
        self.rect(POLY, x0, y0 - RES_HEAD, x0 + width, y1 + RES_HEAD)
        self.rect(POLYRES, x0, y0, x0 + width, y1)
        pads = []
        for bottom, top in ((y0 - 2.0, y0), (y1, y1 + 2.0)):
            count = max(1, int((width - 0.16 - 0.19) / 0.54 + 1e-6) + 1)
            left = x0 + (width - (count - 1) * 0.54 - 0.19) / 2
            for index in range(count):
                cx = left + index * 0.54
                self.rect(LICON, cx, bottom, cx + 0.19, top)
            self.rect(LI, x0, bottom - 0.08, x0 + width, top + 0.08)
            self.cuts(MCON, 0.17, 0.36, x0 + 0.03, bottom + 0.03, x0 + width - 0.03, top - 0.03)
            self.rect(M1, x0, bottom - 0.08, x0 + width, top + 0.08)
            pads.append((x0, bottom - 0.08, x0 + width, top + 0.08))
        return pads

    def resistor_implants(self, x0, y0, x1, y1):
        """One rpm, psdm and npc over a group of resistors, given the box of their poly."""
        grow = max(0.2, (RPM_WIDTH - (x1 - x0)) / 2)
        self.rect(RPM, x0 - grow, y0 - 0.2, x1 + grow, y1 + 0.2)
        self.rect(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
        self.rect(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)

    def mim(self, x0, y0, size, inset=0.0):
        """A square cap_mim_m3_1: met3 bottom plate, met4 top plate through via3, inset from the edge."""
        self.rect(CAPM, x0, y0, x0 + size, y0 + size)
        self.rect(M3, x0 - 0.14, y0 - 0.14, x0 + size + 0.14, y0 + size + 0.14)
        self.cuts(VIA3, 0.2, 2.0, x0 + inset + 0.3, y0 + inset + 0.3,
                  x0 + size - inset - 0.3, y0 + size - inset - 0.3)
        self.rect(M4, x0 + inset, y0 + inset, x0 + size - inset, y0 + size - inset)

    def mim_stack(self, x0, y0, width, height, strip=0.6, top_inset=0.0):
        """A cap_mim_m3_1 under a cap_mim_m3_2 that share the met4 plate. The lower cap's via3 row runs
        in a strip along its top edge, since no via3 may lie under capm2, and capm2 sits 0.14 um inside
        the lower cap on its other three sides so that met4 stays over the met3 plate. met5 and its via4s
        stay top_inset inside capm2, where met4 hides met5's edges from the substrate. The outer plates
        (met3, met5) are left for the block to join. Returns the capm and capm2 boxes."""
        lower = (x0, y0, x0 + width, y0 + height + strip)
        upper = (x0 + 0.14, y0 + 0.14, x0 + width - 0.14, y0 + height)
        self.rect(CAPM, *lower)
        self.rect(M3, lower[0] - 0.14, lower[1] - 0.14, lower[2] + 0.14, lower[3] + 0.14)
        self.cuts(VIA3, 0.2, 0.4, x0 + 0.3, y0 + height + 0.2, x0 + width - 0.3, y0 + height + 0.4)
        self.rect(M4, *lower)
        self.rect(CAPM2, *upper)
        top = (upper[0] + top_inset, upper[1] + top_inset, upper[2] - top_inset, upper[3] - top_inset)
        self.cuts(VIA4, 0.8, 2.0, top[0] + 0.31, top[1] + 0.31, top[2] - 0.31, top[3] - 0.31)
        self.rect(M5, *top)
        return lower, upper
