#!/usr/bin/env python3
"""The model's eye at 500 Mb/s for the datasheet: docs/model_eye.png.

    python3 tools/plot_eye.py [--runs DIR] [--out docs/model_eye.png] [--label TEXT]

DIR holds the model bench's corner folders (tt, ss_cold, ff_hot), as signoff leaves them:
build/signoff/okadrop.sim.model/spec/model after `signoff sim signoff/okadrop.toml model`
(the default), or build/signoff/okadrop/spec/model after `signoff run`. From each it reads
model_prbs9_wave.txt (the Icarus bench's analog record of the 511-bit PRBS9: the decision's
coupled input cpl, rxout) and command.log (the bench's figures: eye_width_ui, the decision's
centre and half-window); the first bit's time is the bench's warm start, WARM_START.

One panel a corner: the decision's input (cp - cn, model) folded on two unit intervals from
each bit boundary, with the two thresholds (centre +- half-window), and rxout's edges below
it as ticks at their times in the fold; the title gives the eye width as the bench printed it.
A corner, file, column or figure that is missing ends the run with a message and exit 1.
"""
import argparse
import bisect
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "model"))
import linkmeas  # noqa: E402
import okadrop_model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
T0 = okadrop_model.WARM_START[0] * 1e-12    # the PRBS9 run's first bit
UI = okadrop_model.UI_PS * 1e-12
NBITS = 511


def figures(path, names):
    try:
        text = open(path).read()
    except OSError as e:
        raise SystemExit("plot_eye: cannot read %s: %s" % (path, e.strerror))
    got = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    missing = [n for n in names if n not in got]
    if missing:
        raise SystemExit("plot_eye: %s has no %s" % (path, ", ".join(missing)))
    return {n: float(got[n]) for n in names}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--runs", default="build/signoff/okadrop.sim.model/spec/model")
    ap.add_argument("--out", default="docs/model_eye.png")
    ap.add_argument("--label", default="", help="the run's name for the caption")
    args = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 3, figsize=(6.4, 3.2), dpi=100, sharey=True)
    for ax, corner in zip(axes, CORNERS):
        d = os.path.join(args.runs, corner)
        f = figures(os.path.join(d, "command.log"),
                    ["eye_width_ui", "model_dec_centre_v", "model_dec_half_v"])
        try:
            w = linkmeas.Wave(os.path.join(d, "model_prbs9_wave.txt"))
            t, cpl, out = w.t, w.column("cpl"), w.column("v(rxout)")
        except linkmeas.MeasError as e:
            raise SystemExit("plot_eye: %s" % e)
        t_end = T0 + NBITS * UI
        if t[-1] < t_end:
            raise SystemExit("plot_eye: %s ends before the PRBS9's last bit" % d)
        # Fold on two UIs from each bit boundary: one trace a bit.
        for k in range(NBITS - 1):
            a = T0 + k * UI
            i0, i1 = bisect.bisect_left(t, a), bisect.bisect_right(t, a + 2 * UI)
            ax.plot([(x - a) * 1e9 for x in t[i0:i1]], [y * 1e3 for y in cpl[i0:i1]],
                    color="tab:blue", lw=0.3, alpha=0.15)
        c, h = f["model_dec_centre_v"] * 1e3, f["model_dec_half_v"] * 1e3
        for lvl in (c + h, c - h):
            ax.axhline(lvl, color="tab:red", lw=0.8, ls="--")
        # rxout's edges in the fold (vdd/2 crossings).
        half = max(out) / 2
        edges = [t[i] for i in range(1, len(t)) if (out[i] > half) != (out[i - 1] > half)
                 and T0 <= t[i] <= t_end]
        ax.plot([((e - T0) % UI) * 1e9 for e in edges], [-700] * len(edges), "|",
                color="black", ms=6)
        ax.set_title("%s: eye %.3f UI" % (corner, f["eye_width_ui"]), fontsize=9)
        ax.set_xlim(0, 4)
        ax.set_xlabel("time in 2 UI (ns)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("decision input cp - cn (mV)", fontsize=8)
    axes[0].set_ylim(-750, 750)
    cap = ("Model (real-number SystemVerilog, Icarus), 511-bit PRBS9 at 500 Mb/s: the decision's "
           "input folded on 2 UI, thresholds dashed, rxout's edges as ticks (mod 1 UI).")
    if args.label:
        cap += " Run: " + args.label
    fig.text(0.01, 0.01, cap, fontsize=6, wrap=True)
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    fig.savefig(args.out)
    print("plot_eye: wrote %s" % args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
