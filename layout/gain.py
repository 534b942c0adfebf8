import sys

from sky130 import DIFF, LICON, LI, M1, M2, M3, M4, MCON, NSDM, POLY, VIA1, Layout

SD = 0.28    # source and drain strip: a licon and 0.055 um to the gate each side, the least there is

draw = Layout("gain")


# NFET
def nfet(x0, y0, width, length, fingers, source_down=1.0, drain_pad=None, source_top=0.02,
         source_w=0.26, bar_gap=0.3, drain_top=0.02, drain_bottom=0.02, source_li_top=0.02):
    """Fingers along x; sources (even strips) reach down in met1 by source_down,
    drains (odd strips) get a via to a met2 bar across the middle, gates join in
    a poly bar bar_gap over the diffusion with a met1 strap. With drain_pad, a drain
    strip is met1 only over that height round its via and li along the rest, which
    takes most of the strips' side coupling off the drain. source_top and source_w
    shorten and narrow the sources' met1 under the gate strap; drain_top and
    drain_bottom stop a drain's li and contacts short of the ends of the diffusion,
    and source_li_top does so for a source's li under the gate bar. Returns the
    places to wire to."""
    pitch = length + SD
    x1 = x0 + fingers * pitch + SD
    y1 = y0 + width
    draw.rect(DIFF, x0, y0, x1, y1)
    draw.rect(NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    # gates
    bar = y1 + bar_gap
    for finger in range(fingers):
        gx = x0 + SD + finger * pitch
        draw.rect(POLY, gx, y0 - 0.13, gx + length, bar)
    draw.gate_bar(x0, x1, bar)

    # sources and drains
    middle = y0 + width / 2
    for strip in range(fingers + 1):
        sx = x0 + strip * pitch
        c = sx + SD / 2
        top, bottom = (source_li_top, 0.02) if strip % 2 == 0 else (drain_top, drain_bottom)
        draw.cuts(LICON, 0.17, 0.34, c - 0.085, y0 + max(0.06, bottom + 0.08), c + 0.085,
             y1 - max(0.06, top + 0.08))
        draw.rect(LI, c - 0.085, y0 + bottom, c + 0.085, y1 - top)
        if strip % 2 == 0:
            draw.cuts(MCON, 0.17, 0.36, c - 0.085, y0 + 0.1, c + 0.085, y1 - source_top - 0.08)
            draw.rect(M1, c - source_w / 2, y0 - source_down, c + source_w / 2, y1 - source_top)
            continue
        if drain_pad:
            draw.cuts(MCON, 0.17, 0.36, c - 0.085, middle - drain_pad / 2 + 0.08,
                 c + 0.085, middle + drain_pad / 2 - 0.08)
            draw.rect(M1, c - 0.13, middle - drain_pad / 2, c + 0.13, middle + drain_pad / 2)
        else:
            draw.cuts(MCON, 0.17, 0.36, c - 0.085, y0 + 0.1, c + 0.085, y1 - 0.1)
            draw.rect(M1, c - 0.13, y0 + 0.02, c + 0.13, y1 - 0.02)
        draw.rect(VIA1, c - 0.075, middle - 0.075, c + 0.075, middle + 0.075)
    last_drain = fingers if fingers % 2 else fingers - 1
    draw.rect(M2, x0 + pitch - 0.03, middle - 0.15, x0 + last_drain * pitch + SD + 0.03, middle + 0.15)
    return dict(x0=x0, x1=x1, y0=y0, y1=y1, middle=middle,
                gate=(x0, bar + 0.02, x1, bar + 0.35))


# PLACEMENT
# C_c, then M_cs beside it with the cascode over M_cs's right end and R_L straight after both, so that
# gate and drn are each a few um of wire and lie apart; the replica, its resistors and the decoupling
# MIM, whose nets are AC grounds or fed through 0.57 kOhm, take the long wires.
cc = 45.0
draw.mim(0, 0, cc, inset=2.0)
draw.label(M3, "src", 1.0, 1.0)

# The strips: drains in met1 only round their vias, 0.32 um, one contact and its via (M_cs's row
# alone has 44 fF from mid to vss with its drains in full met1, 24 fF so). The sources' met1 is
# narrowed and stopped 0.6 um under the gate strap. The cascodes' drains stop 0.4 um short of the gate
# bar, and their gate bars sit 0.9 um up, since i_gain is an AC ground.
# M_cs's drains (and the replica's) carry li and contacts over their middle 2.8 um only, and its
# sources' li stops level with their met1, which takes 5.9 fF off mid to vss and 1.0 fF off gate to
# mid. The drains' ends then reach li through the diffusion, about 0.5 Ohm in series over M_cs's row
# (under 1 mV at tt), which the capacitance-only extraction does not see.
PAD = 0.32
cs_y = 20.0
rail_y = cs_y - 2.1
CS_ROW = dict(source_down=2.0, drain_pad=PAD, source_top=0.6, source_w=0.23, source_li_top=0.6,
              drain_top=1.2, drain_bottom=1.0)
mcs = nfet(49.0, cs_y, 5.0, 0.18, 52, **CS_ROW)
draw.tap_rail(mcs["x0"], mcs["x1"], rail_y)
draw.label(M1, "vss", mcs["x0"] + 0.5, rail_y + 0.25)

casc_y = cs_y + 8.2
casc_x0 = mcs["x1"] - (20 * (0.18 + SD) + SD) - 0.3
mcasc = nfet(casc_x0, casc_y, 2.5, 0.18, 20, source_down=1.2, drain_pad=PAD, bar_gap=0.9,
             drain_top=0.4)

# mid: M_cs's drain bar runs on past its right end and rises there, clear of M_cs's gate strap, to
# a met1 bar under the cascode's sources
mid_bar = casc_y - 1.2
mx = mcs["x1"] + 0.3
draw.rect(M2, mcs["x1"] - 1.0, mcs["middle"] - 0.2, mx + 0.5, mcs["middle"] + 0.2)
draw.rect(M2, mx, mcs["middle"] - 0.2, mx + 0.5, mid_bar + 0.5)
draw.rect(M1, mcasc["x0"], mid_bar, mx + 0.5, mid_bar + 0.5)
draw.via1(mx, mid_bar, mx + 0.5, mid_bar + 0.5)
draw.label(M1, "mid", mcasc["x0"] + 0.5, mid_bar + 0.25)

# R_L upright just right of M_cs, its upper head (drn) level with the cascode's drain bar
rl_x = mcs["x1"] + 1.4
rl_top = mcasc["middle"] - 1.0
rl = draw.resistor(rl_x, rl_top - 10.0, 5.73, 10.0)
draw.resistor_implants(rl_x, rl_top - 10.0 - 2.08, rl_x + 5.73, rl_top + 2.08)
draw.label(M1, "vdd", rl_x + 1.0, rl[0][1] + 1.0)

# drn: the cascode's drain bar runs on into R_L's upper head
draw.rect(M2, mcasc["x1"] - 1.0, mcasc["middle"] - 0.2, rl_x + 1.0, mcasc["middle"] + 0.2)
draw.via1(rl_x + 0.1, mcasc["middle"] - 0.25, rl_x + 1.0, mcasc["middle"] + 0.25)
draw.label(M2, "drn", mcasc["x0"] + 1.0, mcasc["middle"])

# gate: C_c's top plate to M_cs's gate strap through an island of met3 clear of the bottom plate
gate_cs = mcs["gate"]
gy0, gy1 = gate_cs[1] - 0.5, gate_cs[3] + 0.5
draw.rect(M4, cc - 3.0, gy0, 47.8, gy1)
draw.via3(46.8, gy0, 47.8, gy1)
draw.via2(46.8, gy0, 47.8, gy1)
draw.via1(46.8, gy0, 47.8, gy1)
draw.rect(M1, 47.8, gate_cs[1], gate_cs[0] + 0.1, gate_cs[3])
draw.label(M1, "gate", gate_cs[0] + 0.5, (gate_cs[1] + gate_cs[3]) / 2)

# xrg under the gate's via stack, its upper head on gate, its lower head on bias_cs
rg_x = 46.85
rg_y = gy0 - 0.16 - 2.08 - 0.6
rg = draw.resistor(rg_x, rg_y, 1.0, 0.6)
draw.resistor_implants(rg_x, rg_y - 2.08, rg_x + 1.0, rg_y + 0.6 + 2.08)
draw.rect(M1, rg_x, rg[1][3] - 0.1, rg_x + 0.95, gy0 + 0.1)

# REPLICA, right of R_L, with its cascode above it
rep_x = rl_x + 5.73 + 2.0
mrep = nfet(rep_x, cs_y, 5.0, 0.18, 13, **CS_ROW)
draw.tap_rail(mrep["x0"], mrep["x1"], rail_y)
mrcasc = nfet(rep_x, casc_y, 2.5, 0.18, 5, source_down=1.2, drain_pad=PAD, bar_gap=0.9, drain_top=0.4)
# vss: the two rails joined in met2 over R_L's lower end
draw.via1(mcs["x1"] - 0.6, rail_y, mcs["x1"], rail_y + 0.5)
draw.via1(mrep["x0"], rail_y, mrep["x0"] + 0.6, rail_y + 0.5)
draw.rect(M2, mcs["x1"] - 0.6, rail_y, mrep["x0"] + 0.6, rail_y + 0.5)

# rep_mid: the replica's drains up to the replica cascode's sources
draw.rect(M1, mrcasc["x0"], mid_bar, mrcasc["x1"], mid_bar + 0.5)
draw.rect(M2, mrcasc["x0"] + 1.0, mrep["middle"] - 0.2, mrcasc["x0"] + 1.5, mid_bar + 0.5)
draw.via1(mrcasc["x0"] + 1.0, mid_bar, mrcasc["x0"] + 1.5, mid_bar + 0.5)

# xrcasc upright right of the replica; its lower head on the replica's gate strap (bias_cs)
rc_x = mrep["x1"] + 2.0
gate_rep = mrep["gate"]
rc_y = gate_rep[3] + 0.11
rcasc = draw.resistor(rc_x, rc_y, 4.0, 16.0)
draw.resistor_implants(rc_x, rc_y - 2.08, rc_x + 4.0, rc_y + 16.0 + 2.08)
draw.rect(M1, mrep["x1"], gate_rep[1], rc_x + 0.5, gate_rep[3])

# bias_cs: xrg's lower head along the bottom in met2, up beside the replica, and the replica
# cascode's drain bar
bx = mrep["x1"] + 0.5
draw.rect(M2, rg_x, rg[0][1], rg_x + 1.0, rg[0][3])
draw.via1(rg_x, rg[0][1], rg_x + 1.0, rg[0][1] + 1.0)
draw.rect(M2, rg_x, 15.0, rg_x + 1.0, rg[0][1] + 0.5)
draw.rect(M2, rg_x, 15.0, bx + 0.5, 15.5)
draw.rect(M2, bx, 15.0, bx + 0.5, mrcasc["middle"] + 0.2)
draw.via1(bx - 0.05, gate_rep[1] - 0.1, bx + 0.55, gate_rep[3] + 0.1)
draw.rect(M2, mrcasc["x0"] + 0.47, mrcasc["middle"] - 0.2, bx + 0.5, mrcasc["middle"] + 0.2)

# i_gain: both cascode gate straps, xrcasc's upper head and the decoupling MIM, in met2 above the
# cascodes, clear of R_L's drn head
gate_casc = mcasc["gate"]
draw.label(M1, "i_gain", gate_casc[0] + 0.5, (gate_casc[1] + gate_casc[3]) / 2)
iy = gate_casc[3] + 2.6
ix = gate_casc[0] + 0.6
draw.via1(ix, gate_casc[1] - 0.05, ix + 0.6, gate_casc[3] + 0.05)
draw.rect(M2, ix, gate_casc[1], ix + 0.6, iy + 0.5)
rx = mrcasc["gate"][0] + 0.6
gate_rcasc = mrcasc["gate"]
draw.via1(rx, gate_rcasc[1] - 0.05, rx + 0.6, gate_rcasc[3] + 0.05)
draw.rect(M2, rx, gate_rcasc[1], rx + 0.6, iy + 0.5)
ux = rc_x + 1.0
draw.rect(M2, ix, iy, ux + 1.0, iy + 0.5)
draw.rect(M2, ux, iy, ux + 1.0, rcasc[1][3])
draw.via1(ux, rcasc[1][1], ux + 1.0, rcasc[1][3])

# the decoupling MIM under M_cs, level with C_c: its bottom plate up to the vss rail, its top plate
# up to i_gain's met2 in met4, left of the cascode
dec = 16.0
dec_x, dec_y = mcs["x0"] + 0.5, 0.0
draw.mim(dec_x, dec_y, dec)
vx = dec_x + dec - 2.0
draw.rect(M3, vx, dec_y + dec, vx + 1.0, rail_y + 0.5)
draw.via2(vx, rail_y, vx + 1.0, rail_y + 0.5)
draw.via1(vx, rail_y, vx + 1.0, rail_y + 0.5)
ex = mcasc["x0"] - 2.0
draw.rect(M4, ex, dec_y + dec - 1.0, ex + 1.0, iy + 0.6)
draw.via3(ex, iy - 0.1, ex + 1.0, iy + 0.6)
draw.via2(ex, iy - 0.1, ex + 1.0, iy + 0.6)
draw.rect(M2, ex, iy, ix + 0.6, iy + 0.5)

draw.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/gain.gds")
