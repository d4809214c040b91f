#!/usr/bin/env python3
"""okadrop's receiver and link datasheet plots, from the records of the datasheet benches.

    python3 tools/plot_rx.py [--build build/signoff] [--docs docs] [--only dec|link]
    python3 tools/plot_rx.py --selftest

Reads what `signoff sim datasheet/okadrop_rx.toml BENCH --corner ...` leaves in
BUILD/okadrop_rx.sim.BENCH/spec/BENCH/CORNER/: the record (ngspice wrdata, read by
tools/linkmeas.py's Wave), the deck as run (run.sp, whose first line names the corner's process,
supply and temperature, held against the locked corners of signoff/okadrop.limits.toml) and the
figures printed as `name = number` (run.log, the deck's; post.log, link_wave's post script's,
tools/linkmeas.py edges). Writes:

  docs/decision_transfer.png  dec_curve at tt, ss_cold and ff_hot: rxout against cp - cn over the
                              up and the down sweep, the two switching points and the window
  docs/link_waveforms.png     link_wave at tt: din, the line's far end, the amplifier's output,
                              the decision's coupled input and rxout, in ns from din's first edge
                              (from 2 ns before it), headed by the run's error count, far-end
                              peaks and slowest edges

The switching points drawn are the deck's own (d_up_mv, d_down_mv from run.log); each is held
against the record, where the inverter output crosses mid-supply once falling in the up sweep and
once rising in the down sweep, within 0.5 mV, so a plot never shows figures from another run or
with the directions swapped. The captions name the run: the command, the checkout's commit when
plotting (with "uncommitted changes" when the sources differ from it) and the record's date.

Any missing folder, record, column or figure, a record that is not one up-then-down sweep, a
switching point that is missing or repeated, or a corner folder whose deck ran another corner
ends the run with a message on stderr and exit status 1, and no plot is written from it.
--selftest checks all of that on synthetic records with known answers.
"""
import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from linkmeas import Logic, MeasError, Wave  # noqa: E402  (the project's wrdata reader)

CONFIG = "datasheet/okadrop_rx.toml"
LIMITS = os.path.join(ROOT, "signoff", "okadrop.limits.toml")   # the locked corners
DEC_CORNERS = ("tt", "ss_cold", "ff_hot")
LINK_CORNER = "tt"
PRE_NS = 2.0            # the link plot starts this long before din's first edge
MATCH_MV = 0.5          # a printed switching point against the record's crossing
SIZE_IN, DPI = (6.4, 4.8), 100      # 640 x 480 px
SOURCES = ("cells", "benches", "line", "layout", "datasheet", "signoff", "tools")


def run_dir(build, bench, corner):
    return os.path.join(build, "okadrop_rx.sim.%s" % bench, "spec", bench, corner)


def corners(limits):
    """The locked corners: name -> (process, vdd, temp, res, cap), res and cap None if unset."""
    try:
        with open(limits, "rb") as f:
            data = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise MeasError("cannot read the corners from %s: %s" % (limits, e))
    out = {}
    for c in data.get("corner", []):
        out[c["name"]] = (c["process"], float(c["vdd"]), float(c["temp"]),
                          c.get("res"), c.get("cap"))
    return out


def corner_of(folder, table):
    """The corner that the deck in folder ran, from run.sp's first line
    ('* run at PROCESS, V V, T C[, res R, cap C]') matched against the locked corners."""
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as f:
            first = f.readline()
    except OSError as e:
        raise MeasError("cannot read %s: %s" % (path, e.strerror or e))
    m = re.match(r"\*\s*run at (\w+), ([-0-9.]+) V, ([-0-9.]+) C(?:, res (\w+), cap (\w+))?\s*$",
                 first)
    if not m:
        raise MeasError("%s: first line %r does not name the corner" % (path, first.strip()))
    ran = (m.group(1), float(m.group(2)), float(m.group(3)), m.group(4), m.group(5))
    names = [n for n, c in table.items() if c == ran]
    if len(names) != 1:
        raise MeasError("%s ran at %s, which is %s of the locked corners"
                        % (path, first.strip()[9:], "none" if not names else "several"))
    return names[0], ran[1], ran[2]


def figures(folder, names, logs=("run.log",)):
    """The run's printed figures, `name = number` lines of its logs (run.log, the deck's; post.log,
    its post script's); each must be there once over all of them."""
    text = ""
    for log in logs:
        path = os.path.join(folder, log)
        try:
            with open(path) as f:
                text += f.read() + "\n"
        except OSError as e:
            raise MeasError("cannot read %s: %s" % (path, e.strerror or e))
    path = os.path.join(folder, " and ".join(logs))
    out = {}
    for name in names:
        hits = re.findall(r"^%s\s*=\s*(\S+)\s*$" % re.escape(name), text, re.M)
        if len(hits) != 1:
            raise MeasError("%s prints %s %d times; the plot needs it once"
                            % (path, name, len(hits)))
        try:
            value = float(hits[0])
        except ValueError:
            raise MeasError("%s: %s = %r is not a number" % (path, name, hits[0]))
        if not math.isfinite(value):
            raise MeasError("%s: %s = %r is not a finite number" % (path, name, hits[0]))
        out[name] = value
    return out


def load_run(build, bench, corner, record, names, limits, logs=("run.log",)):
    folder = run_dir(build, bench, corner)
    if not os.path.isdir(folder):
        every = ",".join(DEC_CORNERS) if bench == "dec_curve" else LINK_CORNER
        raise MeasError("%s is missing: run `signoff sim %s %s --corner %s` first (one command "
                        "for all its corners: each run empties the bench's folder)"
                        % (folder, CONFIG, bench, every))
    ran = corner_of(folder, corners(limits))
    if ran[0] != corner:
        raise MeasError("%s holds a run at %s, not %s" % (folder, ran[0], corner))
    wave = Wave(os.path.join(folder, record))
    return folder, ran, wave, figures(folder, names, logs)


# The transfer curve ----------------------------------------------------------------------

def interp(t, v, tc):
    """v at time tc on the straight line between samples."""
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= tc:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (v[hi] - v[lo]) * (tc - t[lo]) / (t[hi] - t[lo])


def sweep(wave):
    """Split the record at the top of its triangle: (up slice, down slice, the turning index).

    The record must rise from its lowest cp - cn to a top inside it and fall back: the top lies
    in the middle half of the record and both ends in the lowest tenth of the span."""
    vd = wave.column("vd")
    top = max(range(len(vd)), key=vd.__getitem__)
    lo, hi = min(vd), vd[top]
    span = hi - lo
    n = len(vd)
    if span <= 0 or not (n // 4 <= top <= 3 * n // 4) or \
            max(vd[0], vd[-1]) > lo + 0.1 * span:
        raise MeasError("%s: cp - cn (vd) is not one up-then-down sweep (start %.1f mV, top "
                        "%.1f mV at row %d of %d, end %.1f mV)"
                        % (wave.path, vd[0] * 1e3, hi * 1e3, top + 1, n, vd[-1] * 1e3))
    return top


def switching(wave):
    """cp - cn where the inverter output out crosses mid-supply: falling in the up sweep (rxout
    rises: d_up) and rising in the down sweep (rxout falls: d_down), in volts. Each sweep must hold
    exactly one crossing of out, in that direction."""
    t, vd = wave.t, wave.column("vd")
    thr = [v / 2 for v in wave.column("vsup")]
    out = Logic(t, wave.column("vout"), thr, "vout")
    top = sweep(wave)
    t_top = t[top]
    found = {}
    for name, want, sel in (("up", -1, lambda tc: tc <= t_top), ("down", 1, lambda tc: tc > t_top)):
        hits = [(tc, d) for tc, d in zip(out.times, out.dirs) if sel(tc)]
        if len(hits) != 1 or hits[0][1] != want:
            seen = ", ".join("%s at %.4g us" % ("falling" if d < 0 else "rising", tc * 1e6)
                             for tc, d in hits) or "none"
            raise MeasError("%s: the %s sweep should hold one %s crossing of out at mid-supply; "
                            "it holds %s" % (wave.path, name, "falling" if want < 0 else "rising",
                                             seen))
        found[name] = interp(t, vd, hits[0][0])
    return found["up"], found["down"]


def dec_data(build, limits=LIMITS):
    runs = []
    for corner in DEC_CORNERS:
        folder, ran, wave, figs = load_run(build, "dec_curve", corner, "dec_curve.txt",
                                           ("d_up_mv", "d_down_mv", "h_mv"), limits)
        for col in ("vd", "vsin", "vout", "vrxout", "vsup"):
            wave.column(col)
        up, down = switching(wave)
        for name, rec in (("d_up_mv", up), ("d_down_mv", down)):
            if abs(rec * 1e3 - figs[name]) > MATCH_MV:
                raise MeasError("%s: run.log prints %s = %.3f but the record switches at %.3f mV"
                                % (folder, name, figs[name], rec * 1e3))
        h = (figs["d_up_mv"] - figs["d_down_mv"]) / 2
        if abs(h - figs["h_mv"]) > 0.01:
            raise MeasError("%s: h_mv %.3f is not half of d_up_mv - d_down_mv (%.3f)"
                            % (folder, figs["h_mv"], h))
        runs.append(dict(corner=corner, ran=ran, wave=wave, figs=figs, top=sweep(wave),
                         date=record_date(wave.path)))
    return runs


# The link's waveforms --------------------------------------------------------------------

def first_edge(wave):
    """din's first mid-supply crossing (the first data edge), in seconds. The record must start
    with din at rest PRE_NS before it."""
    thr = [v / 2 for v in wave.column("vsup")]
    din = Logic(wave.t, wave.column("vdin"), thr, "vdin")
    if not din.times:
        raise MeasError("%s: din never crosses mid-supply: no data edge in the record" % wave.path)
    if din.times[0] - PRE_NS * 1e-9 < wave.t[0]:
        raise MeasError("%s: din's first edge at %.3f ns; the record must start %g ns before it"
                        % (wave.path, din.times[0] * 1e9, PRE_NS))
    return din.times[0]


def link_data(build, limits=LIMITS):
    folder, ran, wave, figs = load_run(build, "link_wave", LINK_CORNER, "link_wave.txt",
                                       ("far_pos_mv", "far_neg_mv", "errors", "bits_checked",
                                        "latency_rise_ns", "latency_fall_ns"), limits,
                                       ("run.log", "post.log"))
    cols = {c: wave.column(c) for c in ("vsup", "vdin", "vfar", "vamp", "vdec", "vrxout")}
    return dict(ran=ran, wave=wave, figs=figs, cols=cols, t_first=first_edge(wave),
                date=record_date(wave.path))


# Captions --------------------------------------------------------------------------------

def record_date(path):
    return datetime.datetime.fromtimestamp(os.path.getmtime(path),
                                           datetime.timezone.utc).strftime("%Y-%m-%d")


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--"] + list(SOURCES), cwd=ROOT,
                               check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise MeasError("git cannot name the commit: %s" % e)
    return head + (" with uncommitted changes" if dirty else "")


# Plots -----------------------------------------------------------------------------------

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_dec(runs, path, rev):
    plt = _pyplot()
    fig, axes = plt.subplots(len(runs), 1, sharex=True, figsize=SIZE_IN, dpi=DPI)
    c_up, c_down = "tab:red", "tab:blue"
    for ax, r in zip(axes, runs):
        w, top = r["wave"], r["top"]
        vd = [v * 1e3 for v in w.column("vd")]
        rx = w.column("vrxout")
        vdd = r["ran"][1]
        up, down, h = r["figs"]["d_up_mv"], r["figs"]["d_down_mv"], r["figs"]["h_mv"]
        ax.axvspan(down, up, color="0.88", lw=0)
        ax.plot(vd[:top + 1], rx[:top + 1], color=c_up, lw=1.4, label="up sweep")
        ax.plot(vd[top:], rx[top:], color=c_down, lw=1.4, ls="--", label="down sweep")
        ax.axvline(up, color=c_up, lw=0.8, ls=":")
        ax.axvline(down, color=c_down, lw=0.8, ls=":")
        # direction arrows on the flat parts of each branch
        ax.annotate("", xy=(-60, 0.12 * vdd), xytext=(-120, 0.12 * vdd),
                    arrowprops=dict(arrowstyle="->", color=c_up, lw=1.2))
        ax.annotate("", xy=(60, 0.88 * vdd), xytext=(120, 0.88 * vdd),
                    arrowprops=dict(arrowstyle="->", color=c_down, lw=1.2))
        ax.text(up + 3, 0.45 * vdd, "d_up %+.1f" % up, color=c_up, fontsize=7.5, ha="left")
        ax.text(down - 3, 0.45 * vdd, "d_down %+.1f" % down, color=c_down, fontsize=7.5, ha="right")
        ax.set_title("%s (%.2f V, %g C): window %.1f mV, h %.1f mV, centre %+.1f mV"
                     % (r["corner"], vdd, r["ran"][2], up - down, h, (up + down) / 2),
                     fontsize=8.5, loc="left", pad=2)
        ax.set_ylabel("rxout (V)", fontsize=8)
        ax.set_ylim(-0.1 * vdd, 1.12 * vdd)
        ax.tick_params(labelsize=7.5)
        ax.grid(True, lw=0.3, color="0.8")
    axes[0].legend(fontsize=7, loc="center right", frameon=False, bbox_to_anchor=(1.0, 0.45))
    axes[-1].set_xlabel("decision input cp - cn (mV)", fontsize=8)
    axes[-1].set_xlim(-150, 150)
    dates = sorted({r["date"] for r in runs})
    caption = ("Decision transfer curve, schematic (okadrop_schmitt leaf, inner nodes forced). "
               "Run: signoff sim %s dec_curve --corner %s, commit %s, %s. Shaded: the window "
               "between the two switching points; dotted: d_up and d_down as the deck prints "
               "them (mV)." % (CONFIG, ",".join(DEC_CORNERS), rev, " to ".join(dates)))
    fig.text(0.01, 0.005, caption, fontsize=6.5, ha="left", va="bottom", wrap=True)
    fig.subplots_adjust(left=0.1, right=0.98, top=0.955, bottom=0.155, hspace=0.42)
    _save(fig, path)


def plot_link(d, path, rev):
    plt = _pyplot()
    w, t1 = d["wave"], d["t_first"]
    i0 = next(i for i, x in enumerate(w.t) if x >= t1 - PRE_NS * 1e-9)
    t = [(x - t1) * 1e9 for x in w.t[i0:]]
    c = {k: v[i0:] for k, v in d["cols"].items()}
    panels = (("din (V)", c["vdin"], 1.0, "k"),
              ("far end\nrxp - rxn (mV)", c["vfar"], 1e3, "tab:blue"),
              ("amplifier\naop - aon (mV)", c["vamp"], 1e3, "tab:purple"),
              ("decision\ncp - cn (mV)", c["vdec"], 1e3, "tab:red"),
              ("rxout (V)", c["vrxout"], 1.0, "k"))
    fig, axes = plt.subplots(len(panels), 1, sharex=True, figsize=SIZE_IN, dpi=DPI)
    thr = [v / 2 for v in c["vsup"]]
    edges = Logic(w.t[i0:], c["vdin"], thr, "vdin").times
    for ax, (label, v, k, col) in zip(axes, panels):
        ax.plot(t, [x * k for x in v], color=col, lw=1.0)
        for e in edges:
            ax.axvline((e - t1) * 1e9, color="0.75", lw=0.5, ls=":")
        ax.set_ylabel(label, fontsize=7, rotation=0, ha="right", va="center")
        ax.tick_params(labelsize=7)
        ax.grid(True, axis="y", lw=0.3, color="0.85")
    axes[-1].set_xlabel("time from din's first edge (ns)", fontsize=8)
    axes[-1].set_xlim(t[0], t[-1])
    f = d["figs"]
    fig.text(0.01, 0.99, "PRBS7, 500 Mb/s, warm start: %d errors in %d bits; far end +%.0f / "
             "-%.0f mV; slowest edge din to rxout %.2f ns (rise), %.2f ns (fall)"
             % (f["errors"], f["bits_checked"], f["far_pos_mv"], f["far_neg_mv"],
                f["latency_rise_ns"], f["latency_fall_ns"]), fontsize=7, ha="left", va="top")
    caption = ("Link waveforms, extracted core, tt (%.2f V, %g C). Run: signoff sim %s link_wave "
               "--corner tt, commit %s, %s. Dotted: din's edges."
               % (d["ran"][1], d["ran"][2], CONFIG, rev, d["date"]))
    fig.text(0.01, 0.005, caption, fontsize=6.5, ha="left", va="bottom", wrap=True)
    fig.subplots_adjust(left=0.2, right=0.98, top=0.955, bottom=0.14, hspace=0.18)
    _save(fig, path)


def _save(fig, path):
    import matplotlib.pyplot as plt
    tmp = path + ".tmp.png"
    fig.savefig(tmp, dpi=DPI)
    plt.close(fig)
    os.replace(tmp, path)


# Self-test -------------------------------------------------------------------------------

def _write(path, names, rows):
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for r in rows:
            f.write(" ".join("%.7e" % x for x in r) + "\n")


HEADERS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.62 V, -20 C, res high, cap high",
           "ff_hot": "ff, 1.98 V, 85 C, res low, cap low"}
FAKE_LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"
[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"
"""


def _fake_dec(folder, corner, up_mv, down_mv, log=None, reverse=False, chatter=False, vdd=1.8):
    """A hysteresis loop: cp - cn from -150 mV to +150 mV over 1 us and back; out falls where
    the up sweep passes up_mv and rises where the down sweep passes down_mv (ramps of 1 mV)."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write("* run at %s\n" % HEADERS.get(corner, corner))
    rows = []
    n = 1000
    for i in range(2 * n + 1):
        t = i * 1e-9
        x = -0.15 + 0.3 * (i / n if i <= n else 2 - i / n)
        if reverse:
            x = -x
        going_up = (i <= n) != reverse
        thr = (up_mv if going_up else down_mv) * 1e-3
        if chatter and going_up and abs(x - thr - 0.01) < 0.0004:
            out = vdd
        else:
            out = vdd * min(1.0, max(0.0, 0.5 - (x - thr) / 1e-3 / 2))
        rows.append((t, x, 0.8, out, vdd - out, vdd, 0.8))
    _write(os.path.join(folder, "dec_curve.txt"),
           ("time", "vd", "vsin", "vout", "vrxout", "vsup", "vref"), rows)
    if log is None:
        log = "d_up_mv = %g\nd_down_mv = %g\nh_mv = %g\n" % (up_mv, down_mv, (up_mv - down_mv) / 2)
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write("No. of Data Rows : 1027\n" + log)


def _fails(fn, *args, contains):
    try:
        fn(*args)
    except MeasError as e:
        if contains not in str(e):
            raise AssertionError("failed with %r, expected a message with %r" % (str(e), contains))
        return
    raise AssertionError("%s passed; it should fail (%s)" % (fn.__name__, contains))


def selftest():
    with tempfile.TemporaryDirectory() as tmp:
        limits = os.path.join(tmp, "limits.toml")
        with open(limits, "w") as f:
            f.write(FAKE_LIMITS)

        def dec_data_(build):
            return dec_data(build, limits)

        def link_data_(build):
            return link_data(build, limits)

        def dec_dir(corner, sub="a"):
            return run_dir(os.path.join(tmp, sub), "dec_curve", corner)

        # Known answer: unequal switching points, +40 and -30 mV, come back in that order.
        for c in DEC_CORNERS:
            _fake_dec(dec_dir(c), c, 40.0, -30.0)
        runs = dec_data_(os.path.join(tmp, "a"))
        for r in runs:
            up, down = switching(r["wave"])
            assert abs(up * 1e3 - 40.0) < 0.05 and abs(down * 1e3 + 30.0) < 0.05, (up, down)
            assert r["top"] == 1000
        # The same, swapped (-30 up, +40 down is no window; +30 / -40 is the mirror): the order
        # follows the record.
        _fake_dec(dec_dir("tt", "b"), "tt", 30.0, -40.0)
        up, down = switching(Wave(os.path.join(dec_dir("tt", "b"), "dec_curve.txt")))
        assert abs(up * 1e3 - 30.0) < 0.05 and abs(down * 1e3 + 40.0) < 0.05, (up, down)
        # Printed figures swapped against the record: fails.
        _fake_dec(dec_dir("tt", "c"), "tt", 40.0, -30.0,
                  log="d_up_mv = -30\nd_down_mv = 40\nh_mv = -35\n")
        for c in ("ss_cold", "ff_hot"):
            _fake_dec(dec_dir(c, "c"), c, 40.0, -30.0)
        _fails(dec_data_, os.path.join(tmp, "c"), contains="prints d_up_mv = -30")
        # A printed figure off by a factor of 2: fails.
        _fake_dec(dec_dir("tt", "c"), "tt", 40.0, -30.0,
                  log="d_up_mv = 80\nd_down_mv = -30\nh_mv = 55\n")
        _fails(dec_data_, os.path.join(tmp, "c"), contains="prints d_up_mv = 80")
        # h_mv not half the window: fails.
        _fake_dec(dec_dir("tt", "c"), "tt", 40.0, -30.0,
                  log="d_up_mv = 40\nd_down_mv = -30\nh_mv = 70\n")
        _fails(dec_data_, os.path.join(tmp, "c"), contains="h_mv 70")
        # A missing figure, a figure printed twice, a garbled figure: fail.
        _fake_dec(dec_dir("tt", "c"), "tt", 40.0, -30.0, log="d_up_mv = 40\nh_mv = 35\n")
        _fails(dec_data_, os.path.join(tmp, "c"), contains="d_down_mv 0 times")
        _fake_dec(dec_dir("tt", "c"), "tt", 40.0, -30.0,
                  log="d_up_mv = 40\nd_up_mv = 40\nd_down_mv = -30\nh_mv = 35\n")
        _fails(dec_data_, os.path.join(tmp, "c"), contains="d_up_mv 2 times")
        _fake_dec(dec_dir("tt", "c"), "tt", 40.0, -30.0,
                  log="d_up_mv = nan\nd_down_mv = -30\nh_mv = 35\n")
        _fails(dec_data_, os.path.join(tmp, "c"), contains="not a finite number")
        # A down-then-up record: fails.
        _fake_dec(dec_dir("tt", "c"), "tt", 40.0, -30.0, reverse=True)
        _fails(dec_data_, os.path.join(tmp, "c"), contains="not one up-then-down sweep")
        # A second crossing in the up sweep: fails.
        _fake_dec(dec_dir("tt", "c"), "tt", 40.0, -30.0, chatter=True)
        _fails(dec_data_, os.path.join(tmp, "c"), contains="should hold one falling crossing")
        # A folder whose deck ran another corner: fails.
        _fake_dec(dec_dir("tt", "c"), "ss_cold", 40.0, -30.0)
        _fails(dec_data_, os.path.join(tmp, "c"), contains="holds a run at ss_cold, not tt")
        # A run at no locked corner (ss at 1.8 V): fails; an unreadable corner list: fails.
        _fake_dec(dec_dir("tt", "c"), "ss, 1.8 V, 27 C", 40.0, -30.0)
        _fails(dec_data_, os.path.join(tmp, "c"), contains="none of the locked corners")
        _fake_dec(dec_dir("tt", "c"), "tt", 40.0, -30.0)
        _fails(dec_data, os.path.join(tmp, "c"), os.path.join(tmp, "no.toml"),
               contains="cannot read the corners")
        # A missing column, a garbled row, a missing record or folder: fail.
        _fake_dec(dec_dir("tt", "c"), "tt", 40.0, -30.0)
        p = os.path.join(dec_dir("tt", "c"), "dec_curve.txt")
        lines = open(p).read().splitlines()
        with open(p, "w") as f:
            f.write("\n".join(" ".join(x.split()[:4] + x.split()[5:]) for x in lines) + "\n")
        _fails(dec_data_, os.path.join(tmp, "c"), contains="no column vrxout")
        with open(p, "w") as f:
            f.write("\n".join(lines[:50] + ["1e-7 0.1 garbage 1 1 1 1"] + lines[51:]) + "\n")
        _fails(dec_data_, os.path.join(tmp, "c"), contains="is not a number")
        os.remove(p)
        _fails(dec_data_, os.path.join(tmp, "c"), contains="cannot read")
        _fails(dec_data_, os.path.join(tmp, "none"), contains="is missing")

        # The link: din's first edge at a known time sets the time axis.
        folder = run_dir(os.path.join(tmp, "l"), "link_wave", "tt")
        os.makedirs(folder)
        with open(os.path.join(folder, "run.sp"), "w") as f:
            f.write("* run at %s\n" % HEADERS["tt"])
        with open(os.path.join(folder, "run.log"), "w") as f:
            f.write("far_pos_mv = 116\nfar_neg_mv = 115\n")
        with open(os.path.join(folder, "post.log"), "w") as f:
            f.write("errors = 0\nbits_checked = 29\nlatency_rise_ns = 1.38\n"
                    "latency_fall_ns = 1.16\n")
        names = ("time", "vsup", "vdin", "ven", "vfar", "vamp", "vdec", "vrxout")
        rows = []
        for i in range(400):
            t = 528e-9 + i * 0.05e-9
            din = 1.8 * min(1.0, max(0.0, (t - 530.1e-9) / 0.1e-9 + 0.5))
            rows.append((t, 1.8, din, 1.8, 0, 0, 0, 0))
        _write(os.path.join(folder, "link_wave.txt"), names, rows)
        d = link_data_(os.path.join(tmp, "l"))
        assert abs(d["t_first"] - 530.1e-9) < 1e-13, d["t_first"]
        assert d["figs"]["errors"] == 0 and d["figs"]["latency_rise_ns"] == 1.38
        # The post script's log missing, or a figure in both logs: fails.
        os.rename(os.path.join(folder, "post.log"), os.path.join(folder, "post.bak"))
        _fails(link_data_, os.path.join(tmp, "l"), contains="cannot read")
        with open(os.path.join(folder, "post.log"), "w") as f:
            f.write("errors = 0\nbits_checked = 29\nlatency_rise_ns = 1.38\n"
                    "latency_fall_ns = 1.16\nfar_pos_mv = 116\n")
        _fails(link_data_, os.path.join(tmp, "l"), contains="far_pos_mv 2 times")
        os.replace(os.path.join(folder, "post.bak"), os.path.join(folder, "post.log"))
        # A record that starts less than PRE_NS before din's first edge: fails.
        _write(os.path.join(folder, "link_wave.txt"), names, [r for r in rows if r[0] > 529e-9])
        _fails(link_data_, os.path.join(tmp, "l"), contains="must start 2 ns before it")
        # din already high at the record's start: fails; a missing column: fails.
        _write(os.path.join(folder, "link_wave.txt"), names, [r[:2] + (1.8,) + r[3:] for r in rows])
        _fails(link_data_, os.path.join(tmp, "l"), contains="never crosses")
        _write(os.path.join(folder, "link_wave.txt"), names[:-1], [r[:-1] for r in rows])
        _fails(link_data_, os.path.join(tmp, "l"), contains="no column vrxout")
    print("plot_rx selftest: passed")
    return 0


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--build", default=os.path.join(ROOT, "build", "signoff"),
                   help="signoff's output folder (default build/signoff)")
    p.add_argument("--docs", default=os.path.join(ROOT, "docs"), help="where the PNGs go")
    p.add_argument("--only", choices=("dec", "link"), help="one plot only")
    p.add_argument("--selftest", action="store_true", help="check the readers on synthetic records")
    args = p.parse_args(argv)
    if args.selftest:
        return selftest()
    try:
        rev = commit()
        if args.only in (None, "dec"):
            runs = dec_data(args.build)
            out = os.path.join(args.docs, "decision_transfer.png")
            plot_dec(runs, out, rev)
            for r in runs:
                print("dec_curve %s: d_up_mv = %.3f, d_down_mv = %.3f, h_mv = %.3f"
                      % (r["corner"], r["figs"]["d_up_mv"], r["figs"]["d_down_mv"],
                         r["figs"]["h_mv"]))
            print("wrote %s (%d bytes)" % (out, os.path.getsize(out)))
        if args.only in (None, "link"):
            d = link_data(args.build)
            out = os.path.join(args.docs, "link_waveforms.png")
            plot_link(d, out, rev)
            print("link_wave tt: first data edge at %.4f ns, plotted to %.1f ns after it"
                  % (d["t_first"] * 1e9, (d["wave"].t[-1] - d["t_first"]) * 1e9))
            print("wrote %s (%d bytes)" % (out, os.path.getsize(out)))
    except MeasError as e:
        print("plot_rx: error: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
