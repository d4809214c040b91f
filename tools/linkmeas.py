#!/usr/bin/env python3
"""okadrop's link measurements on ngspice wave files: bit errors, latency, pulse decoding.

    python3 tools/linkmeas.py prbs   --file F [--din v(din) --en v(rx_en) --out v(rxout)]
                                     [--pattern prbs7] [--max-delay-ns 4] [--ui-ns 2]
    python3 tools/linkmeas.py edges  --file F [--din --en --out --max-delay-ns 4] [--pattern edges]
    python3 tools/linkmeas.py eye    --file F [--din v(din) --en v(rx_en) --out v(rxout)]
                                     [--pattern prbs9] [--max-delay-ns 4] [--ui-ns 2]
    python3 tools/linkmeas.py pulses --file F --stim COL --out COL --name NAME [--gap-check]
                                     [--ui-ns 2]
    python3 tools/linkmeas.py hold   --file F --in COL --ref COL --pos COL --neg COL
                                     [--din v(din) --en v(rx_en)] [--enl COL]
    python3 tools/linkmeas.py wake   --file F --in COL --ref COL --pos COL --neg COL --vcm COL
                                     --enl COL [--din v(din) --en v(rx_en)]

The wave file is what ngspice writes with `set wr_singlescale`, `set wr_vecnames` and
`wrdata FILE vec ...`: a line of vector names starting with `time`, then rows of numbers.
A relative FILE is taken in $SIGNOFF_DIR when that is set (a bench's post script), else in
the current directory. Columns are named as in the header; v(x) and x are the same. Logic
thresholds are half the supply column (--supply, default v(vdd)) at each sample, or half of
--vdd. Crossings are found on the straight line between samples.

prbs, edges and eye: from rx_en's first rising crossing, din's crossings give the unit
interval (every spacing a whole multiple within 5%) and the sent bits (din sampled mid-bit from
its first edge). prbs and eye require those bits to be the named PRBS, all of its bits from its
first transition. rxout is sampled at first edge + k UI + D for each bit, with D on a 10 ps grid
in 0..max-delay; as a BERT aligns, the D with the fewest errors (the middle of the longest
such run) is taken. Latency: each din edge to the first rxout crossing of the same direction
after it (and after the previous match), within max-delay.
  prbs prints errors, bits_checked, ui_ns, sample_delay_ns, edges_checked, latency_max_ns,
  latency_min_ns; with unmatched edges (and some bit errors) it prints edges_unmatched and no
  latency.
  edges checks every bit whose samples lie in the record and prints errors (bit errors plus
  unmatched edges), bits_checked, edges_checked, ui_ns, sample_delay_ns, latency_ns (slowest
  edge), latency_rise_ns, latency_fall_ns; an unmatched edge prints no latency and fails.
  eye reads a PRBS record as prbs does, PRBS9 and a 2 ns UI by default: the model's (logic
  levels 0 or vdd, a row pair at each event: the levels just before it at t and after it at
  t + 1 fs) or a transistor bench's (benches/link_eye.sp, crossings between samples).
  Its span runs from din's first edge to the last bit's sample (first edge + (bits - 1) UI + D).
  Prints errors, bits_checked, ui_ns, sample_delay_ns, edges_checked (din's edges in the
  checked bits), rxout_edges (rxout's crossings in the span), and, when every din edge has its
  rxout edge, latency_max_ns and latency_min_ns (else edges_unmatched). Only with no bit error,
  every edge matched and rxout_edges equal to edges_checked it prints
  eye_width_ui = 1 - (latency_max - latency_min) / UI: the UI less the peak-to-peak spread of
  the din-to-rxout delay over all edges, the eye's horizontal opening at rxout. Otherwise it
  prints no eye_width_ui, says why on stderr and exits 0, so the run's other figures stand and
  the eye row fails.
pulses: the stimulus is a zero-based signed pulse EMF; a pulse is where |v| exceeds half the
peak. rxout must be high after a + pulse and low after a - pulse just before the next pulse
(and at the record's end), with at most one rxout edge from one pulse's start to the next's.
Prints NAME (pulses wrong), NAME_checked, and NAME_delay_max_ns / NAME_delay_min_ns (half-max
start of a pulse to its rxout edge) when every pulse has one rxout edge of its sign.
--gap-check also requires the stimulus to be okadrop_pat_pulses (count, signs, gaps).

hold: the decision's hold before each data edge. At each din crossing after the enable (before the
pulse that edge launches reaches the decision), the decision input (--in) against its threshold
(--ref), signed by the state the receiver holds there, so that positive holds: ref - in before a
rising din edge (0 is held), in - ref before a falling one (1 is held). Prints hold_edges,
hold_margin_0_mv and hold_margin_1_mv (least in each held state), hold_margin_mv (the lesser),
and gap_in_mv: at the same instants the decision's differential input --pos minus --neg, signed
toward the held state, least over the edges. With --enl (the decision's hold-release signal):
release_cpcn_mv, the largest |pos - neg| in the 50 ns after enl's first rise past the enable
(ending 1 ns before the first din edge at the latest); release_sin_mv, the largest move of
in - ref in that window away from its value 1 ns before the first din edge; release_settle_ns, from enl's rise to the last instant before that at which
in - ref is more than 5 mV from that value (0: never); cpcn_data_mv, pos - neg 1 ns before the
first din edge. Fails without a rising and a falling din edge after the enable, or with enl not
rising before the first din edge.
wake: the receiver's start-up from a cold start. From the enable's first rise to the last instant
before the first din edge at which the receiver is not ready, in ns (wake_ns). Ready is all of:
--vcm at least 0.55 of the supply; --enl high (the hold released); |pos - neg| at most 10 mV;
--ref within 5 mV and --in within 10 mV of their values 1 ns before the first din edge. No
wake_ns is printed when a condition still fails 1 ns before that edge or when ref or in moves
more than 2 mV over the last 50 ns before it (still drifting). Also prints
vcm_end_v and vcm_drift_mv (vcm 1 ns before the edge, and its move over the 50 ns before that).
A receiver not ready, or still drifting, prints no wake_ns (and says why on stderr) and exits 0,
so the run's other figures stand and the wake row fails.

Figures are printed as `name = number`. Any missing, garbled or too short input ends the
run with a message on stderr and a non-zero exit, and no figure that was not measured is
printed.
"""
import argparse
import bisect
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mkpattern  # noqa: E402  (pattern definitions: the edges bit string, the pulse plan)

SPACING_TOL = 0.05      # din edge spacings: whole multiples of the UI within 5% of a UI
BASELINE_TOL = 0.10     # pulse EMF: |v| at the record's ends below 10% of the peak
EPS_S = 1e-15           # slack on time comparisons (seconds)


class MeasError(Exception):
    """Input that cannot be measured: the run fails with this message."""


# Patterns ------------------------------------------------------------------------------

# The checker keeps its own PRBS generator (it does not borrow the stimulus generator's):
# taps of x^7 + x^6 + 1, x^9 + x^5 + 1 and x^15 + x^14 + 1, seed all ones, output the last
# stage.
PRBS = {"prbs7": (7, 6), "prbs9": (9, 5), "prbs15": (15, 14)}


def prbs(name):
    order, tap = PRBS[name]
    reg = [1] * order                  # reg[0] is stage 1, reg[-1] the last stage
    out = []
    for _ in range(2 ** order - 1):
        out.append(reg[-1])
        reg = [reg[-1] ^ reg[tap - 1]] + reg[:-1]
    return out


def pattern_bits(name):
    if name in PRBS:
        return prbs(name)
    if name == "edges":
        return mkpattern.edges_bits()
    raise MeasError("unknown pattern %r" % name)


# Wave files ----------------------------------------------------------------------------

def resolve(path):
    if os.path.isabs(path):
        return path
    base = os.environ.get("SIGNOFF_DIR")
    return os.path.join(base, path) if base else path


class Wave:
    """Columns of a wrdata file: names (as written) and float lists, time first."""

    def __init__(self, path):
        self.path = path
        try:
            with open(path) as f:
                lines = f.read().splitlines()
        except OSError as e:
            raise MeasError("cannot read %s: %s" % (path, e.strerror or e))
        rows = [(n + 1, line.split()) for n, line in enumerate(lines) if line.strip()]
        if not rows:
            raise MeasError("%s is empty" % path)
        lineno, names = rows[0]
        if _is_number(names[0]):
            raise MeasError("%s has no line of vector names (set wr_vecnames)" % path)
        if names[0].lower() != "time":
            raise MeasError("%s: first column is %r, not time (set wr_singlescale, "
                            "write a transient)" % (path, names[0]))
        self.names = names
        cols = [[] for _ in names]
        for lineno, fields in rows[1:]:
            if len(fields) != len(names):
                raise MeasError("%s line %d: %d fields, the header has %d"
                                % (path, lineno, len(fields), len(names)))
            for name, col, text in zip(names, cols, fields):
                try:
                    value = float(text)
                except ValueError:
                    why = (" (an unknown logic level, x or z)" if text.lower() in ("x", "z")
                           else "")
                    raise MeasError("%s line %d: %r in column %s is not a number%s"
                                    % (path, lineno, text, name, why))
                if not math.isfinite(value):
                    raise MeasError("%s line %d: %r in column %s is not a finite number"
                                    % (path, lineno, text, name))
                col.append(value)
        self.t = cols[0]
        if len(self.t) < 2:
            raise MeasError("%s holds %d rows of data; a record needs more" % (path, len(self.t)))
        for i in range(1, len(self.t)):
            if self.t[i] < self.t[i - 1]:
                raise MeasError("%s: time goes back from %g to %g (data row %d)"
                                % (path, self.t[i - 1], self.t[i], i + 1))
        if self.t[-1] <= self.t[0]:
            raise MeasError("%s spans no time" % path)
        self.cols = cols

    @property
    def t_end(self):
        return self.t[-1]

    def column(self, want):
        """The column named want; v(x) and x name the same vector."""
        exact = [i for i, n in enumerate(self.names) if n.lower() == want.lower()]
        found = exact or [i for i, n in enumerate(self.names) if _canon(n) == _canon(want)]
        if not found:
            raise MeasError("%s has no column %s (it has %s)" % (self.path, want, " ".join(self.names)))
        if len(found) > 1:
            raise MeasError("%s: %s names %d columns" % (self.path, want, len(found)))
        if found[0] == 0:
            raise MeasError("%s is the time column" % want)
        return self.cols[found[0]]


def _canon(name):
    n = name.strip().lower()
    if n.startswith("v(") and n.endswith(")") and "," not in n and n.count("(") == 1:
        return n[2:-1]
    return n


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


class Logic:
    """A signal against a threshold: its crossings and its level at any time.

    level is high where the signal is above the threshold on the straight line between
    samples; crossings are where that line meets the threshold."""

    def __init__(self, t, v, thr, name):
        self.name = name
        self.t0, self.t1 = t[0], t[-1]
        d = [a - b for a, b in zip(v, thr)]
        self.init = d[0] > 0
        self.times, self.dirs = [], []
        state = self.init
        for i in range(len(d) - 1):
            nxt = d[i + 1] > 0
            if nxt != state:
                span = d[i + 1] - d[i]
                tc = t[i] + (t[i + 1] - t[i]) * (-d[i] / span) if span else t[i + 1]
                self.times.append(tc)
                self.dirs.append(1 if nxt else -1)
                state = nxt

    def level(self, t):
        if t < self.t0 - EPS_S or t > self.t1 + EPS_S:
            raise MeasError("%s sampled at %.4f ns, outside the record" % (self.name, t * 1e9))
        return int(self.init) ^ (bisect.bisect_right(self.times, t) & 1)

    def edges_after(self, t):
        i = bisect.bisect_right(self.times, t)
        return list(zip(self.times[i:], self.dirs[i:]))

    def count_between(self, a, b):
        """Crossings with a <= time < b."""
        return bisect.bisect_left(self.times, b) - bisect.bisect_left(self.times, a)


def first_rise(logic, name):
    """The enable: the signal's first rising crossing."""
    rises = [tc for tc, d in zip(logic.times, logic.dirs) if d > 0]
    if not rises:
        raise MeasError("%s has no rising edge (no enable)" % name)
    return rises[0]


def thresholds(wave, args):
    if args.vdd is not None:
        if args.vdd <= 0:
            raise MeasError("--vdd must be positive")
        return [args.vdd / 2] * len(wave.t)
    return [v / 2 for v in wave.column(args.supply)]


# prbs and edges ------------------------------------------------------------------------

def unit_interval(edges, dirs):
    """UI from the spacing of din's edges: every spacing a whole multiple within 5%.

    A driver's rising and falling delays differ, so the crossing times are fitted as
    t = a + UI k + s r (r = 1 on a rising edge, 0 on a falling one) by least squares, and
    each spacing is held to a whole number of UIs after that rise/fall skew s is taken out."""
    spacings = [b - a for a, b in zip(edges, edges[1:])]
    shortest = min(spacings)
    if shortest <= 0:
        raise MeasError("din has two edges at one time")
    rise = [1.0 if d > 0 else 0.0 for d in dirs]
    # Two successive spacings (rise to rise, or fall to fall) hold no skew: the shortest
    # such pair gives the first UI.
    ui, skew = shortest, 0.0
    if len(edges) > 2:
        pair = min(b - a for a, b in zip(edges, edges[2:]))
        ui = pair / max(2, round(pair / shortest))
    # Bit counts from that UI, then again from the fitted UI and skew, until they hold.
    counts = None
    for _ in range(5):
        new = [max(1, round((s - skew * (rb - ra)) / ui))
               for s, ra, rb in zip(spacings, rise, rise[1:])]
        if new == counts:
            break
        counts = new
        index = [0]
        for n in counts:
            index.append(index[-1] + n)
        ui, skew = _fit_ui_skew(index, rise, edges)
    for s, n, a, ra, rb in zip(spacings, counts, edges, rise, rise[1:]):
        if abs((s - skew * (rb - ra)) / ui - n) > SPACING_TOL:
            raise MeasError("din edge spacing %.4f ns after %.4f ns is not a whole multiple "
                            "of the unit interval %.4f ns" % (s * 1e9, a * 1e9, ui * 1e9))
    return ui


def _fit_ui_skew(k, r, t):
    """Least squares of t = a + ui k + skew r; skew is 0 where every edge has one direction."""
    n = len(t)
    mk, mr, mt = sum(k) / n, sum(r) / n, sum(t) / n
    kk = sum((x - mk) ** 2 for x in k)
    rr = sum((x - mr) ** 2 for x in r)
    kr = sum((x - mk) * (y - mr) for x, y in zip(k, r))
    kt = sum((x - mk) * (y - mt) for x, y in zip(k, t))
    rt = sum((x - mr) * (y - mt) for x, y in zip(r, t))
    det = kk * rr - kr * kr
    if rr == 0 or det <= 1e-12 * kk * rr:
        return kt / kk, 0.0
    return (kt * rr - rt * kr) / det, (rt * kk - kt * kr) / det


def link(wave, args, mode):
    thr = thresholds(wave, args)
    t = wave.t
    din = Logic(t, wave.column(args.din), thr, args.din)
    en = Logic(t, wave.column(args.en), thr, args.en)
    out = Logic(t, wave.column(args.out), thr, args.out)
    max_delay = args.max_delay_ns * 1e-9
    step = args.step_ps * 1e-12
    if max_delay < 0 or step <= 0:
        raise MeasError("--max-delay-ns must be >= 0 and --step-ps > 0")

    t_en = first_rise(en, args.en)
    en_off = [tc for tc, d in en.edges_after(t_en) if d < 0]
    t_en_off = en_off[0] if en_off else math.inf

    dedges = din.edges_after(t_en)
    if len(dedges) < 2:
        raise MeasError("%s has %d edges after the enable; too few to find the unit interval"
                        % (args.din, len(dedges)))
    ui = unit_interval([tc for tc, _ in dedges], [d for _, d in dedges])
    if args.ui_ns is not None and abs(ui * 1e9 / args.ui_ns - 1) > SPACING_TOL:
        raise MeasError("din's unit interval is %.4f ns, not %g ns" % (ui * 1e9, args.ui_ns))
    t_first, first_dir = dedges[0]
    before = 0 if first_dir > 0 else 1

    expected = None
    if args.pattern:
        pat = pattern_bits(args.pattern)
        j = next((i for i, b in enumerate(pat) if b != before), None)
        if j is None:
            raise MeasError("pattern %s never leaves din's idle level" % args.pattern)
        expected = pat[j:]
        # Check what din carries first, on as many bits as the record holds.
        in_record = math.floor((wave.t_end + EPS_S - t_first) / ui + 0.5)
        sent = [din.level(t_first + (k + 0.5) * ui) for k in range(min(len(expected), in_record))]
        diff = next((k for k, (a, b) in enumerate(zip(sent, expected)) if a != b), None)
        if diff is not None:
            raise MeasError("din does not carry %s from its first edge at %.3f ns: bit %d is %d"
                            % (args.pattern, t_first * 1e9, diff, sent[diff]))

    if mode == "prbs":
        nbits = len(expected)
        need = t_first + (nbits - 1) * ui + max_delay
        need = max(need, t_first + (nbits - 0.5) * ui)
        if need > wave.t_end + EPS_S:
            raise MeasError("the record ends at %.3f ns; %d bits from %.3f ns with up to %g ns "
                            "of delay need %.3f ns (the deck did not run long enough)"
                            % (wave.t_end * 1e9, nbits, t_first * 1e9, args.max_delay_ns, need * 1e9))
    else:
        nbits = min(math.floor((wave.t_end + EPS_S - max_delay - t_first) / ui) + 1,
                    math.floor((wave.t_end + EPS_S - t_first) / ui + 0.5))
        k_last = round((dedges[-1][0] - t_first) / ui)
        if nbits < k_last + 1:
            raise MeasError("the record ends at %.3f ns, %g ns after din's last edge at %.3f ns "
                            "is needed" % (wave.t_end * 1e9, args.max_delay_ns, dedges[-1][0] * 1e9))
        if expected is not None and nbits < len(expected):
            raise MeasError("the record holds %d bits from din's first edge; pattern %s needs %d"
                            % (nbits, args.pattern, len(expected)))
    last_sample = t_first + (nbits - 1) * ui + max_delay
    if t_en_off < last_sample:
        raise MeasError("%s falls at %.3f ns, inside the checked span (to %.3f ns)"
                        % (args.en, t_en_off * 1e9, last_sample * 1e9))

    sent = [din.level(t_first + (k + 0.5) * ui) for k in range(nbits)]

    # A BERT's alignment: the sampling delay with the fewest errors, centred in its run.
    delays = [i * step for i in range(int(max_delay / step + 1e-9) + 1)]
    errs = [sum(out.level(t_first + k * ui + d) != s for k, s in enumerate(sent)) for d in delays]
    best = min(errs)
    run, best_run, start = 0, (0, 0), 0
    for i, e in enumerate(errs + [None]):
        if e == best:
            if run == 0:
                start = i
            run += 1
        else:
            if run > best_run[1] - best_run[0]:
                best_run = (start, start + run)
            run = 0
    pick = (best_run[0] + best_run[1] - 1) // 2
    errors, delay = errs[pick], delays[pick]

    # Latency: each din edge in the checked bits to the first rxout crossing of the same
    # direction after it (and after the previous match), within max-delay.
    checked = [(tc, d) for tc, d in dedges if (tc - t_first) / ui < nbits - 0.5]
    lat, unmatched, after = [], 0, t_first
    for tc, d in checked:
        hit = next(((to, do) for to, do in out.edges_after(max(tc, after))
                    if do == d or to > tc + max_delay), None)
        if hit is None or hit[0] > tc + max_delay + EPS_S or hit[1] != d:
            unmatched += 1
            continue
        lat.append((hit[0] - tc, d))
        after = hit[0]
    return dict(errors=errors, bits=nbits, ui=ui, delay=delay, lat=lat,
                unmatched=unmatched, edges=len(checked), t_first=t_first, out=out)


def fmt(name, value):
    if isinstance(value, int):
        return "%s = %d" % (name, value)
    return "%s = %.6g" % (name, value)


def cmd_prbs(args):
    r = link(Wave(resolve(args.file)), args, "prbs")
    lines = [fmt("errors", r["errors"]), fmt("bits_checked", r["bits"]),
             fmt("ui_ns", r["ui"] * 1e9), fmt("sample_delay_ns", r["delay"] * 1e9),
             fmt("edges_checked", r["edges"])]
    if r["unmatched"]:
        if r["errors"] == 0:
            raise MeasError("%d din edges have no rxout edge after them within %g ns, yet no bit "
                            "is wrong: rxout leads din" % (r["unmatched"], args.max_delay_ns))
        print("\n".join(lines + [fmt("edges_unmatched", r["unmatched"])]))
        print("linkmeas: %d din edges have no matching rxout edge; no latency printed"
              % r["unmatched"], file=sys.stderr)
        return 0
    lats = [x for x, _ in r["lat"]]
    lines += [fmt("latency_max_ns", max(lats) * 1e9), fmt("latency_min_ns", min(lats) * 1e9)]
    print("\n".join(lines))
    return 0


def cmd_edges(args):
    r = link(Wave(resolve(args.file)), args, "edges")
    rise = [x for x, d in r["lat"] if d > 0]
    fall = [x for x, d in r["lat"] if d < 0]
    errors = r["errors"] + r["unmatched"]
    lines = [fmt("errors", errors), fmt("bits_checked", r["bits"]), fmt("edges_checked", r["edges"]),
             fmt("ui_ns", r["ui"] * 1e9), fmt("sample_delay_ns", r["delay"] * 1e9)]
    if r["unmatched"]:
        print("\n".join(lines + [fmt("edges_unmatched", r["unmatched"])]))
        print("linkmeas: error: %d din edges have no rxout edge of the same direction within "
              "%g ns; no latency printed" % (r["unmatched"], args.max_delay_ns), file=sys.stderr)
        return 1
    if not rise or not fall:
        raise MeasError("din has no %s edge in the checked bits" % ("rising" if not rise else "falling"))
    lines += [fmt("latency_ns", max(rise + fall) * 1e9), fmt("latency_rise_ns", max(rise) * 1e9),
              fmt("latency_fall_ns", max(fall) * 1e9)]
    print("\n".join(lines))
    return 0


def cmd_eye(args):
    r = link(Wave(resolve(args.file)), args, "prbs")
    ui, t_first = r["ui"], r["t_first"]
    # The span: from din's first edge to the last checked bit's sample.
    span_end = t_first + (r["bits"] - 1) * ui + r["delay"]
    out_edges = r["out"].count_between(t_first, span_end)
    lines = [fmt("errors", r["errors"]), fmt("bits_checked", r["bits"]), fmt("ui_ns", ui * 1e9),
             fmt("sample_delay_ns", r["delay"] * 1e9), fmt("edges_checked", r["edges"]),
             fmt("rxout_edges", out_edges)]
    why = []
    if r["errors"]:
        why.append("%d bits of %d are wrong" % (r["errors"], r["bits"]))
    if r["unmatched"]:
        lines.append(fmt("edges_unmatched", r["unmatched"]))
        lead = "" if r["errors"] else ", yet no bit is wrong: %s leads %s" % (args.out, args.din)
        why.append("%d %s edges have no %s edge of the same direction within %g ns%s"
                   % (r["unmatched"], args.din, args.out, args.max_delay_ns, lead))
    else:
        lats = [x for x, _ in r["lat"]]
        lines += [fmt("latency_max_ns", max(lats) * 1e9), fmt("latency_min_ns", min(lats) * 1e9)]
    if out_edges != r["edges"]:
        why.append("%s has %d edges from %.3f to %.3f ns, %s %d in those bits"
                   % (args.out, out_edges, t_first * 1e9, span_end * 1e9, args.din, r["edges"]))
    if not why:
        lines.append(fmt("eye_width_ui", 1 - (max(lats) - min(lats)) / ui))
    print("\n".join(lines))
    if why:
        print("linkmeas: no eye width: %s" % "; ".join(why), file=sys.stderr)
    return 0


# pulses --------------------------------------------------------------------------------

def find_pulses(t, v, name):
    """Pulses of a zero-based signed pulse train: [(start, end, sign)], |v| > peak / 2."""
    peak = max(abs(x) for x in v)
    if peak == 0 or max(v) == min(v):
        raise MeasError("%s is constant: no pulses" % name)
    if abs(v[0]) > BASELINE_TOL * peak or abs(v[-1]) > BASELINE_TOL * peak:
        raise MeasError("%s is not at zero at the record's start and end (%.3g, %.3g against a "
                        "peak of %.3g): not a pulse EMF" % (name, v[0], v[-1], peak))
    half = peak / 2
    pulses = []
    for sign in (1, -1):
        lg = Logic(t, [sign * x for x in v], [half] * len(v), name)
        times = lg.times
        if len(times) % 2:
            raise MeasError("%s: a pulse is cut by the record's end" % name)
        pulses += [(times[i], times[i + 1], sign) for i in range(0, len(times), 2)]
    pulses.sort()
    if not pulses:
        raise MeasError("%s holds no pulses" % name)
    return pulses


def check_plan(pulses, args):
    """The stimulus is okadrop_pat_pulses: count, signs from + alternating, and gaps."""
    gaps = mkpattern.pulse_gaps()
    if len(pulses) != len(gaps) + 1:
        raise MeasError("%d pulses; okadrop_pat_pulses has %d" % (len(pulses), len(gaps) + 1))
    for i, (_, _, s) in enumerate(pulses):
        if s != (1 if i % 2 == 0 else -1):
            raise MeasError("pulse %d is %s; the signs alternate from +" % (i + 1, "+-"[s < 0]))
    starts = [p[0] for p in pulses]
    meas = [b - a for a, b in zip(starts, starts[1:])]
    ratios = sorted(m / v for m, (k, v) in zip(meas, gaps) if k == "ui")
    ui = ratios[len(ratios) // 2]
    if args.ui_ns is not None and abs(ui * 1e9 / args.ui_ns - 1) > SPACING_TOL:
        raise MeasError("the pulses' unit interval is %.4f ns, not %g ns" % (ui * 1e9, args.ui_ns))
    for i, (m, (kind, v)) in enumerate(zip(meas, gaps)):
        want = v * ui if kind == "ui" else v
        if abs(m - want) > SPACING_TOL * ui:
            raise MeasError("gap %d after pulse %d is %.4f ns; okadrop_pat_pulses has %.4f ns"
                            % (i + 1, i + 1, m * 1e9, want * 1e9))


def cmd_pulses(args):
    wave = Wave(resolve(args.file))
    thr = thresholds(wave, args)
    pulses = find_pulses(wave.t, wave.column(args.stim), args.stim)
    if args.gap_check:
        check_plan(pulses, args)
    out = Logic(wave.t, wave.column(args.out), thr, args.out)
    errors, delays = 0, []
    for i, (start, _, sign) in enumerate(pulses):
        until = pulses[i + 1][0] if i + 1 < len(pulses) else wave.t_end
        level = out.level(until - EPS_S if i + 1 < len(pulses) else until)
        if level != (sign > 0) or out.count_between(start, until) > 1:
            errors += 1
        # The delay from the pulse's half-maximum start to rxout's one edge in its direction.
        edges = [(tc, d) for tc, d in out.edges_after(start) if tc < until]
        if len(edges) == 1 and edges[0][1] == sign:
            delays.append(edges[0][0] - start)
    lines = [fmt(args.name, errors), fmt(args.name + "_checked", len(pulses))]
    if len(delays) == len(pulses):
        lines += [fmt(args.name + "_delay_max_ns", max(delays) * 1e9),
                  fmt(args.name + "_delay_min_ns", min(delays) * 1e9)]
    else:
        print("linkmeas: %d pulses have no single rxout edge of their sign; no delay printed"
              % (len(pulses) - len(delays)), file=sys.stderr)
    print("\n".join(lines))
    return 0


# hold and wake -----------------------------------------------------------------------------

def sample(t, v, tc):
    """v at time tc on the straight line between samples."""
    if tc < t[0] - EPS_S or tc > t[-1] + EPS_S:
        raise MeasError("sampled at %.4f ns, outside the record" % (tc * 1e9))
    i = bisect.bisect_right(t, tc)
    if i <= 0:
        return v[0]
    if i >= len(t):
        return v[-1]
    ta, tb = t[i - 1], t[i]
    return v[i - 1] + (v[i] - v[i - 1]) * (tc - ta) / (tb - ta) if tb > ta else v[i]


def _enable_and_edges(wave, args):
    thr = thresholds(wave, args)
    t_en = first_rise(Logic(wave.t, wave.column(args.en), thr, args.en), args.en)
    din = Logic(wave.t, wave.column(args.din), thr, args.din)
    return thr, t_en, din.edges_after(t_en)


def _rise_after(wave, col, thr, t0, name):
    """The first rising crossing of col after t0, or None."""
    lg = Logic(wave.t, col, thr, name)
    return next((tc for tc, d in lg.edges_after(t0) if d > 0), None)


def cmd_hold(args):
    wave = Wave(resolve(args.file))
    t = wave.t
    thr, t_en, dedges = _enable_and_edges(wave, args)
    vin, vref = wave.column(args.inp), wave.column(args.ref)
    vpos, vneg = wave.column(args.pos), wave.column(args.neg)
    if not any(d > 0 for _, d in dedges) or not any(d < 0 for _, d in dedges):
        raise MeasError("%s needs a rising and a falling edge after the enable (it has %d edges)"
                        % (args.din, len(dedges)))
    m0 = m1 = gap = math.inf
    for tc, d in dedges:
        diff = sample(t, vin, tc) - sample(t, vref, tc)
        cd = sample(t, vpos, tc) - sample(t, vneg, tc)
        if d > 0:                       # din rises: 0 is held until the pulse arrives
            m0 = min(m0, -diff)
            gap = min(gap, -cd)
        else:                           # din falls: 1 is held
            m1 = min(m1, diff)
            gap = min(gap, cd)
    lines = [fmt("hold_edges", len(dedges)), fmt("hold_margin_0_mv", m0 * 1e3),
             fmt("hold_margin_1_mv", m1 * 1e3), fmt("hold_margin_mv", min(m0, m1) * 1e3),
             fmt("gap_in_mv", gap * 1e3)]
    if args.enl:
        venl = wave.column(args.enl)
        t_first = dedges[0][0]
        t_rel = _rise_after(wave, venl, thr, t_en, args.enl)
        if t_rel is None or t_rel >= t_first:
            raise MeasError("%s does not rise between the enable and the first din edge (no "
                            "release)" % args.enl)
        t_pre = t_first - 1e-9
        sr_pre = sample(t, vin, t_pre) - sample(t, vref, t_pre)
        cd_pre = sample(t, vpos, t_pre) - sample(t, vneg, t_pre)
        # The 50 ns after the release, and never into the data.
        win = [i for i, tt in enumerate(t) if t_rel <= tt <= min(t_rel + 50e-9, t_pre)]
        if not win:
            raise MeasError("%s rises within 1 ns of the first din edge: no release window"
                            % args.enl)
        dev = [abs(vin[i] - vref[i] - sr_pre) for i in win]
        cdw = [abs(vpos[i] - vneg[i]) for i in win]
        out = [t[i] for i, tt in enumerate(t)
               if t_rel <= tt < t_pre and abs(vin[i] - vref[i] - sr_pre) > 5e-3]
        lines += [fmt("release_cpcn_mv", max(cdw) * 1e3), fmt("release_sin_mv", max(dev) * 1e3),
                  fmt("release_settle_ns", (max(out) - t_rel) * 1e9 if out else 0.0),
                  fmt("cpcn_data_mv", cd_pre * 1e3)]
    print("\n".join(lines))
    return 0


def cmd_wake(args):
    wave = Wave(resolve(args.file))
    t = wave.t
    thr, t_en, dedges = _enable_and_edges(wave, args)
    if not dedges:
        raise MeasError("%s has no edge after the enable: no first data edge" % args.din)
    t_first = dedges[0][0]
    t_end, t_50 = t_first - 1e-9, t_first - 51e-9
    if t_50 <= t_en:
        raise MeasError("the first din edge comes %.1f ns after the enable; wake needs at least "
                        "51 ns of record before it" % ((t_first - t_en) * 1e9))
    vin, vref = wave.column(args.inp), wave.column(args.ref)
    vpos, vneg = wave.column(args.pos), wave.column(args.neg)
    vcm, venl = wave.column(args.vcm), wave.column(args.enl)
    supply = [2 * x for x in thr]
    r_end, s_end = sample(t, vref, t_end), sample(t, vin, t_end)
    drift_r = abs(r_end - sample(t, vref, t_50))
    drift_s = abs(s_end - sample(t, vin, t_50))
    vcm_end = sample(t, vcm, t_end)
    lines = [fmt("vcm_end_v", vcm_end), fmt("vcm_drift_mv", (vcm_end - sample(t, vcm, t_50)) * 1e3)]

    def not_ready(i):
        return (vcm[i] < 0.55 * supply[i] or venl[i] < thr[i] or abs(vpos[i] - vneg[i]) > 10e-3
                or abs(vref[i] - r_end) > 5e-3 or abs(vin[i] - s_end) > 10e-3)

    bad = [t[i] for i in range(len(t)) if t[i] < t_first and not_ready(i)]
    end_bad = [tt for tt in bad if tt > t_end]
    print("\n".join(lines))
    # A receiver that is not ready is a measured outcome, not a broken record: no wake_ns is
    # printed (its row then fails), and the other figures of the run stand.
    if end_bad:
        print("linkmeas: the receiver is not ready 1 ns before the first data edge; no wake_ns",
              file=sys.stderr)
        return 0
    if drift_r > 2e-3 or drift_s > 2e-3:
        print("linkmeas: the threshold or the decision input still moves over the last 50 ns "
              "before the first data edge (%.2f / %.2f mV); no wake_ns"
              % (drift_r * 1e3, drift_s * 1e3), file=sys.stderr)
        return 0
    t_rdy = max([tt for tt in bad if tt > t_en], default=t_en)
    print(fmt("wake_ns", (t_rdy - t_en) * 1e9))
    return 0


# CLI -----------------------------------------------------------------------------------

def parser():
    p = argparse.ArgumentParser(prog="linkmeas", description=__doc__.split("\n")[0])
    sub = p.add_subparsers(dest="mode", required=True)

    def common(s):
        s.add_argument("--file", required=True, help="wrdata file (relative: in $SIGNOFF_DIR)")
        s.add_argument("--vdd", type=float, help="supply in volts (default: the supply column)")
        s.add_argument("--supply", default="v(vdd)", help="supply column (default v(vdd))")
        s.add_argument("--out", default="v(rxout)", help="receiver output column")
        s.add_argument("--ui-ns", type=float,
                       help="fail unless the unit interval is this within 5%% (pulses: with --gap-check)")

    for mode, helptext in (("prbs", "bit errors and latency on a PRBS"),
                           ("edges", "bit errors and slowest-edge latency on any data"),
                           ("eye", "eye width at rxout on a PRBS: the UI less the delay spread")):
        s = sub.add_parser(mode, help=helptext)
        common(s)
        s.add_argument("--din", default="v(din)")
        s.add_argument("--en", default="v(rx_en)")
        s.add_argument("--max-delay-ns", type=float, default=4.0)
        s.add_argument("--step-ps", type=float, default=10.0, help="sampling-delay grid")
        if mode == "prbs":
            s.add_argument("--pattern", default="prbs7", choices=sorted(PRBS))
        elif mode == "eye":
            s.add_argument("--pattern", default="prbs9", choices=sorted(PRBS))
            s.set_defaults(ui_ns=2.0)
        else:
            s.add_argument("--pattern", choices=sorted(PRBS) + ["edges"],
                           help="also check that din carries this pattern")
    s = sub.add_parser("pulses", help="decode a signed pulse train")
    common(s)
    s.add_argument("--stim", required=True, help="differential pulse EMF column")
    s.add_argument("--name", required=True, help="figure name: prints NAME and NAME_checked")
    s.add_argument("--gap-check", action="store_true",
                   help="also check that the stimulus is okadrop_pat_pulses")
    for mode, helptext in (("hold", "the decision's hold margin before each data edge"),
                           ("wake", "start-up from a cold start to the receiver being ready")):
        s = sub.add_parser(mode, help=helptext)
        s.add_argument("--file", required=True, help="wrdata file (relative: in $SIGNOFF_DIR)")
        s.add_argument("--vdd", type=float, help="supply in volts (default: the supply column)")
        s.add_argument("--supply", default="v(vdd)", help="supply column (default v(vdd))")
        s.add_argument("--din", default="v(din)")
        s.add_argument("--en", default="v(rx_en)")
        s.add_argument("--in", dest="inp", required=True, help="the decision input column")
        s.add_argument("--ref", required=True, help="the decision threshold column")
        s.add_argument("--pos", required=True, help="the decision's + differential input column")
        s.add_argument("--neg", required=True, help="the decision's - differential input column")
        s.add_argument("--enl", required=(mode == "wake"), help="the decision's hold-release column")
        if mode == "wake":
            s.add_argument("--vcm", required=True, help="the line's common-mode column")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return {"prbs": cmd_prbs, "edges": cmd_edges, "eye": cmd_eye, "pulses": cmd_pulses,
                "hold": cmd_hold, "wake": cmd_wake}[args.mode](args)
    except MeasError as e:
        print("linkmeas: error: %s" % e, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
