"""okadrop_core drawn as one cell: transmitter and receiver, from the kit's layers.

Run: $PYTHON_EXE layout/okadrop_core.py build/gds/okadrop_core.gds   (make gds)

Every device is drawn here from the SKY130 drawing layers (no PCell, no router, no generator
library). Coordinates are in um. The floorplan and the matching are described in
docs/layout.md.
"""
import sys

import klayout.db as db

# GDS layer / datatype of the drawing layers used (sky130A, Magic's GDS input section).
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "hvtp": (78, 44), "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
    "li_lbl": (67, 5), "m1_lbl": (68, 5), "m2_lbl": (69, 5), "m3_lbl": (70, 5),
    "m4_lbl": (71, 5), "m1_pin": (68, 16), "m2_pin": (69, 16), "m3_pin": (70, 16),
    "m4_pin": (71, 16), "bound": (235, 4),
}

GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Canvas:
    """One klayout cell and the primitive shapes drawn into it."""

    def __init__(self, layout, name):
        self.ly = layout
        self.cell = layout.create_cell(name)
        self.idx = {k: layout.layer(*v) for k, v in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.idx[layer]).insert(db.DBox(x1, y1, x2, y2))

    def label(self, metal, x, y, text):
        """A pin: its name on the metal's label and pin purposes (the metal must be there)."""
        for purpose in ("_lbl", "_pin"):
            lay = metal + purpose
            if lay in self.idx:
                self.cell.shapes(self.idx[lay]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))
        if metal + "_pin" in self.idx:
            self.rect(metal + "_pin", x - 0.07, y - 0.07, x + 0.07, y + 0.07)

    # ---- cuts -----------------------------------------------------------------------------
    def cuts(self, layer, x1, y1, x2, y2, size, space, margin):
        """Fill a region with square cuts of `size` at `space`, at least `margin` inside."""
        pitch = size + space
        nx = max(1, int((x2 - x1 - 2 * margin + space) / pitch + 1e-6))
        ny = max(1, int((y2 - y1 - 2 * margin + space) / pitch + 1e-6))
        x0 = (x1 + x2) / 2 - (nx * pitch - space) / 2
        y0 = (y1 + y2) / 2 - (ny * pitch - space) / 2
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, x0 + i * pitch, y0 + j * pitch,
                          x0 + i * pitch + size, y0 + j * pitch + size)

    def via_li_m1(self, x, y):
        """mcon at (x, y) with li and met1 pads."""
        self.rect("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect("m1", x - 0.17, y - 0.13, x + 0.17, y + 0.13)

    def via_m1_m2(self, x, y):
        self.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect("m1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.rect("m2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via_m2_m3(self, x, y):
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.rect("m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via_m3_m4(self, x, y):
        self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.rect("m4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def stack(self, x, y, top):
        """Vias from li up to `top` (m1, m2, m3 or m4) at one point."""
        order = ["m1", "m2", "m3", "m4"]
        self.via_li_m1(x, y)
        for lay, fn in zip(order[1:], (self.via_m1_m2, self.via_m2_m3, self.via_m3_m4)):
            if order.index(top) >= order.index(lay):
                fn(x, y)


# ---- devices ---------------------------------------------------------------------------------
SD = 0.29  # source/drain strip: one licon (0.17) and 0.06 to each gate; the schematic's 0.29


def mos(c, x0, y0, kind, w, l, nf=1, flip=False, gate_w=None):
    """A MOSFET with nf vertical gate fingers of width w/nf.

    Origin (x0, y0) is the diffusion's lower-left corner (upper-left when flip). Strips count
    from the left: even strips are the source, odd ones the drain. Gates join in a poly bar
    below the diffusion (above when flip) with a met1 pad at its centre; the drain strips meet a
    met1 strap just above the diffusion, the source strips one above that (mirrored when flip);
    each strap is 0.26 high, as a via to met2 with its pad, and the two are 0.14 apart.
    Returns the met1 points: g (x, y), d and s (x1, x2, ymid), and the drawn box.
    """
    s = -1 if flip else 1
    wf = snap(w / nf)
    pitch = SD + l
    xr = x0 + (nf + 1) * SD + nf * l

    def R(layer, x1, y1, x2, y2):
        c.rect(layer, x1, y0 + s * y1, x2, y0 + s * y2)

    R("diff", x0, 0, xr, wf)
    imp = "psdm" if kind[0] == "p" else "nsdm"
    R(imp, x0 - 0.125, -0.125, xr + 0.125, wf + 0.125)
    if kind[0] == "p":
        R("nwell", x0 - 0.2, -0.2, xr + 0.2, wf + 0.2)
    if kind.endswith("lvt"):
        R("lvtn", x0 - 0.18, -0.18, xr + 0.18, wf + 0.18)
    if kind.endswith("hvt"):
        R("hvtp", x0 - 0.18, -0.18, xr + 0.18, wf + 0.18)
    # gates and their bar
    gx = [x0 + SD + i * pitch for i in range(nf)]
    for g in gx:
        R("poly", g, -0.55, g + l, wf + 0.13)
    bx1, bx2 = gx[0], gx[-1] + l
    xc = (bx1 + bx2) / 2
    half = max((bx2 - bx1) / 2, (gate_w or 0.6) / 2)
    bx1, bx2 = xc - half, xc + half
    R("poly", bx1, -0.55, bx2, -0.2)
    R("npc", bx1 - 0.02, -0.56, bx2 + 0.02, -0.19)
    if s > 0:
        c.cuts("licon", bx1, y0 - 0.46, bx2, y0 - 0.29, 0.17, 0.17, 0.08)
    else:
        c.cuts("licon", bx1, y0 + 0.29, bx2, y0 + 0.46, 0.17, 0.17, 0.08)
    R("li", bx1, -0.46, bx2, -0.29)
    gy = y0 - s * 0.375
    c.via_li_m1(xc, gy)
    # source/drain strips
    top_d, top_s = wf + 0.47, wf + 0.86
    for i in range(nf + 1):
        xs = x0 + SD / 2 + i * pitch
        n = max(1, int((wf - 0.12 + 0.17) / 0.34 + 1e-6))
        yb = wf / 2 - (n * 0.34 - 0.17) / 2
        for j in range(n):
            R("licon", xs - 0.085, yb + j * 0.34, xs + 0.085, yb + j * 0.34 + 0.17)
        top = top_d if i % 2 else top_s
        R("li", xs - 0.085, yb - 0.08, xs + 0.085, top)
        R("mcon", xs - 0.085, top - 0.17, xs + 0.085, top)
    xs0 = x0 + SD / 2
    dl = [xs0 + i * pitch for i in range(1, nf + 1, 2)]
    sl = [xs0 + i * pitch for i in range(0, nf + 1, 2)]
    R("m1", dl[0] - 0.16, wf + 0.25, dl[-1] + 0.16, wf + 0.51)
    R("m1", sl[0] - 0.16, wf + 0.65, sl[-1] + 0.16, wf + 0.91)
    return {
        "g": (xc, gy),
        "d": (dl[0] - 0.16, dl[-1] + 0.16, y0 + s * (wf + 0.38)),
        "s": (sl[0] - 0.16, sl[-1] + 0.16, y0 + s * (wf + 0.78)),
        "box": (x0, min(y0, y0 + s * wf), xr, max(y0, y0 + s * wf)),
        "wf": wf, "xr": xr,
    }


def mos_width(l, nf):
    """Diffusion length of a device of nf fingers of length l."""
    return snap((nf + 1) * SD + nf * l)


def tap(c, x1, y1, x2, y2, kind):
    """A substrate (kind 'p', to vss) or well (kind 'n', to vdd) tap strip with li on top.

    The strip is horizontal, 0.41 high or more; returns its centre line y.
    """
    c.rect("tap", x1, y1, x2, y2)
    imp = "psdm" if kind == "p" else "nsdm"
    c.rect(imp, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind == "n":
        c.rect("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    c.cuts("licon", x1, y1, x2, y2, 0.17, 0.17, 0.12)
    c.rect("li", x1, y1 + 0.04, x2, y2 - 0.04)
    return (y1 + y2) / 2


def rail(c, x1, x2, y, kind, h=0.41):
    """A tap strip under a met1 rail from x1 to x2 centred on y (mcons every 0.68 um)."""
    tap(c, x1, y - h / 2, x2, y + h / 2, kind)
    c.rect("m1", x1, y - 0.2, x2, y + 0.2)
    n = int((x2 - x1 - 0.3) / 0.68) + 1
    xs = (x1 + x2) / 2 - (n - 1) * 0.34
    for i in range(n):
        c.rect("mcon", xs + i * 0.68 - 0.085, y - 0.085, xs + i * 0.68 + 0.085, y + 0.085)


HEAD = 2.08  # res_high_po contact head: a 0.19 x 2.0 licon slot, 0.08 poly beyond it


def res_hpo(c, x, y, w, lb, legs=1, space=0.6):
    """res_high_po of width w in `legs` vertical legs of body length lb, in series.

    Legs stand side by side from x (left) and y (bottom of the heads); consecutive legs are
    joined by li across their heads, alternately at the top and the bottom. The marker layers
    (rpm, npc, psdm) cover all legs as one. Returns the two ends as li points (x, y) and the
    box. Magic reads each leg as l = lb + 0.16.
    """
    pitch = w + space
    ytop = y + 2 * HEAD + lb
    ends = []
    for i in range(legs):
        xl = x + i * pitch
        c.rect("poly", xl, y, xl + w, ytop)
        c.rect("polyres", xl, y + HEAD, xl + w, y + HEAD + lb)
        xm = xl + w / 2
        for yb in (y + 0.08, ytop - HEAD):
            c.rect("licon", xm - 0.095, yb, xm + 0.095, yb + 2.0)
        # li over both heads (a slot needs 0.08 of li at its ends)
        c.rect("li", xm - 0.175, y, xm + 0.175, y + HEAD + 0.08)
        c.rect("li", xm - 0.175, ytop - HEAD - 0.08, xm + 0.175, ytop)
        if i + 1 < legs:
            xn = xm + pitch
            yj = ytop - 0.5 if i % 2 == 0 else y + 0.5
            c.rect("li", xm, yj - 0.2, xn, yj + 0.2)
    xe = x + (legs - 1) * pitch + w / 2
    ends = [(x + w / 2, y + 1.0), (xe, ytop - 1.0 if legs % 2 else y + 1.0)]
    xr = x + (legs - 1) * pitch + w
    for lay, g in (("rpm", 0.2), ("npc", 0.095), ("psdm", 0.2)):
        c.rect(lay, x - g, y - g, xr + g, ytop + g)
    return {"a": ends[0], "b": ends[1], "box": (x - 0.2, y - 0.2, xr + 0.2, ytop + 0.2)}


def res_gpo(c, x, y, w, lb, horizontal=False):
    """res_generic_po of width w and body lb, heads of 0.6 um with a licon row each.

    Vertical unless horizontal. Returns the two li contact rows' centres and the box.
    """
    hd = 0.6
    if not horizontal:
        c.rect("poly", x, y, x + w, y + 2 * hd + lb)
        c.rect("polyres", x, y + hd, x + w, y + hd + lb)
        ends = []
        for yb in (y + 0.13, y + hd + lb + hd - 0.3):
            c.cuts("licon", x, yb, x + w, yb + 0.17, 0.17, 0.17, 0.08)
            c.rect("npc", x - 0.1, yb - 0.1, x + w + 0.1, yb + 0.27)
            c.rect("li", x + 0.08, yb - 0.0, x + w - 0.08, yb + 0.17)
            ends.append((x + w / 2, yb + 0.085))
        return {"a": ends[0], "b": ends[1], "box": (x, y, x + w, y + 2 * hd + lb)}
    c.rect("poly", x, y, x + 2 * hd + lb, y + w)
    c.rect("polyres", x + hd, y, x + hd + lb, y + w)
    ends = []
    for xb in (x + 0.13, x + hd + lb + hd - 0.3):
        c.cuts("licon", xb, y, xb + 0.17, y + w, 0.17, 0.17, 0.08)
        c.rect("npc", xb - 0.1, y - 0.1, xb + 0.27, y + w + 0.1)
        c.rect("li", xb, y + 0.08, xb + 0.17, y + w - 0.08)
        ends.append((xb + 0.085, y + w / 2))
    return {"a": ends[0], "b": ends[1], "box": (x, y, x + 2 * hd + lb, y + w)}


def mim(c, x, y, w, l):
    """cap_mim_m3_1 of w x l: capm at (x, y); met3 bottom plate 0.2 beyond it on every side,
    met4 top plate 0.2 inside it over a via3 array. Returns the bottom plate's box (met3) and
    the top plate's box (met4)."""
    c.rect("capm", x, y, x + w, y + l)
    c.rect("m3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    c.rect("m4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    c.cuts("via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.2, 0.0)
    return {"bot": (x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2),
            "top": (x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)}


# ---- blocks ----------------------------------------------------------------------------------
class Block:
    """A drawn block: its own cell (origin at its lower-left corner), its size, and its ports
    as met2 points {name: [(x, y), ...]} that the core's wiring reaches."""

    def __init__(self, layout, name):
        self.c = Canvas(layout, name)
        self.ports = {}
        self.w = self.h = 0.0

    def port(self, name, x, y):
        self.ports.setdefault(name, []).append((snap(x), snap(y)))


# ---- transmitter (okadrop_tx_top) -----------------------------------------------------------
# Floorplan: the block is mirrored about its horizontal mid-line: txp and delay chain A above,
# txn and chain B below. Left: the four ballast resistors (horizontal legs, txp/txn ends on the
# left edge). Then, per half, one row of pfets on the shared vdd rail at the mid-line (gates
# facing outward) and one row of nfets under an outer vss rail (gates facing inward), with a
# channel of seven met1 tracks between the two rows. Gates reach the tracks on li stubs; stage
# outputs cross the channel on met2. Columns from the left: stacked switches, supply straps,
# delay chain (S1, S2, B3, B4) under the vcn MIM, pre-buffer. d, db, dd and ddb each run to a
# split over S2's starving nfet, from which mirrored branches reach both halves' switches.
_TX_YM = 21.5                                  # mid-line, half the block's height
_TX_UPT = 8.8                                  # pfet row: diffusion edge on the gate side
_TX_UNB = 13.15                                # nfet row: diffusion edge on the gate side
_TX_UR = 20.5                                  # outer vss rail centre
_TX_K = [9.595 + 0.46 * k for k in range(7)]  # channel tracks: 0 local, 1 X, 2 XX, 3 Xb,
#                                                4 XXb, 5 vcn, 6 din (X = own-half data)


def _tx_bar(x0, l, nf):
    """The x span of mos()'s gate bar."""
    g0 = x0 + SD
    g1 = x0 + SD + (nf - 1) * (SD + l) + l
    xc, half = (g0 + g1) / 2, max((g1 - g0) / 2, 0.3)
    return xc - half, xc + half


def _tx_vias(c, x1, y1, x2, y2, lower="m1"):
    """met1 and met2 over a box with a via array inside it (lower m2 gives via2 to met3)."""
    if lower == "m1":
        c.rect("m1", x1, y1, x2, y2)
        c.rect("m2", x1, y1, x2, y2)
        c.cuts("via", x1, y1, x2, y2, 0.15, 0.17, 0.085)
    else:
        c.rect("m2", x1, y1, x2, y2)
        c.rect("m3", x1, y1, x2, y2)
        c.cuts("via2", x1, y1, x2, y2, 0.2, 0.2, 0.1)


class _TxHalf:
    """Drawing in one half: u is the distance from the mid-line (outward positive)."""

    def __init__(self, c, sgn):
        self.c, self.s = c, sgn

    def y(self, u):
        return _TX_YM + self.s * u

    def u(self, y):
        return (y - _TX_YM) * self.s

    def r(self, layer, x1, u1, x2, u2):
        self.c.rect(layer, x1, self.y(u1), x2, self.y(u2))

    def P(self, x0, kind, w, l, nf=1):
        m = mos(self.c, x0, self.y(_TX_UPT), kind, w, l, nf, flip=self.s > 0)
        m["ui"], m["uo"], m["x0"], m["l"], m["nf"] = self.u(m["d"][2]), self.u(m["s"][2]), x0, l, nf
        return m

    def N(self, x0, kind, w, l, nf=1):
        m = mos(self.c, x0, self.y(_TX_UNB), kind, w, l, nf, flip=self.s < 0)
        m["ui"], m["uo"], m["x0"], m["l"], m["nf"] = self.u(m["d"][2]), self.u(m["s"][2]), x0, l, nf
        return m

    def v12(self, x, u):
        self.c.via_m1_m2(x, self.y(u))

    def m2v(self, x, u1, u2, w=0.32):
        self.r("m2", x - w / 2, u1, x + w / 2, u2)

    def track(self, k, x1, x2):
        self.r("m1", x1, _TX_K[k] - 0.15, x2, _TX_K[k] + 0.15)

    def stub(self, x1, x2, u1, u2, ks=()):
        """li from a gate bar into the channel, with mcons onto the tracks ks."""
        self.r("li", x1, u1, x2, u2)
        for k in ks:
            self.c.cuts("mcon", x1, self.y(_TX_K[k]) - 0.085, x2, self.y(_TX_K[k]) + 0.085,
                        0.17, 0.19, 0.0)

    def pstub(self, m, k, x1=None, x2=None):
        b1, b2 = _tx_bar(m["x0"], m["l"], m["nf"])
        self.stub(x1 if x1 is not None else b1, x2 if x2 is not None else b2,
                  _TX_UPT + 0.29, _TX_K[k] + 0.15, [k])

    def nstub(self, m, k, x1=None, x2=None):
        b1, b2 = _tx_bar(m["x0"], m["l"], m["nf"])
        self.stub(x1 if x1 is not None else b1, x2 if x2 is not None else b2,
                  _TX_K[k] - 0.15, _TX_UNB - 0.29, [k])

    def joined(self, x0, ks=()):
        """One li stub joining a column's pfet and nfet gates across the channel."""
        self.stub(x0 + 0.465, x0 + 0.665, _TX_UPT + 0.29, _TX_UNB - 0.29, ks)

    def p_rail(self, m):
        """The pfet's outer (source) strap joined to the mid vdd rail."""
        self.r("m1", m["x0"] - 0.015, 0, m["xr"] + 0.015, m["uo"] + 0.13)

    def n_rail(self, m):
        """The nfet's outer (source) strap joined to the outer vss rail."""
        self.r("m1", m["x0"] - 0.015, m["uo"] - 0.13, m["xr"] + 0.015, _TX_UR)

    def inner_left(self, m):
        """The inner (drain) strap carried left to the column's output line at x0 - 0.3."""
        self.r("m1", m["x0"] - 0.46, m["ui"] - 0.13, m["d"][0] + 0.01, m["ui"] + 0.13)
        self.v12(m["x0"] - 0.3, m["ui"])

    def output(self, p, n, k=None):
        """A column's output: met2 from the pfet's to the nfet's inner strap at x0 - 0.3."""
        x = p["x0"] - 0.3
        self.inner_left(p)
        self.inner_left(n)
        self.m2v(x, p["ui"] - 0.13, n["ui"] + 0.13)
        if k is not None:
            self.v12(x, _TX_K[k])
        return x


def _tx_res_head(c, x, y1, y2):
    """li and a column of mcons over one res_gpo head (x: the head's left edge, 0.6 long);
    the caller draws the met1 that joins heads."""
    c.rect("li", x + 0.05, y1 + 0.05, x + 0.55, y2 - 0.05)
    c.cuts("mcon", x + 0.05, y1 + 0.1, x + 0.55, y2 - 0.1, 0.17, 0.19, 0.0)


def _tx_stripes(h, m, row, stop=()):
    """met1 over a device's strips with mcons along them (the strips' li alone would add
    about 100 Ohm to a 6 um finger). Odd strips run into the inner strap, even ones into the
    outer strap, or stop 0.14 short of the inner strap (indices in stop). Returns
    {strip: (x, u_near, u_far)}, u_near at the gate side."""
    ug, dn = (_TX_UPT, -1) if row == "P" else (_TX_UNB, 1)
    wf, l, x0 = m["wf"], m["l"], m["x0"]
    out = {}
    for i in range(m["nf"] + 1):
        x = x0 + SD / 2 + i * (SD + l)
        t = 0.38 if i % 2 else (0.11 if i in stop else 0.78)
        uf = ug + dn * (wf + t)
        h.r("m1", x - 0.13, ug, x + 0.13, uf)
        y1, y2 = sorted((h.y(ug + dn * 0.15), h.y(ug + dn * (wf - 0.15))))
        h.c.cuts("mcon", x - 0.085, y1, x + 0.085, y2, 0.17, 0.19, 0.0)
        out[i] = (x, ug, uf)
    return out


def _tx_stripe_vias(h, x, u1, u2):
    """A column of vias on a 0.26 um met1 stripe between u1 and u2, with their met2."""
    y1, y2 = sorted((h.y(u1), h.y(u2)))
    h.c.rect("m2", x - 0.13, y1, x + 0.13, y2)
    h.c.cuts("via", x - 0.13, y1 + 0.03, x + 0.13, y2 - 0.03, 0.15, 0.17, 0.055)


def _tx_out_right(h, p, n, k):
    """A driver column's output, strips strapped in met1: met2 from the pfet's inner strap over
    its first drain strip, across the channel to the nfet's, with a jog on track k to the
    column's via at x0 - 0.3."""
    sp = _tx_stripes(h, p, "P", stop=[i for i in range(2, p["nf"], 2)])
    _tx_stripes(h, n, "N")
    for i, (x, un, uf) in sp.items():              # inner even strips: met2 to the outer strap
        if i % 2 == 0 and 0 < i < p["nf"]:
            _tx_stripe_vias(h, x, uf + 0.6, uf)
            h.r("m2", x - 0.13, uf, x + 0.13, p["uo"] - 0.16)
            h.c.rect("via", x - 0.075, h.y(p["uo"]) - 0.075, x + 0.075, h.y(p["uo"]) + 0.075)
    xp = p["x0"] + SD / 2 + SD + p["l"]
    xn = n["x0"] + SD / 2 + SD + n["l"]
    h.v12(xp, p["ui"])
    h.v12(xn, n["ui"])
    h.m2v(xp, p["ui"] - 0.13, _TX_K[k] + 0.13)
    h.m2v(xn, _TX_K[k] - 0.13, n["ui"] + 0.13)
    x0 = p["x0"]
    h.r("m2", x0 - 0.46, _TX_K[k] - 0.13, max(xp, xn) + 0.16, _TX_K[k] + 0.13)
    h.v12(x0 - 0.3, _TX_K[k])


def _tx_half(c, sgn):
    """One half: its ballasts, its stacked switches and its delay chain. Top half (sgn 1):
    txp and chain A (d -> dd); the bottom half is its mirror image: txn and chain B (db -> ddb),
    d/db and dd/ddb exchanged. Returns the half's drawing helper."""
    h = _TxHalf(c, sgn)
    R = h.r
    # ---- ballasts, w 4: Rpu one leg of l 22.5, Rpd three legs of l 17.5 in series --------
    def leg(ua, lb):
        yl, yh = sorted((h.y(ua), h.y(ua + 4.0)))
        res_gpo(c, 0.5, yl, 4.0, lb, horizontal=True)
        _tx_res_head(c, 0.5, yl, yh)
        _tx_res_head(c, 0.5 + 0.6 + lb, yl, yh)
    leg(0.5, 22.5)                               # XRpu (XRnu): xup -> txp
    for ua in (5.1, 9.7, 14.3):                  # XRpd (XRnd): txp -> xdp
        leg(ua, 17.5)
    R("m1", 0.3, 0.5, 1.5, 9.1)                  # txp: Rpu's and Rpd's left heads
    R("m1", 0.3, 9.7, 1.5, 18.3)                 # Rpd legs 2-3, left heads
    R("m1", 18.1, 5.1, 19.1, 13.7)               # Rpd legs 1-2, right heads
    R("m2", 0.0, 2.0, 1.5, 3.0)                  # txp port, 1 um of met2
    yl, yh = sorted((h.y(2.0), h.y(3.0)))
    _tx_vias(c, 0.3, yl, 1.5, yh)
    # ---- stacked switches ---------------------------------------------------------------
    xq0, xq1, xa, xb, xan, xbn = 20.0, 21.53, 24.8, 28.18, 23.0, 29.06
    d = {}
    d["pdap"] = h.P(xq0, "phvt", 1, 0.15)        # XMpdap (XMndap): xdp -d- mdp (inner mdp)
    d["pddp"] = h.P(xq1, "phvt", 1, 0.15)        # XMpddp (XMnddp): mdp -ddb- vss (inner mdp)
    # the 44 um pfets as 6 fingers of 7.34 um (44.04 um): mos() snaps 44/6 to 7.335, which puts
    # the strip contacts of an unflipped device off the 5 nm grid
    d["puap"] = h.P(xa, "phvt", 44.04, 0.15, 6)  # XMpuap (XMnuap): xup -db- mup (inner mup)
    d["pudp"] = h.P(xb, "phvt", 44.04, 0.15, 6)  # XMpudp (XMnudp): mup -dd- vdd (inner mup)
    d["pdan"] = h.N(xq0, "n", 6, 0.15)           # XMpdan (XMndan): xdp -db- mdp (inner mdp)
    d["pddn"] = h.N(xq1, "n", 6, 0.15)           # XMpddn (XMnddn): mdp -dd- vss (inner mdp)
    d["puan"] = h.N(xan, "n", 1, 0.15)           # XMpuan (XMnuan): xup -d- mup (inner mup)
    d["pudn"] = h.N(xbn, "n", 1, 0.15)           # XMpudn (XMnudn): mup -ddb- vdd (inner mup)
    pdap, pddp, puap, pudp = d["pdap"], d["pddp"], d["puap"], d["pudp"]
    pdan, pddn, puan, pudn = d["pdan"], d["pddn"], d["puan"], d["pudn"]
    xe = xb + mos_width(0.15, 6)
    ub = _TX_UPT - puap["wf"]
    R("psdm", xa - 0.125, ub - 0.125, xe + 0.125, _TX_UPT + 0.125)   # one implant, one hvt
    R("hvtp", xa - 0.18, ub - 0.18, xe + 0.18, _TX_UPT + 0.18)       # marker for the pair
    # down path: Rpd's last right head -> pdan's outer strap (xdp), 1 um of met1
    R("m1", 18.1, 14.3, 19.1, 20.8)
    R("m1", 18.1, 19.8, pdan["s"][1], 20.8)
    R("m1", pdap["d"][0], pdap["ui"] - 0.13, pddp["d"][1], pdap["ui"] + 0.13)   # mdp
    R("m1", pdan["d"][0], pdan["ui"] - 0.13, pddn["d"][1], pdan["ui"] + 0.13)   # mdp
    for x, u1, u2 in ((xq0 + 0.145, pdap["uo"], pdan["uo"]),        # xdp
                      (xq0 + 1.03, pdap["ui"], pdan["ui"]),         # mdp
                      (xq1 + 0.145, pddp["uo"], pddn["uo"])):       # vss
        h.m2v(x, u1 - 0.13, u2 + 0.13)
        h.v12(x, u1)
        h.v12(x, u2)
    h.n_rail(pddn)
    _tx_stripes(h, pdan, "N")
    st = _tx_stripes(h, pddn, "N", stop=(0,))
    _tx_stripe_vias(h, xq0 + 0.145, _TX_UNB + 0.1, pdan["uo"] - 0.2)
    _tx_stripe_vias(h, xq1 + 0.145, _TX_UNB + 0.1, st[0][2])
    R("m2", xq0 - 0.15, _TX_UNB, xq0 + 0.73, pdan["uo"] + 0.13)      # xdp over pdan, 0.88 um
    R("m2", xq1 - 0.2, _TX_UNB, xq1 + 0.77, pddn["uo"] + 0.13)       # vss over pddn, 0.97 um
    # up path: Rpu's right head -> puap's outer strap (xup), met1 and met2 side by side
    R("m1", 23.5, 0.07, xa - 0.15, 4.5)
    R("m1", xa - 0.25, puap["uo"] - 0.13, puap["s"][1], puap["uo"] + 0.13)
    R("m2", 22.9, 0.14, xa, 1.2)                 # (0.28 from its mirror: a wide plate)
    R("m2", xa - 0.1, 0.14, puap["s"][1], puap["uo"] + 0.13)
    yl, yh = sorted((h.y(0.14), h.y(1.2)))
    c.cuts("via", 23.5, yl, xa - 0.25, yh, 0.15, 0.17, 0.085)
    for i in range(0, 7, 2):
        h.v12(xa + 0.145 + i * 0.44, puap["uo"])
    # strips in met1; the even (outer) strips reach their net on met2 plates: xup over puap,
    # vdd over pudp (slotted for the mup line over pudp's strip 3)
    for m in (puap, pudp):
        st = _tx_stripes(h, m, "P", stop=(0, 2, 4, 6))
        for i in (0, 2, 4, 6):
            x, un, uf = st[i]
            _tx_stripe_vias(h, x, un - 0.1, uf)
    R("m2", xa - 0.1, 0.14, puap["s"][1], _TX_UPT)
    R("m2", pudp["x0"] - 0.015, 0, 31.2, pudp["uo"] + 0.13)
    R("m2", pudp["x0"] - 0.015, 0, xb + 1.155, _TX_UPT)
    R("m2", xb + 1.775, 0, 31.2, _TX_UPT)
    R("m1", puap["d"][1] - 0.1, puap["ui"] - 0.13, pudp["d"][0] + 0.1, puap["ui"] + 0.13)  # mup
    R("m1", pudp["x0"] - 0.015, 0, 31.2, pudp["uo"] + 0.13)       # vdd, 1.6 um with the mirror
    # puan/pudn: xup down to the xup plate, mup to pudp's inner strap, vdd to strap V1
    h.m2v(xan + 0.145, 0.6, puan["uo"] + 0.13)
    h.v12(xan + 0.145, puan["uo"])
    R("m1", puan["d"][0], puan["ui"] - 0.13, pudn["d"][1], puan["ui"] + 0.13)
    xm = xbn + 0.585
    h.m2v(xm, pudp["ui"] - 0.13, pudn["ui"] + 0.13)
    h.v12(xm, pudn["ui"])
    h.v12(xm, pudp["ui"])
    R("m1", pudn["s"][0], pudn["uo"] - 0.13, 31.2, pudn["uo"] + 0.13)
    # gates: li stubs onto the tracks (top half: 1 d, 2 dd, 3 db, 4 ddb: the complementary
    # pairs, which switch together, are never on neighbouring tracks)
    b1, b2 = _tx_bar(xq0, 0.15, 1)
    h.pstub(pdap, 1, b1, b1 + 0.2)               # d
    h.nstub(pdan, 3, b2 - 0.2, b2)               # db
    b1, b2 = _tx_bar(xq1, 0.15, 1)
    h.pstub(pddp, 4, b1, b1 + 0.2)               # ddb
    h.nstub(pddn, 2, b2 - 0.2, b2)               # dd
    h.pstub(puap, 3)                             # db
    b1, b2 = _tx_bar(xan, 0.15, 1)
    h.nstub(puan, 1, b2 - 0.2, b2)               # d
    b1, b2 = _tx_bar(xb, 0.15, 6)
    h.pstub(pudp, 2, b2 - 0.92, b2 - 0.02)       # dd
    b1, b2 = _tx_bar(xbn, 0.15, 1)
    h.nstub(pudn, 4, b2 - 0.2, b2)               # ddb
    # ---- delay chain: S1 S2 B3 B4 from the left; the signal runs left to right, and B4's
    # output dd returns left to its split over S2's starving nfet --------------------------
    xd = _TX_XD
    p1 = h.P(xd["1"], "p", 4, 0.18)              # XMa1p (XMb1p): as1 -d- vdd
    n1 = h.N(xd["1"], "n", 3, 0.15)              # XMa1n (XMb1n): ax1 -d- vss
    c1 = h.N(xd["1c"], "n", 8, 0.35, 8)          # XMa1c (XMb1c): as1 -vcn- ax1, 8 fingers of 1 um
    p2 = h.P(xd["2"], "p", 4, 0.18)              # XMa2p (XMb2p): as2 -as1- vdd
    n2 = h.N(xd["2"], "n", 3, 0.15)              # XMa2n (XMb2n): ax2 -as1- vss
    c2 = h.N(xd["2c"], "n", 8, 0.35, 8)          # XMa2c (XMb2c): as2 -vcn- ax2
    p3 = h.P(xd["3"], "p", 3, 0.18)              # XMa3p (XMb3p): ab3 -as2- vdd
    n3 = h.N(xd["3"], "n", 1.5, 0.15)            # XMa3n (XMb3n): ab3 -as2- vss
    p4 = h.P(xd["4"], "phvt", 12, 0.15, 3)       # XMa4p (XMb4p): dd -ab3- vdd, 3 fingers of 4 um
    n4 = h.N(xd["4"], "n", 6, 0.15)              # XMa4n (XMb4n): dd -ab3- vss
    for m in (p1, p2, p3, p4):
        h.p_rail(m)
    for m in (n1, n2, n3, n4):
        h.n_rail(m)
    # starved stages: the output line sits between the inverter column and its starving nfet;
    # the starving nfet's inner strap (output) runs left to it, its outer strap (ax) left over
    # the switch nfet and up to that one's inner strap
    for pm, nm, cm, kin in ((p1, n1, c1, 1), (p2, n2, c2, 0)):
        xl = cm["x0"] - 0.3
        R("m1", xl - 0.16, cm["ui"] - 0.13, cm["d"][0] + 0.1, cm["ui"] + 0.13)
        R("m1", nm["x0"] + 0.5, cm["uo"] - 0.13, cm["s"][0] + 0.1, cm["uo"] + 0.13)
        R("m1", nm["x0"] + 0.5, cm["uo"] - 0.13, nm["x0"] + 0.745, nm["ui"] + 0.13)
        R("m1", pm["d"][1] - 0.1, pm["ui"] - 0.13, xl + 0.16, pm["ui"] + 0.13)
        h.m2v(xl, pm["ui"] - 0.13, cm["ui"] + 0.13)
        h.v12(xl, pm["ui"])
        h.v12(xl, cm["ui"])
        h.v12(xl, _TX_K[0])
        h.joined(pm["x0"], [kin])                # S1: d on track 1; S2: as1 on track 0
        bc1, bc2 = _tx_bar(cm["x0"], 0.35, 8)
        xc = (bc1 + bc2) / 2
        h.nstub(cm, 5, xc - 0.2, xc + 0.2)       # vcn
    # B3: output line on its right
    xr3 = xd["3"] + 1.06
    R("m1", p3["d"][1] - 0.1, p3["ui"] - 0.13, xr3 + 0.16, p3["ui"] + 0.13)
    R("m1", n3["d"][1] - 0.1, n3["ui"] - 0.13, xr3 + 0.16, n3["ui"] + 0.13)
    h.m2v(xr3, p3["ui"] - 0.13, n3["ui"] + 0.13)
    for u in (p3["ui"], n3["ui"], _TX_K[0]):
        h.v12(xr3, u)
    h.joined(xd["3"], [0])                       # as2
    _tx_out_right(h, p4, n4, 2)                  # dd (track 2 in the top half), strips in met1
    h.joined(xd["4"], [0])                       # ab3
    h.track(0, xd["1c"] - 0.46, xd["2"] + 0.73)  # as1
    h.track(0, xd["2c"] - 0.46, xd["3"] + 0.73)  # as2
    h.track(0, xr3 - 0.16, xd["4"] + 0.73)       # ab3
    return h


# x of the delay line's columns (S1, its starving nfet, S2, its starving nfet, B3, B4) and of
# the pre-buffer's columns
_TX_XD = {"1": 33.5, "1c": 34.96, "2": 41.07, "2c": 42.53, "3": 48.64, "4": 50.6}
_TX_COL = [52.91, 54.84, 56.3, 58.06]
# split (s) and feed (f) verticals of d, db, dd, ddb, over S2's starving nfet, interleaved
# so that no complementary pair runs side by side; the wider gap between dd's and db's splits
# makes dd-db couple as ddb-d does (split verticals run both halves, feeds one)
_TX_T = {"sd": 43.0, "sdd": 43.5, "sdb": 44.3, "sddb": 44.8,
         "fd": 45.3, "fdd": 45.8, "fdb": 46.3, "fddb": 46.8}


def draw_tx(ly):
    """Transmitter side: okadrop_prebuf, okadrop_delay (with its vcn MIM) and okadrop_tx."""
    b = Block(ly, "okadrop_core_tx")
    c = b.c
    ym, K = _TX_YM, _TX_K
    W, H = 59.9, 2 * _TX_YM
    b.w, b.h = W, H
    top, bot = _tx_half(c, 1), _tx_half(c, -1)
    # ---- the shared well, the rails ------------------------------------------------------
    c.rect("nwell", 24.6, ym - 9.0, 59.8, ym + 9.0)
    for h in (top, bot):
        h.r("nwell", 19.8, 5.0, 24.7, 9.0)
    rail(c, 25.0, 59.6, ym, "n")
    for h in (top, bot):
        rail(c, 21.3, 59.6, h.y(_TX_UR), "p")
        h.r("m1", 21.3, 20.1, 32.9, 21.2)        # the down current's rail, 1.1 um
    # ---- pre-buffer ----------------------------------------------------------------------
    x1, x2, x3, x4 = _TX_COL
    Mdp = top.P(x1, "p", 12, 0.18, 2)            # XMdp: d -xa- vdd, 2 fingers of 6 um
    Mdn = top.N(x1, "n", 5.5, 0.15)              # XMdn
    Mkbp = top.P(x2, "p", 3.2, 0.18)             # XMkbp: d -db- vdd
    Mkbn = top.N(x2, "n", 1.4, 0.15)             # XMkbn
    Ma1p = top.P(x4, "p", 2.2, 0.18)             # XMa1p: xa -din- vdd
    Ma1n = top.N(x4, "n", 1.1, 0.15)             # XMa1n
    Mbp = bot.P(x1, "p", 12, 0.18, 2)            # XMbp: db -xb2- vdd (mirror of XMdp)
    Mbn = bot.N(x1, "n", 5.5, 0.15)              # XMbn
    Mkdp = bot.P(x2, "p", 3.2, 0.18)             # XMkdp: db -d- vdd (mirror of XMkbp)
    Mkdn = bot.N(x2, "n", 1.4, 0.15)             # XMkdn
    Mb2p = bot.P(x3, "p", 5.4, 0.18)             # XMb2p: xb2 -xb1- vdd
    Mb2n = bot.N(x3, "n", 2.7, 0.15)             # XMb2n
    Mb1p = bot.P(x4, "p", 2.2, 0.18)             # XMb1p: xb1 -din- vdd (mirror of XMa1p)
    Mb1n = bot.N(x4, "n", 1.1, 0.15)             # XMb1n
    for h, ms in ((top, (Mdp, Mkbp, Ma1p)), (bot, (Mbp, Mkdp, Mb2p, Mb1p))):
        for m in ms:
            h.p_rail(m)
    for h, ms in ((top, (Mdn, Mkbn, Ma1n)), (bot, (Mbn, Mkdn, Mb2n, Mb1n))):
        for m in ms:
            h.n_rail(m)
    for h, p, n, k in ((top, Mkbp, Mkbn, 1), (top, Ma1p, Ma1n, 0),
                       (bot, Mkdp, Mkdn, 1), (bot, Mb2p, Mb2n, 0), (bot, Mb1p, Mb1n, 0)):
        h.output(p, n, k)
    _tx_out_right(top, Mdp, Mdn, 1)              # d, final driver strapped in met1
    _tx_out_right(bot, Mbp, Mbn, 1)              # db
    top.joined(x1, [0])                          # xa
    top.joined(x2, [2])                          # db, over the pad below
    top.joined(x4, [6])                          # din
    bot.joined(x1, [0])                          # xb2
    bot.joined(x2, [2])                          # d
    bot.joined(x3, [0])                          # xb1
    bot.joined(x4, [6])                          # din
    top.track(0, x1 + 0.4, x4 - 0.14)            # xa
    bot.track(0, x1 + 0.4, x3 - 0.14)            # xb2
    bot.track(0, x3 + 0.4, x4 - 0.14)            # xb1
    top.track(2, x2 + 0.38, x2 + 0.82)           # db pad
    bot.track(2, x2 + 0.04, x2 + 0.75)           # d pad
    bot.track(6, x4 + 0.04, x4 + 0.73)           # din pad
    # cross-coupled pair's gates and din: met2 across the mid-line
    for xv, ut, ub_ in ((x2 + 0.2, K[1], -K[2]),          # d: top track 1 -> bottom pad
                        (x2 + 0.66, K[2], -K[1]),         # db: bottom track 1 -> top pad
                        (x4 + 0.2, K[6], -K[6])):         # din
        c.rect("m2", xv - 0.16, ym + ub_ - 0.13, xv + 0.16, ym + ut + 0.13)
        c.via_m1_m2(xv, ym + ut)
        c.via_m1_m2(xv, ym + ub_)
    # ---- tracks, and the splits that give d, db, dd and ddb equal lengths to both halves --
    # Each signal runs from its driver along its own half's track to a feed vertical, down
    # (up) to a met1 jog just past the mid-line, over to its split vertical, and from there
    # along mirrored branches to the two halves' switch tracks (branches 10.76 and 10.28 um
    # for d, 11.72 and 10.24 um for dd).
    T = _TX_T
    for h, sgn in ((top, 1), (bot, -1)):
        own = ("sd", "fd", "sdd", "fdd") if sgn > 0 else ("sdb", "fdb", "sddb", "fddb")
        oth = ("sdb", "sddb") if sgn > 0 else ("sd", "sdd")
        h.track(1, 20.0, T[own[0]] + 0.16)                         # own data, switch side
        h.track(1, T[own[1]] - 0.16, x2 + (0.36 if sgn > 0 else 0.82))   # from the drivers
        h.track(3, 20.4, T[oth[0]] + 0.16)                         # other data
        h.track(2, 21.93, T[own[2]] + 0.16)                        # own delayed, switch side
        h.track(2, T[own[3]] - 0.16, _TX_XD["4"] - 0.14)           # from B4
        h.track(4, 21.53, T[oth[1]] + 0.16)                        # other delayed
        h.track(5, 19.34, 45.4)                                    # vcn
        h.v12(19.5, K[5])
        for xo in (x1 - 0.3, x2 - 0.3):
            h.v12(xo, K[1])
    top.track(6, 19.34, x4 + 0.73)
    top.v12(19.5, K[6])
    for xs, xf, ks, ko, src, j in ((T["sd"], T["fd"], 1, 3, 1, 0.7),
                                   (T["sdb"], T["fdb"], 1, 3, -1, 0.7),
                                   (T["sdd"], T["fdd"], 2, 4, 1, 1.2),
                                   (T["sddb"], T["fddb"], 2, 4, -1, 1.2)):
        us, ux, uj = src * K[ks], -src * K[ko], -src * j
        c.rect("m2", xs - 0.16, ym + min(us, ux) - 0.13, xs + 0.16, ym + max(us, ux) + 0.13)
        c.rect("m2", xf - 0.16, ym + min(us, uj) - 0.13, xf + 0.16, ym + max(us, uj) + 0.13)
        for x, u in ((xs, us), (xs, ux), (xs, uj), (xf, us), (xf, uj)):
            c.via_m1_m2(x, ym + u)
        c.rect("m1", xs - 0.16, ym + uj - 0.15, xf + 0.16, ym + uj + 0.15)
    # ---- signal ports on the left edge ---------------------------------------------------
    c.rect("m2", 0.0, ym + K[6] - 0.15, 19.66, ym + K[6] + 0.15)        # din
    c.rect("m2", 0.0, ym - K[6] - 0.15, 2.0, ym - K[6] + 0.15)          # vcp: a stub
    c.rect("m2", 0.0, ym - 0.15, 13.16, ym + 0.15)                      # vcn
    c.rect("m2", 12.84, ym - K[5] - 0.15, 13.16, ym + K[5] + 0.15)
    for s in (1, -1):
        c.rect("m2", 12.84, ym + s * K[5] - 0.15, 19.66, ym + s * K[5] + 0.15)
    b.port("din", 0, ym + K[6])
    b.port("vcn", 0, ym)
    b.port("vcp", 0, ym - K[6])
    b.port("txp", 0, ym + 2.5)
    b.port("txn", 0, ym - 2.5)
    # ---- supply straps -------------------------------------------------------------------
    for xs1, xs2, ylo in ((30.2, 31.2, ym - 15.3), (38.0, 39.0, ym - 0.2), (58.6, 59.6, ym - 0.2)):
        c.rect("m2", xs1, ylo, xs2, H)           # vdd
        b.port("vdd", (xs1 + xs2) / 2, H)
    _tx_vias(c, 30.2, ym - 0.7, 31.2, ym + 0.7)
    for s in (1, -1):
        yl, yh = sorted((ym + s * (_TX_UNB + 1.78 - 0.13), ym + s * (_TX_UNB + 1.78 + 0.13)))
        _tx_vias(c, 30.2, yl, 31.2, yh)
    for xs1, xs2 in ((38.0, 39.0), (58.6, 59.6)):
        _tx_vias(c, xs1, ym - 0.2, xs2, ym + 0.2)
    for xs1, xs2 in ((31.7, 32.9), (35.6, 36.8), (56.45, 57.45)):
        c.rect("m2", xs1, 0, xs2, ym + _TX_UR + (0.7 if xs1 < 33 else 0.2))   # vss
        b.port("vss", (xs1 + xs2) / 2, 0)
        for s in (1, -1):
            if xs1 < 33:
                yl, yh = sorted((ym + s * 20.1, ym + s * 21.2))
            else:
                yl, yh = sorted((ym + s * (_TX_UR - 0.2), ym + s * (_TX_UR + 0.2)))
            _tx_vias(c, xs1, yl, xs2, yh)
    # ---- vcn MIM over the delay line: capm 20 x 20, bottom plate vss, top plate vcn ------
    mim(c, 33.0, ym - 10.0, 20.0, 20.0)          # XCvcn
    for s in (1, -1):
        yl, yh = sorted((ym + s * 10.0, ym + s * 11.8))
        c.rect("m3", 35.6, yl, 36.8, yh)
        yl, yh = sorted((ym + s * 10.5, ym + s * 11.7))
        _tx_vias(c, 35.6, yl, 36.8, yh, lower="m2")
    xi, yi = 39.7, ym + K[5]
    c.via_m1_m2(xi, yi)
    c.via_m2_m3(xi, yi)
    c.via_m3_m4(xi, yi)
    c.rect("m3", xi - 0.3, yi - 0.3, xi + 0.3, yi + 0.3)
    c.rect("m4", xi - 0.3, ym + 9.5, xi + 0.3, yi + 0.3)
    return b


def draw_rxamp(ly):
    """Receiver front: okadrop_term (its vcm MIM is the core's) and okadrop_rxamp."""
    raise NotImplementedError


def draw_schmitt(ly):
    """Receiver decision: okadrop_schmitt with its coupling and release-delay MIMs."""
    raise NotImplementedError
