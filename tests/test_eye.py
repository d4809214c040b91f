"""Tests of `linkmeas.py eye` on records in the model's layout (and one as a transistor bench
writes it), with known answers.

The model writes din, rx_en, rxout and vdd as 0 or vdd, one row pair at each event: the
levels just before it at t and the levels after it at t + 1 fs. The records here are written
the same way, with a 511-bit PRBS9 at 2 ns a bit from 20 ns, rx_en low at the start and
rising at 10 ns, and rxout a copy of din whose every edge is moved by a chosen delay. Each
test states the width it expects from that construction."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import linkmeas  # noqa: E402

NS = 1e-9
VDD = 1.8
T0, UI, T_EN = 20 * NS, 2 * NS, 10 * NS
FS = 1e-15

# PRBS9 typed independently of the tools: a[n] = a[n-9] xor a[n-5], first nine bits 1.
P9 = [1] * 9
while len(P9) < 511:
    P9.append(P9[-9] ^ P9[-5])
EDGES = [k for k in range(511) if P9[k] != (P9[k - 1] if k else 0)]   # bits where din moves


# Records in the model's layout ---------------------------------------------------------

def steps(bits, delay=lambda n, d: 0.0, t0=T0, ui=UI):
    """A logic signal low before t0 carrying bits: its events [(time, level)]. Edge n (in
    order, direction d = +1/-1) is moved by delay(n, d)."""
    ev, level, n = [], 0, 0
    for k, b in enumerate(bits):
        if b != level:
            ev.append((t0 + k * ui + delay(n, 1 if b else -1), b))
            level, n = b, n + 1
    return ev


def write_record(path, signals, t_end=None, order=("v(din)", "v(rx_en)", "v(rxout)")):
    """signals: {column: (level at 0, events)}. Rows: time 0, then at each event the levels
    just before it (t) and after it (t + 1 fs), then the record's end; v(vdd) last."""
    t_end = t_end if t_end is not None else T0 + 511 * UI + 10 * NS
    cols = [c for c in order if c in signals]
    times = sorted({t for c in cols for t, _ in signals[c][1]})

    def levels(t, after):
        row = []
        for c in cols:
            lv = signals[c][0]
            for te, v in signals[c][1]:
                if te < t or (after and te == t):
                    lv = v
            row.append(lv * VDD)
        return row + [VDD]

    rows = [[0.0] + levels(0.0, False)]
    for t in times:
        if 0 < t < t_end:
            rows += [[t] + levels(t, False), [t + FS] + levels(t, True)]
    rows.append([t_end] + levels(t_end, True))
    with open(path, "w") as f:
        f.write(" ".join(["time"] + cols + ["v(vdd)"]) + "\n")
        for r in rows:
            f.write(" ".join("%.15e" % v for v in r) + "\n")
    return path


def record(tmp_path, out=None, din=None, en=None, name="eye.dat", **kw):
    """din the PRBS9, rx_en rising at 10 ns, rxout din 1.3 ns late unless given."""
    sig = {"v(din)": (0, din if din is not None else steps(P9)),
           "v(rx_en)": (0, en if en is not None else [(T_EN, 1)]),
           "v(rxout)": (0, out if out is not None else steps(P9, lambda n, d: 1.3 * NS))}
    return write_record(tmp_path / name, sig, **kw)


def figures(text):
    fig = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        assert name and value, "not a figure line: %r" % line
        fig[name] = float(value)
    return fig


def run(*args):
    """The command as the model's bench runs it: (exit code, figures, stderr)."""
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "linkmeas.py"), "eye",
                           *map(str, args)], capture_output=True, text=True, cwd=ROOT)
    return done.returncode, figures(done.stdout), done.stderr


def eye(capsys, f, *extra):
    """cmd_eye itself: (figures, stderr); it returns 0 on every measured outcome."""
    args = linkmeas.parser().parse_args(["eye", "--file", str(f), *map(str, extra)])
    assert linkmeas.cmd_eye(args) == 0
    out, err = capsys.readouterr()
    return figures(out), err


def refused(f, *extra, says):
    args = linkmeas.parser().parse_args(["eye", "--file", str(f), *map(str, extra)])
    with pytest.raises(linkmeas.MeasError) as e:
        linkmeas.cmd_eye(args)
    assert says.lower() in str(e.value).lower(), str(e.value)


def no_eye(fig, err):
    assert "eye_width_ui" not in fig
    assert "no eye width" in err


# Known widths --------------------------------------------------------------------------

def test_typed_prbs9_is_the_checker_s():
    assert linkmeas.prbs("prbs9") == P9
    assert len(EDGES) == 256


def test_ideal_record_is_one_ui(tmp_path):
    """Every rxout edge 1.3 ns after its din edge: no spread, 1.00 UI."""
    code, fig, err = run("--file", record(tmp_path))
    assert code == 0, err
    assert fig["eye_width_ui"] == pytest.approx(1.0, abs=1e-6)
    assert fig["errors"] == 0 and fig["bits_checked"] == 511
    assert fig["edges_checked"] == 256 and fig["rxout_edges"] == 256
    assert fig["ui_ns"] == pytest.approx(2.0, abs=1e-6)
    assert fig["latency_max_ns"] == pytest.approx(1.3, abs=1e-6)
    assert fig["latency_min_ns"] == pytest.approx(1.3, abs=1e-6)
    assert err == ""


@pytest.mark.parametrize("jitter_ps,width", [(50, 0.95), (100, 0.90)])
def test_alternating_jitter(tmp_path, capsys, jitter_ps, width):
    """Edges alternately +j and -j about 1.3 ns: spread 2j, width 1 - 2j / 2 ns."""
    j = jitter_ps * 1e-12
    f = record(tmp_path, out=steps(P9, lambda n, d: 1.3 * NS + (j if n % 2 == 0 else -j)))
    fig, err = eye(capsys, f)
    assert fig["eye_width_ui"] == pytest.approx(width, abs=1e-6)
    assert fig["latency_max_ns"] == pytest.approx(1.3 + j / NS, abs=1e-6)
    assert fig["latency_min_ns"] == pytest.approx(1.3 - j / NS, abs=1e-6)


def test_width_is_in_the_measured_unit_interval(tmp_path, capsys):
    """The same +-50 ps at 4 ns a bit is 0.975 UI, and a 4 ns record is refused at the
    default 2 ns; at 1 ns a bit it is 0.90 UI."""
    j = 50e-12
    jit = lambda n, d: 1.3 * NS + (j if n % 2 == 0 else -j)
    slow = record(tmp_path, din=steps(P9, ui=4 * NS), out=steps(P9, jit, ui=4 * NS),
                  t_end=T0 + 511 * 4 * NS + 10 * NS, name="slow.dat")
    fig, _ = eye(capsys, slow, "--ui-ns", 4)
    assert fig["eye_width_ui"] == pytest.approx(0.975, abs=1e-6)
    refused(slow, says="not 2 ns")
    early = lambda n, d: jit(n, d) - 0.5 * NS      # 0.8 ns +-50 ps, inside a 1 ns bit
    fast = record(tmp_path, din=steps(P9, ui=1 * NS), out=steps(P9, early, ui=1 * NS),
                  t_end=T0 + 511 * NS + 10 * NS, name="fast.dat")
    fig, _ = eye(capsys, fast, "--ui-ns", 1)
    assert fig["eye_width_ui"] == pytest.approx(0.90, abs=1e-6)


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_spread_picked_in_both_orders(tmp_path, capsys, slow_first):
    """One edge 1.5 ns late and one 1.2 ns late among edges 1.3 ns late, the slow one first
    in the pattern and the fast one last, or the other way: 1 - 0.3 / 2 = 0.85 both ways."""
    last = len(EDGES) - 1
    slow, fast = (0, last) if slow_first else (last, 0)
    f = record(tmp_path, out=steps(P9, lambda n, d: (1.5 if n == slow else 1.2 if n == fast
                                                      else 1.3) * NS))
    fig, err = eye(capsys, f)
    assert fig["eye_width_ui"] == pytest.approx(0.85, abs=1e-6)
    assert fig["latency_max_ns"] == pytest.approx(1.5, abs=1e-6)
    assert fig["latency_min_ns"] == pytest.approx(1.2, abs=1e-6)


def test_next_period_is_outside_the_span(tmp_path, capsys):
    """din goes on into the PRBS's next period (its nine ones: a rising edge at bit 511, 2 ns
    after the last bit's start). The span ends at the last bit's sample, 2.3 ns after that
    start, before that edge's rxout edge at 3.3 ns: still 256 edges a side and 1.00 UI."""
    assert P9[510] == 0
    more = P9 + P9[:9]
    f = record(tmp_path, din=steps(more), out=steps(more, lambda n, d: 1.3 * NS))
    fig, err = eye(capsys, f)
    assert fig["edges_checked"] == 256 and fig["rxout_edges"] == 256
    assert fig["sample_delay_ns"] == pytest.approx(2.3, abs=0.011)
    assert fig["eye_width_ui"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("rise,fall", [(1.4, 1.1), (1.1, 1.4)])
def test_rise_and_fall_delays_unequal(tmp_path, capsys, rise, fall):
    """Rising edges 1.4 ns late and falling ones 1.1 ns (and swapped): 1 - 0.3 / 2 = 0.85."""
    f = record(tmp_path, out=steps(P9, lambda n, d: (rise if d > 0 else fall) * NS))
    fig, err = eye(capsys, f)
    assert fig["eye_width_ui"] == pytest.approx(0.85, abs=1e-6)
    assert fig["latency_max_ns"] == pytest.approx(1.4, abs=1e-6)
    assert fig["latency_min_ns"] == pytest.approx(1.1, abs=1e-6)


# Data lost or added: no width, exit 0 --------------------------------------------------

# Records as a transistor bench writes them (benches/link_eye.sp) ---------------------------

def ramp_record(path, rise_ns, fall_ns, edge_ps=100.0, out_edge_ps=60.0, dt_ps=20.0):
    """din, rx_en and rxout sampled every dt_ps, as ngspice's wrdata writes a transient: each
    level change a linear ramp of edge_ps (din) or out_edge_ps (rxout) centred on its time, the
    supply column a steady vdd. rxout's rising edges come rise_ns after din's, its falling ones
    fall_ns after."""
    def wave(events, ramp):
        def v(t):
            lv = 0.0
            for te, b in events:
                if t >= te + ramp / 2:
                    lv = float(b)
                elif t > te - ramp / 2:
                    x = (t - (te - ramp / 2)) / ramp
                    return (lv + (b - lv) * x) * VDD
            return lv * VDD
        return v
    din_ev = steps(P9)
    out_ev = steps(P9, lambda n, d: (rise_ns if d > 0 else fall_ns) * NS)
    din, out = wave(din_ev, edge_ps * 1e-12), wave(out_ev, out_edge_ps * 1e-12)
    en = wave([(T_EN, 1)], edge_ps * 1e-12)
    t_end = T0 + 511 * UI + 10 * NS
    n = int(t_end / (dt_ps * 1e-12)) + 1
    # Only the rows near an event vary; the rest repeat the level (written sparsely to keep
    # the file small, as a step bounded by count in the quiet stretches would).
    times = set()
    for te, _ in din_ev + out_ev + [(T_EN, 1)]:
        k = int(te / (dt_ps * 1e-12))
        times.update(range(max(k - 10, 0), min(k + 11, n)))
    times.update({0, n - 1})
    with open(path, "w") as f:
        f.write("time v(vdd) v(din) v(rx_en) v(rxout)\n")
        for k in sorted(times):
            t = k * dt_ps * 1e-12
            f.write("%.15e %.15e %.15e %.15e %.15e\n" % (t, VDD, din(t), en(t), out(t)))
    return path


@pytest.mark.parametrize("rise,fall", [(1.9, 1.2), (1.2, 1.9)])
def test_ramped_record_as_a_bench_writes_it(tmp_path, capsys, rise, fall):
    """A bench's record: ramped din (100 ps) and rxout (60 ps) edges on a 20 ps grid, rising
    rxout edges 1.9 ns after din's and falling ones 1.2 ns (and swapped): the crossings are
    read between samples, so the width is 1 - 0.7 / 2 = 0.65 in both orders."""
    f = ramp_record(tmp_path / "bench.dat", rise, fall)
    fig, err = eye(capsys, f)
    assert fig["errors"] == 0 and fig["edges_checked"] == 256 and fig["rxout_edges"] == 256
    assert fig["eye_width_ui"] == pytest.approx(0.65, abs=1e-4)
    assert fig["latency_max_ns"] == pytest.approx(max(rise, fall), abs=1e-4)
    assert fig["latency_min_ns"] == pytest.approx(min(rise, fall), abs=1e-4)


def test_lost_bit_prints_no_width(tmp_path):
    """rxout misses the lone 1 of the first 010: one bit wrong, two edges unmatched."""
    lone = next(k for k in range(1, 510) if P9[k - 1:k + 2] == [0, 1, 0])
    seen = list(P9)
    seen[lone] = 0
    code, fig, err = run("--file", record(tmp_path, out=steps(seen, lambda n, d: 1.3 * NS)))
    assert code == 0, err
    no_eye(fig, err)
    assert fig["errors"] == 1
    assert fig["edges_checked"] == 256 and fig["rxout_edges"] == 254
    assert fig["edges_unmatched"] == 2
    assert "latency_max_ns" not in fig


@pytest.mark.parametrize("level", [1, 0])
def test_extra_glitch_pair_prints_no_width(tmp_path, capsys, level):
    """rxout flips for 200 ps and back inside a run of three or more bits at level, 1.8 ns
    into the run's second bit (0.5 ns after that bit's rxout boundary), before the next din
    edge: no sampled bit changes (the BERT centres in the wider part of the eye), every din
    edge still finds its own rxout edge, and only the edge count (258 for 256) shows it."""
    k = next(k for k in range(1, 509) if P9[k - 1:k + 2] == [level] * 3)
    t_g = T0 + k * UI + 1.8 * NS
    out = sorted(steps(P9, lambda n, d: 1.3 * NS) + [(t_g, 1 - level), (t_g + 0.2 * NS, level)])
    fig, err = eye(capsys, record(tmp_path, out=out))
    no_eye(fig, err)
    assert fig["errors"] == 0
    assert "edges_unmatched" not in fig
    assert fig["latency_max_ns"] == pytest.approx(1.3, abs=1e-6)
    assert fig["edges_checked"] == 256 and fig["rxout_edges"] == 258
    assert "258 edges" in err


def test_span_runs_from_the_first_din_edge_to_the_last_sample(tmp_path, capsys):
    """The span's two ends. A 200 ps rxout pulse 3 ns before din's first edge lies outside
    it: 256 edges, 1.00 UI. One 1.5 ns into the last bit (a 0, low on rxout from 1.3 ns), so
    before that bit's sample (the BERT moves D to 2.5 ns, past it), lies inside: 258 edges,
    no width."""
    ideal = steps(P9, lambda n, d: 1.3 * NS)
    t_g = T0 - 3 * NS
    f = record(tmp_path, out=[(t_g, 1), (t_g + 0.2 * NS, 0)] + ideal, name="pre.dat")
    fig, err = eye(capsys, f)
    assert fig["rxout_edges"] == 256
    assert fig["eye_width_ui"] == pytest.approx(1.0, abs=1e-6)
    assert P9[507:] == [0] * 4
    t_g = T0 + 510 * UI + 1.5 * NS
    f = record(tmp_path, out=ideal + [(t_g, 1), (t_g + 0.2 * NS, 0)], name="last.dat")
    fig, err = eye(capsys, f)
    assert fig["errors"] == 0
    assert fig["sample_delay_ns"] == pytest.approx(2.5, abs=0.011)
    assert fig["rxout_edges"] == 258
    no_eye(fig, err)


def test_inverted_rxout_prints_no_width(tmp_path, capsys):
    inv = [(t, 1 - v) for t, v in steps(P9, lambda n, d: 1.3 * NS)]
    sig = {"v(din)": (0, steps(P9)), "v(rx_en)": (0, [(T_EN, 1)]), "v(rxout)": (1, inv)}
    fig, err = eye(capsys, write_record(tmp_path / "inv.dat", sig))
    no_eye(fig, err)
    assert fig["errors"] > 100
    assert "bits of 511 are wrong" in err


def test_swapped_columns_do_not_pass(tmp_path):
    """rxout read as din and din as rxout: the 'output' leads, so edges go unmatched."""
    f = record(tmp_path)
    code, fig, err = run("--file", f, "--din", "v(rxout)", "--out", "v(din)")
    assert "eye_width_ui" not in fig
    assert code != 0 or "no eye width" in err
    assert "v(din) leads v(rxout)" in err


# Records that cannot be measured: non-zero exit ----------------------------------------

def garble(f, row, col, text):
    lines = f.read_text().splitlines()
    fields = lines[row].split()
    if text is None:
        del fields[col]
    else:
        fields[col] = text
    lines[row] = " ".join(fields)
    f.write_text("\n".join(lines) + "\n")
    return f


@pytest.mark.parametrize("col,text,says", [
    (2, "1.8e+0q", "'1.8e+0q' in column v(rx_en) is not a number"),
    (4, None, "4 fields, the header has 5"),
    (3, "x", "'x' in column v(rxout) is not a number (an unknown logic level"),
    (3, "z", "unknown logic level"),
])
def test_garbled_record_fails(tmp_path, col, text, says):
    f = garble(record(tmp_path), 300, col, text)
    code, fig, err = run("--file", f)
    assert code != 0 and fig == {}
    assert says.lower() in err.lower(), err


def test_missing_and_empty_files_fail(tmp_path):
    code, fig, err = run("--file", tmp_path / "nothing.dat")
    assert code != 0 and fig == {} and "cannot read" in err
    (tmp_path / "empty.dat").write_text("")
    refused(tmp_path / "empty.dat", says="is empty")
    (tmp_path / "header.dat").write_text("time v(din) v(rx_en) v(rxout) v(vdd)\n")
    refused(tmp_path / "header.dat", says="0 rows of data")


@pytest.mark.parametrize("drop", ["v(din)", "v(rx_en)", "v(rxout)"])
def test_missing_column_fails(tmp_path, drop):
    sig = {"v(din)": (0, steps(P9)), "v(rx_en)": (0, [(T_EN, 1)]),
           "v(rxout)": (0, steps(P9, lambda n, d: 1.3 * NS))}
    del sig[drop]
    refused(write_record(tmp_path / "m.dat", sig), says="no column %s" % drop)


def test_missing_supply_column_fails(tmp_path):
    f = record(tmp_path)
    refused(f, "--supply", "v(vccd1)", says="no column v(vccd1)")


def test_unknown_pattern_fails(tmp_path):
    code, fig, err = run("--file", record(tmp_path), "--pattern", "prbs11")
    assert code != 0 and fig == {} and "prbs11" in err
    with pytest.raises(linkmeas.MeasError, match="unknown pattern"):
        linkmeas.pattern_bits("prbs11")


def test_din_not_carrying_prbs9_fails(tmp_path):
    p7 = linkmeas.prbs("prbs7") * 4 + [0] * 3         # 511 bits of PRBS7, repeated
    f = record(tmp_path, din=steps(p7), out=steps(p7, lambda n, d: 1.3 * NS))
    code, fig, err = run("--file", f)
    assert code != 0 and fig == {} and "does not carry prbs9" in err


def test_no_enable_fails(tmp_path):
    refused(record(tmp_path, en=[]), says="no rising edge (no enable)")


def test_short_record_fails(tmp_path):
    """The record stops 2 ns after the last bit's start: 4 ns of delay search does not fit."""
    f = record(tmp_path, t_end=T0 + 510 * UI + 2 * NS)
    refused(f, says="did not run long enough")
