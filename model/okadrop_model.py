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
            pulses, pulses at two amplitudes);
   blk_dec  benches/schmitt_dc.sp: the decision's schematic (okadrop_schmitt) alone: its
            thresholds, hysteresis and release.
2. The parameters (`OKADROP_*` in okadrop_params.svh, written in SIGNOFF_DIR) from those runs
   only; each is printed as model_NAME = value. How each is read is in its function below.
3. Icarus: model/okadrop_core.sv, model/okadrop_line.sv, model/tb_okadrop.sv, compiled against
   that file; the edges pattern as link_edges sends it, and a 511-bit PRBS9 at 500 Mb/s as
   link_prbs sends its PRBS7 (a warm start, data 520 ns after rx_en rises).
4. The reference: model/decks/ref_edges.sp, the drawn core, extracted, on link_edges's edges.
   Its latency is the figure the model is judged against and never enters the parameters.
5. tools/linkmeas.py reads every record: `edges` gives the latencies (model and reference,
   rise and fall apart), `eye` the eye width of the PRBS9 record.

Prints (name = number): the parameters; eye_width_ui (only when every bit and edge of the PRBS9
record is right) and the eye's counts (eye_errors, eye_bits_checked, eye_edges_checked,
eye_rxout_edges, eye_latency_max_ns, eye_latency_min_ns); ref_latency_rise_ns,
ref_latency_fall_ns, model_latency_rise_ns, model_latency_fall_ns, model_edge_errors (bit errors
of the model on the edges pattern); latency_error_rise_pct, latency_error_fall_pct, and
latency_error_pct, the larger of the two: the magnitude of the model's slowest rising (falling)
edge latency less the reference's, over the reference's; edge_error_max_pct, the largest such
difference edge by edge; half_window_mv, the model's decision half-window (the fault row's
figure).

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


def stage(t, vc, state1, x0, gain, centre, half, lo, hi, tau):
    """The decision's differential stage as the model has it: x' = (clamp(gain u, lo, hi) - x)
    / tau, u = vc - centre - half where state1 is false and vc - centre + half where true."""
    x = np.empty_like(vc, dtype=float)
    x[0] = x0
    k = 1 - np.exp(-np.diff(t) / tau)
    for i in range(1, len(vc)):
        u = gain * (vc[i - 1] - centre + (half if state1[i - 1] else -half))
        x[i] = x[i - 1] + (min(max(u, lo), hi) - x[i - 1]) * k[i - 1]
    return x


# The receiver's segments (model/decks/blk_rx.sp), in ns after its .param ts: S0 ramps from 0,
# S1 steps from 220 (+) and 260 (-), S2 large pulses from 300 (+) and 316 (-), S3 pulses from
# 340, 12 ns apart, signs alternating from +, four large then four small.
S1_STEPS = (220.0, 260.0)
S2_POS, S2_NEG = 300.0, 316.0
S3_FIRST, S3_SPACING, S3_COUNT = 340.0, 12.0, 8


def s3_start(ts, k):
    return ts + (S3_FIRST + S3_SPACING * k) * 1e-9


def amp_params(t, pins, amp, ts):
    """The amplifier: gain, clip and time constant (p - n, V and ps).
    Gain: the settled output step over the pins' step, mean of S1's two signs (means over the
    last 5 ns of each step against the 5 ns before it). Clip: the output's level late in S2's
    6 ns pulses, against its level before them, mean of both signs. Time constant: the clipped
    one pole driven by the recorded pins, least squares on the recorded output over S3's eight
    pulses (the link's pulse width at both amplitudes: the rise into the clip and the return
    from it, which the next bit meets)."""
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

    def err(ltau):
        e = 0.0
        for k in range(S3_COUNT):
            a = s3_start(ts, k) - 0.5 * ns
            m = (t >= a) & (t <= a + 6 * ns)
            y = one_pole(t[m], gain * pins[m], math.exp(ltau), amp[m][0], clip)
            e += float(np.sum((y - amp[m]) ** 2 * np.gradient(t[m])))
        return e
    tau = math.exp(golden(err, math.log(10e-12), math.log(5e-9)))
    return {"AMP_GAIN": gain, "AMP_CLIP_V": clip, "AMP_TAU_PS": tau * 1e12}


def coupling_params(t, amp, cpl, flips, ts):
    """The coupling: cpl = KC hp(amp) + a lasting step at each flip (KICK_RISE at a flip to
    state 1, KICK_FALL to state 0) through the same high-pass, + the high-pass's own decay
    from its state at ts; least squares from ts to the end of S2 for each time constant, the
    time constant by golden section. The 0.2 ns before each flip and the 1 ns after it are
    left out (there the kick still rides the amplifier's own pole). flips: (times, +1/-1)."""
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
        cols = [high_pass(tm, am, tau), np.exp(-(tm - a) / tau)]
        for sgn in (1, -1):
            c = np.zeros(len(tm))
            for tk, dk in zip(ft, fd):
                if dk == sgn and tk < b:
                    c += np.where(tm > tk, np.exp(-(tm - tk) / tau), 0.0)
            cols.append(c)
        A = np.array(cols).T[keep] * w[:, None]
        y = (cm - cm[0])[keep] * w
        coef, *_ = np.linalg.lstsq(A, y, rcond=None)
        return float(np.sum((A @ coef - y) ** 2)), coef
    ltau = golden(lambda v: fit(v)[0], math.log(5e-9), math.log(2e-6))
    coef = fit(ltau)[1]
    return {"CPL_GAIN": float(coef[0]), "CPL_TAU_PS": math.exp(ltau) * 1e12,
            "CPL_KICK_RISE_V": float(coef[2]), "CPL_KICK_FALL_V": float(coef[3])}


def decision_params(t, pins, cpl, x, out, half, flips, ts, dec, amp_p):
    """The decision: thresholds, hysteresis and release from the schematic run (dec); gain,
    swing, time constant and output delay from the drawn receiver's run."""
    ns = 1e-9
    p = {"DEC_CENTRE_V": dec["centre_minus_bias_mv"] * 1e-3,
         "DEC_HALF_V": dec["h_mv"] * 1e-3,
         "DEC_RELEASE_PS": dec["release_ns"] * 1e3}
    C, H = p["DEC_CENTRE_V"], p["DEC_HALF_V"]
    ft, fd = flips

    # Gain: the node x against cpl where both move slowly (S0's ramps, before and between its
    # first two flips), by least squares with an intercept for each state.
    s0 = ft[(ft > ts) & (ft < ts + 170 * ns)]
    if len(s0) < 2:
        raise ModelError("blk_rx: the decision did not flip both ways on S0's ramps")
    rows, ys = [], []
    for k, (a, b) in enumerate([(ts + 2 * ns, s0[0] - 2 * ns), (s0[0] + 5 * ns, s0[1] - 2 * ns)]):
        m = (t >= a) & (t <= b)
        if m.sum() < 10:
            raise ModelError("blk_rx: too few samples on S0's ramp %d" % (k + 1))
        for c, xi in zip(cpl[m], x[m]):
            rows.append([c, 1.0 if k == 0 else 0.0, 1.0 if k == 1 else 0.0])
            ys.append(xi)
    G = float(np.linalg.lstsq(np.array(rows), np.array(ys), rcond=None)[0][0])
    if G <= 0:
        raise ModelError("blk_rx: the decision stage's gain is %.3g" % G)
    p["DEC_GAIN"] = G

    # Swing: where the node settles under S2's long pulses (the pair fully switched: the tail
    # current into the node's load).
    m2 = (t >= ts + S2_POS * ns) & (t <= ts + (S2_NEG + 14) * ns)
    lo, hi = float(x[m2].min()), float(x[m2].max())
    p["DEC_X_HI_V"], p["DEC_X_LO_V"] = hi, lo

    # Time constant: the stage driven by the recorded cpl (feedback from the recorded rxout)
    # must cross 0 when the recorded node does; least squares over the crossings of S1, S2 and
    # S3 (fast inputs, as in the link; S0's slow ramps weigh a fraction of a mV of threshold as
    # hundreds of ps). A recorded crossing with no model crossing of its direction within 3 ns
    # counts 3 ns.
    m = t >= ts
    tt, cc, oo, xx = t[m], cpl[m], out[m] > half, x[m]
    rt, rd = crossings(tt, xx, 0.0, 0, ts + (S1_STEPS[0] - 20) * ns)
    if len(rt) < 6:
        raise ModelError("blk_rx: the decision node crosses its threshold %d times in S1 to S3"
                         % len(rt))

    def err(ltau):
        y = stage(tt, cc, oo, xx[0], G, C, H, lo, hi, math.exp(ltau))
        st, sd = crossings(tt, y, 0.0, 0)
        e = 0.0
        for tk, dk in zip(rt, rd):
            cand = st[(sd == dk) & (np.abs(st - tk) < 3 * ns)]
            e += (np.min(np.abs(cand - tk)) if len(cand) else 3 * ns) ** 2
        return e
    tau = math.exp(golden(err, math.log(20e-12), math.log(50e-9), 40))
    p["DEC_TAU_PS"] = tau * 1e12

    # Output stage: rxout at vdd/2 less the crossing of the model's own receiver chain (the
    # recorded pins through the clipped amplifier, the coupling's gain and the stage), median
    # over S3's pulses of each direction: the chain and the output stage together give the
    # receiver's delay on pulses of the link's width at both amplitudes (a pulse the chain does
    # not decide gives none).
    dl = {1: [], -1: []}
    for k in range(S3_COUNT):
        a = s3_start(ts, k) - 1 * ns
        m = (t >= a) & (t <= a + 8 * ns)
        tw = t[m]
        am = one_pole(tw, amp_p["AMP_GAIN"] * pins[m], amp_p["AMP_TAU_PS"] * 1e-12,
                      amp_p["AMP_START"][k], amp_p["AMP_CLIP_V"])
        vc = cpl[m][0] + amp_p["CPL_GAIN"] * (am - am[0])
        y = stage(tw, vc, np.full(len(tw), out[m][0] > half), x[m][0], G, C, H, lo, hi, tau)
        dk = 1 if k % 2 == 0 else -1
        tc, _ = crossings(tw, y, 0.0, dk)
        to, _ = crossings(tw, out[m], half, 0)
        if len(to) != 1:
            raise ModelError("blk_rx: S3 pulse %d gives %d rxout edges" % (k + 1, len(to)))
        if len(tc):
            dl[dk].append(to[0] - tc[0])
    if not dl[1] or not dl[-1]:
        raise ModelError("blk_rx: the model's receiver chain decides none of S3's %s pulses"
                         % ("+" if not dl[1] else "-"))
    for sgn, key in ((1, "DEC_T_RISE_PS"), (-1, "DEC_T_FALL_PS")):
        p[key] = float(np.median(dl[sgn])) * 1e12
        if p[key] < 0:
            # The chain decides after rxout has moved: it cannot stand for this circuit. The
            # model then runs with no output delay, and its latency rows show the misfit.
            print("okadrop_model: %s fitted at %.4g ps, negative; the model runs with 0"
                  % (key, p[key]), file=sys.stderr)
            p[key + "_FIT"] = p[key]
            p[key] = 0.0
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
    chain = dict(p, AMP_START=[float(np.interp(s3_start(ts, k) - 1e-9, t, amp))
                               for k in range(S3_COUNT)])
    p.update(decision_params(t, pins, cpl, x, out, half, flips, ts, dec, chain))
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
        print("\n".join(out))
        return 0
    except (ModelError, linkmeas.MeasError) as e:
        print("okadrop_model: error: %s" % e, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
