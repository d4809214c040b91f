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


def mos(c, x0, y0, kind, w, l, nf=1, flip=False, gate_w=None, swap=False):
    """A MOSFET with nf vertical gate fingers of width w/nf.

    Origin (x0, y0) is the diffusion's lower-left corner (upper-left when flip). Strips count
    from the left: even strips are the source, odd ones the drain (the other way round with
    swap, which draws a one-finger device as the mirror image of one without). Gates join in
    a poly bar below the diffusion (above when flip) with a met1 pad at its centre; the drain
    strips meet a met1 strap just above the diffusion, the source strips one above that
    (mirrored when flip); each strap is 0.26 high, as a via to met2 with its pad, and the two
    are 0.14 apart.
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
        top = top_d if (i % 2 == 1) != swap else top_s
        R("li", xs - 0.085, yb - 0.08, xs + 0.085, top)
        R("mcon", xs - 0.085, top - 0.17, xs + 0.085, top)
    xs0 = x0 + SD / 2
    dl = [xs0 + i * pitch for i in range(0 if swap else 1, nf + 1, 2)]
    sl = [xs0 + i * pitch for i in range(1 if swap else 0, nf + 1, 2)]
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


def res_hpo(c, x, y, w, lb, legs=1, space=0.6, mirror=False):
    """res_high_po of width w in `legs` vertical legs of body length lb, in series.

    Legs stand side by side from x (left) and y (bottom of the heads); consecutive legs are
    joined by li across their heads, alternately at the top and the bottom. The marker layers
    (rpm, npc, psdm) cover all legs as one. Returns the two ends as li points (x, y) and the
    box: a at the first leg's foot, b at the last leg; mirror draws the mirror image, a at the
    last leg's foot. Magic reads each leg as l = lb (the polyres body).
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
            at_top = (i if not mirror else legs - 2 - i) % 2 == 0
            yj = ytop - 0.5 if at_top else y + 0.5
            c.rect("li", xm, yj - 0.2, xn, yj + 0.2)
    xe = x + (legs - 1) * pitch + w / 2
    ends = [(x + w / 2, y + 1.0), (xe, ytop - 1.0 if legs % 2 else y + 1.0)]
    if mirror:
        ends = [(xe, y + 1.0), (x + w / 2, ytop - 1.0 if legs % 2 else y + 1.0)]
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
    as met2 points {name: [(x, y), ...]} that the core's wiring reaches (the decision's aop
    and aon are on met3)."""

    def __init__(self, layout, name):
        self.c = Canvas(layout, name)
        self.ports = {}
        self.w = self.h = 0.0

    def port(self, name, x, y):
        self.ports.setdefault(name, []).append((snap(x), snap(y)))

    def shift(self, dx):
        """Move the drawing and its ports dx to the right inside the block."""
        self.c.cell.transform(db.DTrans(db.DVector(dx, 0)))
        self.ports = {n: [(snap(x + dx), y) for x, y in pts] for n, pts in self.ports.items()}


# ---- transmitter (okadrop_tx_top) -----------------------------------------------------------
# Floorplan: the block is mirrored about its horizontal mid-line: txp and delay chain A above,
# txn and chain B below. Left: the four ballast resistors (horizontal legs, txp/txn ends on the
# left edge). Then, per half, one row of pfets on the shared vdd rail at the mid-line (gates
# facing outward) and one row of nfets under an outer vss rail (gates facing inward), with a
# channel of seven met1 tracks between the two rows. Gates reach the tracks on li stubs; stage
# outputs cross the channel on met2. Columns from the left: stacked switches, supply straps,
# delay chain (S1, S2, B3, B4) under the vcn MIM, pre-buffer. d and db run on met3 to splits over
# the up switches, dd and ddb to splits over S2's starving nfet; from each split mirrored
# branches reach both halves' switches.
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

    def track(self, k, x1, x2, w=0.3):
        self.r("m1", x1, _TX_K[k] - w / 2, x2, _TX_K[k] + w / 2)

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
_TX_T = {"sdd": 43.5, "sddb": 44.8, "fdd": 45.8, "fddb": 46.8}
# d and db leave their drivers on met3 over their own half's nfet row (u _TX_UF), clear of
# the channel and the MIM, and drop over the up switches to their splits: feed verticals (f)
# to a jog just past the mid-line, split verticals (s) from there to both halves' tracks.
# d's pair and db's pair sit 2 um apart, so only their feeds face each other, and only
# across the jogs (about 1 um).
_TX_UF = 15.0
_TX_M3 = {"sd": 25.1, "fd": 26.1, "fdb": 27.1, "sdb": 28.1}
_TX_TE = 28.26                                 # switch-side tracks 1 and 3 end here
_TX_TW = 0.23                                  # d, db, dd, ddb tracks: mcon and 0.03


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
                        (x4 + 0.2, K[6], -K[6])):         # din
        c.rect("m2", xv - 0.16, ym + ub_ - 0.13, xv + 0.16, ym + ut + 0.13)
        c.via_m1_m2(xv, ym + ut)
        c.via_m1_m2(xv, ym + ub_)
    # db: bottom track 1 -> top pad on met3 beside d's met2, so the two do not face each
    # other on one layer (0.14 apart on met2 they coupled 2 fF)
    xv = x2 + 0.66
    c.rect("m3", xv - 0.15, ym - K[1] - 0.165, xv + 0.15, ym + K[2] + 0.165)
    for u in (K[2], -K[1]):
        c.via_m1_m2(xv, ym + u)
        c.rect("via2", xv - 0.1, ym + u - 0.1, xv + 0.1, ym + u + 0.1)
        c.rect("m2", xv - 0.14, ym + u - 0.185, xv + 0.14, ym + u + 0.185)
        c.rect("m3", xv - 0.165, ym + u - 0.165, xv + 0.165, ym + u + 0.165)
    # ---- tracks, and the splits that give d, db, dd and ddb equal lengths to both halves --
    # d (db) runs from its driver on met3 to its feed vertical over the up switches, down
    # (up) to a jog just past the mid-line, over to its split vertical, and from there along
    # mirrored branches to the two halves' switch tracks (branches 10.515 um of met3 each,
    # then tracks 1 and 3 to x 28.26 in both halves). S1 takes d (db) from the met3 feed on
    # a short met2 drop. dd (ddb) runs from B4 along its own half's track to a feed
    # vertical to its split over S2's starving nfet (branches 11.72 and 10.24 um).
    T, M, TW = _TX_T, _TX_M3, _TX_TW
    for h, sgn in ((top, 1), (bot, -1)):
        own = ("sdd", "fdd") if sgn > 0 else ("sddb", "fddb")
        oth = "sddb" if sgn > 0 else "sdd"
        h.track(1, 20.0, _TX_TE, TW)                               # own data, switch side
        h.track(1, x1 - 0.46, x2 + (0.36 if sgn > 0 else 0.82))    # the drivers, the pair
        h.track(3, 20.4, _TX_TE, TW)                               # other data
        h.track(2, 21.93, T[own[0]] + 0.16, TW)                    # own delayed, switch side
        h.track(2, T[own[1]] - 0.16, _TX_XD["4"] - 0.14, TW)       # from B4
        h.track(4, 21.53, T[oth] + 0.16, TW)                       # other delayed
        h.track(5, 19.34, 45.4)                                    # vcn
        h.v12(19.5, K[5])
        for xo in (x1 - 0.3, x2 - 0.3):
            h.v12(xo, K[1])
        # the driver's output (met2 on its nfet side) up to the met3 feed
        xn = x1 + SD / 2 + SD + 0.15
        c.via_m2_m3(xn, h.y(_TX_UF))
        h.r("m3", M["sd"] - 0.15, _TX_UF - 0.15, xn + 0.165, _TX_UF + 0.15)   # equal lengths
        # S1's gate: a met1 pad on track 1, met2 up to the feed
        xg = _TX_XD["1"] + 0.565
        h.track(1, xg - 0.17, xg + 0.17)
        h.v12(xg, K[1])
        h.m2v(xg, K[1], _TX_UF, 0.2)
        c.via_m2_m3(xg, h.y(_TX_UF))
    top.track(6, 19.34, x4 + 0.73)
    top.v12(19.5, K[6])
    for xs, xf, src in ((M["sd"], M["fd"], 1), (M["sdb"], M["fdb"], -1)):
        us, ux, uj = src * K[1], -src * K[3], -src * (K[3] - K[1]) / 2
        c.rect("m3", xs - 0.15, ym + min(us, ux), xs + 0.15, ym + max(us, ux))
        c.rect("m3", xf - 0.15, ym + min(src * _TX_UF, uj) - 0.15,
               xf + 0.15, ym + max(src * _TX_UF, uj) + 0.15)
        c.rect("m3", min(xs, xf) - 0.15, ym + uj - 0.15, max(xs, xf) + 0.15, ym + uj + 0.15)
        for u in (us, ux):
            c.via_m1_m2(xs, ym + u)
            c.via_m2_m3(xs, ym + u)
    for xs, xf, ks, ko, src, j in ((T["sdd"], T["fdd"], 2, 4, 1, 1.2),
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


# ---- receiver front: okadrop_term + okadrop_rxamp ------------------------------------------
# The input pair's finger order, left to right, one letter a finger: A is XM1 (gate rxp, drain
# aon), B is XM2 (gate rxn, drain aop). Two neighbouring fingers share a drain strip, so the
# order goes by pairs; the pairs run ABBAABBA, a common centroid (both devices' drain strips
# centre on the array's middle strip). Each finger's gate contact and its drain strip's stub
# are drawn from its own letter, so one wrong letter wires that finger to the other device.
_RXAMP_PAIR_ORDER = "AABBBBAAAABBBBAA"
_RXAMP_PAIR_NETS = {"A": ("rxp", "aon"), "B": ("rxn", "aop")}  # gate, drain


def _rxamp_vias(c, x1, y1, x2, y2):
    """met1 and met2 over a box joined by as many vias as fit."""
    c.rect("m1", x1, y1, x2, y2)
    c.rect("m2", x1, y1, x2, y2)
    c.cuts("via", x1, y1, x2, y2, 0.15, 0.17, 0.085)


def _rxamp_ptap_v(c, x1, y1, x2, y2):
    """A vertical substrate tap strip (to vss) with li and a met1 strip over it."""
    c.rect("tap", x1, y1, x2, y2)
    c.rect("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    c.cuts("licon", x1, y1, x2, y2, 0.17, 0.17, 0.12)
    c.rect("li", x1 + 0.04, y1, x2 - 0.04, y2)
    c.cuts("mcon", x1, y1, x2, y2, 0.17, 0.19, 0.12)
    c.rect("m1", x1, y1, x2, y2)


def _rxamp_pair(c, x0, y0, order, wf, l, ygate, yline):
    """The input pair as one diffusion of len(order) fingers of wf x l (nfet_01v8_lvt).

    Even strips are the common source (tail), odd strips drains; fingers 2j and 2j+1 share
    drain strip 2j+1. Gate contacts are poly heads below the diffusion with li stubs down to
    the met1 gate lines ygate[net]; source and drain strips rise on met1 stubs to the met2
    lines yline[net] (tail, aon, aop). Poly-only dummy fingers, two a side, at the array
    pitch. Returns the strips' x, the fingers' centres, each drain net's strips and each gate
    net's fingers, the diffusion's right end and the dummies' x.
    """
    nf = len(order)
    pitch = SD + l
    xr = x0 + (nf + 1) * SD + nf * l
    c.rect("diff", x0, y0, xr, y0 + wf)
    c.rect("nsdm", x0 - 0.125, y0 - 0.125, xr + 0.125, y0 + wf + 0.125)
    dum = [x0 - 0.1 - l - k * pitch for k in range(2)] + [xr + 0.1 + k * pitch for k in range(2)]
    for xd in dum:  # dummies: poly only, floating
        c.rect("poly", xd, y0 - 0.2, xd + l, y0 + wf + 0.13)
    c.rect("lvtn", min(dum) - 0.18, y0 - 0.18, max(dum) + l + 0.18, y0 + wf + 0.18)
    gx = [x0 + SD + i * pitch + l / 2 for i in range(nf)]
    c.rect("npc", gx[0] - 0.2, y0 - 0.56, gx[-1] + 0.2, y0 - 0.19)
    for i, dev in enumerate(order):
        g = gx[i]
        c.rect("poly", g - l / 2, y0 - 0.54, g + l / 2, y0 + wf + 0.13)
        c.rect("poly", g - 0.135, y0 - 0.54, g + 0.135, y0 - 0.21)
        c.rect("licon", g - 0.085, y0 - 0.46, g + 0.085, y0 - 0.29)
        yg = ygate[_RXAMP_PAIR_NETS[dev][0]]
        c.rect("li", g - 0.085, yg - 0.085, g + 0.085, y0 - 0.21)
        c.rect("mcon", g - 0.085, yg - 0.085, g + 0.085, yg + 0.085)
    xs = [x0 + SD / 2 + k * pitch for k in range(nf + 1)]
    n = max(1, int((wf - 0.12 + 0.17) / 0.34 + 1e-6))
    yb = y0 + wf / 2 - (n * 0.34 - 0.17) / 2
    top = y0 + wf + 0.47
    for x in xs:
        for j in range(n):
            c.rect("licon", x - 0.085, yb + j * 0.34, x + 0.085, yb + j * 0.34 + 0.17)
        c.rect("li", x - 0.085, yb - 0.08, x + 0.085, top)
        c.rect("mcon", x - 0.085, top - 0.17, x + 0.085, top)

    def stub(x, y):
        c.rect("m1", x - 0.115, top - 0.23, x + 0.115, y + 0.13)
        c.via_m1_m2(x, y)

    for k in range(0, nf + 1, 2):
        stub(xs[k], yline["tail"])
    drains = {}
    for i, dev in enumerate(order):
        k = i + 1 if i % 2 == 0 else i
        net = _RXAMP_PAIR_NETS[dev][1]
        stub(xs[k], yline[net])
        drains.setdefault(net, []).append(xs[k])
    gates = {}
    for i, dev in enumerate(order):
        gates.setdefault(_RXAMP_PAIR_NETS[dev][0], []).append(gx[i])
    return {"xs": xs, "gx": gx, "drains": drains, "gates": gates, "xr": xr,
            "dum": dum}


def _rxamp_hm1(c, x1, x2, y, h=0.26):
    c.rect("m1", x1, y - h / 2, x2, y + h / 2)


def _rxamp_vm1(c, x, y1, y2, w=0.23):
    c.rect("m1", x - w / 2, y1, x + w / 2, y2)


def _rxamp_hm2(c, x1, x2, y, h=0.3):
    c.rect("m2", x1, y - h / 2, x2, y + h / 2)


def _rxamp_vm2(c, x, y1, y2, w=0.3):
    c.rect("m2", x - w / 2, y1, x + w / 2, y2)


def draw_rxamp(ly):
    """Receiver front: okadrop_term (its vcm MIM is the core's) and okadrop_rxamp."""
    b = Block(ly, "okadrop_core_rxamp")
    c = b.c
    W, H = 50.0, 34.9
    b.w, b.h = W, H
    hm1, vm1, hm2, vm2 = (lambda *a, **k: _rxamp_hm1(c, *a, **k),
                          lambda *a, **k: _rxamp_vm1(c, *a, **k),
                          lambda *a, **k: _rxamp_hm2(c, *a, **k),
                          lambda *a, **k: _rxamp_vm2(c, *a, **k))

    # ---- rails and tracks --------------------------------------------------------------
    Y_EN, Y_VCM = 0.45, 1.4          # bottom tracks (met1): en 0.3 high, vcm 1 um high
    Y_VSS, Y_VDD = 2.45, 34.0         # substrate tap rail (vss), well tap rail (vdd)
    rail(c, 0.6, 43.3, Y_VSS, "p")
    rail(c, 0.6, 49.4, Y_VDD, "n")
    c.rect("nwell", 0.42, Y_VDD - 0.45, 49.58, Y_VDD + 0.45)   # the rail's well, 0.9 high
    c.rect("m1", 2.19, Y_EN - 0.15, 48.95, Y_EN + 0.15)      # en track
    c.rect("m1", 0.3, Y_VCM - 0.5, 44.7, Y_VCM + 0.5)        # vcm track

    # ---- amplifier core: tail, pair, lines ---------------------------------------------
    XC = 17.0
    # XMt: tail, 32 fingers of 4/0.5; its 16 drain strips (lower strap) are the tail node,
    # its 17 source strips (upper strap) vss, as the schematic's junction areas count them
    mt = mos(c, XC - mos_width(0.5, 32) / 2, 3.35, "n", 128, 0.5, nf=32)
    Y_MT_TAIL, Y_MT_VSS = mt["d"][2], mt["s"][2]
    X_NG = 32.3
    hm1(XC, X_NG + 0.16, mt["g"][1])                          # ng from the tail's gate bar
    c.via_m1_m2(X_NG, mt["g"][1])
    vm2(X_NG, mt["g"][1] - 0.13, H)                           # ng to the top edge
    b.port("ng", X_NG, H)

    # XM1/XM2: the pair, common centroid, under the lines. aop leaves on the left, aon on the
    # right, each on its riser at XC -+ 6.6 (the coupling MIMs' bottom plates below the vdd
    # strap are 13.6 um apart). The lines above the pair: tail nearest, then aon, then aop,
    # 0.8 and 1.0 um apart; the output lines and risers are minimum-width met2 (WO) under the
    # vcm MIM's bottom plate (vss). With aon's line beside the tail line and aop's stubs the
    # longer ones, the two nets' extracted wiring agrees within 1 fF.
    WO = 0.14
    PY0, PWF, PL = 9.85, 5.0, 0.25
    px0 = XC - ((len(_RXAMP_PAIR_ORDER) + 1) * SD + len(_RXAMP_PAIR_ORDER) * PL) / 2
    YG = {"rxp": PY0 - 1.25, "rxn": PY0 - 0.75}
    YT = PY0 + PWF + 0.85
    YL = {"tail": YT, "aon": YT + 0.8, "aop": YT + 1.8}
    pr = _rxamp_pair(c, px0, PY0, _RXAMP_PAIR_ORDER, PWF, PL, YG, YL)
    X_AOP, X_AON = XC - 6.6, XC + 6.6
    X_TL, X_TR = XC - 5.1, XC + 5.1                           # tail risers, both sides
    X_MDS = 25.445                                  # XMd source (tail), 1.85 right of aon
    hm2(X_TL - 0.3, X_MDS + 0.15, YL["tail"])
    hm2(X_AOP - 0.16, max(pr["drains"]["aop"]) + 0.16, YL["aop"], h=WO)
    hm2(min(pr["drains"]["aon"]) - 0.16, X_AON + 0.16, YL["aon"], h=WO)
    for x in (X_TL, X_TR):
        for dx in (-0.16, 0.16):
            c.via_m1_m2(x + dx, Y_MT_TAIL)
        vm2(x, Y_MT_TAIL - 0.13, YL["tail"] + 0.15, w=0.6)
    # gate lines (met1) run right to the termination
    X_RXP_END, X_RXN_END = 42.0, 43.0
    hm1(min(pr["gates"]["rxp"]) - 0.2, X_RXP_END + 0.16, YG["rxp"], h=0.3)
    hm1(min(pr["gates"]["rxn"]) - 0.2, X_RXN_END + 0.16, YG["rxn"], h=0.3)
    # substrate taps beside the pair, up to a tap rail above the lines and their stubs
    Y_TAP2 = YT + 2.6
    for xt in (XC - 6.3, XC + 5.89):
        _rxamp_ptap_v(c, xt, PY0, xt + 0.41, PY0 + PWF)
        c.rect("m1", xt, PY0, xt + 0.41, Y_TAP2)
    rail(c, XC - 6.3, 28.9, Y_TAP2, "p")
    # vss straps through the core: bottom edge, vss rail, tail's vss strap, pair taps
    for xs in (XC - 6.4, XC + 6.4):
        c.rect("m2", xs - 0.6, 0, xs + 0.6, PY0 + PWF - 0.3)
        _rxamp_vias(c, xs - 0.55, Y_VSS - 0.2, xs + 0.55, Y_VSS + 0.2)
        for dx in (-0.35, 0.35):
            c.via_m1_m2(xs + dx, Y_MT_VSS)
        for k in range(5):
            c.via_m1_m2(xs + (0.305 if xs < XC else -0.305), PY0 + 0.6 + k * 0.9)
        b.port("vss", xs, 0)

    # ---- clamp, loads, bleeders (above the lines) ----------------------------------------
    # XMc: clamp on the pair's axis, aop on its left strip, aon on its right, each run out to
    # its riser on met1 at one height (the left strip's lower strap jogs up to it), 0.6 um
    # clear of the tap rail; gate (vb) above
    mc = mos(c, XC - 0.365, Y_TAP2 + 5.3, "nlvt", 4, 0.15, flip=True)
    y_mc = mc["d"][2]
    x_j = mc["s"][0] - 0.5
    hm1(x_j - 0.115, mc["s"][1], mc["s"][2])
    vm1(x_j, mc["s"][2] - 0.13, y_mc + 0.13)
    hm1(X_AOP - 0.16, x_j + 0.115, y_mc)
    hm1(mc["d"][0], X_AON + 0.16, y_mc)
    for x in (X_AOP, X_AON):
        c.via_m1_m2(x, y_mc)
    vm2(X_AOP, YL["aop"], H, w=WO)                             # aop to the top edge
    vm2(X_AON, YL["aon"], H, w=WO)                             # aon to the top edge
    b.port("aop", X_AOP, H)
    b.port("aon", X_AON, H)
    # XRLp / XRLn: res_high_po 0.69 x 11.25 in 3 legs, side by side on the pair's axis, mirror
    # images: output at the outer leg's foot (met1 from the riser), vdd at the inner leg's top
    YR = mc["g"][1] + 0.725
    XRL = 3 * 0.69 + 2 * 0.6
    rlp = res_hpo(c, XC - 0.62 - XRL, YR, 0.69, 11.25 / 3, legs=3)
    rln = res_hpo(c, XC + 0.62, YR, 0.69, 11.25 / 3, legs=3, mirror=True)
    for r, x in ((rlp, X_AOP), (rln, X_AON)):
        c.stack(*r["a"], "m1")
        hm1(min(x, r["a"][0]) - 0.16, max(x, r["a"][0]) + 0.16, r["a"][1])
        c.via_m1_m2(x, r["a"][1])
        c.via_li_m1(*r["b"])
        vm1(r["b"][0], r["b"][1] - 0.13, Y_VDD)
    # XMbp / XMbn: bleeders, mirror images about the axis just outside the loads, each drain
    # strip (the outer one) under its riser; gates on the pb line across the loads
    YP = 28.0
    mbp = mos(c, X_AOP - SD / 2, YP, "p", 4, 1.0, swap=True)
    mbn = mos(c, X_AON + SD / 2 - mos_width(1.0, 1), YP, "p", 4, 1.0)
    for m, x in ((mbp, X_AOP), (mbn, X_AON)):
        c.via_m1_m2(x, m["d"][2])
        vm1((m["s"][0] + m["s"][1]) / 2, m["s"][2], Y_VDD)
    c.rect("nwell", mbp["box"][0] - 0.2, YP - 0.2, mbp["box"][2] + 0.2, Y_VDD)
    # XMd (0.5/1): vb diode into the tail node, flipped (gate bar above, straps below), so that
    # the tail's column from its line ends under the diffusion, away from XMd's gate pad (vb);
    # XMbv, XMb0: the bleeder bias pfets, XMbv's drain strip straight above XMd's so that one
    # vb column joins them and XMc's gate
    md = mos(c, X_MDS - SD / 2, Y_TAP2 + 1.8, "n", 0.5, 1.0, flip=True)
    mbv = mos(c, md["d"][0] + 0.16 - SD - 1.0 - SD / 2, YP, "p", 1, 1.0)
    mb0 = mos(c, mbv["xr"] + 0.72, YP, "p", 1, 1.0)
    c.rect("nwell", mbn["box"][0] - 0.2, YP - 0.2, mb0["box"][2] + 0.2, Y_VDD)
    X_PB = 31.2
    hm1(mbp["g"][0] - 0.17, X_PB + 0.16, mbp["g"][1])          # pb line
    c.via_m1_m2(X_PB, mbp["g"][1])
    xd = (md["d"][0] + md["d"][1]) / 2                          # XMd drain = gate = vb
    hm1(md["g"][0] - 0.17, xd + 0.115, md["g"][1])
    vm1(xd, md["d"][2] - 0.13, mc["g"][1] + 0.13)
    hm1(mc["g"][0] - 0.17, xd + 0.115, mc["g"][1])             # vb line to XMc's gate
    c.via_m1_m2(xd, mc["g"][1])
    vm2(xd, mc["g"][1] - 0.13, mbv["d"][2] + 0.13)             # XMbv drain = vb
    c.via_m1_m2(xd, mbv["d"][2])
    xs_ = (md["s"][0] + md["s"][1]) / 2                         # XMd source = tail
    c.via_m1_m2(xs_, md["s"][2])
    vm2(xs_, YL["tail"] - 0.15, md["s"][2])
    xd0 = (mb0["d"][0] + mb0["d"][1]) / 2                       # XMb0 drain = gate = pb
    vm1(xd0, mb0["g"][1] - 0.13, mb0["d"][2] + 0.13)
    for m in (mbv, mb0):
        vm1((m["s"][0] + m["s"][1]) / 2, m["s"][2], Y_VDD)

    # ---- termination: Rtp / Rtn and the vcm bar -----------------------------------------
    # XRtp (lower) and XRtn (upper): res_generic_po 4 x 4, side by side, vcm at the left
    # heads, the line at the right heads; 1 um wires and via arrays for the line's current.
    XT = 44.3
    rtp = res_gpo(c, XT, 3.4, 4.0, 4.0, horizontal=True)
    rtn = res_gpo(c, XT, 8.6, 4.0, 4.0, horizontal=True)
    c.rect("m1", 43.7, Y_VCM - 0.5, 44.7, rtn["box"][3])  # vcm bar
    for r in (rtp, rtn):
        xa, ya = r["a"]
        c.cuts("mcon", xa - 0.085, r["box"][1] + 0.08, xa + 0.085, r["box"][3] - 0.08,
               0.17, 0.19, 0.0)
        xb, yb = r["b"]
        c.cuts("mcon", xb - 0.085, r["box"][1] + 0.08, xb + 0.085, r["box"][3] - 0.08,
               0.17, 0.19, 0.0)
        c.rect("m1", xb - 0.16, r["box"][1], xb + 0.16, r["box"][3])
    # rxp: right head to the port (1 um of met2) and back over Rtp to the rxp gate line
    Y_RXP, Y_RXN = 6.4, 9.5
    for r in (rtp, rtn):                                         # 3 x 6 vias a head
        xb, yb = r["b"]
        _rxamp_vias(c, xb - 0.8, yb - 1.0, xb + 0.16, yb + 1.0)
    c.rect("m2", X_RXP_END - 0.15, Y_RXP - 0.5, W, Y_RXP + 0.5)
    vm2(X_RXP_END, Y_RXP, YG["rxp"] + 0.13)
    c.via_m1_m2(X_RXP_END, YG["rxp"])
    c.rect("m2", X_RXN_END - 0.15, Y_RXN - 0.5, W, Y_RXN + 0.5)
    c.via_m1_m2(X_RXN_END, YG["rxn"])
    b.port("rxp", W, Y_RXP)
    b.port("rxn", W, Y_RXN)
    # vcm port: the vcm track's left end, 1 um of met2 to the left edge
    c.rect("m2", 0, Y_VCM - 0.5, 1.1, Y_VCM + 0.5)
    c.cuts("via", 0.3, Y_VCM - 0.5, 1.1, Y_VCM + 0.5, 0.15, 0.17, 0.085)
    b.port("vcm", 0, Y_VCM)
    # en port: bottom right, onto the en track
    c.rect("m2", 48.4, 0.32, W, 0.92)
    c.via_m1_m2(48.8, Y_EN)
    b.port("en", W, 0.62)

    # ---- divider (left column): XRbot, XRtop, XMsn, XMsp and the term's enb inverter -----
    # XRbot 0.69 x 28.3 in 4 legs (both ends at the foot), XRtop 0.69 x 17.9 in 3 legs
    rbot = res_hpo(c, 0.6, 9.0, 0.69, 28.3 / 4, legs=4)
    rtop = res_hpo(c, 6.5, 9.0, 0.69, 17.9 / 3, legs=3)
    Y_DV, Y_DN = 10.6, 9.6                                      # vcm / nbot contact heights
    for x in (rbot["a"][0], rtop["a"][0]):
        c.via_li_m1(x, Y_DV)
    hm1(rbot["a"][0] - 0.17, rtop["a"][0] + 0.17, Y_DV)
    c.via_m1_m2(rbot["a"][0], Y_DV)
    vm2(rbot["a"][0], Y_VCM, Y_DV + 0.13)                        # divider tap to vcm
    # XMsn (term): nbot to vss, gate en; XMin (term): enb; flipped, straps on the vss rail
    msnt = mos(c, 2.8, 7.7, "n", 4, 0.15, flip=True)
    mint = mos(c, 1.0, 4.12, "n", 0.42, 0.15, flip=True)
    for m in (msnt, mint):
        xs_ = (m["s"][0] + m["s"][1]) / 2
        vm1(xs_, Y_VSS, m["s"][2])
    X_ENT = 2.35                        # en (term), left of XMsn: the tail's row starts at 4.2
    c.via_m1_m2(X_ENT, Y_EN)
    vm2(X_ENT, Y_EN - 0.13, YP - 0.245)
    for m in (msnt, mint):
        hm1(m["g"][0] - 0.17, X_ENT + 0.16, m["g"][1])
        c.via_m1_m2(X_ENT, m["g"][1])
    xd = (msnt["d"][0] + msnt["d"][1]) / 2                       # nbot
    c.via_m1_m2(xd, msnt["d"][2])
    vm2(xd, msnt["d"][2] - 0.13, Y_DN + 0.15)
    hm2(xd - 0.15, rbot["b"][0] + 0.15, Y_DN)
    c.stack(rbot["b"][0], Y_DN, "m2")
    # XMsp (term): ntop to vdd, gate enb (2 fingers of 4); XMip (term)
    mspt = mos(c, 6.5, YP, "p", 8, 0.15, nf=2)
    mipt = mos(c, 1.0, YP, "p", 0.84, 0.15)
    c.rect("nwell", 0.8, YP - 0.2, 7.885, Y_VDD)
    for m in (mspt, mipt):
        vm1((m["s"][0] + m["s"][1]) / 2, m["s"][2], Y_VDD)
    xd = (mipt["d"][0] + mipt["d"][1]) / 2                       # enb (term)
    c.via_m1_m2(xd, mipt["d"][2])
    xe = (mint["d"][0] + mint["d"][1]) / 2
    c.via_m1_m2(xe, mint["d"][2])
    vm2(xe, mint["d"][2] - 0.13, mipt["d"][2] + 0.13)
    Y_EBT = 22.8
    vm1(mspt["g"][0], Y_EBT - 0.13, mspt["g"][1])
    hm1(xe - 0.16, mspt["g"][0] + 0.115, Y_EBT)
    c.via_m1_m2(xe, Y_EBT)
    hm1(mipt["g"][0] - 0.17, X_ENT + 0.16, mipt["g"][1])          # en to XMip (term)
    c.via_m1_m2(X_ENT, mipt["g"][1])
    xd = (mspt["d"][0] + mspt["d"][1]) / 2                       # ntop: XMsp's drain column
    c.via_m1_m2(xd, mspt["d"][2])                                # down to XRtop's top end,
    vm2(xd, rtop["b"][1] - 0.15, mspt["d"][2] + 0.13)            # away from aop's riser
    hm2(xd - 0.15, rtop["b"][0] + 0.15, rtop["b"][1])
    c.stack(*rtop["b"], "m2")
    c.rect("m2", 3.0, 0, 4.2, Y_VSS + 0.2)                       # vss strap (left)
    _rxamp_vias(c, 3.05, Y_VSS - 0.2, 4.15, Y_VSS + 0.2)
    b.port("vss", 3.6, 0)

    # ---- bias and enable (right column) ---------------------------------------------------
    X_EN = 33.0
    c.via_m1_m2(X_EN, Y_EN)
    vm2(X_EN, Y_EN - 0.13, YP - 0.245)                            # en up to XMip
    Y_B, YB0 = 12.3, 13.6                                        # tap rail, diffusions' foot
    rail(c, 33.4, 43.3, Y_B, "p")
    # flipped nfets, straps on the tap rail: XMbm, XMin, XMpd, XMsn, XM0
    mbm = mos(c, 34.0, YB0 + 4, "n", 4, 0.5, flip=True)
    mina = mos(c, 36.2, YB0 + 0.42, "n", 0.42, 0.15, flip=True)
    mpd = mos(c, 38.4, YB0 + 0.42, "n", 0.42, 0.15, flip=True)
    msn = mos(c, 40.6, YB0 + 1, "nlvt", 1, 0.15, flip=True)
    m0 = mos(c, 42.1, YB0 + 8, "n", 8, 0.5, flip=True)
    # a substrate tap along XM0's 8 um finger, joined to the tap rail by li under the vcm bar
    tx1, tx2 = 43.81, 44.22
    c.rect("tap", tx1, 12.9, tx2, YB0 + 8)
    c.rect("psdm", tx1 - 0.125, 12.775, tx2 + 0.125, YB0 + 8.125)
    c.rect("psdm", 43.3, Y_B - 0.33, tx2, 12.9)
    c.cuts("licon", tx1, 12.9, tx2, YB0 + 8, 0.17, 0.17, 0.12)
    c.rect("li", tx1 + 0.04, Y_B - 0.15, tx2 - 0.04, YB0 + 8)
    c.rect("li", 43.2, Y_B - 0.15, tx2 - 0.04, Y_B + 0.15)
    cx = lambda t: (t[0] + t[1]) / 2
    for m in (mbm, mina, mpd, m0):
        vm1(cx(m["s"]), Y_B, m["s"][2])
    Y_S1 = mbm["d"][2]
    hm1(X_PB - 0.16, mbm["d"][1], Y_S1)                          # pb from XMbm
    c.via_m1_m2(X_PB, Y_S1)
    vm2(X_PB, Y_S1 - 0.13, mbp["g"][1] + 0.13)
    Y_NG = mbm["g"][1]                                           # ng line (met1)
    hm1(X_NG - 0.16, 41.96, Y_NG)
    c.via_m1_m2(X_NG, Y_NG)
    X_EBV, X_NGA, X_NGB, X_NGC = 37.4, 39.6, 41.8, 40.4
    hm1(mina["d"][0], X_EBV + 0.16, Y_S1)                        # XMin drain: enb
    c.via_m1_m2(X_EBV, Y_S1)
    hm1(mpd["d"][0], X_NGA + 0.16, Y_S1)                         # XMpd drain: ng
    c.via_m1_m2(X_NGA, Y_S1)
    vm2(X_NGA, Y_S1 - 0.13, Y_NG + 0.13)
    c.via_m1_m2(X_NGA, Y_NG)
    hm1(msn["d"][0], X_NGB + 0.16, Y_S1)                         # XMsn drain: ng
    c.via_m1_m2(X_NGB, Y_S1)
    vm2(X_NGB, Y_S1 - 0.13, Y_NG + 0.13)
    c.via_m1_m2(X_NGB, Y_NG)
    hm1(X_EBV - 0.16, mpd["g"][0] + 0.17, mpd["g"][1])            # XMpd gate: enb
    c.via_m1_m2(X_EBV, mpd["g"][1])
    Y_ENL = 15.6                                                  # en line (met1)
    hm1(X_EN - 0.16, msn["g"][0] + 0.17, Y_ENL)
    c.via_m1_m2(X_EN, Y_ENL)
    for m in (mina, msn):
        vm1(m["g"][0], m["g"][1], Y_ENL)
    # ibias: XM0 drain strip carries it up to its gate; XMsn's source under the rail
    x0d = cx(m0["d"])
    vm1(x0d, m0["d"][2] - 0.13, m0["g"][1] + 0.13)
    hm1(m0["g"][0] - 0.17, x0d + 0.115, m0["g"][1])
    c.via_m1_m2(x0d, m0["d"][2])
    xsn = cx(msn["s"])
    hm1(40.2 - 0.16, xsn, msn["s"][2])
    c.via_m1_m2(40.2, msn["s"][2])
    vm2(40.2, 11.8 - 0.15, msn["s"][2])
    hm2(40.05, x0d + 0.15, 11.8)
    vm2(x0d, 11.8 - 0.15, m0["d"][2])
    Y_IB = 15.0
    c.via_m1_m2(x0d, Y_IB)
    c.rect("m2", x0d - 0.16, Y_IB - 0.2, W, Y_IB + 0.2)
    b.port("ibias", W, Y_IB)
    # pfets at the well rail: XMip, XMsp (lvt, the enable gate's other half)
    mipa = mos(c, 36.2, YP, "p", 0.84, 0.15)
    mspa = mos(c, 39.0, YP, "plvt", 1, 0.35)
    c.rect("nwell", 36.0, YP - 0.2, 40.13, Y_VDD)
    vm1(cx(mipa["s"]), mipa["s"][2], Y_VDD)
    hm1(X_EN - 0.16, mipa["g"][0] + 0.17, mipa["g"][1])           # en to XMip
    c.via_m1_m2(X_EN, mipa["g"][1])
    hm1(mipa["d"][0], X_EBV + 0.16, mipa["d"][2])                 # XMip drain: enb
    c.via_m1_m2(X_EBV, mipa["d"][2])
    vm2(X_EBV, Y_S1 - 0.13, mipa["d"][2] + 0.13)
    hm1(X_EBV - 0.16, mspa["g"][0] + 0.17, mspa["g"][1])          # XMsp gate: enb
    c.via_m1_m2(X_EBV, mspa["g"][1])
    hm1(mspa["d"][0], X_NGC + 0.16, mspa["d"][2])                 # XMsp drain: ng
    c.via_m1_m2(X_NGC, mspa["d"][2])
    vm2(X_NGC, Y_NG - 0.13, mspa["d"][2] + 0.13)
    c.via_m1_m2(X_NGC, Y_NG)
    hm1(mspa["s"][0], x0d + 0.16, mspa["s"][2])                   # XMsp source: ibias
    c.via_m1_m2(x0d, mspa["s"][2])
    Y_IB2 = 21.0
    c.via_m1_m2(x0d, Y_IB2)
    vm2(x0d, Y_IB2 - 0.13, mspa["s"][2] + 0.13)
    c.rect("m2", 35.6, 0, 36.8, Y_B + 0.2)                        # vss strap (bias)
    _rxamp_vias(c, 35.65, Y_VSS - 0.2, 36.75, Y_VSS + 0.2)
    _rxamp_vias(c, 35.65, Y_B - 0.2, 36.75, Y_B + 0.2)
    b.port("vss", 36.2, 0)

    # ---- vdd straps to the top edge -------------------------------------------------------
    for x in (3.6, 17.0, 27.2, 37.6, 46.0):
        c.rect("m2", x - 0.6, Y_VDD - 0.2, x + 0.6, H)
        _rxamp_vias(c, x - 0.55, Y_VDD - 0.2, x + 0.55, Y_VDD + 0.2)
        b.port("vdd", x, H)
    return b


# ---- okadrop_schmitt: the receiver's decision --------------------------------------------------
# Floorplan (um, in the drawing's coordinates; the block is 53.8 x 49 and its left edge lies
# 3.8 um left of the drawing's origin, at the left of the coupling MIMs):
#   left, x -3.8 to 23: Rbp and Rbn (8 legs each, ends at the top) side by side, Rd (8 legs,
#   ends at the bottom); over them Ccp and Ccn side by side (y 32 to 44), their plates' tabs up.
#   strip, x 23.4 to 28.1: vss strap VS1, vdd strap VD1, and the vertical wires of cn, r, cp.
#   devices, x 28.3 to 47, in rows between taps (y): RA vss 47.8 / the pair (ABBA) / the mirror /
#   RB vdd 30.59 / band B: hold gates, inverters R, C and main, output stage / RC vss 22.94 /
#   band C: release logic / RD vdd 12.2. Cd over band C, at the lower right.
_SCH_W, _SCH_H = 50.0, 49.0
_SCH_DX = 3.8


def _schmitt_seg(c, lay, x1, y1, x2, y2, w=0.3):
    """A straight wire between two points (horizontal or vertical), w wide, each end carried
    w / 2 past its point so that joined segments and via pads meet."""
    h = w / 2
    c.rect(lay, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def _schmitt_sx(x0, l, i):
    """x of source/drain strip i of a mos() device at x0 with channel length l."""
    return x0 + SD / 2 + i * (SD + l)


def _schmitt_rail(c, x1, x2, y, kind, ties=()):
    """rail() with its mcons kept 0.36 um clear of the source strips that meet it (whose own
    mcons sit at the rail's edge), each such strip's li joined to the tap's li. ties: (x, d),
    d = +1 for a strip above the rail, -1 below."""
    tap(c, x1, y - 0.205, x2, y + 0.205, kind)
    c.rect("m1", x1, y - 0.2, x2, y + 0.2)
    x = x1 + 0.25
    while x <= x2 - 0.25 + 1e-6:
        if all(abs(x - t) >= 0.36 for t, _ in ties):
            c.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        x += 0.68
    for t, d in ties:
        c.rect("li", t - 0.085, y, t + 0.085, y + d * 0.3)


def _schmitt_res_top(c, x, y, w, lb, legs):
    """res_hpo() upside down: the same legs, heads and markers, joined alternately at the
    bottom and the top, so that an even count of legs has both ends at the top. Returns the
    ends' li points (a: first leg, b: last leg), 1 um below the top."""
    pitch = w + 0.6
    ytop = y + 2 * HEAD + lb
    for i in range(legs):
        xl = x + i * pitch
        c.rect("poly", xl, y, xl + w, ytop)
        c.rect("polyres", xl, y + HEAD, xl + w, y + HEAD + lb)
        xm = xl + w / 2
        for yb in (y + 0.08, ytop - HEAD):
            c.rect("licon", xm - 0.095, yb, xm + 0.095, yb + 2.0)
        c.rect("li", xm - 0.175, y, xm + 0.175, y + HEAD + 0.08)
        c.rect("li", xm - 0.175, ytop - HEAD - 0.08, xm + 0.175, ytop)
        if i + 1 < legs:
            yj = y + 0.5 if i % 2 == 0 else ytop - 0.5
            c.rect("li", xm, yj - 0.2, xm + pitch, yj + 0.2)
    xr = x + (legs - 1) * pitch + w
    for lay, g in (("rpm", 0.2), ("npc", 0.095), ("psdm", 0.2)):
        c.rect(lay, x - g, y - g, xr + g, ytop + g)
    return {"a": (x + w / 2, ytop - 1.0), "b": (xr - w / 2, ytop - 1.0)}


def _schmitt_pair(c, x0, y0):
    """XMi1 / XMi2: nfet_01v8_lvt, four fingers 6 um wide, 0.5 long, on one diffusion in the
    order A B B A (A = Mi1, gate cp; B = Mi2, gate cn), so both have the same centroid.
    Strips from the left: dl, ds, sin, ds, dl. The B fingers join in a poly bar just above the
    diffusion, the A fingers in a second bar above that; straps below the diffusion: ds (top),
    sin, dl (bottom). Dummy fingers of poly only, 0.1 um beyond each end, tied to vss at RA.
    Returns the gate contacts and the straps' y."""
    l, wf = 0.5, 6.0
    xr = x0 + 5 * SD + 4 * l
    c.rect("diff", x0, y0, xr, y0 + wf)
    c.rect("nsdm", x0 - 0.125, y0 - 0.125, xr + 0.125, y0 + wf + 0.125)
    c.rect("lvtn", x0 - 0.18, y0 - 0.18, xr + 0.18, y0 + wf + 0.18)
    gx = [x0 + SD + i * (SD + l) for i in range(4)]
    yt = y0 + wf
    for i, g in enumerate(gx):
        c.rect("poly", g, y0 - 0.13, g + l, yt + (1.25 if i in (0, 3) else 0.55))
    c.rect("poly", gx[1], yt + 0.2, gx[2] + l, yt + 0.55)          # B bar (cn)
    c.rect("poly", gx[0], yt + 0.9, gx[3] + l, yt + 1.25)          # A bar (cp)
    c.rect("npc", gx[0] - 0.1, yt + 0.19, gx[3] + l + 0.1, yt + 1.26)
    xa, xb = gx[0] + 0.2, gx[1] + 0.2
    for x, y in ((xb, yt + 0.375), (xa, yt + 1.075)):
        c.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        c.rect("li", x - 0.2, y - 0.085, x + 0.2, y + 0.085)
        c.via_li_m1(x, y)
    # dummies: poly only, contacted at the top and tied by li to RA's tap
    for xd in (x0 - 0.1 - l, xr + 0.1):
        c.rect("poly", xd, y0 - 0.13, xd + l, yt + 1.25)
        xm = xd + l / 2
        c.rect("licon", xm - 0.085, yt + 0.9, xm + 0.085, yt + 1.07)
        c.rect("npc", xm - 0.185, yt + 0.8, xm + 0.185, yt + 1.17)
        c.rect("li", xm - 0.085, yt + 0.82, xm + 0.085, yt + 1.5)
    # strips and straps: strap k's m1 spans y0 - 0.51 - 0.4 k .. y0 - 0.25 - 0.4 k
    n = int((wf - 0.12 + 0.17) / 0.34 + 1e-6)
    yb = y0 + wf / 2 - (n * 0.34 - 0.17) / 2
    level = [2, 0, 1, 0, 2]        # dl, ds, sin, ds, dl
    sy = [y0 - 0.38 - 0.4 * k for k in range(3)]
    xs = [x0 + SD / 2 + i * (SD + l) for i in range(5)]
    for i in range(5):
        for j in range(n):
            c.rect("licon", xs[i] - 0.085, yb + j * 0.34, xs[i] + 0.085, yb + j * 0.34 + 0.17)
        ym = sy[level[i]]
        c.rect("li", xs[i] - 0.085, ym - 0.13, xs[i] + 0.085, yb + (n - 1) * 0.34 + 0.25)
        c.rect("mcon", xs[i] - 0.085, ym - 0.085, xs[i] + 0.085, ym + 0.085)
    c.rect("m1", xs[1] - 0.16, sy[0] - 0.13, xs[3] + 0.16, sy[0] + 0.13)
    c.rect("m1", xs[2] - 0.16, sy[1] - 0.13, xs[2] + 0.16, sy[1] + 0.13)
    c.rect("m1", xs[0] - 0.16, sy[2] - 0.13, xs[4] + 0.16, sy[2] + 0.13)
    return {"a": (xa, yt + 1.075), "b": (xb, yt + 0.375), "xs": xs, "ds": sy[0], "sin": sy[1],
            "dl": sy[2], "xr": xr}


def _schmitt_fet(c, x0, y0, kind, w, l, flip=False, ext=0.13, drain_strap=True, swap=False):
    """mos() of one finger without its gate bar and contact: the same diffusion, implants,
    strips and straps, the gate finger carried ext beyond the diffusion on the gate side (to
    meet another device's finger in poly) and 0.13 on the other. Without drain_strap the
    drain strip's li stays on the diffusion (the caller contacts it there). With swap the
    right strip (1) takes the outer strap, the one that meets a rail, and the left strip the
    inner one."""
    s = -1 if flip else 1
    xr = x0 + 2 * SD + l

    def R(layer, x1, y1, x2, y2):
        c.rect(layer, x1, y0 + s * y1, x2, y0 + s * y2)

    R("diff", x0, 0, xr, w)
    R("psdm" if kind[0] == "p" else "nsdm", x0 - 0.125, -0.125, xr + 0.125, w + 0.125)
    if kind[0] == "p":
        R("nwell", x0 - 0.2, -0.2, xr + 0.2, w + 0.2)
    if kind.endswith("lvt"):
        R("lvtn", x0 - 0.18, -0.18, xr + 0.18, w + 0.18)
    R("poly", x0 + SD, -ext, x0 + SD + l, w + 0.13)
    n = max(1, int((w - 0.12 + 0.17) / 0.34 + 1e-6))
    yb = w / 2 - (n * 0.34 - 0.17) / 2
    outer, inner = (w + 0.86, w + 0.65, w + 0.91), (w + 0.47, w + 0.25, w + 0.51)
    for i, (top, y1, y2) in ((0, inner if swap else outer), (1, outer if swap else inner)):
        xs = x0 + SD / 2 + i * (SD + l)
        for j in range(n):
            R("licon", xs - 0.085, yb + j * 0.34, xs + 0.085, yb + j * 0.34 + 0.17)
        if i == (0 if swap else 1) and not drain_strap:
            R("li", xs - 0.085, yb - 0.08, xs + 0.085, yb + (n - 1) * 0.34 + 0.25)
            continue
        R("li", xs - 0.085, yb - 0.08, xs + 0.085, top)
        R("mcon", xs - 0.085, top - 0.17, xs + 0.085, top)
        R("m1", xs - 0.16, y1, xs + 0.16, y2)


# band B rows: pfets hang from RB (m1 bottom 30.39), nfets stand on RC (m1 top 23.14)
def _schmitt_inv(c, xi, copy):
    """One decision inverter at xi: M1 (plvt 2/0.5) and preset Mpre (p 0.42/0.15) in the pfet
    row, M3 (nlvt 1.5/0.6) and footer M5 (n 2/0.15) in the nfet row. Drawn alike for the
    decision inverter and its copies C and R; the placement keeps out short and off sin:
    - M3 stands just under M1, 0.54 um apart (the well's edge between them), the two on one
      poly gate; the input's one contact is a poly head on their left (x xi + 0.95, y 27.205),
      so no gate bar or pad sits beside the output;
    - mcons on M1's and M3's drain strips, where they face each other, meet a minimum-width
      met1 vertical at xi + 2.6, 0.43 um right of the gate (the first cut ran out on met2
      across the band, 0.18 um from sin's met2, and out carried 3.9 fF);
    - Mpre stands right of M1, drain strip facing drain strip, the two joined by 0.73 um of li
      at the diffusions' top (from left of M1 a met1 join ran 1.4 um under the vdd straps:
      0.38 fF of out); the copies keep met1 straps there, for their outputs' wires;
    - the copies join Mpre's gate to the footer's gate line by met1 at y 28.2; the decision
      inverter's Mpre takes enl on its own met2 riser (the caller draws it), so that no enl
      line crosses its drain;
    - M3's source (nf) reaches the footer's drain on met1; a copy joins its input contact to
      the output vertical.
    Returns the vertical's x, the input contact, the footer gate line's x, the top strap's
    point and Mpre's gate pad."""
    # Mpre: preset, strip 0 drain (inner strap), strip 1 source (outer strap, to RB); its gate
    # contact as mos() draws it, one licon wide
    xp = xi + 2.63
    _schmitt_fet(c, xp, 29.06, "p", 0.42, 0.15, ext=0.55, swap=True, drain_strap=copy)
    xgp = xp + SD + 0.075
    c.rect("poly", xgp - 0.165, 28.51, xgp + 0.165, 28.86)
    c.rect("npc", xgp - 0.185, 28.5, xgp + 0.185, 28.87)
    c.rect("licon", xgp - 0.085, 28.6, xgp + 0.085, 28.77)
    c.rect("li", xgp - 0.165, 28.6, xgp + 0.165, 28.77)
    c.via_li_m1(xgp, 28.685)
    _schmitt_fet(c, xi + 1.28, 27.48, "plvt", 2, 0.5, ext=0.41,   # M1, finger down to M3's
                 drain_strap=copy)
    mos(c, xi, 26.05, "n", 2, 0.15, flip=True)               # M5: footer, source vss
    _schmitt_fet(c, xi + 1.23, 26.94, "nlvt", 1.5, 0.6, flip=True,  # M3: strip 0 nf, 1 out
                 drain_strap=False)
    c.rect("lvtn", xi + 1.05, 25.76, xi + 2.54, 29.66)       # M1's and M3's lvtn as one
    c.rect("li", xi + 2.13, 29.40, xi + 2.86, 29.57)         # out: M1's and Mpre's drains
    if copy:                                                 # (and the copies' top strap)
        c.rect("m1", xi + 2.375, 29.73, xi + 2.615, 29.87)
    c.rect("m1", xi + 0.425, 23.59, xi + 1.535, 23.80)       # nf: M5's drain to M3's source
    c.rect("m1", xi + 1.215, 23.59, xi + 1.535, 25.29)
    if copy:                                                 # footer and preset gates
        c.rect("m1", xi + 0.195, 26.295, xi + 0.535, 28.27)
        c.rect("m1", xi + 0.195, 28.13, xgp + 0.07, 28.27)
        c.rect("m1", xgp - 0.07, 28.13, xgp + 0.07, 28.685)
    # the input: poly head, licon, li and mcon at (xi + 0.95, 27.205), a poly stub to the gate
    xg, yg = xi + 0.95, 27.205
    c.rect("poly", xg - 0.165, yg - 0.135, xi + 1.6, yg + 0.135)
    c.rect("npc", xg - 0.185, yg - 0.185, xg + 0.185, yg + 0.185)
    c.rect("licon", xg - 0.085, yg - 0.085, xg + 0.085, yg + 0.085)
    c.via_li_m1(xg, yg)
    c.rect("li", xg - 0.085, yg - 0.165, xg + 0.085, yg + 0.165)
    xo = xi + 2.6
    for xd, yc in ((xi + 2.215, 27.65), (xi + 2.265, 26.6)):  # M1's and M3's drain strips
        c.rect("mcon", xd - 0.085, yc - 0.085, xd + 0.085, yc + 0.085)
        c.rect("m1", xd - 0.115, yc - 0.145, xo + 0.07, yc + 0.145)
    c.rect("m1", xo - 0.07, 26.455, xo + 0.07, 27.795)       # out: minimum-width vertical
    if copy:
        c.rect("m1", xg, yg - 0.07, xo + 0.07, yg + 0.07)    # input joined to output
    return {"out": xo, "in": (xg, yg), "en": xi + 0.365, "top": (xi + 2.215, 29.86),
            "pre": (xgp, 28.685)}


def _schmitt_tg(c, xt):
    """One hold gate at xt: the pfet (plvt 1/0.35) in the pfet row over the nfet (nlvt
    1/0.15) in the nfet row; strip 0 the coupled node, strip 1 r."""
    mos(c, xt, 28.0, "plvt", 1, 0.35)
    mos(c, xt, 25.3, "nlvt", 1, 0.15, flip=True)
    return {"s0": xt + 0.145, "p1": xt + 0.785, "n1": xt + 0.585,
            "gp": (xt + 0.465, 27.625), "gn": (xt + 0.365, 25.675)}


def draw_schmitt(ly):
    """Receiver decision: okadrop_schmitt with its coupling and release-delay MIMs."""
    b = Block(ly, "okadrop_core_schmitt")
    c = b.c
    b.w, b.h = _SCH_DX + _SCH_W, _SCH_H
    V = c.via_m1_m2
    seg = _schmitt_seg
    # the strip's vertical wires (minimum width) on a 1 um pitch, r between cn and cp; cn 1 um
    # clear of VD1, cp left of Mit and 1.8 um clear of nbias
    XCN, XR, XCP = 26.0, 27.0, 28.0

    # ---- supplies ---------------------------------------------------------------------------
    # VS1 (vss) and VD1 (vdd) in the strip, 0.6 um wide, at its left; VS2, VS3 (vss) at the
    # lower right; VD0 and VD2 (vdd) at the top corners on the top vdd line.
    c.rect("m2", 23.4, 0.0, 24.0, 48.0)                       # VS1
    c.rect("m2", 47.6, 0.0, 48.6, 23.2)                       # VS2
    c.rect("m2", 45.4, 0.0, 46.4, 23.2)                       # VS3
    c.rect("m2", 24.3, 12.0, 24.9, _SCH_H)                    # VD1
    c.rect("m2", 0.4, 48.25, 1.4, _SCH_H)                     # VD0
    c.rect("m2", 48.3, 48.25, 49.3, _SCH_H)                   # VD2
    b.port("vss", 23.7, 0.0)
    b.port("vss", 45.9, 0.0)
    b.port("vss", 48.1, 0.0)
    b.port("vdd", 0.9, _SCH_H)
    b.port("vdd", 24.6, _SCH_H)
    b.port("vdd", 48.8, _SCH_H)
    c.rect("m1", 0.4, 48.4, 49.6, 48.7)                       # top vdd line
    for x in (0.7, 1.1, 24.6, 48.6, 49.0):
        V(x, 48.55)
    up, dn = 1, -1
    cells = (31.9, 35.0, 38.1)
    _schmitt_rail(c, 28.6, 44.0, 47.8, "p", [(41.445, dn)])   # RA: vss over the pair
    c.rect("m1", 23.4, 47.6, 45.1, 48.0)
    _schmitt_rail(c, 28.6, 46.0, 30.59, "n",                  # RB: vdd
                  [(x, up) for x in (32.445, 34.025, 34.815, 36.395)]
                  + [(x + d, dn) for x in cells for d in (1.425, 3.215)]
                  + [(41.895, dn), (43.295, dn)])
    c.rect("m1", 24.3, 30.39, 46.0, 30.79)
    _schmitt_rail(c, 28.4, 31.5, 31.7, "p",                   # RA3: vss under Mit
                  [(28.445, up), (30.025, up), (31.605, up)])
    c.rect("m1", 23.4, 31.5, 31.5, 31.9)
    c.rect("li", 31.4, 31.6, 31.69, 32.0)                     # Mit's last source strip
    _schmitt_rail(c, 41.0, 42.6, 31.7, "p")                   # RA2: vss under Ms2
    c.rect("m1", 41.0, 31.5, 42.6, 31.9)
    _schmitt_rail(c, 28.6, 47.0, 22.94, "p",                  # RC: vss
                  [(x + 0.145, up) for x in cells] + [(41.895, up), (43.295, up)]
                  + [(x, dn) for x in (29.145, 32.845, 36.145, 39.145)])
    c.rect("m1", 23.4, 22.74, 48.6, 23.14)
    _schmitt_rail(c, 28.6, 47.0, 12.2, "n",                   # RD: vdd
                  [(x, up) for x in (29.145, 32.845, 34.145, 36.145)])
    c.rect("m1", 24.3, 12.0, 47.0, 12.4)
    for x in (23.7,):
        for y in (47.8, 31.7, 22.94):
            V(x, y)
    for x in (45.7, 46.1, 47.9, 48.3):
        V(x, 22.94)
    for x in (24.6,):
        for y in (30.59, 12.2):
            V(x, y)
    V(41.15, 31.7)                                            # RA2 up to RA, over Ms2 and
    V(41.15, 47.8)                                            # Mhn, away from rxout and o2
    c.rect("m2", 41.0, 31.7, 41.3, 47.8)
    # wells and implants shared by neighbouring devices
    c.rect("nwell", 32.1, 30.5, 36.74, 38.4)                  # mirror, joined to RB's well
    c.rect("nwell", 28.4, 27.28, 40.8, 30.975)                # band B pfets and RB
    c.rect("nwell", 40.8, 27.6, 46.2, 30.975)                 # (raised over I1n and I2n)
    c.rect("nwell", 28.4, 11.82, 47.2, 14.35)                 # band C pfets and RD
    c.rect("psdm", 32.175, 31.575, 36.665, 38.325)
    c.rect("psdm", 28.575, 27.355, 44.005, 29.605)
    c.rect("nsdm", 28.575, 23.925, 43.055, 26.175)
    c.rect("nsdm", 41.175, 41.865, 43.755, 46.815)
    c.rect("nsdm", 32.575, 20.675, 34.855, 21.955)
    c.rect("psdm", 32.575, 13.185, 34.855, 14.275)
    c.rect("lvtn", 28.52, 27.82, 31.11, 29.18)
    c.rect("lvtn", 28.52, 24.12, 30.91, 25.48)

    # ---- resistors --------------------------------------------------------------------------
    # XRbp, XRbn: res_high_po 0.35 x 330 (8 legs of 41.25), side by side, ends at the top: a = r,
    # b = the coupled node. XRd: res_high_po 0.35 x 200 (8 legs of 25, so that its upper heads
    # stay below the coupling MIMs), a = en, b = nd.
    rbp = _schmitt_res_top(c, -0.9, 1.6, 0.35, 41.25, 8)       # XRbp r cp
    rbn = _schmitt_res_top(c, 7.5, 1.6, 0.35, 41.25, 8)        # XRbn r cn
    rd = res_hpo(c, 15.8, 1.6, 0.35, 25.0, 8)                  # XRd en nd
    # r: both a ends on a met1 line at y 45.0 to the strip
    c.via_li_m1(rbp["a"][0], 45.0)
    c.via_li_m1(rbn["a"][0], 45.0)
    seg(c, "m1", rbp["a"][0], 45.0, XR, 45.0, 0.14)

    # ---- MIMs -------------------------------------------------------------------------------
    # XCcp cp aop, XCcn cn aon: 12 x 12, side by side, alike, over the bias resistors' bodies
    # and nothing else (under Ccn's plate lay VS1, VD1, the cn and r wires and Rd's heads):
    # left of the strip, 0.8 um clear of VS1, 3.8 um of them left of the drawing's origin,
    # 13.6 um apart (capm.11 keeps one MIM 1.34 um from the other's plate), 0.4 um more than
    # the amplifier's risers. Each top plate (met4) leaves by a tab 9.125 um from the cap's
    # left edge to a landing 1.38 um above it, over its resistor's b end (Ccp) or on the cn
    # line (Ccn); each bottom plate (met3) by a tab 11.9 um from the left edge, straight up
    # on met3 to the top edge (the port) and on across the vdd strap.
    Y_CC, X_CT, X_CB = 32.0, 9.125, 11.9
    for cx in (-3.2, 10.4):
        mim(c, cx, Y_CC, 12, 12)
        xl, xb, yl = cx + X_CT, cx + X_CB, Y_CC + 12 + 1.57
        c.rect("m4", xl - 0.2, Y_CC + 11.6, xl + 0.2, yl + 0.19)
        c.rect("m3", xl - 0.35, yl - 0.19, xl + 0.35, yl + 0.19)  # landing, 1.38 above capm
        c.via_m3_m4(xl, yl)
        c.via_m2_m3(xl, yl - 0.05)
        V(xl, yl - 0.05)
        c.rect("m3", xb - 0.165, Y_CC + 12, xb + 0.165, _SCH_H)
    b.port("aop", -3.2 + X_CB, _SCH_H)
    b.port("aon", 10.4 + X_CB, _SCH_H)
    xcp, xcn, ylp = -3.2 + X_CT, 10.4 + X_CT, Y_CC + 12 + 1.52
    # cp: Rbp's b end under Ccp's landing; met2 at y 47.275, above the resistors' heads, to
    # x 23.0, then met3 over the strip and the cn line to XCP and to the pair's A bar (met1
    # there lay 0.2 um under RA)
    Y_CPL = 47.275
    c.via_li_m1(xcp, ylp)
    seg(c, "m2", xcp, ylp, xcp, Y_CPL, 0.14)
    seg(c, "m2", xcp, Y_CPL, 23.0, Y_CPL, 0.14)
    for x in (23.0, XCP):
        c.via_m2_m3(x, Y_CPL)
    # XCd nd vss: 20 x 20 over band C; top plate by a met4 tab to a landing at (26.2, 3.2),
    # bottom plate by a met3 tab up to VS2 at (47.3, 23.15).
    mim(c, 27.8, 2.4, 20, 20)
    c.rect("m4", 26.01, 3.0, 28.3, 3.4)
    c.rect("m3", 26.01, 2.85, 26.39, 3.55)                    # landing, 1.41 from capm
    c.via_m3_m4(26.2, 3.2)
    c.via_m2_m3(26.2, 3.2)
    V(26.2, 3.2)
    c.rect("m3", 46.9, 22.4, 47.7, 23.45)
    c.via_m2_m3(47.3, 23.15)
    c.rect("m2", 47.1, 23.0, 48.6, 23.3)
    # nd: Rd's b end on met1 at y 3.2 to the landing; met2 up at x 26.75 to band C's nd line
    c.via_li_m1(rd["b"][0], 3.2)
    seg(c, "m1", rd["b"][0], 3.2, 26.2, 3.2, 0.26)
    seg(c, "m2", 26.2, 3.2, 26.75, 3.2)
    seg(c, "m2", 26.75, 3.2, 26.75, 15.5)
    # en: Rd's a end on met1 at y 2.2, met2 up at x 27.7 to band C's en line
    c.via_li_m1(rd["a"][0], 2.2)
    seg(c, "m1", rd["a"][0], 2.2, 27.7, 2.2, 0.26)
    V(27.7, 2.2)
    seg(c, "m2", 27.7, 2.2, 27.7, 15.0)

    # ---- band A: the differential stage ----------------------------------------------------
    pr = _schmitt_pair(c, 32.5, 40.2)                          # XMi1 dl cp ds, XMi2 sin cn ds
    # XMl1 (diode, dl) and XMl2 (sin): pfet 12/0.5 and 13/0.5 in 2 fingers, side by side,
    # same orientation, gates up to the pair's dl strap, bottoms level, sources on RB.
    ml1 = mos(c, 32.3, 37.7, "p", 12, 0.5, nf=2, flip=True)    # XMl1 dl dl vdd
    ml2 = mos(c, 34.67, 38.2, "p", 13, 0.5, nf=2, flip=True)   # XMl2 sin dl vdd
    c.rect("m1", ml1["g"][0] - 0.17, ml1["g"][1] - 0.13, ml1["g"][0] + 0.17, pr["dl"] + 0.05)
    c.rect("m1", ml2["g"][0] - 0.17, ml2["g"][1] - 0.13, ml2["g"][0] + 0.17, pr["dl"] + 0.05)
    # Ml1's drain joins its gate (the diode) by an mcon on its drain strip just under the gate
    # pad (a met2 column from its lower strap up to dl ran beside sin's wiring)
    x_dl1 = ml1["g"][0]
    c.rect("mcon", x_dl1 - 0.085, 37.415, x_dl1 + 0.085, 37.585)
    c.rect("m1", x_dl1 - 0.17, 37.355, x_dl1 + 0.17, ml1["g"][1])
    # sin: leaves the pair's strap on met2 at once (a met1 run there lay 0.14 um between the
    # ds and dl straps), down in the gap between Ml1 and Ml2 and across to an mcon on Ml2's
    # drain strip under its gate pad: that li strip carries sin down through the device to one
    # met1 line at y 33.1, which takes Rm's lower end and Ms2's strip 0 by mcons on their li;
    # from that line a column at x 39.05 drops to the decision inverter's input, on the side of
    # its gate line away from out (see band B)
    xs, ysl, ytop = 34.42, 33.1, 38.0
    xd2 = ml2["d"][0] + 0.16                                   # Ml2's drain strip
    V(pr["xs"][2], pr["sin"])
    seg(c, "m2", pr["xs"][2], pr["sin"], xs, pr["sin"], 0.14)
    seg(c, "m2", xs, pr["sin"], xs, ytop, 0.14)
    seg(c, "m2", xs, ytop, xd2, ytop, 0.14)
    V(xd2, ytop)
    c.rect("mcon", xd2 - 0.085, ytop - 0.085, xd2 + 0.085, ytop + 0.085)
    seg(c, "m1", xd2, ysl, 41.445, ysl, 0.14)
    for x in (xd2, 40.0, 41.445):                              # Ml2's drain, Rm a, Ms2 strip 0
        c.via_li_m1(x, ysl)
    # XMit ds nbias vss: 16/0.5 in 4 fingers, on RA3 at the left of the mirror
    mit = mos(c, 28.3, 36.81, "n", 16, 0.5, nf=4, flip=True)
    x_ds = _schmitt_sx(28.3, 0.5, 3)
    V(x_ds, 32.43)
    V(x_ds, pr["ds"])
    seg(c, "m2", x_ds, 32.43, x_ds, pr["ds"])
    c.rect("m1", x_ds - 0.16, pr["ds"] - 0.13, pr["xs"][1], pr["ds"] + 0.13)
    # XRm c sin: res_high_po 0.69 x 10, a (bottom) on the sin line, b (top) to c
    res_hpo(c, 39.655, 32.7, 0.69, 10, 1)                     # XRm
    c.rect("rpm", 39.365, 32.5, 40.635, 47.06)                # rpm at its minimum width
    c.via_li_m1(40.0, 45.86)
    seg(c, "m1", 40.0, 45.86, 40.4, 45.86, 0.26)
    V(40.4, 45.86)
    # XMs2 sin o2 hs and XMs1 dl rxout hs: 1/0.15 side by side over RA2, gates down, so that
    # rxout reaches Ms1's gate 1.5 um above its line (it ran 14 um up to Ms1 at the top,
    # beside a vss strap). Ms2: strip 0 sin, strip 1 hs; Ms1: strip 0 dl, strip 1 hs.
    ms2 = mos(c, 41.3, 33.0, "n", 1, 0.15, gate_w=0.33)      # (gate bars one licon wide)
    ms1 = mos(c, 44.385, 33.0, "n", 1, 0.15, gate_w=0.33)
    # XMhn hs nbias vss (4.7/0.5), hanging from RA: its straps at the rail, its source strip
    # tied to RA's tap
    mhn = mos(c, 41.3, 41.99, "n", 4.7, 0.5)                  # XMhn: strip 0 vss, 1 hs
    c.rect("m1", 42.075, 46.94, 42.75, 47.2)                   # hs: Mhn's drain
    V(42.6, 47.07)
    seg(c, "m2", 42.6, 47.07, 42.6, 34.38, 0.14)
    c.rect("m1", 41.725, 34.25, 45.13, 34.51)                  # hs: Ms2's and Ms1's strips 1
    V(42.6, 34.38)
    # dl to Ms1's strip 0: the pair's dl strap extended right, minimum met2 down to Ms1
    x_ms1d = _schmitt_sx(44.385, 0.15, 0)
    c.rect("m1", pr["xs"][4], pr["dl"] - 0.07, x_ms1d + 0.16, pr["dl"] + 0.07)
    V(x_ms1d, pr["dl"])
    V(x_ms1d, 34.78)
    seg(c, "m2", x_ms1d, pr["dl"], x_ms1d, 34.78, 0.14)
    # nbias: port at x 30.025, down to Mit's gate; met2 at y 48.45 over to Mhn's gate
    xnb = mit["g"][0]
    V(xnb, mit["g"][1])
    c.rect("m2", xnb - 0.15, mit["g"][1], xnb + 0.15, _SCH_H)
    b.port("nbias", xnb, _SCH_H)
    seg(c, "m2", xnb, 48.45, mhn["g"][0], 48.45)
    seg(c, "m2", mhn["g"][0], 48.45, mhn["g"][0], mhn["g"][1])
    V(*mhn["g"])
    # cp and cn: strip wires down to the pair's bars and to the hold gates. cn: Rbn's b end
    # on one met1 line at the pair's B bar height, past Ccn's landing and XCN to the B bar,
    # 1.6 um above the r line; cp on met3 from x 23.0 (above) to XCP and the A bar. The cp,
    # cn and r wires here and in band B are of minimum width.
    c.via_li_m1(rbn["b"][0], pr["b"][1])
    seg(c, "m1", rbn["b"][0], pr["b"][1], pr["b"][0], pr["b"][1], 0.14)
    seg(c, "m1", xcn, ylp, xcn, pr["b"][1], 0.14)
    seg(c, "m3", 23.0, Y_CPL, pr["a"][0], Y_CPL)
    c.via_m2_m3(pr["a"][0], Y_CPL)
    V(pr["a"][0], Y_CPL)
    for x, y in ((XR, 45.0), (XCN, pr["b"][1])):
        V(x, y)
    seg(c, "m2", XR, 45.0, XR, 23.92, 0.14)                # r
    seg(c, "m2", XCP, pr["a"][1], XCP, 23.52, 0.14)          # cp
    seg(c, "m2", XCN, pr["b"][1], XCN, 23.52, 0.14)          # cn

    # ---- band B: hold gates, the three inverters, the output stage ----------------------------
    t1 = _schmitt_tg(c, 28.7)                                  # XMhnp cn enl r, XMhnn cn enlb r
    t2 = _schmitt_tg(c, 30.0)                                  # XMhpp cp enl r, XMhpn cp enlb r
    # r on met1 along the strap levels of both rows; cn on met1, cp on met2 (over the cn gate)
    seg(c, "m1", XR, 29.38, 34.13, 29.38, 0.14)              # to R's M1 drain strip
    c.rect("mcon", 34.03, 29.295, 34.2, 29.465)
    c.rect("m1", 34.0, 29.235, 34.23, 29.525)
    seg(c, "m1", XR, 23.92, t2["n1"] + 0.16, 23.92, 0.14)
    seg(c, "m1", XCN, 29.78, t1["s0"], 29.78, 0.14)
    seg(c, "m1", XCN, 23.52, t1["s0"], 23.52, 0.14)
    seg(c, "m2", XCP, 29.78, t2["s0"], 29.78, 0.14)
    seg(c, "m2", XCP, 23.52, t2["s0"], 23.52, 0.14)
    for x, y in ((XR, 29.38), (XR, 23.92), (XCN, 29.78), (XCN, 23.52),
                 (t2["s0"], 29.78), (t2["s0"], 23.52)):
        V(x, y)
    # gates: enlb on the nfets' pads (met1 y 25.675) from x 31.0, enl on the pfets' (27.625)
    seg(c, "m1", t1["gn"][0], 25.675, 31.0, 25.675, 0.26)
    seg(c, "m1", t1["gp"][0], 27.625, 31.5, 27.625, 0.26)
    V(31.0, 25.675)
    V(31.5, 27.625)
    # R, C, then the decision inverter, next to the output stage, so out stays inside the
    # inverter and reaches I1's gate in 1.5 um of met1 at y 27.425.
    ir = _schmitt_inv(c, 31.9, True)        # XMr1 XMr3 XMr5 XMrpre: reference copy R (r)
    ic = _schmitt_inv(c, 35.0, True)        # XMc1 XMc3 XMc5 XMcpre: centring copy C (c)
    im = _schmitt_inv(c, 38.1, False)       # XM1 XM3 XM5 XMpre: the decision inverter (out)
    # c: C's output from its top strap up to Rm's top end (minimum met2)
    V(*ic["top"])
    seg(c, "m2", ic["top"][0], 29.86, ic["top"][0], 45.86, 0.14)
    seg(c, "m2", ic["top"][0], 45.86, 40.4, 45.86, 0.14)
    # sin into the decision inverter: the column at x 39.05, left of M1, down onto the input
    # contact, on the gate's side away from out
    V(im["in"][0], ysl)
    V(*im["in"])
    seg(c, "m2", im["in"][0], ysl, im["in"][0], im["in"][1], 0.14)
    # out: from the vertical at I1's gate level to I1's one gate pad
    c.rect("m1", im["out"] - 0.07, 27.355, 42.115, 27.495)
    # output stage: XI1p/XI1n rxout out, XI2p/XI2n o2 rxout, 0.29 um right of the decision
    # inverter's Mpre. Each nfet stands just under its pfet (the well raised over them), gate
    # bars facing, so the two gates share one bar and one contact, 0.33 wide (two contacts and
    # a gate line across the band carried 0.9 fF of out); the nfets' sources reach RC on met1,
    # I2p's source RB.
    mos(c, 41.75, 27.8, "p", 1.68, 0.15, gate_w=0.33)          # XI1p
    mos(c, 41.75, 27.05, "n", 0.84, 0.15, flip=True, gate_w=0.33)   # XI1n
    mos(c, 43.15, 27.8, "p", 0.84, 0.15, gate_w=0.33)          # XI2p
    mos(c, 43.15, 27.05, "n", 0.42, 0.15, flip=True, gate_w=0.33)   # XI2n
    c.rect("nsdm", 41.625, 26.1, 44.005, 27.175)               # I1n, I2n and the band's nsdm
    c.rect("m1", 41.735, 23.14, 42.055, 25.56)                 # I1n source to RC
    c.rect("m1", 43.135, 23.14, 43.455, 25.98)                 # I2n source to RC
    c.rect("m1", 43.135, 29.55, 43.455, 30.39)                 # I2p source to RB
    c.rect("m1", 42.175, 29.73, 42.95, 29.99)                  # rxout: I1's drain straps
    c.rect("m1", 42.175, 25.70, 42.95, 25.96)                  # extended right
    for y in (29.86, 25.83, 27.425, 31.15):                    # rxout
        V(42.79, y)
    # rxout: minimum-width met2 from I1's drains, minimum met1 at y 31.15 (0.28 um over RB) to
    # the right edge, and 1.5 um of met2 up to Ms1's gate
    seg(c, "m2", 42.79, 25.83, 42.79, 31.15, 0.14)
    c.rect("m1", 42.79, 27.355, 43.515, 27.495)                # to I2's gate pad
    seg(c, "m1", 42.79, 31.15, 49.8, 31.15, 0.14)
    V(ms1["g"][0], 31.15)
    V(49.8, 31.15)
    c.rect("m2", 49.64, 31.0, _SCH_W, 31.3)
    b.port("rxout", _SCH_W, 31.15)
    seg(c, "m2", ms1["g"][0], 31.15, ms1["g"][0], ms1["g"][1], 0.14)
    V(*ms1["g"])
    for y in (29.02, 26.25, 32.625):                           # o2
        V(44.0, y)
    c.rect("m1", 43.575, 28.89, 44.0, 29.15)
    c.rect("m1", 43.575, 26.12, 44.0, 26.38)
    seg(c, "m2", 44.0, 26.25, 44.0, 32.625)
    seg(c, "m1", 44.0, 32.625, ms2["g"][0], 32.625, 0.26)

    # ---- band C: release delay logic -------------------------------------------------------
    # nfets hang from RC (m1 bottom 22.74), pfets stand on RD (m1 top 12.4); each gate pair on a
    # met2 wire, each output on a met2 wire, the nets on met1 lines between the rows:
    # en 15.0, nd 15.5, enl 16.0, enlb 16.5, enb 17.0.
    def col(x0, wfp, wfn, yn):
        """A pfet (w wfp) on RD under an nfet (w wfn, diffusion from yn) hanging from RC."""
        mos(c, x0, 12.4 + 0.91 + wfp, "p", wfp, 0.15, flip=True)
        mos(c, x0, yn, "n", wfn, 0.15)
    # XId2p / XId2n enl enlb
    col(29.0, 0.84, 0.42, 21.41)
    # XIdbp enlb nd vdd / XIdbn nds nd vss, XIdap enlb en vdd / XIdan enlb en nds
    col(32.7, 0.84, 0.84, 20.99)
    col(34.0, 0.84, 0.84, 20.8)
    # XMip / XMin enb en
    col(36.0, 0.84, 0.42, 21.41)
    # XMdd nd enb vss: 4/0.15
    mos(c, 39.0, 17.83, "n", 4, 0.15)
    # gate wires (pfet pad 14.525 to nfet pad)
    for x, yn in ((29.365, 21.035), (33.065, 20.615), (34.365, 20.425), (36.365, 21.035)):
        V(x, 14.525)
        V(x, yn)
        seg(c, "m2", x, 14.525, x, yn)
    # outputs: enl (Id2), enlb (NAND), enb (Mi), nd (Mdd)
    c.rect("m1", 29.425, 12.8, 30.045, 13.06)
    c.rect("m1", 29.425, 22.08, 30.045, 22.34)
    c.rect("m1", 33.125, 12.8, 35.06, 13.06)
    c.rect("m1", 34.425, 21.89, 35.06, 22.15)
    c.rect("m1", 36.425, 12.8, 37.045, 13.06)
    c.rect("m1", 36.425, 22.08, 37.045, 22.34)
    c.rect("m1", 39.425, 22.08, 40.06, 22.34)
    for x, y1, y2 in ((29.885, 12.93, 22.21), (34.9, 12.93, 22.02), (36.885, 12.93, 22.21),
                      (39.9, 15.5, 22.21)):
        V(x, y1)
        V(x, y2)
        seg(c, "m2", x, y1, x, y2)
    # nds: Idbn's drain to Idan's source
    c.rect("m1", 33.125, 22.08, 33.85, 22.34)
    c.rect("m1", 33.59, 22.08, 33.85, 22.55)
    c.rect("m1", 33.59, 22.29, 34.305, 22.55)
    # the lines and their vias
    seg(c, "m1", 27.7, 15.0, 49.8, 15.0, 0.26)                 # en
    seg(c, "m1", 26.75, 15.5, 39.9, 15.5, 0.26)                # nd
    seg(c, "m1", 29.885, 16.0, im["pre"][0], 16.0, 0.26)      # enl
    seg(c, "m1", 29.365, 16.5, 34.9, 16.5, 0.26)               # enlb
    seg(c, "m1", 36.885, 17.0, 39.365, 17.0, 0.26)             # enb
    c.rect("m1", 39.195, 16.87, 39.535, 17.585)
    for x, y in ((27.7, 15.0), (32.265, 15.0), (34.365, 15.0), (36.365, 15.0), (35.365, 15.0),
                 (49.8, 15.0), (26.75, 15.5), (33.065, 15.5), (39.9, 15.5), (29.885, 16.0),
                 (31.5, 16.0), (38.465, 16.0), (29.365, 16.5), (31.0, 16.5), (34.9, 16.5),
                 (36.885, 17.0)):
        V(x, y)
    c.rect("m2", 49.64, 14.85, _SCH_W, 15.15)
    b.port("en", _SCH_W, 15.0)
    # up to band B: enlb and enl to the hold gates, en to R and C, enl to the inverter
    seg(c, "m2", 31.0, 16.5, 31.0, 25.675)
    seg(c, "m2", 31.5, 16.0, 31.5, 27.625)
    for x, y0 in ((ir["en"], 15.0), (ic["en"], 15.0), (im["en"], 16.0)):
        seg(c, "m2", x, y0, x, 26.425)
        V(x, 26.425)
    V(im["pre"][0], 16.0)                                      # enl to the decision's Mpre
    V(*im["pre"])
    seg(c, "m2", im["pre"][0], 16.0, *im["pre"], 0.14)
    b.shift(_SCH_DX)
    return b



# ---- the core ------------------------------------------------------------------------------
def _m2v(c, x, y1, y2, w=0.3):
    """A vertical met2 wire of width w centred on x."""
    c.rect("m2", x - w / 2, min(y1, y2), x + w / 2, max(y1, y2))


def _m2h(c, x1, x2, y, w=0.3):
    c.rect("m2", min(x1, x2), y - w / 2, max(x1, x2), y + w / 2)


def _m3v(c, x, y1, y2, w=0.3):
    c.rect("m3", x - w / 2, min(y1, y2), x + w / 2, max(y1, y2))


def _m3h(c, x1, x2, y, w=0.3):
    c.rect("m3", min(x1, x2), y - w / 2, max(x1, x2), y + w / 2)


def _via2_row(c, x1, x2, y):
    """via2 cuts along a met2/met3 overlap row at y (both metals drawn by the caller)."""
    n = max(1, int((x2 - x1 - 0.2) / 0.6))
    for i in range(n):
        x = x1 + 0.3 + i * 0.6
        c.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def place(top, block, x, y, mirror_y=False):
    """Insert a block at (x, y) (its lower-left corner in the core) and return its ports in
    core coordinates. mirror_y flips it about its horizontal mid-line."""
    if mirror_y:
        trans = db.DCplxTrans(1.0, 0.0, True, db.DVector(x, y + block.h))
        ports = {n: [(x + px, y + block.h - py) for px, py in pts]
                 for n, pts in block.ports.items()}
    else:
        trans = db.DCplxTrans(db.DVector(x, y))
        ports = {n: [(x + px, y + py) for px, py in pts] for n, pts in block.ports.items()}
    top.cell.insert(db.DCellInstArray(block.c.cell.cell_index(), trans))
    return ports


def _hop(c, x, y1, y2):
    """A met2 net crossing a met2 strap on met3: vias to met3 at y1 and y2, met3 between."""
    c.via_m2_m3(x, y1)
    c.via_m2_m3(x, y2)
    _m3v(c, x, y1, y2, 0.33)


def _via2_block(c, x1, y1, x2, y2):
    """met2 and met3 over a box joined by as many via2 cuts as fit."""
    c.rect("m2", x1, y1, x2, y2)
    c.rect("m3", x1, y1, x2, y2)
    c.cuts("via2", x1, y1, x2, y2, 0.2, 0.2, 0.1)


def draw_core(ly):
    """okadrop_core: the transmitter column on the left, the receiver column on the right
    (decision below, termination and amplifier above it, mirrored so that the two blocks' vdd
    sides face one strap), met2 supply straps across the core, and the vcm MIM over the
    receiver front and the free corner above the transmitter. Returns the top Canvas."""
    top = Canvas(ly, "okadrop_core")
    tx, sch, amp = draw_tx(ly), draw_schmitt(ly), draw_rxamp(ly)
    pin_ch = 3.0            # left pin channel: the transmitter's ports run out to x = 0
    ys = 5.0                # bottom of the lower blocks: vss strap at y 1 to 4 below them
    gap = 8.0               # between the columns: the met3 tie of the vss straps, vcm's via
    x_tx = pin_ch
    x_rx = x_tx + tx.w + gap
    x_sch = x_rx + amp.w - sch.w  # right edges aligned: the decision's coupling MIMs reach
    #                               3.8 um into the gap, 2.7 um clear of the vss tie
    x_en = x_rx + amp.w + 2.0     # right channel: rx_en reaches both receiver blocks on met3
    width = x_en + 5.0            # right pin channel, with the vss tie at width - 1.5
    p_tx = place(top, tx, x_tx, ys)
    p_sch = place(top, sch, x_sch, ys)
    y_vdd = ys + max(tx.h, sch.h) + 2.0          # vdd strap: y_vdd .. y_vdd + 3
    y_amp = y_vdd + 3.0 + 3.0                    # the amplifier's vdd side
    p_amp = place(top, amp, x_rx, y_amp, mirror_y=True)
    # the vcm MIM needs about 4900 um2 (the schematic's 70 x 70): the band above the strap
    # is as tall as the amplifier, or taller if the MIM needs it
    mim_w = x_rx + amp.w - 1.5 - 1.5 - 3.5       # two parts, a 3.5 um slot at vcm's via
    mim_h = snap(4900.0 / mim_w)                 # LVS merges the parts by area
    band = max(amp.h, mim_h + 3.0)
    y_vss2 = y_amp + band + 1.0                  # upper vss strap: y_vss2 .. + 3
    height = y_vss2 + 4.0

    # ---- supplies ----------------------------------------------------------------------
    top.rect("m2", 0.5, 1.0, width - 0.5, 4.0)
    top.rect("m2", 0.5, y_vdd, width - 0.5, y_vdd + 3.0)
    top.rect("m2", 0.5, y_vss2, width - 0.5, y_vss2 + 3.0)
    for ports, vss_to, vdd_to in ((p_tx, 4.0, y_vdd), (p_sch, 4.0, y_vdd),
                                  (p_amp, y_vss2, y_vdd + 3.0)):
        for x, y in ports["vss"]:
            _m2v(top, x, y, vss_to, 1.0)
        for x, y in ports["vdd"]:
            _m2v(top, x, y, vdd_to, 1.0)
    # the vss straps joined on met3: between the columns (through the MIM's bottom plate)
    # and at the right edge
    x_tie = x_tx + tx.w + 1.5
    for xm in (x_tie, width - 1.5):
        _m3v(top, xm, 1.0, y_vss2 + 3.0, 1.2)
        _via2_block(top, xm - 0.6, 1.3, xm + 0.6, 3.7)
    # (the tie between the columns meets the upper strap through the MIM's bottom plate)
    _via2_block(top, width - 2.1, y_vss2 + 0.3, width - 0.9, y_vss2 + 2.7)

    # ---- the vcm MIM: top plate vcm (met4), bottom plate vss (met3) ------------------------
    y1 = y_amp + 1.5
    y2 = y1 + mim_h
    x_slot = x_rx - 2.0                          # vcm's via from met2 to met4, in the slot
    parts = [(1.5, x_slot - 1.75), (x_slot + 1.75, x_rx + amp.w - 1.5)]
    for xa, xb in parts:
        m = mim(top, xa, y1, xb - xa, y2 - y1)
        # bottom plate down to the upper vss strap: via2 in the plate's margin below capm
        top.rect("m3", xa - 0.2, y2, xb + 0.2, y_vss2 + 3.0)
        _via2_block(top, xa, y_vss2 + 0.5, xb, y_vss2 + 2.5)
    top.rect("m4", parts[0][0] + 0.2, y1 + 0.2, parts[1][1] - 0.2, y1 + 3.0)  # joins the tops
    (xv, yv), = p_amp["vcm"]
    _m2h(top, x_slot, xv, yv, 1.0)
    top.rect("m2", x_slot - 0.5, y1 + 0.5, x_slot + 0.5, yv + 0.5)
    yc = y1 + 1.5                                # met2 -> met3 island (0.5 um) -> met4
    top.rect("via2", x_slot - 0.1, yc - 0.1, x_slot + 0.1, yc + 0.1)
    top.rect("m3", x_slot - 0.25, yc - 0.25, x_slot + 0.25, yc + 0.25)
    top.rect("via3", x_slot - 0.1, yc - 0.1, x_slot + 0.1, yc + 0.1)

    # ---- the decision's inputs from the amplifier, across the vdd strap -----------------
    # aop and aon: met3 from the coupling MIMs' bottom plates straight up across the strap,
    # one jog each, alike, on one level, to the amplifier's risers (met2). nbias: met2 from
    # the decision, met3 across the strap, its jog one level higher.
    lev = y_vdd + 3.7
    for net in ("aop", "aon", "nbias"):
        (xs_, ys_), = p_sch[net]
        (xa_, ya_), = p_amp["ng" if net == "nbias" else net]
        if net == "nbias":
            lev += 0.8
            _m2v(top, xs_, ys_, y_vdd - 0.8)
            top.via_m2_m3(xs_, y_vdd - 0.8)
            ys_ = y_vdd - 0.8
        _m3v(top, xs_, ys_, lev + 0.165, 0.33)
        top.rect("m3", min(xs_, xa_) - 0.165, lev - 0.165, max(xs_, xa_) + 0.165, lev + 0.165)
        top.via_m2_m3(xa_, lev)
        _m2v(top, xa_, lev, ya_, 0.3 if net == "nbias" else 0.14)

    # ---- rx_en: one met3 riser in the right channel to both receiver blocks --------------
    (xe1, ye1), = p_sch["en"]
    (xe2, ye2), = p_amp["en"]
    _m2h(top, xe1, width, ye1, 0.4)
    _m2h(top, xe2, x_en, ye2, 0.4)
    top.via_m2_m3(x_en, ye1)
    top.via_m2_m3(x_en, ye2)
    _m3v(top, x_en, ye1, ye2, 0.33)

    # ---- pins: met2 to the core's edges, labelled ----------------------------------------
    for name, wide in (("din", 0.4), ("vcn", 0.4), ("vcp", 0.4), ("txp", 1.0), ("txn", 1.0)):
        (x, y), = p_tx[name]
        _m2h(top, 0.0, x, y, wide)
        top.label("m2", 0.4, y, name)
    for name, ports, wide in (("rxp", p_amp, 1.0), ("rxn", p_amp, 1.0),
                              ("ibias", p_amp, 0.4), ("rxout", p_sch, 0.4)):
        (x, y), = ports[name]
        _m2h(top, x, width, y, wide)
        top.label("m2", width - 0.4, y, name)
    top.label("m2", width - 0.4, ye1, "rx_en")
    top.label("m2", 1.0, 2.5, "vss")
    top.label("m2", 1.0, y_vdd + 1.5, "vdd")
    top.rect("bound", 0.0, 0.0, width, height)
    return top, (width, height)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: okadrop_core.py OUT.gds")
    ly = db.Layout()
    ly.dbu = 0.001
    top, (w, h) = draw_core(ly)
    ly.write(argv[1])
    print(f"okadrop_core: {w:.1f} x {h:.1f} um, {w * h:.0f} um2 -> {argv[1]}")


if __name__ == "__main__":
    main(sys.argv)
