"""The real-number model (model/okadrop_core.sv, model/tb_okadrop.sv) and its command's
parameter reading (model/okadrop_model.py): known answers, swapped edges and signs, missing and
garbled inputs. Icarus (iverilog, vvp) must be on the PATH: these tests fail without it."""
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import okadrop_model as M  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "model_params.svh")
NS, PS = 1e-9, 1e-12


def case_params():
    p = {}
    for ln in open(CASE):
        m = re.match(r"`define OKADROP_(\w+) (\S+)", ln)
        if m:
            p[m.group(1)] = float(m.group(2))
    return p


def write_case(tmp_path, **over):
    """The tests' parameter file with some figures changed, as okadrop_params.svh."""
    p = case_params()
    for k, v in over.items():
        assert k in p, k
        p[k] = v
    with open(tmp_path / "okadrop_params.svh", "w") as f:
        for k, v in p.items():
            f.write("`define OKADROP_%s %r\n" % (k, v))
    return p


# Waveform reading ---------------------------------------------------------------------------

def test_crossings_known_answers():
    t = np.arange(11.0)
    up, d = M.crossings(t, t - 4.25, 0.0)
    assert up == pytest.approx([4.25]) and list(d) == [1]
    tri = np.array([0, 1, 2, 3, 2, 1, 0], float)
    tc, d = M.crossings(np.arange(7.0), tri, 1.5)
    assert tc == pytest.approx([1.5, 4.5]) and list(d) == [1, -1]
    assert M.crossings(np.arange(7.0), tri, 1.5, -1)[0] == pytest.approx([4.5])
    assert M.crossings(np.arange(7.0), tri, 1.5, 1, t_from=2.0)[0].size == 0
    with pytest.raises(M.ModelError):
        M.first_crossing(np.arange(7.0), tri, 5.0, 1, 0, 7, "x")


@pytest.mark.parametrize("uniform", [True, False])
def test_one_pole_step(uniform):
    t = np.linspace(0, 5e-9, 501) if uniform else np.cumsum(np.r_[0, np.full(300, 3e-12),
                                                                   np.full(200, 20e-12)])
    y = M.one_pole(t, np.ones_like(t), 600e-12)
    assert y == pytest.approx(1 - np.exp(-t / 600e-12), abs=1e-12)
    # Half the time constant is a different answer.
    assert abs(M.one_pole(t, np.ones_like(t), 300e-12)[100] - y[100]) > 0.1


def test_one_pole_clip_and_start():
    t = np.linspace(0, 5e-9, 501)
    y = M.one_pole(t, np.full_like(t, 2.0), 100e-12, y0=-1.0, clip=0.75)
    assert y.max() == pytest.approx(0.75) and y[0] == -1.0
    assert y[1] > -1.0


def test_high_pass_step():
    t = np.linspace(0, 50e-9, 5001)
    u = np.where(t >= 10e-9 - 1e-15, 1.0, 0.0)
    y = M.high_pass(t, u, 20e-9)
    late = t > 10.01e-9
    # The step passes at once, then decays with the time constant.
    assert y[late] == pytest.approx(np.exp(-(t[late] - t[late][0] + 10e-12) / 20e-9), rel=2e-3)
    assert y[t < 9.9e-9] == pytest.approx(0.0)


NODE = (2.0, 0.0, 0.05, -0.4, 0.43, 400e-12, 200e-12, 100e-12)   # G C H lo hi up dn delay


def test_stage_feedback_adds_beyond_the_pairs_limit():
    """The node settles on clamp(G (vc - C), lo, hi) + G H in state 1, - G H in state 0: the
    feedback current adds beyond the tail's limit."""
    t = np.linspace(0, 10e-9, 2001)
    s0 = np.zeros(len(t), bool)
    for vc, want0, want1 in ((0.1, 0.2 - 0.1, 0.2 + 0.1),      # linear: G vc -+ G H
                             (1.0, 0.43 - 0.1, 0.43 + 0.1),    # the tail's limit, then -+ G H
                             (-1.0, -0.4 - 0.1, -0.4 + 0.1)):
        v = np.full_like(t, vc)
        assert M.stage(t, v, s0, 0.0, NODE)[-1] == pytest.approx(want0, abs=1e-6)
        assert M.stage(t, v, ~s0, 0.0, NODE)[-1] == pytest.approx(want1, abs=1e-6)


def test_stage_pull_up_waits_for_the_mirror_and_pull_down_does_not():
    """A step of vc at 1 ns: x rises only the mirror's delay later, through tau_up; a step the
    other way pulls x down at once through tau_dn."""
    t = np.arange(0, 6e-9, 1e-12)
    step = t >= 1e-9 - 0.5e-12
    s0 = np.zeros(len(t), bool)
    x0 = -0.1                                           # state 0 at rest (vc = 0)
    x = M.stage(t, np.where(step, 1.0, 0.0), s0, x0, NODE)
    lvl = 0.43 - 0.1
    k = np.searchsorted(t, 1e-9 + 95e-12)
    assert x[k] == pytest.approx(x0, abs=1e-9)          # the mirror has not answered yet
    for dt in (200e-12, 400e-12, 1e-9):
        k = np.searchsorted(t, 1e-9 + 100e-12 + dt)
        assert x[k] == pytest.approx(lvl + (x0 - lvl) * math.exp(-dt / 400e-12), abs=3e-3)
    x1 = M.stage(t, np.where(step, -1.0, 0.0), ~s0, 0.1, NODE)
    lvl = -0.4 + 0.1
    for dt in (100e-12, 200e-12, 600e-12):
        k = np.searchsorted(t, 1e-9 + dt)
        assert x1[k] == pytest.approx(lvl + (0.1 - lvl) * math.exp(-dt / 200e-12), abs=3e-3)


def test_overdrive_integrates_past_the_trip_point_only():
    """q is the integral of d x since x crossed 0 toward d: a ramp a (t - t0) gives
    a (t - t0)^2 / 2 after t0, nothing before; the other direction gives nothing; a return
    across 0 restarts it."""
    t = np.linspace(0, 4e-9, 4001)
    x = 1e8 * (t - 1e-9)                                 # 0.1 V/ns, crossing at 1 ns
    q = M.overdrive(t, x, 1)
    late = t > 1.01e-9
    assert q[late] == pytest.approx(1e8 * (t[late] - 1e-9) ** 2 / 2, rel=2e-3)
    assert q[t < 0.99e-9] == pytest.approx(0.0)
    assert np.all(M.overdrive(t, x, -1)[late] == 0.0)
    qy = M.overdrive(t, 1e8 * np.minimum(t - 1e-9, 3e-9 - t), 1)
    assert qy[np.searchsorted(t, 3.5e-9)] == 0.0
    assert qy[np.searchsorted(t, 2e-9)] == pytest.approx(1e8 * 1e-18 / 2, rel=2e-3)


def test_amplifier_clamp_level_and_return():
    """Below the clamp's turn-on the amplifier is its pole; above it the clamp pulls back: a
    held drive D settles at (D / tau + on / tc) / (1 / tau + 1 / tc), and with the drive gone
    the output first falls toward on tau / (tau + tc) through 1 / (1 / tau + 1 / tc)."""
    tau, tc, on, clip = 600e-12, 200e-12, 0.2, 0.75
    k = 1 / tau + 1 / tc
    t = np.arange(0, 8e-9, 1e-12)
    small = M.amplifier(t, np.full_like(t, 0.01), 12.0, tau, clip, on, tc)
    assert small[-1] == pytest.approx(0.12, rel=1e-4)   # below the clamp: gain x input
    pins = np.where(t < 4e-9, 0.1, 0.0)
    y = M.amplifier(t, pins, 12.0, tau, clip, on, tc)
    lvl = (1.2 / tau + on / tc) / k
    assert y[np.searchsorted(t, 3.99e-9)] == pytest.approx(lvl, rel=1e-4)
    tgt = (on / tc) / k
    for dt in (20e-12, 60e-12):
        i = np.searchsorted(t, 4e-9 + dt)
        assert y[i] == pytest.approx(tgt + (lvl - tgt) * math.exp(-(t[i] - 4e-9) * k),
                                     rel=2e-3)
    # Without the clamp the same return is the pole's alone, and slower.
    y0 = M.amplifier(t, pins, 12.0, tau, clip, 10.0, tc)
    assert y0[np.searchsorted(t, 4.06e-9)] > y[np.searchsorted(t, 4.06e-9)] + 0.05
    # The clip holds whatever the clamp leaves.
    assert M.amplifier(t, pins, 12.0, tau, 0.3, on, tc).max() == pytest.approx(0.3)
    neg = M.amplifier(t, -pins, 12.0, tau, clip, on, tc)
    assert neg == pytest.approx(-y, abs=1e-12)


def test_simplex_finds_a_minimum():
    f = lambda v: (v[0] - 1.5) ** 2 + 3 * (v[1] + 0.5) ** 2 + (v[0] - 1.5) * (v[1] + 0.5)
    assert M.simplex(f, [0.0, 0.0], [0.5, 0.5], 200) == pytest.approx([1.5, -0.5], abs=1e-4)


def test_golden_finds_a_minimum():
    assert M.golden(lambda x: (x - 3.0) ** 2, 0.0, 10.0) == pytest.approx(3.0, abs=1e-6)
    assert M.golden(lambda x: (x + 1.5) ** 2 + 2, -4.0, 1.0) == pytest.approx(-1.5, abs=1e-6)


def test_deck_param(tmp_path):
    assert M.deck_param(os.path.join(ROOT, "model", "decks", "blk_rx.sp"), "ts") == \
        pytest.approx(265e-9)
    d = tmp_path / "d.sp"
    d.write_text("title\n.param a=2.5u b=3 c=7q\n")
    assert M.deck_param(str(d), "a") == pytest.approx(2.5e-6)
    assert M.deck_param(str(d), "b") == 3
    with pytest.raises(M.ModelError):
        M.deck_param(str(d), "c")
    with pytest.raises(M.ModelError):
        M.deck_param(str(d), "z")


def test_figures_missing_and_garbled():
    text = "h_mv = 46.0\ncentre_minus_bias_mv = nan\nrelease_ns = 1e2\n"
    assert M.figures(text, ["h_mv", "release_ns"], "r") == {"h_mv": 46.0, "release_ns": 100.0}
    with pytest.raises(M.ModelError):
        M.figures(text, ["centre_minus_bias_mv"], "r")
    with pytest.raises(M.ModelError):
        M.figures(text, ["d_up_mv"], "r")


# The transmitter's reading ------------------------------------------------------------------

def tx_record(flip=False, edges=(20, 30, 40, 50)):
    """Isolated pulses as blk_tx records them: din edges at the given ns (rise first), each
    launching a trapezoid near-end pulse (+ after a rise) with known delay, width, peak and
    ramp, and the far end at 0.77 of it 36 ps later."""
    t = np.arange(0, 60e-9, 2e-12)
    din = np.zeros_like(t)
    nd = np.zeros_like(t)
    fig = {1: (300e-12, 1000e-12, 0.15), -1: (250e-12, 1100e-12, 0.14)}
    ramp = 200e-12
    for i, te in enumerate(e * NS for e in edges):
        sg = 1 if i % 2 == 0 else -1
        din = np.where(t >= te, 1.8 if sg > 0 else 0.0, din)
        dly, w, a = fig[sg]
        t1, t2 = te + dly, te + dly + w
        shape = np.clip((t - (t1 - ramp / 2)) / ramp, 0, 1) * np.clip(((t2 + ramp / 2) - t) / ramp,
                                                                       0, 1)
        nd += (-sg if flip else sg) * a * shape
    fd = np.interp(t - 36e-12, t, nd, left=0)
    return {"time": t, "v(din)": din, "near_d": nd, "near_c": np.full_like(t, 1.08),
            "far_d": 0.77 * fd, "v(vdd)": np.full_like(t, 1.8)}


def test_tx_params_known_answers():
    p = M.tx_params(tx_record())
    assert p["TX_DLY_RISE_PS"] == pytest.approx(300, abs=3)
    assert p["TX_DLY_FALL_PS"] == pytest.approx(250, abs=3)
    assert p["TX_WID_POS_PS"] == pytest.approx(1000, abs=3)
    assert p["TX_WID_NEG_PS"] == pytest.approx(1100, abs=3)
    assert p["TX_AMP_POS_V"] == pytest.approx(0.15, rel=1e-3)
    assert p["TX_AMP_NEG_V"] == pytest.approx(0.14, rel=1e-3)
    assert p["TX_RAMP_PS"] == pytest.approx(200, rel=0.05)
    assert p["LINE_DLY_PS"] == pytest.approx(36, abs=3)
    assert p["LINE_GAIN"] == pytest.approx(0.77, rel=1e-3)
    assert p["TX_VCM_V"] == pytest.approx(1.08)


def test_tx_params_wrong_sign_fails():
    with pytest.raises(M.ModelError):
        M.tx_params(tx_record(flip=True))


def test_tx_params_missing_edge_fails():
    with pytest.raises(M.ModelError):
        M.tx_params(tx_record(edges=(20, 30, 40)))


# The receiver's reading ---------------------------------------------------------------------

TS = 265e-9


S4_BITS = "10101010" "000000" "111111" "011111" "001100010000" "100000"


def rx_pins(t):
    """The pins as blk_rx drives them (in V at the pins): S1's steps, S2's pulses, S3's, S4's."""
    v = np.zeros_like(t)

    def box(a, b, amp, rise=100e-12):
        return amp * np.clip((t - a) / rise, 0, 1) * np.clip((b + rise - t) / rise, 0, 1)
    v += box(TS + 220 * NS, TS + 240 * NS, 0.008) + box(TS + 260 * NS, TS + 280 * NS, -0.008)
    v += box(TS + 300 * NS, TS + 306 * NS, 0.15) + box(TS + 316 * NS, TS + 322 * NS, -0.15)
    for k in range(8):
        a = M.s3_start(TS, k)
        amp = (0.10 if k < 4 else 0.025) * (1 if k % 2 == 0 else -1)
        v += box(a, a + 0.75 * NS, amp)
    prev = 0
    for k, b in enumerate(S4_BITS):
        if int(b) != prev:
            a = TS + (M.S4_FIRST + 2 * k) * NS
            v += box(a, a + 1.1 * NS, 0.10 if b == "1" else -0.10)
        prev = int(b)
    return v


def amp_record(t, clip=0.6):
    return M.amplifier(t, rx_pins(t), 12.0, 600e-12, clip, 0.2, 230e-12)


def test_amp_params_known_answers():
    """The amplifier's figures from a record the model's own amplifier made: gain from S1, the
    clip from S2 (the clip holds S2's drive below the clamp's level), the pole and the clamp
    from S3 and S4."""
    t = np.arange(TS - 20 * NS, TS + 540 * NS, 5e-12)
    pins = rx_pins(t)
    p = M.amp_params(t, pins, amp_record(t), TS)
    assert p["AMP_GAIN"] == pytest.approx(12.0, rel=2e-3)
    assert p["AMP_CLIP_V"] == pytest.approx(0.6, rel=2e-3)
    assert p["AMP_TAU_PS"] == pytest.approx(600, rel=0.05)
    assert p["AMP_CLAMP_ON_V"] == pytest.approx(0.2, abs=0.01)
    assert p["AMP_CLAMP_TAU_PS"] == pytest.approx(230, rel=0.1)


def test_coupling_params_known_answers():
    """One kick of both signs: -K at a flip to state 1, +K at a flip to state 0."""
    t = np.arange(TS - 20 * NS, TS + 446 * NS, 20e-12)
    amp = M.one_pole(t, 12.0 * rx_pins(t), 600e-12, 0.0, 0.75)
    tau = 120e-9
    flips = (np.array([TS + 221 * NS, TS + 261 * NS, TS + 300.5 * NS, TS + 316.5 * NS]),
             np.array([1, -1, 1, -1]))
    m = t >= TS
    cpl = np.zeros_like(t)
    cpl[m] = 0.86 * M.high_pass(t[m], amp[m], tau)
    for tk, dk in zip(*flips):
        cpl += np.where(t > tk, -dk * 0.006 * np.exp(-(t - tk) / tau), 0.0)
    p = M.coupling_params(t, amp, cpl, flips, TS)
    assert p["CPL_GAIN"] == pytest.approx(0.86, rel=5e-3)
    assert p["CPL_TAU_PS"] == pytest.approx(120e3, rel=0.05)
    assert p["CPL_KICK_V"] == pytest.approx(0.006, abs=3e-4)
    # Kicks that push with the new state read as a negative kick.
    cpl2 = np.zeros_like(t)
    cpl2[m] = 0.86 * M.high_pass(t[m], amp[m], tau)
    for tk, dk in zip(*flips):
        cpl2 += np.where(t > tk, dk * 0.006 * np.exp(-(t - tk) / tau), 0.0)
    assert M.coupling_params(t, amp, cpl2, flips, TS)["CPL_KICK_V"] == \
        pytest.approx(-0.006, abs=3e-4)


def output_record(q_rise, q_fall, t_rise, t_fall):
    """A decision that flips as the model's inverter and output stage say, closed loop one
    step at a time: the node (stage()'s equation) on a train of cpl pulses at two amplitudes
    (two overdrives: one alone would leave INV and T traded against each other), rxout T
    after the node's overdrive integral reaches INV (per direction). Returns t, cpl, x, flips,
    node."""
    dt = 2e-12
    t = np.arange(0, 100e-9, dt)
    cpl = np.zeros_like(t)
    for k in range(16):
        a, sg = 5e-9 + k * 6e-9, (1 if k % 2 == 0 else -1)
        amp = (0.4 if k % 4 < 2 else 0.09) * sg         # the pair saturated, and linear
        cpl += amp * np.clip((t - a) / 0.2e-9, 0, 1) * np.clip((a + 1.4e-9 - t) / 0.2e-9, 0, 1)
    node = (2.5, 0.0, 0.046, -0.29, 0.32, 480e-12, 335e-12, 104e-12)
    gain, centre, half, lo, hi, tu, td, dl = node
    u = np.clip(gain * (cpl - centre), lo, hi)
    nd = int(round(dl / dt))
    x = np.empty(len(t))
    x[0] = -gain * half
    s, q, pend, flips = False, 0.0, None, []
    for i in range(1, len(t)):
        f = gain * half if s else -gain * half
        down, up = u[i - 1] + f, u[max(i - 1 - nd, 0)] + f
        xi = x[i - 1]
        if down < xi:
            xi += (down - xi) * (1 - math.exp(-dt / td))
        elif up > xi:
            xi += (up - xi) * (1 - math.exp(-dt / tu))
        x[i] = xi
        if pend is not None:
            if t[i] >= pend[0]:
                s, pend, q = pend[1], None, 0.0
            continue
        d = -1 if s else 1
        if d * xi > 0:
            q += d * xi * dt
            if q >= (q_rise if d > 0 else q_fall):
                pend = (t[i] + (t_rise if d > 0 else t_fall), not s)
                flips.append((pend[0], d))
        else:
            q = 0.0
    return t, cpl, x, (np.array([f[0] for f in flips]), np.array([f[1] for f in flips])), node


def test_output_params_known_answers():
    """The inverter's swing and the output delay, per direction, from a record made by them."""
    t, cpl, x, flips, node = output_record(12e-12, 27e-12, 80e-12, 10e-12)
    assert len(flips[0]) == 16
    p = M.output_params(t, cpl, x, flips, -200e-9, node)   # every flip after ts + 200 ns
    assert p["DEC_INV_RISE_VPS"] == pytest.approx(12, rel=0.1)
    assert p["DEC_INV_FALL_VPS"] == pytest.approx(27, rel=0.1)
    assert p["DEC_T_RISE_PS"] == pytest.approx(80, abs=8)
    assert p["DEC_T_FALL_PS"] == pytest.approx(10, abs=8)


def test_latency_errors_both_orders():
    ref = {"latency_rise_ns": 1.4, "latency_fall_ns": 1.2}
    e = M.latency_errors({"latency_rise_ns": 1.54, "latency_fall_ns": 1.14}, ref)
    assert e["latency_error_rise_pct"] == pytest.approx(10.0)
    assert e["latency_error_fall_pct"] == pytest.approx(5.0)
    assert e["latency_error_pct"] == pytest.approx(10.0)
    e = M.latency_errors({"latency_rise_ns": 1.33, "latency_fall_ns": 1.44}, ref)
    assert e["latency_error_pct"] == pytest.approx(20.0)
    with pytest.raises(M.ModelError):
        M.latency_errors(e, {"latency_rise_ns": 0.0, "latency_fall_ns": 1.0})


# The model in Icarus ------------------------------------------------------------------------

def model(tmp_path, **over):
    p = write_case(tmp_path, **over)
    return p, M.compile_model(str(tmp_path))


def edges_record(d, **over):
    """link_edges's pattern through the model with the tests' parameters (some changed), from
    a cold start as link_edges's: the record's path."""
    _, vvp = model(d, **over)
    return M.run_model(str(d), vvp, "edges", M.mkpattern.edges_bits(), *M.COLD_START)


def read_wave(path):
    w = M.linkmeas.Wave(path)
    return {n: np.array(w.column(n)) if n != "time" else np.array(w.t)
            for n in ["time", "v(din)", "far", "amp", "cpl", "v(rxout)"]}


def test_model_pulses_know_their_figures(tmp_path):
    """The far end's pulses: delay from din, FWHM and peak as the parameter file gives them,
    rising and falling apart."""
    p, vvp = model(tmp_path)
    bits = [0] * 2 + [1] * 8 + [0] * 8
    M.run_model(str(tmp_path), vvp, "iso", bits, 200000.0, 5000.0, 10100.0, wave=True)
    w = read_wave(str(tmp_path / "iso_wave.txt"))
    t, far = w["time"], w["far"]
    for te, sg, dly, wid, amp in ((204.0e-9, 1, "TX_DLY_RISE_PS", "TX_WID_POS_PS", "TX_AMP_POS_V"),
                                  (220.0e-9, -1, "TX_DLY_FALL_PS", "TX_WID_NEG_PS",
                                   "TX_AMP_NEG_V")):
        y = sg * far
        m = (t > te) & (t < te + 6e-9)
        pk = y[m].max()
        t1 = M.first_crossing(t, y, pk / 2, 1, te, te + 6e-9, "far")
        t2 = M.first_crossing(t, y, pk / 2, -1, t1, te + 6e-9, "far")
        assert pk == pytest.approx(p[amp] * p["LINE_GAIN"], rel=1e-3)
        assert (t1 - te) / PS == pytest.approx(p[dly] + p["LINE_DLY_PS"], abs=6)
        assert (t2 - t1) / PS == pytest.approx(p[wid], abs=6)
    # The amplifier's clamp holds both pulses (gain times the far end is about 1.4 V) where
    # its conductance meets the drive: (D / tau + on / tc) / (1 / tau + 1 / tc), under the clip.
    k = 1 / p["AMP_TAU_PS"] + 1 / p["AMP_CLAMP_TAU_PS"]
    for amp, sg in (("TX_AMP_POS_V", 1), ("TX_AMP_NEG_V", -1)):
        drive = p["AMP_GAIN"] * p[amp] * p["LINE_GAIN"]
        lvl = (drive / p["AMP_TAU_PS"] + p["AMP_CLAMP_ON_V"] / p["AMP_CLAMP_TAU_PS"]) / k
        assert lvl < p["AMP_CLIP_V"]
        assert (sg * w["amp"]).max() == pytest.approx(lvl, rel=1e-2)


def test_model_decodes_the_link_patterns(tmp_path):
    got, _ = M.measure("edges", edges_record(tmp_path), ["--pattern", "edges"])
    assert got["errors"] == 0 and got["edges_checked"] == 40
    assert 0.8 < got["latency_fall_ns"] < got["latency_rise_ns"] < 2.0
    vvp = str(tmp_path / "okadrop_model.vvp")
    rec = M.run_model(str(tmp_path), vvp, "p9", M.mkpattern.prbs("prbs9"), *M.WARM_START)
    got, _ = M.measure("eye", rec, ["--pattern", "prbs9"])
    assert got["errors"] == 0 and 0.6 < got["eye_width_ui"] <= 1.0


def test_amplifier_pole_moves_the_latency_error(tmp_path):
    """Moving one block's parameter moves latency_error_pct against a fixed reference."""
    ref = {"latency_rise_ns": 1.40, "latency_fall_ns": 1.15}
    errs = []
    for tau in (600.0, 1200.0):
        d = tmp_path / ("tau%d" % tau)
        d.mkdir()
        got, _ = M.measure("edges", edges_record(d, AMP_TAU_PS=tau), ["--pattern", "edges"],
                           decoded=True)
        errs.append((got, M.latency_errors(got, ref)["latency_error_pct"]))
    (a, ea), (b, eb) = errs
    assert b["latency_rise_ns"] - a["latency_rise_ns"] > 0.05
    assert abs(eb - ea) > 3.0


def schmitt_edges(tmp_path, **over):
    write_case(tmp_path, **over)
    vvp = str(tmp_path / "sch.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", vvp, "-s",
                    "tb_schmitt_ramp", os.path.join(ROOT, "model", "okadrop_core.sv"),
                    os.path.join(ROOT, "tests", "cases", "tb_schmitt_ramp.sv")], check=True)
    r = subprocess.run(["vvp", "-n", vvp, "+top=0.2", "+span=200000"], capture_output=True,
                       text=True, check=True)
    return [(float(a), b, float(c)) for a, b, c in
            re.findall(r"^edge (\S+) (\S) (\S+)$", r.stdout, re.M)]


def ramp_flip_vc(p, slope, d):
    """Where a slow ramp of vc (V/ps) flips the decision, as the model's equations have it: the
    threshold (CENTRE +- HALF), then the node's lag behind a ramp (its time constant, and the
    mirror's delay on a pull-up), then the inverter's swing, INV = G slope dt^2 / 2 (x grows at
    G slope past its trip point), then the output delay; vc moves on at slope all along."""
    tag = "RISE" if d > 0 else "FALL"
    lag = (p["DEC_TAU_UP_PS"] + p["DEC_MIRROR_DLY_PS"]) if d > 0 else p["DEC_TAU_DN_PS"]
    swing = math.sqrt(2 * p["DEC_INV_%s_VPS" % tag] / (p["DEC_GAIN"] * slope))
    thr = p["DEC_CENTRE_V"] + d * p["DEC_HALF_V"]
    return thr + d * slope * (lag + swing + p["DEC_T_%s_PS" % tag])


def test_decision_thresholds_and_preset(tmp_path):
    """A slow ramp: rxout is unknown until the preset, 0 after it, rises past CENTRE + HALF and
    falls past CENTRE - HALF, each where the node's lag, the inverter's swing and the output
    delay put it (ramp_flip_vc: 3.4 and 4.5 mV beyond the thresholds at this slope), once each
    way. Half or twice either swing moves its flip by over twice the tolerance."""
    e = schmitt_edges(tmp_path, CPL_TAU_PS=1e12, CPL_KICK_V=0.0)
    p = case_params()
    assert e[0][1] == "0" and e[0][0] == pytest.approx(1.0)
    flips = e[1:]
    assert [f[1] for f in flips] == ["1", "0"]
    slope = p["CPL_GAIN"] * 0.2 / 200000.0          # vc's ramp: the coupling's gain on aop - aon
    assert flips[0][2] == pytest.approx(ramp_flip_vc(p, slope, 1), abs=3e-4)
    assert flips[1][2] == pytest.approx(ramp_flip_vc(p, slope, -1), abs=3e-4)
    for k in ("DEC_INV_RISE_VPS", "DEC_INV_FALL_VPS"):
        for f in (0.5, 2.0):
            q = dict(p, **{k: p[k] * f})
            d = 1 if "RISE" in k else -1
            assert abs(ramp_flip_vc(q, slope, d) - ramp_flip_vc(p, slope, d)) > 6e-4


def test_decision_kick_steps_the_input(tmp_path):
    """The kick acts at the flip, against the new state: the input printed there carries it."""
    e = schmitt_edges(tmp_path, CPL_TAU_PS=1e12, CPL_KICK_V=0.006)
    p = case_params()
    slope = p["CPL_GAIN"] * 0.2 / 200000.0
    assert e[1][1] == "1" and e[1][2] == pytest.approx(ramp_flip_vc(p, slope, 1) - 0.006,
                                                       abs=3e-4)
    assert e[2][1] == "0" and e[2][2] == pytest.approx(ramp_flip_vc(p, slope, -1) + 0.006,
                                                       abs=3e-4)


def test_bench_needs_its_plusargs(tmp_path):
    _, vvp = model(tmp_path)
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    assert r.returncode != 0 and "required" in r.stdout + r.stderr


def test_bench_refuses_a_bad_bit(tmp_path):
    _, vvp = model(tmp_path)
    (tmp_path / "b.bits").write_text("0\n1\n2\n")
    with pytest.raises(M.ModelError):
        M.run_model(str(tmp_path), vvp, "bad", [0, 1, 2], 20000.0, 5000.0, 10100.0)


def test_missing_parameter_fails_the_build(tmp_path):
    write_case(tmp_path)
    text = (tmp_path / "okadrop_params.svh").read_text()
    (tmp_path / "okadrop_params.svh").write_text(
        "\n".join(ln for ln in text.splitlines() if "AMP_CLIP_V" not in ln) + "\n")
    with pytest.raises(M.ModelError):
        M.compile_model(str(tmp_path))


def test_measure_refuses_a_garbled_record(tmp_path):
    f = tmp_path / "g.txt"
    f.write_text("time v(din) v(rx_en) v(rxout) v(vdd)\n0 0 0 x 1.8\n1e-9 0 1.8 0 1.8\n")
    with pytest.raises(M.ModelError):
        M.measure("eye", str(f), ["--pattern", "prbs9"])
    with pytest.raises(M.ModelError):
        M.measure("edges", str(tmp_path / "none.txt"), ["--pattern", "edges"], decoded=True)


def test_command_needs_signoff_environment(monkeypatch, capsys):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(k, raising=False)
    assert M.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_icarus_is_there():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed"


@pytest.mark.parametrize("over", [{"CPL_TAU_PS": 3000.0}, {"CPL_KICK_V": 0.12}])
def test_memory_can_lose_bits(tmp_path, over):
    """The model's memory acts as the circuit's would: a coupling too short (each pulse's
    undershoot passes the opposite threshold) or a kick too large (it throws the new state
    back) loses bits on link_edges's pattern, which the typed parameters decode without
    error."""
    got, _ = M.measure("edges", edges_record(tmp_path, **over), ["--pattern", "edges"],
                       decoded=True)
    assert got["errors"] > 0


def test_history_moves_edges(tmp_path):
    """The amplifier's tail and the decision node's swing carry the last pulse into the next:
    the first rise of the 1010 burst comes later than the isolated rise, by more than 0.1 ns,
    and slower amplifier settling moves it further."""
    lat = []
    for tau in (600.0, 900.0):
        d = tmp_path / ("t%d" % tau)
        d.mkdir()
        lat.append([x for x, _ in M.edge_latencies(edges_record(d, AMP_TAU_PS=tau))])
    iso, burst = lat[0][0], lat[0][8]          # edge 0: isolated rise; edge 8: the burst's
    assert burst - iso > 0.1e-9
    assert (lat[1][8] - lat[1][0]) - (burst - iso) > 0.02e-9
