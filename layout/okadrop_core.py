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


def draw_tx(ly):
    """Transmitter side: okadrop_prebuf, okadrop_delay (with its vcn MIM) and okadrop_tx."""
    raise NotImplementedError


def draw_rxamp(ly):
    """Receiver front: okadrop_term (its vcm MIM is the core's) and okadrop_rxamp."""
    raise NotImplementedError


def draw_schmitt(ly):
    """Receiver decision: okadrop_schmitt with its coupling and release-delay MIMs."""
    raise NotImplementedError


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


def draw_core(ly):
    """okadrop_core: the transmitter column on the left, the receiver column on the right
    (decision below, amplifier and termination above it, mirrored so that their vdd sides
    face one strap), met2 supply straps across the core, the vcm MIM over the receiver front
    and the free corner above the transmitter."""
    top = Canvas(ly, "okadrop_core")
    tx, sch, amp = draw_tx(ly), draw_schmitt(ly), draw_rxamp(ly)
    pin_ch = 3.0            # left pin channel: the transmitter's ports run out to x = 0
    ys = 5.0                # bottom of the lower blocks: vss strap at y 1 to 4 below them
    gap = 4.0               # between the columns: the met3 tie of the two vss straps
    x_tx = pin_ch
    x_rx = x_tx + tx.w + gap
    w_rx = max(sch.w, amp.w)
    x_end = x_rx + w_rx + 4.0     # right channel: rx_en joins both receiver blocks
    width = x_end + 3.0           # right pin channel
    p_tx = place(top, tx, x_tx, ys)
    p_sch = place(top, sch, x_rx, ys)
    y_vdd = ys + max(tx.h, sch.h) + 2.0          # vdd strap y_vdd .. y_vdd + 3
    y_amp = y_vdd + 3.0 + 3.0                    # the amplifier's vdd side
    p_amp = place(top, amp, x_rx, y_amp, mirror_y=True)
    y_vss2 = y_amp + amp.h + 1.0                 # upper vss strap y_vss2 .. + 3
    height = y_vss2 + 4.0
    # supply straps (met2, 3 um)
    top.rect("m2", 0.5, 1.0, width - 0.5, 4.0)
    top.rect("m2", 0.5, y_vdd, width - 0.5, y_vdd + 3.0)
    top.rect("m2", 0.5, y_vss2, width - 0.5, y_vss2 + 3.0)
    for ports, vss_to, vdd_to in ((p_tx, 4.0, y_vdd), (p_sch, 4.0, y_vdd),
                                  (p_amp, y_vss2, y_vdd + 3.0)):
        for x, y in ports.get("vss", []):
            _m2v(top, x, y, vss_to, 1.0)
        for x, y in ports.get("vdd", []):
            _m2v(top, x, y, vdd_to, 1.0)
    # the two vss straps joined on met3 between the columns and at the right edge
    for xm in (x_tx + tx.w + gap / 2, width - 1.5):
        _m3v(top, xm, 1.0, y_vss2 + 3.0, 1.2)
        for yv in (2.5, y_vss2 + 1.5):
            top.rect("m3", xm - 0.6, yv - 1.0, xm + 0.6, yv + 1.0)
            for k in (-0.6, 0.0, 0.6):
                top.rect("via2", xm - 0.1, yv + k - 0.1, xm + 0.1, yv + k + 0.1)
    return top, {"tx": p_tx, "sch": p_sch, "amp": p_amp}, (width, height)
