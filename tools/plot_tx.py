#!/usr/bin/env python3
"""okadrop's transmitter datasheet plot: energy per transition against pulse width tau.

    python3 tools/plot_tx.py [--dir build/signoff/okadrop_tx.sim.tx_energy]
                             [--corners tt,ss_cold,ff_hot] [--points 8]
                             [--out docs/tx_energy_tau.png] [--run TEXT]
    python3 tools/plot_tx.py --self-test

Reads the figures that datasheet/tx_energy.sp prints (signoff sim datasheet/okadrop_tx.toml
tx_energy --corner tt,ss_cold,ff_hot) from each corner's run.log, DIR/spec/tx_energy/CORNER/
run.log (signoff's values.csv holds rows only, and this bench has none). Each point k1..kN
must have itau_ua, w_pos_ns, w_neg_ns and e_edge_pj, as "name_kN = number" lines; the deck's
measurement check (chk_w_pos_ns) must be there too. A missing corner, point or figure, a
value that is not a number, a point printed twice with different values, or an ngspice
"Error" line in a log stops the script with exit 1 and no plot.

Plots energy per transition (pJ, the mean of the rising and the falling edge) against tau (ns,
the mean of the + and - FWHM), one curve per corner, each point labelled by itau (uA), with
the tau row limits (0.6 and 1.2 ns) and the 2 ns bit at 500 Mb/s marked; 640 x 420 px.

Prints, per corner, slow_end_itau_ua_CORNER: the itau at which the wider of the two pulses is
2 ns (one bit at 500 Mb/s), interpolated linearly in 1/itau (tau goes about as 1/itau) between
the two sweep points that straddle it; the usable range's slow end lies just above it.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

FIGS = ("itau_ua", "w_pos_ns", "w_neg_ns", "e_edge_pj")
LINE = re.compile(r"^([A-Za-z][A-Za-z0-9_]*) = (.*)$")
BIT_NS = 2.0


class PlotError(Exception):
    pass


def parse_log(text, where):
    """{k: {figure: value}} from a run.log's "name_kN = number" lines."""
    points = {}
    seen_check = False
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("Error"):
            raise PlotError("%s:%d: ngspice reported an error: %s" % (where, n, line))
        m = LINE.match(line)
        if not m:
            continue
        name, val = m.group(1), m.group(2).strip()
        if name == "chk_w_pos_ns":
            seen_check = True
        base, sep, k = name.rpartition("_k")
        if not sep or base not in FIGS or not k.isdigit():
            continue
        try:
            x = float(val)
        except ValueError:
            raise PlotError("%s:%d: %s is not a number: %r" % (where, n, name, val))
        old = points.setdefault(int(k), {}).get(base)
        if old is not None and old != x:
            raise PlotError("%s:%d: %s printed twice, %g and %g" % (where, n, name, old, x))
        points[int(k)][base] = x
    if not seen_check:
        raise PlotError("%s: the deck's measurement check (chk_w_pos_ns) is missing" % where)
    return points


def corner_points(points, npoints, where):
    """The N points of one corner as a list of dicts sorted by itau, every figure present."""
    if sorted(points) != list(range(1, npoints + 1)):
        raise PlotError("%s: points %s, expected k1..k%d" % (where, sorted(points), npoints))
    rows = []
    for k in range(1, npoints + 1):
        missing = [f for f in FIGS if f not in points[k]]
        if missing:
            raise PlotError("%s: point k%d lacks %s" % (where, k, ", ".join(missing)))
        p = dict(points[k])
        p["tau_ns"] = (p["w_pos_ns"] + p["w_neg_ns"]) / 2
        p["w_max_ns"] = max(p["w_pos_ns"], p["w_neg_ns"])
        rows.append(p)
    rows.sort(key=lambda p: p["itau_ua"])
    if any(a["itau_ua"] == b["itau_ua"] for a, b in zip(rows, rows[1:])):
        raise PlotError("%s: two points at one itau" % where)
    return rows


def slow_end(rows, limit_ns=BIT_NS):
    """itau (uA) at which the wider pulse is limit_ns, linear in 1/itau between the last pair
    of sweep points that straddles it (the wider pulse above the limit at the lower itau)."""
    found = None
    for a, b in zip(rows, rows[1:]):
        if a["w_max_ns"] >= limit_ns > b["w_max_ns"]:
            xa, xb = 1 / a["itau_ua"], 1 / b["itau_ua"]
            x = xa + (limit_ns - a["w_max_ns"]) * (xb - xa) / (b["w_max_ns"] - a["w_max_ns"])
            found = 1 / x
    if found is None:
        raise PlotError("the wider pulse does not cross %g ns inside the sweep (%s ns)" % (
            limit_ns, ", ".join("%.3g" % p["w_max_ns"] for p in rows)))
    return found


def load(directory, corners, npoints):
    data = {}
    for c in corners:
        path = os.path.join(directory, "spec", "tx_energy", c, "run.log")
        try:
            with open(path) as f:
                text = f.read()
        except OSError as e:
            raise PlotError("corner %s: cannot read %s: %s" % (c, path, e.strerror))
        data[c] = corner_points(parse_log(text, path), npoints, path)
    return data


STYLE = {"tt": ("tab:blue", "o"), "ss_cold": ("tab:green", "s"), "ff_hot": ("tab:red", "^")}


def plot(data, out, run_text):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    emax = max(p["e_edge_pj"] for rows in data.values() for p in rows)
    tmax = max(p["tau_ns"] for rows in data.values() for p in rows)
    for x, text in ((0.6, "0.6 ns"), (1.2, "1.2 ns"), (BIT_NS, "bit, 2 ns")):
        ax.axvline(x, color="0.5" if x != BIT_NS else "k", lw=0.8,
                   ls="--" if x != BIT_NS else "-")
        ax.text(x + 0.04, emax * 1.13, text, fontsize=7, va="top")
    for c, rows in data.items():
        color, marker = STYLE.get(c, ("tab:gray", "x"))
        ax.plot([p["tau_ns"] for p in rows], [p["e_edge_pj"] for p in rows], marker=marker,
                color=color, ms=4, lw=1.2, label=c)
        for i, p in enumerate(rows):
            # below the curve for ss_cold, above for the others; the highest itau (the
            # shortest pulse) to the left, clear of its neighbour
            dx = -22 if i == len(rows) - 1 else 3
            ax.annotate("%g" % p["itau_ua"], (p["tau_ns"], p["e_edge_pj"]), fontsize=6,
                        color=color, xytext=(dx, -8 if c == "ss_cold" else 3),
                        textcoords="offset points")
    ax.set_xlim(0, tmax * 1.08)
    ax.set_ylim(0, emax * 1.15)
    ax.set_xlabel("pulse width tau, mean of + and - FWHM at the Tx output (ns)")
    ax.set_ylabel("energy per transition (pJ)")
    ax.set_title("Transmitter energy per transition against tau, extracted core, receiver off\n"
                 "labels: itau (uA); dashed: the tau rows' 0.6 and 1.2 ns; solid: the bit at "
                 "500 Mb/s\n%s" % run_text, fontsize=7.5)
    ax.legend(fontsize=8, loc="lower right")
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)
    size = os.path.getsize(out)
    if size > 100_000:
        raise PlotError("%s is %d bytes, over 100 kB" % (out, size))
    return size


def default_run_text():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown commit"
    return "signoff sim datasheet/okadrop_tx.toml tx_energy at %s" % commit


def self_test():
    """Known answers: widths 0.12 ns uA / itau cross 2 ns at 0.06 uA exactly (linear in
    1/itau), with either pulse the wider; garbled or missing input must fail."""
    def log(points, extra="", check=True):
        out = ["chk_w_pos_ns = 1"] if check else []
        for k, (it, wp, wn, e) in enumerate(points, 1):
            out += ["itau_ua_k%d = %g" % (k, it), "w_pos_ns_k%d = %g" % (k, wp),
                    "w_neg_ns_k%d = %g" % (k, wn), "e_edge_pj_k%d = %g" % (k, e)]
        return "\n".join(out) + "\n" + extra

    its = [0.04, 0.05, 0.07, 0.1]
    wide = [(i, 0.12 / i, 0.108 / i, 2 + 1 / i) for i in its]
    wide_neg = [(i, 0.108 / i, 0.12 / i, 2 + 1 / i) for i in its]
    fails = []
    for name, pts in (("+ wider", wide), ("- wider", wide_neg)):
        rows = corner_points(parse_log(log(pts), name), 4, name)
        got = slow_end(rows)
        if abs(got - 0.06) > 1e-5:
            fails.append("%s: slow end %g, expected 0.06" % (name, got))
        if abs(rows[0]["tau_ns"] - 0.114 / 0.04) > 1e-5:
            fails.append("%s: tau %g, expected %g" % (name, rows[0]["tau_ns"], 0.114 / 0.04))
    # points in another order give the same rows
    rows = corner_points(parse_log(log(wide[::-1]), "reversed"), 4, "reversed")
    if abs(slow_end(rows) - 0.06) > 1e-5:
        fails.append("reversed order: wrong slow end")
    bad = {
        "garbled value": log(wide).replace("w_neg_ns_k2 = %g" % (0.108 / 0.05), "w_neg_ns_k2 = "),
        "missing figure": log(wide).replace("e_edge_pj_k3 = %g\n" % (2 + 1 / 0.07), ""),
        "ngspice error": log(wide, "Error: measure  t2p  when(WHEN) : out of interval\n"),
        "no check": log(wide, check=False),
        "twice, unequal": log(wide, "w_pos_ns_k1 = 9\n"),
    }
    for name, text in bad.items():
        try:
            corner_points(parse_log(text, name), 4, name)
            fails.append("%s: accepted" % name)
        except PlotError:
            pass
    try:
        corner_points(parse_log(log(wide[:3]), "short"), 4, "short")
        fails.append("a missing point: accepted")
    except PlotError:
        pass
    try:
        slow_end(corner_points(parse_log(log([(i, 1.0, 1.1, 3) for i in its]), "x"), 4, "x"))
        fails.append("no crossing: accepted")
    except PlotError:
        pass
    with tempfile.TemporaryDirectory() as d:
        try:
            load(d, ["tt"], 4)
            fails.append("a missing corner: accepted")
        except PlotError:
            pass
        os.makedirs(os.path.join(d, "spec", "tx_energy", "tt"))
        with open(os.path.join(d, "spec", "tx_energy", "tt", "run.log"), "w") as f:
            f.write(log(wide))
        png = os.path.join(d, "t.png")
        size = plot(load(d, ["tt"], 4), png, "self-test")
        if not 1000 < size < 100_000:
            fails.append("plot size %d bytes" % size)
    for f in fails:
        print("self-test: " + f)
    print("self-test: %s" % ("FAILED" if fails else "passed"))
    return 1 if fails else 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default="build/signoff/okadrop_tx.sim.tx_energy")
    ap.add_argument("--corners", default="tt,ss_cold,ff_hot")
    ap.add_argument("--points", type=int, default=8)
    ap.add_argument("--out", default="docs/tx_energy_tau.png")
    ap.add_argument("--run", help="the run named in the title (default: the command and HEAD)")
    ap.add_argument("--self-test", action="store_true")
    a = ap.parse_args(argv)
    if a.self_test:
        return self_test()
    try:
        data = load(a.dir, [c for c in a.corners.split(",") if c], a.points)
        for c, rows in data.items():
            print("slow_end_itau_ua_%s = %.4f" % (c, slow_end(rows)))
        size = plot(data, a.out, a.run or default_run_text())
    except PlotError as e:
        print("plot_tx: %s" % e, file=sys.stderr)
        return 1
    print("plot_tx: wrote %s (%d bytes)" % (a.out, size))
    return 0


if __name__ == "__main__":
    sys.exit(main())
