#!/usr/bin/env python3
"""okadrop's model bench: block runs at this corner, the model's parameters from them, Icarus.

    python3 model/okadrop_model.py                   the model bench (signoff: bench model)
    python3 model/okadrop_model.py --long prbs15     a long record through the model, no
                                                     reference (make model-long)

It runs as a signoff command bench, once for each corner, from the project's root, and reads
SIGNOFF_HEADER (the corner's models and settings), SIGNOFF_NETLIST (the cells the bench lists:
okadrop_core as drawn, extracted; okadrop_schmitt's schematic; the kit's standard cells,
extracted), SIGNOFF_DIR (where it works and writes), SIGNOFF_CORNER and SIGNOFF_VDD.

1. Block runs (ngspice, one thread each, in SIGNOFF_DIR):
   blk_tx   model/decks/blk_tx.sp: the drawn transmitter, din to the line, and the line, near
            end to far end (isolated edges);
   blk_rx   model/decks/blk_rx.sp: the drawn receiver, pins to rxout (ramps, steps, clipping
            pulses, pulses at two amplitudes, and the pulses of a bit sequence at the link's
            rate, each meeting the last one's tail);
   blk_dec  benches/schmitt_dc.sp: the decision's schematic (okadrop_schmitt) alone: its
            thresholds, hysteresis and release.
2. The parameters (`OKADROP_*` in okadrop_params.svh, written in SIGNOFF_DIR) from those runs
   only; each is printed as model_NAME = value. How each is read is in its function below.
3. Icarus: model/okadrop_core.sv, model/okadrop_line.sv, model/tb_okadrop.sv, compiled against
   that file; the edges pattern as link_edges sends it, and a 511-bit PRBS9 at 500 Mb/s as
   link_prbs sends its PRBS7 (a warm start, data 520 ns after rx_en rises).
4. The references: model/decks/ref_edges.sp, the drawn core, extracted, on link_edges's edges,
   and model/decks/ref_prbs9.sp, the same core on the model's PRBS9 from the same warm start.
   Their latency and eye are the figures the model is judged against; neither enters the
   parameters.
5. tools/linkmeas.py reads every record: `edges` gives the latencies (model and reference,
   rise and fall apart), `eye` the eye width of the PRBS9 record.

Prints (name = number): the parameters; eye_width_ui (only when every bit and edge of the PRBS9
record is right) and the eye's counts (eye_errors, eye_bits_checked, eye_edges_checked,
eye_rxout_edges, eye_latency_max_ns, eye_latency_min_ns); ref_latency_rise_ns,
ref_latency_fall_ns, model_latency_rise_ns, model_latency_fall_ns, model_edge_errors (bit errors
of the model on the edges pattern); latency_error_rise_pct, latency_error_fall_pct, and
latency_error_pct, the larger of the two: the magnitude of the model's slowest rising (falling)
edge latency less the reference's, over the reference's; edge_error_max_pct, the largest such
difference edge by edge; ref_eye_width_ui (the drawn core's eye on the PRBS9, only when its every
bit and edge is right) with its counts (ref_eye_...), and eye_error_ui, the magnitude of the
model's eye width less the drawn core's; half_window_mv, the model's decision half-window (the
fault row's figure).

Any simulation that fails (ngspice or vvp exits non-zero, an error in its log, a record missing)
or a record that cannot be read ends the command with a message and a non-zero exit. A model
record whose bits or edges are wrong is not such a failure: its figures are printed without the
eye width or latency it cannot give, and the rows that need them fail.
"""
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import linkmeas  # noqa: E402
import mkpattern  # noqa: E402

DT_PS = 1.0          # the model's time step
UI_PS = 2000.0       # 500 Mb/s
# The model bench's starts, (first bit, rx_en falls, rx_en rises) in ps, as the SPICE link
# benches have them: link_edges's cold start (rx_en low from 0, the first edge 500 ns after it
# rises) and link_prbs's warm start (rx_en high, low for 5 ns, data 520 ns after it rises).
COLD_START = (510100.0, 0.0, 10100.0)
WARM_START = (530100.0, 5000.0, 10100.0)


class ModelError(Exception):
    """A run or a record that fails: the command exits non-zero with this message."""


# Running ----------------------------------------------------------------------------------

def env(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError("%s is not set (run as a signoff command bench)" % name)
    return value


def run_deck(name, deck, workdir, header, netlist):
    """ngspice on a deck behind the corner's header and the bench's netlist."""
    with open(deck) as f:
        lines = f.read().splitlines()
    text = [lines[0], ".include %s" % header, ".include %s" % netlist] + lines[1:]
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write("\n".join(text) + "\n")
    log = os.path.join(workdir, name + ".log")
    e = dict(os.environ, ROOT=ROOT)
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", path], cwd=workdir, stdout=f,
                             stderr=subprocess.STDOUT, env=e)
    with open(log) as f:
        out = f.read()
    bad = [ln for ln in out.splitlines() if re.match(r"\s*(error|fatal)\b", ln, re.I)]
    if rc != 0 or bad:
        raise ModelError("%s: ngspice failed (exit %d)%s; see %s"
                         % (name, rc, ": " + bad[0].strip() if bad else "", log))
    return out


def figures(text, names, run):
    """name = number lines of a log; every name must be there."""
    got = {}
    for m in re.finditer(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            got[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    missing = [n for n in names if n not in got or not math.isfinite(got[n])]
    if missing:
        raise ModelError("%s printed no %s" % (run, ", ".join(missing)))
    return {n: got[n] for n in names}


def load(path, names):
    """A wrdata record with its columns by name."""
    w = linkmeas.Wave(path)
    cols = {"time": np.array(w.t)}
    for n in names:
        cols[n] = np.array(w.column(n))
    return cols


# Waveform reading -------------------------------------------------------------------------

def crossings(t, v, level, direction=0, t_from=-np.inf, t_to=np.inf):
    """Times where v crosses level (on straight lines between samples); direction +1 up, -1
    down, 0 both. Returns (times, directions)."""
    d = v - level
    s = d > 0
    idx = np.nonzero(s[1:] != s[:-1])[0]
    out_t, out_d = [], []
    for i in idx:
        tc = t[i] + (t[i + 1] - t[i]) * (-d[i] / (d[i + 1] - d[i]))
        dr = 1 if s[i + 1] else -1
        if (direction == 0 or dr == direction) and t_from <= tc <= t_to:
            out_t.append(tc)
            out_d.append(dr)
    return np.array(out_t), np.array(out_d)


def first_crossing(t, v, level, direction, t_from, t_to, what):
    tc, _ = crossings(t, v, level, direction, t_from, t_to)
    if len(tc) == 0:
        raise ModelError("%s: no %s crossing of %.4g between %.3f and %.3f ns"
                         % (what, "rising" if direction > 0 else "falling", level,
                            t_from * 1e9, t_to * 1e9))
    return tc[0]


def mean_over(t, v, a, b, what):
    m = (t >= a) & (t <= b)
    if m.sum() < 2:
        raise ModelError("%s: the record holds no samples from %.3f to %.3f ns"
                         % (what, a * 1e9, b * 1e9))
    return float(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))


def golden(f, lo, hi, n=60):
    """The minimum of f on [lo, hi] (unimodal), by golden section, n steps."""
    g = (math.sqrt(5) - 1) / 2
    a, b = lo, hi
    c, d = b - g * (b - a), a + g * (b - a)
    fc, fd = f(c), f(d)
    for _ in range(n):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - g * (b - a)
            fc = f(c)
        else:
            a, c, fc = c, d, fd
            d = a + g * (b - a)
            fd = f(d)
    return (a + b) / 2


def simplex(f, x0, step, n=120):
    """A minimum of f near x0 by the Nelder-Mead simplex (reflect 1, expand 2, contract and
    shrink 1/2), n steps from the simplex x0, x0 + step[i] along each axis."""
    pts = [np.array(x0, dtype=float)]
    for i in range(len(x0)):
        q = np.array(x0, dtype=float)
        q[i] += step[i]
        pts.append(q)
    vals = [f(q) for q in pts]
    for _ in range(n):
        order = np.argsort(vals)
        pts, vals = [pts[i] for i in order], [vals[i] for i in order]
        c = np.mean(pts[:-1], axis=0)
        xr = c + (c - pts[-1])
        fr = f(xr)
        if fr < vals[0]:
            xe = c + 2 * (c - pts[-1])
            fe = f(xe)
            pts[-1], vals[-1] = (xe, fe) if fe < fr else (xr, fr)
        elif fr < vals[-2]:
            pts[-1], vals[-1] = xr, fr
        else:
            xc = c + 0.5 * (pts[-1] - c)
            fc = f(xc)
            if fc < vals[-1]:
                pts[-1], vals[-1] = xc, fc
            else:
                for i in range(1, len(pts)):
                    pts[i] = pts[0] + 0.5 * (pts[i] - pts[0])
                    vals[i] = f(pts[i])
    return pts[int(np.argmin(vals))]


# The transmitter and the line (blk_tx) ----------------------------------------------------

def tx_params(rec):
    """Per din edge (vdd/2 at the core's pin): the near end's differential pulse, signed by
    the edge. Delay: din to the pulse's first half-peak crossing; width: its FWHM; amplitude:
    its peak; ramp: its 10-90% rise and fall times over 0.8 (a linear ramp's 0-100%), the mean
    of both sides and every edge. Line: the far end's half-peak crossing less the near end's,
    and the far peak over the near peak. VCM: the near end's common mode before the first
    edge. Each figure is the mean over the run's two edges of its direction."""
    t, din, nd, nc, fd, vdd = (rec[k] for k in ("time", "v(din)", "near_d", "near_c", "far_d",
                                                "v(vdd)"))
    half = float(np.median(vdd)) / 2
    et, ed = crossings(t, din, half, 0, 10e-9)
    if len(et) != 4 or list(ed) != [1, -1, 1, -1]:
        raise ModelError("blk_tx: din has %d edges after 10 ns, not rise, fall, rise, fall"
                         % len(et))
    per = {1: [], -1: []}
    ramps = []
    for te, sg in zip(et, ed):
        a, b = te, te + 8e-9
        m = (t >= a) & (t <= b)
        y, yf = sg * nd[m], sg * fd[m]
        tt = t[m]
        pk, pkf = float(y.max()), float(yf.max())
        if pk < 0.02 or pkf < 0.01:
            raise ModelError("blk_tx: no pulse of the edge's sign after %.3f ns" % (te * 1e9))
        t1 = first_crossing(tt, y, pk / 2, 1, a, b, "blk_tx near end")
        t2 = first_crossing(tt, y, pk / 2, -1, t1, b, "blk_tx near end")
        t10 = first_crossing(tt, y, 0.1 * pk, 1, a, b, "blk_tx near end")
        t90 = first_crossing(tt, y, 0.9 * pk, 1, t10, b, "blk_tx near end")
        tp = tt[np.argmax(y)]
        f90 = first_crossing(tt, y, 0.9 * pk, -1, tp, b, "blk_tx near end")
        f10 = first_crossing(tt, y, 0.1 * pk, -1, f90, b, "blk_tx near end")
        t1f = first_crossing(tt, yf, pkf / 2, 1, a, b, "blk_tx far end")
        ramps += [(t90 - t10) / 0.8, (f10 - f90) / 0.8]
        per[sg].append((t1 - te, t2 - t1, pk, t1f - t1, pkf / pk))
    p = {}
    for sg, tag in ((1, "RISE"), (-1, "FALL")):
        d, w, a_, ld, lg = np.mean(np.array(per[sg]), axis=0)
        p["TX_DLY_%s_PS" % tag] = d * 1e12
        p["TX_AMP_%s_V" % ("POS" if sg > 0 else "NEG")] = a_
        p["TX_WID_%s_PS" % ("POS" if sg > 0 else "NEG")] = w * 1e12
    allp = np.array(per[1] + per[-1])
    p["TX_RAMP_PS"] = float(np.mean(ramps)) * 1e12
    p["TX_VCM_V"] = mean_over(t, nc, et[0] - 2e-9, et[0] - 0.2e-9, "blk_tx common mode")
    p["LINE_DLY_PS"] = float(np.mean(allp[:, 3])) * 1e12
    p["LINE_GAIN"] = float(np.mean(allp[:, 4]))
    return p


# The receiver (blk_rx) --------------------------------------------------------------------

def deck_param(deck, name):
    """A value of the deck's `.param name=VALUE` line (ngspice suffixes f p n u m k)."""
    with open(deck) as f:
        text = f.read()
    m = re.search(r"^\.param\b[^\n]*\b%s=([0-9.eE+-]+)([a-zA-Z]*)" % name, text, re.M)
    if not m:
        raise ModelError("%s has no .param %s" % (deck, name))
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    suffix = m.group(2).lower()
    if suffix not in scale:
        raise ModelError("%s: .param %s has an unknown suffix %r" % (deck, name, suffix))
    return float(m.group(1)) * scale[suffix]


def one_pole(t, u, tau, y0=0.0, clip=math.inf):
    """y' = (u - y) / tau on the record's own steps (u held over each step), y held within
    +-clip."""
    y = np.empty_like(u, dtype=float)
    y[0] = y0
    k = 1 - np.exp(-np.diff(t) / tau)
    acc = y0
    for i in range(1, len(u)):
        acc += (u[i - 1] - acc) * k[i - 1]
        acc = min(max(acc, -clip), clip)
        y[i] = acc
    return y


def high_pass(t, u, tau):
    """u - (one pole of u): the coupling's high-pass, from rest at the first sample."""
    return (u - u[0]) - one_pole(t, u - u[0], tau)


def stage(t, vc, state1, x0, node):
    """The decision node x as the model has it, node = (gain, centre, half, lo, hi, tau_up,
    tau_dn, delay) in V and s. The pair's current u = clamp(gain (vc - centre), lo, hi) (lo..hi:
    its tail's limit, in volts at the node) and the feedback current f = +gain half where
    state1 is true, -gain half where false (beyond the tail's limit) set the level x is driven
    to. The node's pull-down is the pair device: x falls to u + f through tau_dn at once. Its
    pull-up is the mirror's output: x rises to u_d + f through tau_up, u_d being u delay
    earlier. Between the two (the pull-down released, the pull-up not yet there) x holds."""
    gain, centre, half, lo, hi, tau_up, tau_dn, delay = node
    u = np.clip(gain * (np.asarray(vc, dtype=float) - centre), lo, hi)
    ud = np.interp(t - delay, t, u)
    fb = np.where(state1, gain * half, -gain * half)
    dt = np.diff(t)
    ku, kd = 1 - np.exp(-dt / tau_up), 1 - np.exp(-dt / tau_dn)
    x = np.empty(len(u))
    x[0] = acc = x0
    for i in range(1, len(u)):
        down, up = u[i - 1] + fb[i - 1], ud[i - 1] + fb[i - 1]
        if down < acc:
            acc += (down - acc) * kd[i - 1]
        elif up > acc:
            acc += (up - acc) * ku[i - 1]
        x[i] = acc
    return x


def overdrive(t, x, d):
    """The decision inverter's output swing as the model has it: the time integral of d x
    (V s) since x last crossed 0 toward d, 0 wherever d x <= 0 (trapezoids on the record's own
    steps)."""
    q = np.zeros_like(x, dtype=float)
    acc = 0.0
    for i in range(1, len(x)):
        if d * x[i] > 0:
            acc += 0.5 * (max(d * x[i - 1], 0.0) + d * x[i]) * (t[i] - t[i - 1])
        else:
            acc = 0.0
        q[i] = acc
    return q


# The receiver's segments (model/decks/blk_rx.sp), in ns after its .param ts: S0 ramps from 0,
# S1 steps from 220 (+) and 260 (-), S2 large pulses from 300 (+) and 316 (-), S3 pulses from
# 340, 12 ns apart, signs alternating from +, four large then four small, S4 from 446 the
# link-like pulses of a bit sequence at 2 ns a bit (the deck lists it).
S1_STEPS = (220.0, 260.0)
S2_POS, S2_NEG = 300.0, 316.0
S3_FIRST, S3_SPACING, S3_COUNT = 340.0, 12.0, 8
S4_FIRST = 446.0


def s3_start(ts, k):
    return ts + (S3_FIRST + S3_SPACING * k) * 1e-9


def amplifier(t, pins, gain, tau, clip, clamp_on, clamp_tau, y0=0.0):
    """The amplifier as the model has it (p - n): y' = (gain pins - y) / tau, and while |y| is
    above clamp_on the clamp device's conductance across the outputs pulls y back toward it,
    -(|y| - clamp_on) sign(y) / clamp_tau; y held within +-clip. Exact steps of whichever pole
    holds at each step's start, pins held over each step, on the record's own steps."""
    y = np.empty(len(t))
    y[0] = acc = y0
    dt = np.diff(t)
    k_tau = 1 / tau
    k_both = 1 / tau + 1 / clamp_tau
    for i in range(1, len(t)):
        drive = gain * pins[i - 1]
        if abs(acc) > clamp_on:
            target = (drive / tau + math.copysign(clamp_on, acc) / clamp_tau) / k_both
            acc = target + (acc - target) * math.exp(-dt[i - 1] * k_both)
        else:
            acc = drive + (acc - drive) * math.exp(-dt[i - 1] * k_tau)
        acc = min(max(acc, -clip), clip)
        y[i] = acc
    return y


def amp_params(t, pins, amp, ts):
    """The amplifier: gain, clip, time constant and the clamp's turn-on level and time constant
    (p - n, V and ps).
    Gain: the settled output step over the pins' step, mean of S1's two signs (means over the
    last 5 ns of each step against the 5 ns before it; S1's steps stay below the clamp's
    turn-on). Clip: the output's level late in S2's 6 ns pulses, against its level before them,
    mean of both signs. Time constant, clamp level and clamp time constant: the model's
    amplifier (amplifier()) driven by the recorded pins, least squares on the recorded output
    over S3's eight pulses and S4's (the rise into the clamp and the return from it, which the
    next bit meets: the clamp's conductance speeds the return until the output falls below its
    turn-on), by the simplex from the pole alone."""
    ns = 1e-9
    gains = []
    for start in S1_STEPS:
        a0, a1 = ts + (start - 5) * ns, ts + (start - 0.1) * ns
        b0, b1 = ts + (start + 15) * ns, ts + (start + 19.9) * ns
        dp = mean_over(t, pins, b0, b1, "blk_rx pins") - mean_over(t, pins, a0, a1, "blk_rx pins")
        da = mean_over(t, amp, b0, b1, "blk_rx amp") - mean_over(t, amp, a0, a1, "blk_rx amp")
        if abs(dp) < 1e-3:
            raise ModelError("blk_rx: the pins do not step at ts + %g ns" % start)
        gains.append(da / dp)
    gain = float(np.mean(gains))
    if gain <= 1:
        raise ModelError("blk_rx: the amplifier's gain is %.3g" % gain)
    base = mean_over(t, amp, ts + (S2_POS - 2) * ns, ts + (S2_POS - 0.1) * ns, "blk_rx amp")
    hi = mean_over(t, amp, ts + (S2_POS + 4) * ns, ts + (S2_POS + 6) * ns, "blk_rx amp") - base
    lo = mean_over(t, amp, ts + (S2_NEG + 4) * ns, ts + (S2_NEG + 6) * ns, "blk_rx amp") - base
    if hi <= 0 or lo >= 0:
        raise ModelError("blk_rx: the amplifier does not swing both ways in S2")
    clip = (hi - lo) / 2

    spans = [(s3_start(ts, k) - 0.5 * ns, s3_start(ts, k) + 5.5 * ns) for k in range(S3_COUNT)]
    spans.append((ts + (S4_FIRST - 0.5) * ns, t[-1]))
    segs = []
    for a, b in spans:
        m = (t >= a) & (t <= b)
        if m.sum() < 10:
            raise ModelError("blk_rx: the record holds no samples from %.3f to %.3f ns"
                             % (a / ns, b / ns))
        segs.append((t[m], pins[m], amp[m], np.gradient(t[m])))

    def err(v):
        e = 0.0
        for tm, pm, am, w in segs:
            y = amplifier(tm, pm, gain, 1e-12 * math.exp(v[0]), clip, v[1],
                          1e-12 * math.exp(v[2]), am[0])
            e += float(np.sum((y - am) ** 2 * w))
        return e
    tau0 = math.exp(golden(lambda v: err([v, clip, 0.0]), math.log(10.0), math.log(5000.0)))
    v = simplex(err, [math.log(tau0), 0.7 * clip, math.log(tau0)], [0.3, 0.1 * clip, 0.7], 60)
    return {"AMP_GAIN": gain, "AMP_CLIP_V": clip, "AMP_TAU_PS": math.exp(v[0]),
            "AMP_CLAMP_ON_V": float(v[1]), "AMP_CLAMP_TAU_PS": math.exp(v[2])}


def coupling_params(t, amp, cpl, flips, ts):
    """The coupling: cpl = KC hp(amp) + a lasting step at each flip, -KICK at a flip to state 1
    and +KICK at a flip to state 0, through the same high-pass, + the high-pass's own decay from
    its state at ts; least squares from ts to the end of S2 for each time constant, the time
    constant by golden section. The kick is one figure of both signs: it is the state's own
    level coupled into the input (the node and the feedback switches move with the state and
    back), so a flip and the flip back leave no charge. The 0.2 ns before each flip and the
    1 ns after it are left out (there the kick still rides the amplifier's own pole). flips:
    (times, +1/-1)."""
    ns = 1e-9
    a, b = ts, ts + (S2_NEG + 14) * ns
    m = (t >= a) & (t <= b)
    tm, am, cm = t[m], amp[m], cpl[m]
    keep = np.ones(len(tm), bool)
    ft, fd = flips
    for tk in ft[ft < b]:
        keep &= ~((tm > tk - 0.2 * ns) & (tm < tk + 1.0 * ns))
    w = np.sqrt(np.gradient(tm)[keep])

    def fit(ltau):
        tau = math.exp(ltau)
        c = np.zeros(len(tm))
        for tk, dk in zip(ft, fd):
            if tk < b:
                c -= dk * np.where(tm > tk, np.exp(-(tm - tk) / tau), 0.0)
        A = np.array([high_pass(tm, am, tau), np.exp(-(tm - a) / tau), c]).T[keep] * w[:, None]
        y = (cm - cm[0])[keep] * w
        coef, *_ = np.linalg.lstsq(A, y, rcond=None)
        return float(np.sum((A @ coef - y) ** 2)), coef
    ltau = golden(lambda v: fit(v)[0], math.log(5e-9), math.log(2e-6))
    coef = fit(ltau)[1]
    return {"CPL_GAIN": float(coef[0]), "CPL_TAU_PS": math.exp(ltau) * 1e12,
            "CPL_KICK_V": float(coef[2])}


def decision_params(t, cpl, x, out, half, flips, ts, dec):
    """The decision: thresholds, hysteresis and release from the schematic run (dec); the
    node's gain, the pair's limits, the node's time constants and the mirror's delay, the
    inverter's swing and the output stage's delay from the drawn receiver's run, each block
    on its own recorded input (the node and what follows it on the recorded cpl)."""
    ns = 1e-9
    p = {"DEC_CENTRE_V": dec["centre_minus_bias_mv"] * 1e-3,
         "DEC_HALF_V": dec["h_mv"] * 1e-3,
         "DEC_RELEASE_PS": dec["release_ns"] * 1e3}
    C, H = p["DEC_CENTRE_V"], p["DEC_HALF_V"]
    ft, fd = flips

    # Gain: the node x against cpl where both move slowly (S0's ramps, before and between its
    # first two flips) and the pair is linear: cpl between the levels at which the node crossed
    # 0 on S0's ramps (the drawn window; beyond it the pair's current bends over toward its
    # tail's, and a fit over the whole ramp reads a gain 10 to 20% low), by least squares with
    # an intercept for each state.
    s0 = ft[(ft > ts) & (ft < ts + 170 * ns)]
    if len(s0) < 2:
        raise ModelError("blk_rx: the decision did not flip both ways on S0's ramps")
    xc, _ = crossings(t, x, 0.0, 0, ts, s0[1])
    if len(xc) < 2:
        raise ModelError("blk_rx: the decision node did not cross 0 both ways on S0's ramps")
    w_lo, w_hi = sorted(np.interp(xc[:2], t, cpl))
    rows, ys = [], []
    for k, (a, b) in enumerate([(ts + 2 * ns, s0[0] - 2 * ns), (s0[0] + 5 * ns, s0[1] - 2 * ns)]):
        m = (t >= a) & (t <= b) & (cpl >= w_lo) & (cpl <= w_hi)
        if m.sum() < 10:
            raise ModelError("blk_rx: too few samples on S0's ramp %d" % (k + 1))
        for c, xi in zip(cpl[m], x[m]):
            rows.append([c, 1.0 if k == 0 else 0.0, 1.0 if k == 1 else 0.0])
            ys.append(xi)
    G = float(np.linalg.lstsq(np.array(rows), np.array(ys), rcond=None)[0][0])
    if G <= 0:
        raise ModelError("blk_rx: the decision stage's gain is %.3g" % G)
    p["DEC_GAIN"] = G

    # The pair's limits: where the node settles under S2's long pulses (the pair fully switched,
    # its tail's current into the node's load) less the feedback current's part, G H, which
    # the state each pulse sets adds beyond the tail's (+ in state 1 after S2's + pulse, - in
    # state 0 after its - pulse).
    m2 = (t >= ts + S2_POS * ns) & (t <= ts + (S2_NEG + 14) * ns)
    lo, hi = float(x[m2].min()) + G * H, float(x[m2].max()) - G * H
    if not lo < 0 < hi:
        raise ModelError("blk_rx: the decision node's swing %.3g..%.3g V leaves no pair current "
                         "beyond the feedback's %.3g V" % (lo - G * H, hi + G * H, G * H))
    p["DEC_PAIR_HI_V"], p["DEC_PAIR_LO_V"] = hi, lo

    # Time constants and the mirror's delay: the node driven by the recorded cpl (feedback from
    # the recorded rxout) must cross 0 when the recorded node does; least squares over the
    # crossings of S1 to S4 (fast inputs, as in the link; S0's slow ramps weigh a fraction of a
    # mV of threshold as hundreds of ps), by the simplex from 500 ps, 500 ps and 0 ps. A
    # recorded crossing with no model crossing of its direction within 3 ns counts 3 ns.
    m = t >= ts
    tt, cc, oo, xx = t[m], cpl[m], out[m] > half, x[m]
    rt, rd = crossings(tt, xx, 0.0, 0, ts + (S1_STEPS[0] - 20) * ns)
    if len(rt) < 6 or min((rd > 0).sum(), (rd < 0).sum()) < 3:
        raise ModelError("blk_rx: the decision node crosses its threshold %d times in S1 to S4"
                         % len(rt))

    def node(v):
        return (G, C, H, lo, hi, 1e-12 * math.exp(v[0]), 1e-12 * math.exp(v[1]),
                1e-12 * min(max(v[2], 0.0), 1000.0))

    def err(v):
        y = stage(tt, cc, oo, xx[0], node(v))
        st, sd = crossings(tt, y, 0.0, 0)
        e = 0.0
        for tk, dk in zip(rt, rd):
            cand = st[(sd == dk) & (np.abs(st - tk) < 3 * ns)]
            e += (np.min(np.abs(cand - tk)) if len(cand) else 3 * ns) ** 2
        return e
    nd = node(simplex(err, [math.log(500.0), math.log(500.0), 0.0], [0.5, 0.5, 100.0]))
    p["DEC_TAU_UP_PS"], p["DEC_TAU_DN_PS"], p["DEC_MIRROR_DLY_PS"] = (v * 1e12 for v in nd[5:])
    p.update(output_params(t, cpl, x, flips, ts, nd))
    return p


def output_params(t, cpl, x, flips, ts, node):
    """The decision inverter and the output stage: per direction, the overdrive integral INV
    (V ps) at which the inverter's output has swung to the output stage's threshold, and the
    output stage's delay T from there to rxout at vdd/2. Each rxout flip from S1 on is a window
    from the last flip (or 8 ns before it) to 3 ns after it, in which the model's node (node, as
    stage() takes it) runs on the recorded cpl from the recorded node at the window's start, in
    the state the flip leaves. INV minimises the spread of the flip less the time the node's
    overdrive integral (overdrive()) reaches INV over the windows of its direction, by golden
    section, up to the largest INV that leaves T >= 0; T is that difference's mean. A window
    whose integral never reaches INV counts its end."""
    ns = 1e-9
    ft, fd = flips
    runs = {1: [], -1: []}
    for j in range(len(ft)):
        if ft[j] < ts + (S1_STEPS[0] - 20) * ns:
            continue
        tf, d = ft[j], int(fd[j])
        a = max(ft[j - 1] + 0.1 * ns if j > 0 else -np.inf, tf - 8 * ns)
        m = (t >= a) & (t <= tf + 3 * ns)
        if m.sum() < 10:
            raise ModelError("blk_rx: too few samples before rxout's flip at %.3f ns" % (tf / ns))
        tw = t[m]
        y = stage(tw, cpl[m], np.full(len(tw), d < 0), x[m][0], node)
        runs[d].append((tw, overdrive(tw, y, d), tf))
    p = {}
    for d, tag in ((1, "RISE"), (-1, "FALL")):
        if len(runs[d]) < 3:
            raise ModelError("blk_rx: rxout %s %d times from S1 on"
                             % ("rises" if d > 0 else "falls", len(runs[d])))

        def lag(q_inv, rs=runs[d]):
            r = []
            for tw, q, tf in rs:
                k = np.nonzero(q >= q_inv)[0]
                r.append(tf - (tw[k[0]] if len(k) else tw[-1]))
            return np.array(r)
        # The largest INV whose T is not negative (the output stage cannot switch before the
        # inverter has swung): the mean lag falls as INV grows; bisection.
        top = 100e-12
        if np.mean(lag(top)) < 0:
            a, b = 0.0, top
            for _ in range(50):
                a, b = ((a + b) / 2, b) if np.mean(lag((a + b) / 2)) >= 0 else (a, (a + b) / 2)
            top = a
        q_inv = golden(lambda v: float(np.var(lag(v))), 0.0, top, 50)
        p["DEC_INV_%s_VPS" % tag] = q_inv * 1e12
        p["DEC_T_%s_PS" % tag] = max(float(np.mean(lag(q_inv))), 0.0) * 1e12
    return p


def rx_params(rec, deck, dec):
    """The amplifier, the coupling and the decision from the drawn receiver's run (rec, deck
    model/decks/blk_rx.sp); the decision's thresholds, hysteresis and release from its
    schematic run (dec: schmitt_dc's figures)."""
    ts = deck_param(deck, "ts")
    t = rec["time"]
    pins, amp, acm, cpl, x, out, vdd = (rec[k] for k in ("pins", "amp", "amp_cm", "cpl", "dec",
                                                          "v(rxout)", "v(vdd)"))
    half = float(np.median(vdd)) / 2
    p = amp_params(t, pins, amp, ts)
    p["AMP_REST_V"] = mean_over(t, acm, ts - 10e-9, ts - 0.1e-9, "blk_rx amp_cm")
    flips = crossings(t, out, half, 0, ts)
    if len(flips[0]) < 10:
        raise ModelError("blk_rx: rxout has %d edges after ts; the decision did not follow"
                         % len(flips[0]))
    p.update(coupling_params(t, amp, cpl, flips, ts))
    p.update(decision_params(t, cpl, x, out, half, flips, ts, dec))
    return p


# The parameter file -----------------------------------------------------------------------

def write_params(path, p, corner, vdd):
    lines = ["// okadrop_params.svh: the real-number model's parameters at corner %s." % corner,
             "// GENERATED by model/okadrop_model.py from this corner's block runs (blk_tx,",
             "// blk_rx on the drawn core, extracted; blk_dec on okadrop_schmitt's schematic).",
             "// Units: ps and V.",
             "`define OKADROP_DT_PS %.6g" % DT_PS,
             "`define OKADROP_VDD %.6g" % vdd]
    for k in sorted(p):
        lines.append("`define OKADROP_%s %.8g" % (k, p[k]))
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


# Icarus -----------------------------------------------------------------------------------

def compile_model(workdir):
    vvp = os.path.join(workdir, "okadrop_model.vvp")
    srcs = [os.path.join(ROOT, "model", f) for f in
            ("okadrop_core.sv", "okadrop_line.sv", "tb_okadrop.sv")]
    r = subprocess.run(["iverilog", "-g2012", "-I", workdir, "-o", vvp, "-s", "tb_okadrop"] + srcs,
                       cwd=workdir, capture_output=True, text=True)
    if r.returncode != 0 or "error" in (r.stdout + r.stderr).lower():
        raise ModelError("iverilog failed: %s" % (r.stdout + r.stderr).strip()[:2000])
    return vvp


def run_model(workdir, vvp, name, bits, t0_ps, en_low_ps, en_high_ps, wave=False):
    bfile = os.path.join(workdir, name + ".bits")
    with open(bfile, "w") as f:
        f.write("\n".join(str(b) for b in bits) + "\n")
    rec = os.path.join(workdir, name + ".txt")
    cmd = ["vvp", "-n", vvp, "+bits=" + bfile, "+nbits=%d" % len(bits), "+t0=%.3f" % t0_ps,
           "+ui=%.3f" % UI_PS, "+en_low=%.3f" % en_low_ps, "+en_high=%.3f" % en_high_ps,
           "+tail=%.3f" % 12000.0, "+record=" + rec]
    if wave:
        cmd += ["+wave=" + os.path.join(workdir, name + "_wave.txt"), "+wave_step=10"]
    r = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, name + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or "FATAL" in r.stdout + r.stderr or "fatal" in r.stdout + r.stderr:
        raise ModelError("vvp %s failed (exit %d): %s" % (name, r.returncode,
                                                          (r.stdout + r.stderr).strip()[-600:]))
    return rec


def measure(sub, rec, extra=(), decoded=False):
    """tools/linkmeas.py SUB on a record: its figures and its stderr. With decoded, a run that
    printed its counts and then failed (edges: a din edge with no rxout edge) returns what it
    printed; any other failure ends the command."""
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "linkmeas.py"), sub,
                        "--file", rec] + list(extra), capture_output=True, text=True)
    got = {}
    for ln in r.stdout.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", ln.strip())
        if not m:
            raise ModelError("linkmeas %s printed an unread line: %r" % (sub, ln))
        got[m.group(1)] = float(m.group(2))
    if r.returncode != 0 and not (decoded and "errors" in got):
        raise ModelError("linkmeas %s on %s failed: %s" % (sub, rec, r.stderr.strip()))
    return got, r.stderr.strip()


def edge_latencies(rec):
    """Each din edge's latency to its rxout edge, with its direction, as linkmeas edges reads
    them (the record must pass linkmeas edges first)."""
    args = argparse.Namespace(din="v(din)", en="v(rx_en)", out="v(rxout)", max_delay_ns=4.0,
                              step_ps=10.0, ui_ns=2.0, pattern="edges", supply="v(vdd)",
                              vdd=None)
    return linkmeas.link(linkmeas.Wave(rec), args, "edges")["lat"]


def latency_errors(model, ref):
    """The model's slowest rising and falling edge latencies against the reference's: the
    magnitude of the difference over the reference, in %, each and the larger."""
    e = {}
    for k in ("rise", "fall"):
        r = ref["latency_%s_ns" % k]
        if not r > 0:
            raise ModelError("the reference's %s latency is %r" % (k, r))
        e["latency_error_%s_pct" % k] = abs(model["latency_%s_ns" % k] - r) / r * 100
    e["latency_error_pct"] = max(e.values())
    return e


# Main -------------------------------------------------------------------------------------

def fmt(name, value):
    return "%s = %.6g" % (name, value)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--long", choices=["prbs15"],
                    help="send this PRBS through the model after the block runs; no reference")
    args = ap.parse_args(argv)
    try:
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        workdir, corner = os.path.abspath(env("SIGNOFF_DIR")), env("SIGNOFF_CORNER")
        vdd = float(env("SIGNOFF_VDD"))
        decks = os.path.join(ROOT, "model", "decks")

        run_deck("blk_tx", os.path.join(decks, "blk_tx.sp"), workdir, header, netlist)
        rx_deck = os.path.join(decks, "blk_rx.sp")
        run_deck("blk_rx", rx_deck, workdir, header, netlist)
        dec_log = run_deck("blk_dec", os.path.join(ROOT, "benches", "schmitt_dc.sp"), workdir,
                           header, netlist)
        dec = figures(dec_log, ["h_mv", "centre_minus_bias_mv", "release_ns"], "blk_dec")

        p = tx_params(load(os.path.join(workdir, "blk_tx.txt"),
                           ["v(din)", "near_d", "near_c", "far_d", "v(vdd)"]))
        p.update(rx_params(load(os.path.join(workdir, "blk_rx.txt"),
                                ["pins", "amp", "amp_cm", "cpl", "dec", "v(rxout)", "v(vdd)"]),
                           rx_deck, dec))
        write_params(os.path.join(workdir, "okadrop_params.svh"), p, corner, vdd)
        out = [fmt("model_" + k.lower(), v) for k, v in sorted(p.items())]
        out.append(fmt("half_window_mv", p["DEC_HALF_V"] * 1e3))
        vvp = compile_model(workdir)

        if args.long:
            bits = mkpattern.prbs(args.long)
            rec = run_model(workdir, vvp, "model_" + args.long, bits, *WARM_START)
            eye, why = measure("eye", rec, ["--pattern", args.long])
            out += [fmt("long_" + k, v) for k, v in eye.items() if k != "eye_width_ui"]
            if "eye_width_ui" in eye:
                out.append(fmt("long_eye_width_ui", eye["eye_width_ui"]))
            print("\n".join(out))
            if why:
                print(why, file=sys.stderr)
            return 0

        # The model on link_edges's edges from its cold start, and on a PRBS9 from link_prbs's
        # warm start.
        m_edges = run_model(workdir, vvp, "model_edges", mkpattern.edges_bits(), *COLD_START)
        m_prbs = run_model(workdir, vvp, "model_prbs9", mkpattern.prbs("prbs9"), *WARM_START,
                           wave=True)
        eye, why = measure("eye", m_prbs, ["--pattern", "prbs9"])
        for k, v in eye.items():
            out.append(fmt(k if k == "eye_width_ui" else "eye_" + k, v))
        if why:
            print(why, file=sys.stderr)

        # The reference: the drawn core on the same edges.
        run_deck("ref_edges", os.path.join(decks, "ref_edges.sp"), workdir, header, netlist)
        ref, _ = measure("edges", os.path.join(workdir, "ref_edges.txt"), ["--pattern", "edges"])
        for k in ("latency_rise_ns", "latency_fall_ns"):
            if k not in ref:
                raise ModelError("the reference run gave no %s (errors %g)" % (k, ref["errors"]))
            out.append(fmt("ref_" + k, ref[k]))
        mod, why = measure("edges", m_edges, ["--pattern", "edges"], decoded=True)
        out.append(fmt("model_edge_errors", mod["errors"]))
        if "latency_rise_ns" in mod and "latency_fall_ns" in mod:
            for k in ("rise", "fall"):
                out.append(fmt("model_latency_%s_ns" % k, mod["latency_%s_ns" % k]))
            for k, v in latency_errors(mod, ref).items():
                out.append(fmt(k, v))
            lm = edge_latencies(m_edges)
            lr = edge_latencies(os.path.join(workdir, "ref_edges.txt"))
            if len(lm) == len(lr):
                out.append(fmt("edge_error_max_pct",
                               max(abs(a[0] - b[0]) / b[0] * 100 for a, b in zip(lm, lr))))
        else:
            print("okadrop_model: the model's edges record gives no latency: %s" % why,
                  file=sys.stderr)

        # The reference eye: the drawn core on the model's PRBS9, from the same warm start.
        run_deck("ref_prbs9", os.path.join(decks, "ref_prbs9.sp"), workdir, header, netlist)
        ref_eye, why = measure("eye", os.path.join(workdir, "ref_prbs9.txt"))
        for k, v in ref_eye.items():
            out.append(fmt("ref_" + k if k == "eye_width_ui" else "ref_eye_" + k, v))
        if why:
            print(why, file=sys.stderr)
        if "eye_width_ui" in eye and "eye_width_ui" in ref_eye:
            out.append(fmt("eye_error_ui", abs(eye["eye_width_ui"] - ref_eye["eye_width_ui"])))
        print("\n".join(out))
        return 0
    except (ModelError, linkmeas.MeasError) as e:
        print("okadrop_model: error: %s" % e, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
