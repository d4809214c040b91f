"""Tests of tools/linkmeas.py on waveforms with known answers.

Synthetic records are written in ngspice's wrdata layout (wr_singlescale, wr_vecnames):
straight-line signals sampled on an irregular time grid. Each test states the answer it
expects from the construction; failure cases check the message names the right cause."""
import os
import random
import subprocess
import sys
from bisect import bisect_right
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import linkmeas  # noqa: E402
import mkpattern  # noqa: E402

NS = 1e-9
VDD = 1.8
T0, UI, TR = 20 * NS, 2 * NS, 100e-12
EN = [(0, VDD), (5 * NS, VDD), (5.1 * NS, 0), (10 * NS, 0), (10.1 * NS, VDD)]  # preset, then on

# PRBS7 typed independently of both tools: a[n] = a[n-7] xor a[n-6], first seven bits 1.
P7 = [1] * 7
while len(P7) < 127:
    P7.append(P7[-7] ^ P7[-6])


# Synthetic records -----------------------------------------------------------------------

def nrz(bits, delay=lambda k, d: 0.0, t0=T0, ui=UI, tr=TR, vhi=VDD):
    """Corners of an NRZ waveform low before t0; the edge at bit k (direction d = +1/-1)
    moved by delay(k, d)."""
    pts, level = [(0.0, 0.0)], 0
    for k, b in enumerate(bits):
        if b != level:
            tb = t0 + k * ui + delay(k, 1 if b else -1)
            pts += [(tb - tr / 2, level * vhi), (tb + tr / 2, b * vhi)]
            level = b
    return pts


def at(pts, t):
    i = bisect_right([p[0] for p in pts], t)
    if i == 0:
        return pts[0][1]
    if i == len(pts):
        return pts[-1][1]
    (ta, va), (tb, vb) = pts[i - 1], pts[i]
    return va + (vb - va) * (t - ta) / (tb - ta) if tb > ta else vb


def write_wave(path, t_end, signals, step=37e-12, seed=1):
    """signals: {column name: corners}. Time: every corner plus a jittered grid."""
    rng = random.Random(seed)
    times = {0.0, t_end}
    for pts in signals.values():
        times.update(t for t, _ in pts if 0 <= t <= t_end)
    t = 0.0
    while t < t_end:
        t += step * (0.3 + 1.4 * rng.random())
        if t < t_end:
            times.add(t)
    names = ["time"] + list(signals)
    with open(path, "w") as f:
        f.write(" " + " ".join("%-15s" % n for n in names) + "\n")
        for t in sorted(times):
            f.write(" " + " ".join("%.8e" % v for v in [t] + [at(p, t) for p in signals.values()]) + "\n")
    return path


def link_wave(tmp_path, bits=P7, out=None, t_end=None, din=None, en=EN, name="w.dat", ui=UI):
    din = din or nrz(bits, ui=ui)
    out = out if out is not None else nrz(bits, lambda k, d: 1.3 * NS, ui=ui)
    t_end = t_end or T0 + len(bits) * ui + 14 * NS
    return write_wave(tmp_path / name, t_end,
                      {"v(vdd)": [(0, VDD)], "v(din)": din, "v(rx_en)": en, "v(rxout)": out})


def run(*args, env=None):
    """The CLI as a bench's post runs it: (exit code, {figure: value}, stderr)."""
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "linkmeas.py"), *map(str, args)],
                          capture_output=True, text=True, env=env, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        assert name and value, "not a figure line: %r" % line
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def ok(*args, **kw):
    code, fig, err = run(*args, **kw)
    assert code == 0, err
    return fig


def fails(*args, says, **kw):
    code, fig, err = run(*args, **kw)
    assert code != 0, "expected a failure, got %r" % fig
    assert says.lower() in err.lower(), err
    return fig


# prbs ------------------------------------------------------------------------------------

def test_ideal_delayed_copy(tmp_path):
    f = link_wave(tmp_path)
    fig = ok("prbs", "--file", f)
    assert fig["errors"] == 0
    assert fig["bits_checked"] == 127
    assert fig["edges_checked"] == 64
    assert fig["ui_ns"] == pytest.approx(2.0, abs=1e-6)
    assert fig["latency_max_ns"] == pytest.approx(1.3, abs=1e-3)
    assert fig["latency_min_ns"] == pytest.approx(1.3, abs=1e-3)
    # Centre of the open eye, 1.3 to 3.3 ns, on the 10 ps grid.
    assert fig["sample_delay_ns"] == pytest.approx(2.3, abs=0.011)


def test_one_gigabit(tmp_path):
    f = link_wave(tmp_path, ui=1 * NS, out=nrz(P7, lambda k, d: 0.9 * NS, ui=1 * NS))
    fig = ok("prbs", "--file", f, "--ui-ns", 1)
    assert fig["errors"] == 0 and fig["bits_checked"] == 127
    assert fig["ui_ns"] == pytest.approx(1.0, abs=1e-6)
    assert fig["latency_max_ns"] == pytest.approx(0.9, abs=1e-3)


def test_one_flipped_bit_is_one_error(tmp_path):
    assert P7[8:11] == [0, 0, 0]
    bad = list(P7)
    bad[9] = 1
    f = link_wave(tmp_path, out=nrz(bad, lambda k, d: 1.3 * NS))
    fig = ok("prbs", "--file", f)
    assert fig["errors"] == 1
    assert fig["bits_checked"] == 127
    assert fig["latency_max_ns"] == pytest.approx(1.3, abs=1e-3)


def test_inverted_output(tmp_path):
    """rxout = not din, 1.3 ns late. At the aligned delay every bit is wrong (127); the BERT
    takes the best of the delays in 0..4 ns, one bit early or late, where rxout is wrong
    wherever a bit equals its neighbour: 63 of 127."""
    inv = [(t, VDD - v) for t, v in nrz(P7, lambda k, d: 1.3 * NS)]
    f = link_wave(tmp_path, out=inv)
    code, fig, err = run("prbs", "--file", f)
    assert code == 0, err
    assert fig["errors"] == 63
    assert "latency_max_ns" not in fig
    assert fig["edges_unmatched"] > 0
    # edges counts the unmatched edges on top, and fails.
    code, fig, err = run("edges", "--file", f)
    assert code != 0 and fig["errors"] > 63 and "no latency" in err


def test_no_output_at_all(tmp_path):
    f = link_wave(tmp_path, out=[(0, 0.0)])
    fig = ok("prbs", "--file", f)
    assert fig["errors"] == 64          # stuck low: wrong on each of the 64 ones
    assert fig["edges_unmatched"] == 64 and "latency_max_ns" not in fig


def test_unit_interval_twice_too_long(tmp_path):
    """The same PRBS sent at 4 ns a bit: measured as 4 ns (not 2), and refused when 2 ns
    is asked for."""
    f = link_wave(tmp_path, ui=4 * NS, out=nrz(P7, lambda k, d: 1.3 * NS, ui=4 * NS))
    fig = ok("prbs", "--file", f)
    assert fig["ui_ns"] == pytest.approx(4.0, abs=1e-6)
    assert fig["latency_max_ns"] == pytest.approx(1.3, abs=1e-3)
    fails("prbs", "--file", f, "--ui-ns", 2, says="not 2 ns")


def test_spacing_not_a_whole_multiple(tmp_path):
    """One din run stretched by half a bit: the spacings are no longer whole multiples."""
    din = nrz(P7, lambda k, d: 1.0 * NS if k >= 13 else 0.0)
    f = link_wave(tmp_path, din=din)
    fails("prbs", "--file", f, says="not a whole multiple")


def test_output_at_half_rate_is_not_a_pass(tmp_path):
    """rxout carrying the PRBS at 4 ns a bit against din at 2 ns: errors, never zero."""
    f = link_wave(tmp_path, out=nrz(P7, lambda k, d: 1.3 * NS, ui=4 * NS),
                  t_end=T0 + 127 * 4 * NS + 10 * NS)
    code, fig, err = run("prbs", "--file", f)
    assert code == 0, err
    assert fig["errors"] > 10 and "latency_max_ns" not in fig


@pytest.mark.parametrize("rise,fall", [(1.0, 1.5), (1.5, 1.0)])
def test_rise_and_fall_latency_on_the_right_edge(tmp_path, rise, fall):
    f = link_wave(tmp_path, out=nrz(P7, lambda k, d: (rise if d > 0 else fall) * NS))
    fig = ok("prbs", "--file", f)
    assert fig["errors"] == 0
    assert fig["latency_max_ns"] == pytest.approx(max(rise, fall), abs=1e-3)
    assert fig["latency_min_ns"] == pytest.approx(min(rise, fall), abs=1e-3)
    bits = mkpattern.edges_bits()
    f = link_wave(tmp_path, bits=bits, out=nrz(bits, lambda k, d: (rise if d > 0 else fall) * NS),
                  name="e.dat")
    fig = ok("edges", "--file", f)
    assert fig["errors"] == 0
    assert fig["latency_rise_ns"] == pytest.approx(rise, abs=1e-3)
    assert fig["latency_fall_ns"] == pytest.approx(fall, abs=1e-3)
    assert fig["latency_ns"] == pytest.approx(max(rise, fall), abs=1e-3)


@pytest.mark.parametrize("slow_first", [True, False])
def test_slowest_edge_picked_in_both_orders(tmp_path, slow_first):
    """One edge 1.7 ns late among edges 1.1 ns late: first in the pattern, or last."""
    bits = mkpattern.edges_bits()
    ks = [k for k in range(len(bits)) if bits[k] != (bits[k - 1] if k else 0)]
    slow = ks[0] if slow_first else ks[-1]
    f = link_wave(tmp_path, bits=bits, out=nrz(bits, lambda k, d: (1.7 if k == slow else 1.1) * NS))
    fig = ok("edges", "--file", f)
    assert fig["errors"] == 0
    assert fig["latency_ns"] == pytest.approx(1.7, abs=1e-3)
    slow_dir = "rise" if bits[slow] else "fall"
    other = "fall" if slow_dir == "rise" else "rise"
    assert fig["latency_%s_ns" % slow_dir] == pytest.approx(1.7, abs=1e-3)
    assert fig["latency_%s_ns" % other] == pytest.approx(1.1, abs=1e-3)
    ks = [k for k in range(127) if P7[k] != (P7[k - 1] if k else 0)]
    slow = ks[0] if slow_first else ks[-1]
    f = link_wave(tmp_path, out=nrz(P7, lambda k, d: (1.7 if k == slow else 1.1) * NS), name="p.dat")
    fig = ok("prbs", "--file", f)
    assert fig["errors"] == 0
    assert fig["latency_max_ns"] == pytest.approx(1.7, abs=1e-3)
    assert fig["latency_min_ns"] == pytest.approx(1.1, abs=1e-3)


def test_prbs9(tmp_path):
    p9 = [1] * 9
    while len(p9) < 511:
        p9.append(p9[-9] ^ p9[-5])
    f = link_wave(tmp_path, bits=p9, out=nrz(p9, lambda k, d: 1.2 * NS))
    fig = ok("prbs", "--file", f, "--pattern", "prbs9")
    assert fig["errors"] == 0 and fig["bits_checked"] == 511
    fails("prbs", "--file", f, says="does not carry prbs7")


def test_wrong_pattern_on_din(tmp_path):
    bits = mkpattern.edges_bits()
    f = link_wave(tmp_path, bits=bits, out=nrz(bits, lambda k, d: 1.2 * NS))
    fails("prbs", "--file", f, says="does not carry prbs7")
    ok("edges", "--file", f, "--pattern", "edges")
    fails("edges", "--file", f, "--pattern", "prbs7", says="does not carry prbs7")


# edges -----------------------------------------------------------------------------------

def test_edges_counts_and_bits(tmp_path):
    bits = mkpattern.edges_bits()
    t_end = T0 + len(bits) * UI + 14 * NS
    f = link_wave(tmp_path, bits=bits, out=nrz(bits, lambda k, d: 1.2 * NS), t_end=t_end)
    fig = ok("edges", "--file", f, "--pattern", "edges")
    assert fig["errors"] == 0
    assert fig["edges_checked"] == sum(1 for k in range(len(bits)) if bits[k] != (bits[k - 1] if k else 0))
    # Every bit whose samples (up to 4 ns late) lie in the record: the 116 bits and 6 held
    # zeros (14 ns of record after the last bit's start, less 4 ns of delay search).
    assert fig["bits_checked"] == len(bits) + 6
    assert fig["latency_ns"] == pytest.approx(1.2, abs=1e-3)


def test_edges_missed_pulse_pair_fails_without_latency(tmp_path):
    """rxout ignores the lone 1 of 0110: two bit errors, two unmatched edges, no latency,
    non-zero exit."""
    bits = mkpattern.edges_bits()
    lone = "".join(map(str, bits)).index("0110") + 1
    seen = list(bits)
    seen[lone] = seen[lone + 1] = 0
    f = link_wave(tmp_path, bits=bits, out=nrz(seen, lambda k, d: 1.2 * NS))
    code, fig, err = run("edges", "--file", f)
    assert code != 0
    assert fig["errors"] == 4
    assert fig["edges_unmatched"] == 2
    assert not any(k.startswith("latency") for k in fig)
    assert "no latency" in err


def test_edges_latency_beyond_window_is_unmatched(tmp_path):
    bits = mkpattern.edges_bits()
    f = link_wave(tmp_path, bits=bits, out=nrz(bits, lambda k, d: 1.2 * NS))
    code, fig, err = run("edges", "--file", f, "--max-delay-ns", 1.0)
    assert code != 0 and fig["edges_unmatched"] == fig["edges_checked"]


def test_edges_needs_both_directions(tmp_path):
    bits = [1] * 20
    f = link_wave(tmp_path, bits=bits, out=nrz(bits, lambda k, d: 1.2 * NS))
    fails("edges", "--file", f, says="edges after the enable")


# Inputs that must fail -------------------------------------------------------------------

@pytest.mark.parametrize("case,says", [
    ("garbled_number.dat", "not a number"),
    ("short_row.dat", "fields"),
    ("no_header.dat", "no line of vector names"),
    ("time_back.dat", "time goes back"),
    ("nan_value.dat", "not a finite number"),
    ("no_time.dat", "not time"),
    ("header_only.dat", "rows of data"),
    ("empty.dat", "empty"),
])
@pytest.mark.parametrize("mode", ["prbs", "edges", "pulses"])
def test_garbled_files_fail(case, says, mode):
    extra = ["--stim", "v(din)", "--name", "x"] if mode == "pulses" else []
    fails(mode, "--file", CASES / case, *extra, says=says)


@pytest.mark.parametrize("mode", ["prbs", "edges"])
def test_missing_file_fails(tmp_path, mode):
    fails(mode, "--file", tmp_path / "nothing.dat", says="cannot read")


@pytest.mark.parametrize("col", ["--din", "--en", "--out"])
def test_missing_column_fails(tmp_path, col):
    f = link_wave(tmp_path)
    fails("prbs", "--file", f, col, "v(nowhere)", says="no column v(nowhere)")


def test_missing_supply_column_fails_and_vdd_option_serves(tmp_path):
    f = write_wave(tmp_path / "w.dat", T0 + 127 * UI + 14 * NS,
                   {"v(din)": nrz(P7), "v(rx_en)": EN, "v(rxout)": nrz(P7, lambda k, d: NS)})
    fails("prbs", "--file", f, says="no column v(vdd)")
    assert ok("prbs", "--file", f, "--vdd", 1.8)["errors"] == 0


def test_column_names_with_and_without_v(tmp_path):
    f = link_wave(tmp_path)
    fig = ok("prbs", "--file", f, "--din", "din", "--en", "RX_EN", "--out", "rxout", "--supply", "vdd")
    assert fig["errors"] == 0


def test_garbled_line_inside_a_real_record(tmp_path):
    f = link_wave(tmp_path)
    lines = f.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e-", "x-", 1)
    f.write_text("\n".join(lines) + "\n")
    fails("prbs", "--file", f, says="not a number")


def test_truncated_record(tmp_path):
    """The record stops 2 ns after the last bit's start: 4 ns of delay search does not fit."""
    f = link_wave(tmp_path, t_end=T0 + 126 * UI + 2 * NS)
    fails("prbs", "--file", f, says="did not run long enough")
    # A file cut in the middle of a row is garbled, not short.
    g = link_wave(tmp_path, name="cut.dat")
    text = g.read_text()
    g.write_text(text[: len(text) // 2 + 7])
    fails("prbs", "--file", g, says="fields")


def test_few_bits_is_a_failure_not_zero_errors(tmp_path):
    """Only the first 60 bits of PRBS7 sent, then din holds: never 'errors = 0'."""
    f = link_wave(tmp_path, bits=P7[:60], out=nrz(P7[:60], lambda k, d: NS))
    code, fig, err = run("prbs", "--file", f)
    assert code != 0 and "errors" not in fig


def test_no_enable_edge(tmp_path):
    f = link_wave(tmp_path, en=[(0, VDD)])
    fails("prbs", "--file", f, says="no rising edge")
    fails("edges", "--file", f, says="no rising edge")


def test_enable_that_only_falls_is_no_enable(tmp_path):
    """rx_en high from the start and switched off: the receiver never turns on."""
    f = link_wave(tmp_path, en=[(0, VDD), (5 * NS, VDD), (5.1 * NS, 0)])
    fails("prbs", "--file", f, says="no rising edge")


def test_duty_cycle_distortion_on_din(tmp_path):
    """din's falling edges 60 ps late (3% of a UI, inside the spacing tolerance; the first
    edge, a rise, sets the bit grid): bits are read mid-bit, so the pattern still decodes;
    rxout copies din 1.3 ns later."""
    late = lambda k, d: 60e-12 if d < 0 else 0.0
    din = nrz(P7, late)
    f = link_wave(tmp_path, din=din, out=nrz(P7, lambda k, d: late(k, d) + 1.3 * NS))
    fig = ok("prbs", "--file", f)
    assert fig["errors"] == 0 and fig["bits_checked"] == 127
    assert fig["latency_max_ns"] == pytest.approx(1.3, abs=1e-3)
    assert fig["latency_min_ns"] == pytest.approx(1.3, abs=1e-3)
    # The eye at rxout is open from 1.36 to 3.3 ns after each boundary: sampled in its middle.
    assert fig["sample_delay_ns"] == pytest.approx(2.33, abs=0.011)


@pytest.mark.parametrize("skew_ps", [60, -60])
def test_rise_fall_skew_on_the_edges_pattern(tmp_path, skew_ps):
    """The edges pattern with din's rising edges skew_ps late (a driver slower on one edge,
    as the standard cell is at the slow corner): long runs (8 and 40 bits) next to the
    1010 burst bias a plain slope fit, but the skew is fitted apart, so the UI is exact,
    every spacing is a whole multiple and nothing is refused."""
    bits = mkpattern.edges_bits()
    skew = skew_ps * 1e-12
    late = lambda k, d: skew if d > 0 else 0.0
    t_end = T0 + len(bits) * UI + 14 * NS
    din = nrz(bits, late)
    f = link_wave(tmp_path, bits=bits, din=din, t_end=t_end,
                  out=nrz(bits, lambda k, d: late(k, d) + 1.2 * NS))
    fig = ok("edges", "--file", f, "--pattern", "edges")
    assert fig["errors"] == 0
    assert fig["ui_ns"] == pytest.approx(2.0, abs=1e-4)
    assert fig["latency_ns"] == pytest.approx(1.2, abs=1e-3)


def test_unit_interval_fit_separates_skew():
    """Direct: edges at k UI, rising ones 0.1 ns late; the fit returns UI and no refusal."""
    k = [0, 8, 16, 20, 22, 24, 25, 26, 27, 67]
    dirs = [1 if i % 2 == 0 else -1 for i in range(len(k))]
    t = [x * 2e-9 + (1e-10 if d > 0 else 0.0) for x, d in zip(k, dirs)]
    assert linkmeas.unit_interval(t, dirs) == pytest.approx(2e-9, rel=1e-9)


def test_enable_falling_inside_the_span(tmp_path):
    en = EN + [(150 * NS, VDD), (150.1 * NS, 0)]
    f = link_wave(tmp_path, en=en)
    fails("prbs", "--file", f, says="inside the checked span")


def test_din_before_enable_is_ignored(tmp_path):
    """Edges before rx_en rises do not count; data starting after it does."""
    din = [(0, 0), (1 * NS, 0), (1.1 * NS, VDD), (3 * NS, VDD), (3.1 * NS, 0)] + nrz(P7)[1:]
    f = link_wave(tmp_path, din=din)
    assert ok("prbs", "--file", f)["bits_checked"] == 127


def test_relative_file_is_taken_in_signoff_dir(tmp_path):
    link_wave(tmp_path, name="link_prbs.dat")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert ok("prbs", "--file", "link_prbs.dat", env=env)["errors"] == 0
    env.pop("SIGNOFF_DIR")
    fails("prbs", "--file", "link_prbs.dat", env=env, says="cannot read")


# pulses ----------------------------------------------------------------------------------

AMP, WIDTH, PTR = 30e-3, 0.6 * NS, 0.1 * NS


def pulse_starts(t0=T0, ui=UI):
    starts, t = [t0], t0
    for kind, v in mkpattern.pulse_gaps():
        t += v * ui if kind == "ui" else v
        starts.append(t)
    return starts


def emf(starts, signs, amp=AMP, width=WIDTH, tr=PTR, offset=0.0):
    pts = [(0.0, offset)]
    for s, sg in zip(starts, signs):
        pts += [(s, offset), (s + tr, offset + sg * amp), (s + width, offset + sg * amp),
                (s + width + tr, offset)]
    return pts


def latch(starts, signs, lat=1.0 * NS, skip=(), glitch=None, invert=False):
    """rxout: set to each pulse's sign lat after its start; skip lists pulses it misses;
    glitch is a time where it flips for 200 ps."""
    pts, level = [(0.0, 0.0)], 0
    events = [(s + lat, 1 if sg > 0 else 0) for i, (s, sg) in enumerate(zip(starts, signs)) if i not in skip]
    if glitch is not None:
        events.append((glitch, None))
        events.sort()
    for t, new in events:
        if new is None:
            pts += [(t - 0.05 * NS, level * VDD), (t + 0.05 * NS, (1 - level) * VDD),
                    (t + 0.15 * NS, (1 - level) * VDD), (t + 0.25 * NS, level * VDD)]
        elif new != level:
            pts += [(t - 0.05 * NS, level * VDD), (t + 0.05 * NS, new * VDD)]
            level = new
    if invert:
        pts = [(t, VDD - v) for t, v in pts]
    return pts


def pulse_wave(tmp_path, starts=None, signs=None, out=None, stim=None, tail=20 * NS, name="p.dat"):
    starts = starts or pulse_starts()
    signs = signs or [1 if i % 2 == 0 else -1 for i in range(len(starts))]
    stim = stim or emf(starts, signs)
    out = out or latch(starts, signs)
    return write_wave(tmp_path / name, starts[-1] + WIDTH + PTR + tail,
                      {"v(vdd)": [(0, VDD)], "v(sp,sn)": stim, "v(rxout)": out}, step=97e-12)


def pulses(f, *extra):
    return run("pulses", "--file", f, "--stim", "v(sp,sn)", "--out", "rxout", "--name", "errors_30mv", *extra)


def test_pulses_ideal(tmp_path):
    f = pulse_wave(tmp_path)
    code, fig, err = pulses(f, "--gap-check")
    assert code == 0, err
    assert fig["errors_30mv"] == 0 and fig["errors_30mv_checked"] == 32
    # rxout switches 1.0 ns after each pulse's foot, 0.95 ns after its half-maximum start.
    assert fig["errors_30mv_delay_max_ns"] == pytest.approx(0.95, abs=1e-3)
    assert fig["errors_30mv_delay_min_ns"] == pytest.approx(0.95, abs=1e-3)


@pytest.mark.parametrize("slow", [0, 31])
def test_pulses_slowest_delay_in_both_orders(tmp_path, slow):
    """One pulse answered 1.6 ns after its foot, the rest 1.0 ns: first pulse, or last."""
    starts = pulse_starts()
    signs = [1 if i % 2 == 0 else -1 for i in range(32)]
    out = latch([s + (0.6 * NS if i == slow else 0) for i, s in enumerate(starts)], signs)
    code, fig, err = pulses(pulse_wave(tmp_path, out=out))
    assert code == 0 and fig["errors_30mv"] == 0
    assert fig["errors_30mv_delay_max_ns"] == pytest.approx(1.55, abs=1e-3)
    assert fig["errors_30mv_delay_min_ns"] == pytest.approx(0.95, abs=1e-3)


def test_pulses_one_missed(tmp_path):
    starts = pulse_starts()
    signs = [1 if i % 2 == 0 else -1 for i in range(32)]
    f = pulse_wave(tmp_path, out=latch(starts, signs, skip={4}))
    code, fig, err = pulses(f)
    assert code == 0 and fig["errors_30mv"] == 1
    assert "errors_30mv_delay_max_ns" not in fig and "no delay" in err


def test_pulses_last_missed_is_caught_at_the_record_end(tmp_path):
    starts = pulse_starts()
    signs = [1 if i % 2 == 0 else -1 for i in range(32)]
    f = pulse_wave(tmp_path, out=latch(starts, signs, skip={31}))
    assert pulses(f)[1]["errors_30mv"] == 1


@pytest.mark.parametrize("where", [23, 29])
def test_pulses_glitch_in_a_long_gap(tmp_path, where):
    """rxout flips and flips back in the middle of a 300 ns gap: the end state is right but
    the interval holds three edges."""
    starts = pulse_starts()
    signs = [1 if i % 2 == 0 else -1 for i in range(32)]
    f = pulse_wave(tmp_path, out=latch(starts, signs, glitch=starts[where] + 150 * NS))
    assert pulses(f)[1]["errors_30mv"] == 1


def test_pulses_inverted_output(tmp_path):
    starts = pulse_starts()
    signs = [1 if i % 2 == 0 else -1 for i in range(32)]
    f = pulse_wave(tmp_path, out=latch(starts, signs, invert=True))
    assert pulses(f)[1]["errors_30mv"] == 32


def test_pulses_sign_of_the_stimulus_matters(tmp_path):
    """An EMF of the opposite polarity against the same rxout: every pulse is wrong, and the
    pattern check refuses the stimulus."""
    starts = pulse_starts()
    signs = [1 if i % 2 == 0 else -1 for i in range(32)]
    f = pulse_wave(tmp_path, stim=emf(starts, [-s for s in signs]), out=latch(starts, signs))
    assert pulses(f)[1]["errors_30mv"] == 32
    code, fig, err = pulses(f, "--gap-check")
    assert code != 0 and "alternate from +" in err


def test_pulses_gap_check_catches_a_wrong_gap(tmp_path):
    starts = pulse_starts()
    starts[5:] = [s + UI for s in starts[5:]]
    f = pulse_wave(tmp_path, starts=starts)
    assert pulses(f)[1]["errors_30mv"] == 0
    code, fig, err = pulses(f, "--gap-check")
    assert code != 0 and "gap 5" in err
    code, fig, err = pulses(pulse_wave(tmp_path, starts=pulse_starts()[:31], name="q.dat"), "--gap-check")
    assert code != 0 and "31 pulses" in err


def test_pulses_gap_check_at_1ns_ui(tmp_path):
    starts = pulse_starts(ui=1 * NS)
    f = pulse_wave(tmp_path, starts=starts)
    code, fig, err = pulses(f, "--gap-check", "--ui-ns", 1)
    assert code == 0, err
    code, fig, err = pulses(f, "--gap-check", "--ui-ns", 2)
    assert code != 0 and "not 2 ns" in err


def test_pulses_constant_or_missing_stimulus(tmp_path):
    f = pulse_wave(tmp_path, stim=[(0, 0.0)])
    code, fig, err = pulses(f)
    assert code != 0 and "constant" in err and not fig
    f = pulse_wave(tmp_path, stim=[(0, 0.02)], name="c.dat")
    assert pulses(f)[0] != 0
    code, fig, err = run("pulses", "--file", f, "--stim", "v(p,n)", "--out", "rxout", "--name", "x")
    assert code != 0 and "no column v(p,n)" in err


def test_pulses_offset_column_is_refused(tmp_path):
    """A single-ended pin voltage (pulses on a 1.08 V common mode) is not an EMF."""
    starts = pulse_starts()
    signs = [1 if i % 2 == 0 else -1 for i in range(32)]
    f = pulse_wave(tmp_path, stim=emf(starts, signs, offset=1.08))
    code, fig, err = pulses(f)
    assert code != 0 and "not at zero" in err


def test_pulses_cut_by_the_record_end(tmp_path):
    f = pulse_wave(tmp_path, tail=-0.3 * NS)
    code, fig, err = pulses(f)
    assert code != 0 and not fig


def test_pulses_missing_output_column(tmp_path):
    f = pulse_wave(tmp_path)
    code, fig, err = run("pulses", "--file", f, "--stim", "v(sp,sn)", "--out", "v(rx)", "--name", "x")
    assert code != 0 and "no column v(rx)" in err


# The measurement's own pattern generator ---------------------------------------------------

def test_checker_prbs_is_the_typed_recurrence():
    assert linkmeas.prbs("prbs7") == P7
    p9 = [1] * 9
    while len(p9) < 511:
        p9.append(p9[-9] ^ p9[-5])
    assert linkmeas.prbs("prbs9") == p9
    p15 = [1] * 15
    while len(p15) < 32767:
        p15.append(p15[-15] ^ p15[-14])
    assert linkmeas.prbs("prbs15") == p15


# hold ------------------------------------------------------------------------------------
# A short NRZ pattern; before each din edge the decision input sits a known distance from its
# threshold (r at 0.9 V), and the differential input at a known value, each set 0.5 ns after
# the previous edge. Positive margins hold: below r before a rising edge, above it before a
# falling one.

HB = [1, 1, 0, 1, 0, 0, 1, 0]          # edges: rise 0, fall 2, rise 3, fall 4, rise 6, fall 7
R_LEVEL = 0.9


def hold_edges(bits=HB):
    level, out = 0, []
    for k, b in enumerate(bits):
        if b != level:
            out.append((T0 + k * UI, 1 if b else -1))
            level = b
    return out


def held_steps(values, edges, base):
    """Corners: values[j] (V) from 0.5 ns after edge j-1 (from 0 for j = 0) to edge j."""
    pts = [(0.0, base + values[0])]
    for j in range(1, len(values)):
        tj = edges[j - 1][0] + 0.5 * NS
        pts += [(tj, base + values[j - 1]), (tj + 0.1 * NS, base + values[j])]
    return pts


def hold_wave(tmp_path, margins_mv, gaps_mv, bits=HB, enl=None, extra=None, name="h.dat"):
    edges = hold_edges(bits)
    assert len(margins_mv) == len(gaps_mv) == len(edges)
    # in - ref = -margin before a rising edge (0 held), +margin before a falling one (1 held);
    # pos - neg likewise signed toward the held state.
    sin = [(-m if d > 0 else m) * 1e-3 for m, (_, d) in zip(margins_mv, edges)]
    cd = [(-g if d > 0 else g) * 1e-3 for g, (_, d) in zip(gaps_mv, edges)]
    sig = {"v(vdd)": [(0, VDD)], "v(din)": nrz(bits), "v(rx_en)": EN,
           "hsin": held_steps(sin, edges, R_LEVEL), "hr": [(0, R_LEVEL)],
           "hcp": held_steps([x / 2 for x in cd], edges, 0.8),
           "hcn": held_steps([-x / 2 for x in cd], edges, 0.8)}
    if enl is not None:
        sig["henl"] = enl
    sig.update(extra or {})
    return write_wave(tmp_path / name, T0 + len(bits) * UI + 4 * NS, sig)


HOLD = ["--in", "hsin", "--ref", "hr", "--pos", "hcp", "--neg", "hcn"]


def test_hold_known_answer(tmp_path):
    # rises carry 80, 30, 70 mV; falls 50, 60, 45 mV; the input's gap values 8, -5, 3, 2, 4, 6.
    f = hold_wave(tmp_path, [80, 50, 30, 60, 70, 45], [8, -5, 3, 2, 4, 6])
    fig = ok("hold", "--file", f, *HOLD)
    assert fig["hold_edges"] == 6
    assert fig["hold_margin_0_mv"] == pytest.approx(30, abs=1e-3)
    assert fig["hold_margin_1_mv"] == pytest.approx(45, abs=1e-3)
    assert fig["hold_margin_mv"] == pytest.approx(30, abs=1e-3)
    assert fig["gap_in_mv"] == pytest.approx(-5, abs=1e-3)


@pytest.mark.parametrize("first", [True, False])
def test_hold_least_picked_in_both_orders(tmp_path, first):
    m = [90, 90, 90, 90, 90, 90]
    m[0 if first else 4] = 12            # a rising edge, first or late
    m[1 if first else 5] = 17            # a falling edge, first or last
    fig = ok("hold", "--file", hold_wave(tmp_path, m, [1] * 6), *HOLD)
    assert (fig["hold_margin_0_mv"], fig["hold_margin_1_mv"]) == (pytest.approx(12, abs=1e-3),
                                                                  pytest.approx(17, abs=1e-3))
    assert fig["hold_margin_mv"] == pytest.approx(12, abs=1e-3)


def test_hold_states_are_not_swapped(tmp_path):
    # 0 held with 100 mV everywhere, 1 held with 10 mV: swapping the edge directions would print
    # 10 and 100.
    fig = ok("hold", "--file", hold_wave(tmp_path, [100, 10] * 3, [0] * 6), *HOLD)
    assert fig["hold_margin_0_mv"] == pytest.approx(100, abs=1e-3)
    assert fig["hold_margin_1_mv"] == pytest.approx(10, abs=1e-3)


def test_hold_input_on_the_wrong_side_is_negative(tmp_path):
    # Before the second falling edge the input sits 20 mV below the threshold while 1 is held.
    fig = ok("hold", "--file", hold_wave(tmp_path, [50, 50, 50, -20, 50, 50], [0] * 6), *HOLD)
    assert fig["hold_margin_1_mv"] == pytest.approx(-20, abs=1e-3)
    assert fig["hold_margin_mv"] == pytest.approx(-20, abs=1e-3)


def test_hold_needs_both_directions(tmp_path):
    bits = [0, 0, 1, 1, 1, 1, 1, 1]      # one rising edge only
    f = hold_wave(tmp_path, [40], [0], bits=bits)
    fails("hold", "--file", f, *HOLD, says="needs a rising and a falling edge")


@pytest.mark.parametrize("col", ["--in", "--ref", "--pos", "--neg", "--din", "--en"])
def test_hold_missing_column_fails(tmp_path, col):
    f = hold_wave(tmp_path, [50] * 6, [0] * 6)
    args = HOLD + ["--din", "v(din)", "--en", "v(rx_en)"]
    args[args.index(col) + 1] = "nowhere"
    fails("hold", "--file", f, *args, says="no column nowhere")


def test_hold_release_figures(tmp_path):
    # enl rises at 15 ns (after the enable at 10 ns); for 3 ns after it the decision input sits
    # 12 mV above its level 1 ns before the first din edge, and cp - cn blips by 0.8 mV; 1 ns
    # before that edge cp - cn is 0.3 mV, set by the first gap value.
    t_rel = 15 * NS
    edges = hold_edges()
    base = R_LEVEL - 0.050                   # the first edge rises: 50 mV below r
    sin = [(0, base), (t_rel, base), (t_rel + 0.01 * NS, base + 0.012),
           (t_rel + 3 * NS, base + 0.012), (t_rel + 3.01 * NS, base)]
    sin += held_steps([-0.050, 0.050, -0.050, 0.050, -0.050, 0.050], edges, R_LEVEL)[1:]
    cp = [(0, 0.8 - 0.00015), (t_rel + 1 * NS, 0.8 - 0.00015), (t_rel + 1.1 * NS, 0.8 + 0.00095),
          (t_rel + 1.2 * NS, 0.8 - 0.00015)]       # cn sits at 0.8 + 0.15 mV: blip of +0.8 mV
    f = hold_wave(tmp_path, [50] * 6, [0] * 6, enl=[(0, 0), (t_rel, 0), (t_rel + 0.1 * NS, VDD)],
                  extra={"hsin": sin, "hcp": cp, "hcn": [(0, 0.8 + 0.00015)]})
    fig = ok("hold", "--file", f, *HOLD, "--enl", "henl")
    assert fig["release_sin_mv"] == pytest.approx(12, abs=0.01)
    assert fig["release_settle_ns"] == pytest.approx(3 - 0.05, abs=0.1)  # last sample > 5 mV
    assert fig["release_cpcn_mv"] == pytest.approx(0.8, abs=0.05)
    assert fig["cpcn_data_mv"] == pytest.approx(-0.3, abs=1e-3)


def test_hold_release_must_come_before_data(tmp_path):
    late = T0 + 3 * UI                      # enl rises after the first din edge
    f = hold_wave(tmp_path, [50] * 6, [0] * 6, enl=[(0, 0), (late, 0), (late + 0.1 * NS, VDD)])
    fails("hold", "--file", f, *HOLD, "--enl", "henl", says="no release")
    f = hold_wave(tmp_path, [50] * 6, [0] * 6, enl=[(0, 0)], name="never.dat")
    fails("hold", "--file", f, *HOLD, "--enl", "henl", says="no release")
    just = T0 - 0.5 * NS                    # within 1 ns of the first din edge
    f = hold_wave(tmp_path, [50] * 6, [0] * 6, enl=[(0, 0), (just, 0), (just + 0.01 * NS, VDD)],
                  name="just.dat")
    fails("hold", "--file", f, *HOLD, "--enl", "henl", says="no release window")


# wake ------------------------------------------------------------------------------------
# From a cold start: the enable rises at 10 ns, the first din edge comes at 300 ns; each
# readiness condition turns true at a time of the test's choosing.

W_EN = [(0, 0), (10 * NS, 0), (10.1 * NS, VDD)]
W_T0 = 300 * NS
WAKE = ["--in", "wsin", "--ref", "wr", "--pos", "wcp", "--neg", "wcn", "--vcm", "wvcm",
        "--enl", "wenl"]


def step_at(t, before, after, tr=0.1 * NS):
    return [(0, before), (t, before), (t + tr, after)]


def wake_wave(tmp_path, vcm_t=100 * NS, enl_t=110 * NS, cp_t=60 * NS, r_t=40 * NS, sin_t=50 * NS,
              vcm_end=0.6 * VDD, r_drift=0.0, name="k.dat"):
    sig = {"v(vdd)": [(0, VDD)], "v(din)": nrz([1, 0, 1, 1], t0=W_T0), "v(rx_en)": W_EN,
           # vcm climbs from 0 to 0.55 vdd at vcm_t, then on to its end level 60 ns later
           "wvcm": [(0, 0), (10 * NS, 0), (vcm_t, 0.55 * VDD), (vcm_t + 60 * NS, vcm_end)],
           "wenl": step_at(enl_t, 0, VDD),
           # cp - cn is 30 mV until cp_t; r and sin come down from vdd to their levels
           "wcp": step_at(cp_t, 0.815, 0.8), "wcn": [(0, 0.785), (cp_t, 0.785), (cp_t + 0.1 * NS, 0.8)],
           "wr": step_at(r_t, VDD, 0.9) + [(W_T0 - 60 * NS, 0.9), (W_T0, 0.9 + r_drift)],
           "wsin": step_at(sin_t, VDD, 0.75)}
    return write_wave(tmp_path / name, W_T0 + 4 * UI + 4 * NS, sig)


@pytest.mark.parametrize("last,when", [("vcm_t", 230), ("enl_t", 200), ("cp_t", 180),
                                        ("r_t", 170), ("sin_t", 210)])
def test_wake_each_condition_can_be_the_last(tmp_path, last, when):
    kw = {last: when * NS}
    fig = ok("wake", "--file", wake_wave(tmp_path, **kw), *WAKE)
    # ready at the end of the last condition's 0.1 ns step (vcm: where its ramp crosses)
    want = when - 10.05 + (0 if last == "vcm_t" else 0.1)
    assert fig["wake_ns"] == pytest.approx(want, abs=0.1)
    assert fig["vcm_end_v"] == pytest.approx(0.6 * VDD, abs=1e-6)


def test_wake_in_ns_not_seconds(tmp_path):
    fig = ok("wake", "--file", wake_wave(tmp_path), *WAKE)
    assert fig["wake_ns"] == pytest.approx(110 - 10.05 + 0.1, abs=0.1)   # enl is last


def test_wake_not_ready_prints_no_wake(tmp_path):
    # vcm stops at 0.5 vdd: never ready. The run's other figures stand; wake_ns is absent.
    code, fig, err = run("wake", "--file", wake_wave(tmp_path, vcm_end=0.5 * VDD, vcm_t=500 * NS),
                         *WAKE)
    assert code == 0 and "wake_ns" not in fig and "not ready" in err


def test_wake_drift_prints_no_wake(tmp_path):
    code, fig, err = run("wake", "--file", wake_wave(tmp_path, r_drift=0.004), *WAKE)
    assert code == 0 and "wake_ns" not in fig and "still moves" in err


def test_wake_needs_a_data_edge(tmp_path):
    f = write_wave(tmp_path / "n.dat", 400 * NS,
                   {"v(vdd)": [(0, VDD)], "v(din)": [(0, 0)], "v(rx_en)": W_EN, "wvcm": [(0, 1)],
                    "wenl": [(0, VDD)], "wcp": [(0, 0.8)], "wcn": [(0, 0.8)], "wr": [(0, 0.9)],
                    "wsin": [(0, 0.8)]})
    fails("wake", "--file", f, *WAKE, says="no edge after the enable")


@pytest.mark.parametrize("col", ["--vcm", "--enl", "--in", "--ref"])
def test_wake_missing_column_fails(tmp_path, col):
    args = list(WAKE)
    args[args.index(col) + 1] = "nowhere"
    fails("wake", "--file", wake_wave(tmp_path), *args, says="no column nowhere")


@pytest.mark.parametrize("case,says", [("garbled_number.dat", "not a number"),
                                       ("no_header.dat", "no line of vector names"),
                                       ("empty.dat", "empty")])
@pytest.mark.parametrize("mode,args", [("hold", HOLD), ("wake", WAKE)])
def test_hold_and_wake_garbled_files_fail(case, says, mode, args):
    fails(mode, "--file", CASES / case, *args, says=says)
