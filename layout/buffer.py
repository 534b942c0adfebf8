import sys

from sky130 import (DIFF, DNWELL, M1, M2, M3, M4, M5, MCON, NSDM, NWELL, POLY, PSDM, Layout)

SD = 0.28    # source and drain strip: a licon and 0.055 um to the gate each side, the least there is
RING = 0.51    # p-well edge to the inner edge of the ring's n+ tap, centred in the n-well band

draw = Layout("buffer")


# NFET ROW
def nfet(x0, y0, width, length, fingers, drain_span=None):
    """Fingers along x with licons and li on every strip and the gates joined in a poly bar above
    the row under a met1 strap; with drain_span, the drains (odd strips) take li over that height
    of their middle only. Returns the strips' centres and the row's corners."""
    pitch = length + SD
    x1 = x0 + fingers * pitch + SD
    y1 = y0 + width
    draw.rect(DIFF, x0, y0, x1, y1)
    draw.rect(NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    bar = y1 + 0.3
    for finger in range(fingers):
        gx = x0 + SD + finger * pitch
        draw.rect(POLY, gx, y0 - 0.13, gx + length, bar)
    draw.gate_bar(x0, x1, bar)

    centres = []
    for strip in range(fingers + 1):
        sx = x0 + strip * pitch
        if drain_span and strip % 2:
            draw.licon_strip(sx, y0 + (width - drain_span) / 2, sx + SD, y1 - (width - drain_span) / 2)
        else:
            draw.licon_strip(sx, y0, sx + SD, y1)
        centres.append(sx + SD / 2)
    return dict(x0=x0, x1=x1, y0=y0, y1=y1, middle=y0 + width / 2, strips=centres,
                gate=(x0, bar + 0.02, x1, bar + 0.35))


def strip_metal(xc, y0, y1):
    """Mcons and met1 over a strip's li between y0 and y1."""
    draw.cuts(MCON, 0.17, 0.36, xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06)
    draw.rect(M1, xc - 0.13, y0, xc + 0.13, y1)


def drain_pad(xc, yc):
    """A drain's met1 round one via1 only, which keeps its met1 off the sources beside it."""
    draw.cuts(MCON, 0.17, 0.36, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    draw.rect(M1, xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)
    draw.rect(M2, xc - 0.13, yc - 0.15, xc + 0.13, yc + 0.15)
    draw.via1_at(xc, yc)


def body_tap(row):
    """A p+ tap under the row with met1 over it, to which the sources reach down."""
    ty1 = row["y0"] - 0.3
    ty0 = ty1 - 0.41
    draw.tap(row["x0"], ty0, row["x1"], ty1, PSDM)
    draw.cuts(MCON, 0.17, 0.36, row["x0"] + 0.1, ty0 + 0.08, row["x1"] - 0.1, ty1 - 0.08)
    draw.rect(M1, row["x0"], ty0 + 0.04, row["x1"], ty1 - 0.04)
    for xc in row["strips"][0::2]:
        strip_metal(xc, row["y0"] + 0.02, row["y1"] - 0.02)
        draw.rect(M1, xc - 0.13, ty0 + 0.04, xc + 0.13, row["y0"] + 0.1)
    return (row["x0"], ty0 + 0.04, row["x1"], ty1 - 0.04)


# PLACEMENT
# C_b on the left, R_b beside it, then the deep n-well with the follower and its replica each in their
# own p-well, the sink's row under the well, R_top and C_s on the right. gb is C_b's middle plate, R_b's
# lower head and the follower's gate strap in a line, and out runs straight down from the follower's
# body tap to the sink's drains.
# C_b is a cap_mim_m3_1 under a cap_mim_m3_2 with gb on the shared met4 plate and drn on met3 and met5,
# so that drn, driven by the gain stage, carries the met3 plate to the substrate and gb none.
CB_W, CB_H = 13.1, 12.3    # 169.0 and 155.9 um2, 0.65 pF in all
RB_L = 11.6    # R_b, 6.1 kOhm
TOP_INSET = 2.0    # met5 inside capm2
cb_lower, cb_upper = draw.mim_stack(0, 0, CB_W, CB_H, top_inset=TOP_INSET)
cb_x1 = cb_lower[2]

# drn: met3 and met5 joined over the stack's upper left corner through a met4 island 1.3 um clear of
# the met4 plate
join_y = cb_lower[3] + 1.3
join_x = cb_upper[0] + TOP_INSET
draw.rect(M3, -0.14, cb_lower[3], join_x + 2.0, join_y + 2.14)
draw.via3(join_x, join_y, join_x + 2.0, join_y + 2.0)
draw.via4(join_x, join_y, join_x + 2.0, join_y + 2.0)
draw.rect(M5, join_x, cb_upper[3] - TOP_INSET - 1.6, join_x + 2.0, join_y + 2.0)
draw.label(M3, "drn", 1.0, join_y - 0.5)

# VERTICAL STACK
rail_y = 3.0    # the sink's vss rail
sink_y = rail_y + 0.9
sink_w = 2.0
nw_y0 = sink_y + sink_w + 1.3
dn_y0 = nw_y0 + 0.4
pw_y0 = dn_y0 + 1.03
fol_y = pw_y0 + 1.01    # 0.3 to the body tap, the tap, 0.3 to the row
fol_w = 2.5
pw_y1 = fol_y + fol_w + 1.07
dn_y1 = pw_y1 + 1.03
nw_y1 = dn_y1 + 0.4

# HORIZONTAL
gb_x = cb_x1 + 1.4    # gb's via stack, 1.4 um clear of capm
rb_x = gb_x + 0.9
nw_x0 = rb_x + 0.69 + 0.2 + 0.6
dn_x0 = nw_x0 + 0.4
pw_x0 = dn_x0 + 1.03
fol_x = pw_x0 + 0.45

# FOLLOWER, drains on vdd, sources and body on out
# At 24 fingers the drains' li beside the gates put 0.6 fF more between gb and vdd and 2.3 fF more
# between out and vdd with the full strip, so it covers their middle 0.9 um. The ends reach it through
# the diffusion, a few Ohm in the drain, which sits at vdd with the follower far from triode.
mf = nfet(fol_x, fol_y, fol_w, 0.18, 14, drain_span=0.9)
out_tap = body_tap(mf)
for xc in mf["strips"][1::2]:
    drain_pad(xc, mf["middle"])
fol_pw_x1 = mf["x1"] + 0.45

# REPLICA FOLLOWER in its own p-well right of an n-well bar; source and body on rep, drain on bias
bar_x0, bar_x1 = fol_pw_x1, fol_pw_x1 + 1.0
rep_pw_x0 = bar_x1
mrf = nfet(rep_pw_x0 + 0.45, fol_y, fol_w, 0.18, 1)
rep_tap = body_tap(mrf)
rep_pw_x1 = mrf["x1"] + 0.45
bias_strip = mrf["strips"][1]
strip_metal(bias_strip, mrf["y0"] + 0.02, mrf["y1"] - 0.02)
draw.rect(M1, bias_strip - 0.13, mrf["y1"] - 0.1, bias_strip + 0.13, mrf["gate"][3])

# DEEP N-WELL AND ITS RING
dn_x1 = rep_pw_x1 + 1.03
nw_x1 = dn_x1 + 0.4
draw.rect(DNWELL, dn_x0, dn_y0, dn_x1, dn_y1)
draw.rect(NWELL, nw_x0, nw_y0, nw_x1, pw_y0)
draw.rect(NWELL, nw_x0, pw_y1, nw_x1, nw_y1)
draw.rect(NWELL, nw_x0, nw_y0, pw_x0, nw_y1)
draw.rect(NWELL, rep_pw_x1, nw_y0, nw_x1, nw_y1)
draw.rect(NWELL, bar_x0, nw_y0, bar_x1, nw_y1)
ring = (pw_x0 - RING, pw_y0 - RING, rep_pw_x1 + RING, pw_y1 + RING)
draw.ring(*ring, implant=NSDM)
for x0, y0, x1, y1 in ((ring[0] - 0.37, ring[1] - 0.37, ring[2] + 0.37, ring[1] - 0.04),
                       (ring[0] - 0.37, ring[3] + 0.04, ring[2] + 0.37, ring[3] + 0.37),
                       (ring[0] - 0.37, ring[1] - 0.37, ring[0] - 0.04, ring[3] + 0.37),
                       (ring[2] + 0.04, ring[1] - 0.37, ring[2] + 0.37, ring[3] + 0.37)):
    draw.rect(M1, x0, y0, x1, y1)
for x0, y0, x1, y1 in ((ring[0] - 0.37, ring[1] - 0.37, ring[2] + 0.37, ring[1] - 0.04),
                       (ring[0] - 0.37, ring[3] + 0.04, ring[2] + 0.37, ring[3] + 0.37),
                       (ring[0] - 0.37, ring[1] + 0.1, ring[0] - 0.04, ring[3] - 0.1),
                       (ring[2] + 0.04, ring[1] + 0.1, ring[2] + 0.37, ring[3] - 0.1)):
    draw.cuts(MCON, 0.17, 0.36, x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)
draw.label(M1, "vdd", ring[2] + 0.2, (ring[1] + ring[3]) / 2)

# vdd: the follower's drain bar out to the ring's left side
draw.rect(M2, ring[0] - 0.37, mf["middle"] - 0.15, mf["strips"][-2] + 0.13, mf["middle"] + 0.15)
draw.via1(ring[0] - 0.37, mf["middle"] - 0.2, ring[0] - 0.04, mf["middle"] + 0.2)

# SINK ROW under the well: xms, then xmref and xmrs, their gates on one i_buf strap
ms = nfet(fol_x + 0.5, sink_y, sink_w, 0.5, 15)
mref = nfet(ms["x1"] + 0.9, sink_y, sink_w, 0.5, 1)
mrs = nfet(mref["x1"] + 0.9, sink_y, sink_w, 0.5, 1)
draw.rect(M1, ms["x1"], ms["gate"][1], mrs["x0"], ms["gate"][3])
draw.tap_rail(ms["x0"] - 0.3, mrs["x1"] + 0.3, rail_y)
draw.label(M1, "vss", ms["x0"] + 0.5, rail_y + 0.25)
draw.label(M1, "i_buf", ms["x0"] + 0.5, (ms["gate"][1] + ms["gate"][3]) / 2)
for xc in ms["strips"][0::2] + [mref["strips"][1], mrs["strips"][0]]:
    strip_metal(xc, sink_y + 0.02, sink_y + sink_w - 0.02)
    draw.rect(M1, xc - 0.13, rail_y + 0.25, xc + 0.13, sink_y + 0.1)

# xmref: drain up to its gate
ref_drain = mref["strips"][0]
strip_metal(ref_drain, sink_y + 0.02, sink_y + sink_w - 0.02)
draw.rect(M1, ref_drain - 0.13, sink_y + sink_w - 0.1, ref_drain + 0.13, mref["gate"][3])

# out: the sink's drain bar, and a met2 strap up over the ring to the follower's body tap
for xc in ms["strips"][1::2]:
    drain_pad(xc, ms["middle"])
draw.rect(M2, ms["strips"][1] - 0.13, ms["middle"] - 0.15, ms["strips"][-1] + 0.13, ms["middle"] + 0.15)
ox = (mf["x0"] + mf["x1"]) / 2
draw.rect(M2, ox - 0.3, ms["middle"] - 0.15, ox + 0.3, out_tap[3])
draw.via1(ox - 0.3, out_tap[1], ox + 0.3, out_tap[3])
draw.label(M2, "out", ox, ms["middle"] + 1.0)

# rep: xmrs's drain up past the sink row's gate strap, across over the strap, and up over the ring to
# the replica's body tap; the sink row runs on under the replica's well, so rep keeps off out's bar
rs_drain = mrs["strips"][1]
drain_pad(rs_drain, mrs["middle"])
rx = (rep_tap[0] + rep_tap[2]) / 2
ry = ms["gate"][3] + 0.2
draw.rect(M2, rs_drain - 0.13, mrs["middle"] - 0.15, rs_drain + 0.13, ry + 0.3)
draw.rect(M2, rx - 0.3, ry, rs_drain + 0.13, ry + 0.3)
draw.rect(M2, rx - 0.3, ry, rx + 0.3, rep_tap[3])
draw.via1(rx - 0.3, rep_tap[1], rx + 0.3, rep_tap[3])

# R_b left of the well, its lower head on gb at the gate strap, its upper head on bias
gate = mf["gate"]
gy = (gate[1] + gate[3]) / 2
rb_y = gy + 0.25
rb = draw.resistor(rb_x, rb_y, 0.69, RB_L)
draw.resistor_implants(rb_x, rb_y - 2.08, rb_x + 0.69, rb_y + RB_L + 2.08)

# gb: C_b's met4 plate out in a tab to a via stack, then R_b's lower head and the follower's gate strap
# on one met2 line
draw.rect(M4, cb_x1 - 0.5, gy - 0.3, gb_x + 0.6, gy + 0.3)
draw.via3(gb_x, gy - 0.3, gb_x + 0.6, gy + 0.3)
draw.via2(gb_x, gy - 0.3, gb_x + 0.6, gy + 0.3)
draw.rect(M2, gb_x, gy - 0.25, fol_x + 0.6, gy + 0.25)
draw.via1(rb_x, gy - 0.25, rb_x + 0.69, gy + 0.25)
draw.via1(fol_x, gate[1] - 0.06, fol_x + 0.6, gate[3] + 0.06)
draw.label(M2, "gb", rb_x + 1.5, gy)

# R_top right of the well, lower head on vdd at the ring
rt_x = nw_x1 + 0.9
rt_y = rb_y + 2.3
rt = draw.resistor(rt_x, rt_y, 0.69, 5.3)
draw.resistor_implants(rt_x, rt_y - 2.08, rt_x + 0.69, rt_y + 5.3 + 2.08)
draw.rect(M1, ring[2] + 0.04, rt[0][1], rt_x + 0.1, rt[0][1] + 0.5)

# bias: R_top's upper head and the replica's gate strap on met2 over the well, rising beside R_b to
# its upper head
by0 = rt[1][1]
bx = rb_x + 0.69 + 0.3
draw.rect(M2, bx, by0, rt_x + 0.69, by0 + 0.5)
draw.via1(rt_x, by0, rt_x + 0.69, by0 + 0.5)
draw.rect(M2, bx, by0, bx + 0.5, rb[1][1] + 0.5)
draw.rect(M2, rb_x, rb[1][1], bx + 0.5, rb[1][1] + 0.5)
draw.via1(rb_x, rb[1][1], rb_x + 0.69, rb[1][1] + 0.5)
rgate = mrf["gate"]
draw.rect(M2, bias_strip - 0.3, rgate[1], bias_strip + 0.3, by0 + 0.5)
draw.via1(bias_strip - 0.3, rgate[1] - 0.06, bias_strip + 0.3, rgate[3] + 0.06)

# C_s right of R_top, its plates reached through via stacks on its left: the top plate down to the
# i_buf strap, the bottom plate down to the vss rail
cs = 16.0
cs_x = max(rt_x + 0.69 + 0.2 + 3.6, mrs["x1"] + 3.0)
draw.mim(cs_x, 0, cs)
sx0, sx1 = cs_x - 2.6, cs_x - 1.6
strap = ms["gate"]
draw.rect(M1, mrs["x1"], strap[1], sx1, strap[3])
iy0, iy1 = strap[1] - 0.2, strap[1] + 0.6
draw.via1(sx0, iy0, sx1, iy1)
draw.via2(sx0, iy0, sx1, iy1)
draw.via3(sx0, iy0, sx1, iy1)
draw.rect(M4, sx0, iy0, cs_x + 1.0, iy1)
draw.rect(M1, mrs["x1"], rail_y, sx1, rail_y + 0.5)
draw.via1(sx0, rail_y - 0.1, sx1, rail_y + 0.6)
draw.via2(sx0, rail_y - 0.1, sx1, rail_y + 0.6)
draw.rect(M3, sx0, rail_y - 0.1, cs_x, rail_y + 0.6)

# NET NAMES
draw.label(M2, "bias", bias_strip, by0 + 0.25)
draw.label(M2, "rep", rx, mrs["middle"] + 1.0)

# FIGURES
# The follower's p-well is the deep n-well's inside of the ring, left of the n-well bar. Its junction to
# the deep n-well is not extracted, so blocks/buffer_well.spice states it from these two figures.
(x0, y0), (x1, y1) = draw.cell.bounding_box()
print(f"buffer: {x1 - x0:.2f} by {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
well_w, well_h = fol_pw_x1 - pw_x0, pw_y1 - pw_y0
print(f"follower p-well on out: {well_w * well_h:.2f} um2, {2 * (well_w + well_h):.2f} um of edge")
draw.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/buffer.gds")
