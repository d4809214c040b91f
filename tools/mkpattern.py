#!/usr/bin/env python3
"""Write okadrop's bench stimulus patterns as ngspice PWL subcircuits.

    python3 tools/mkpattern.py > benches/lib/okadrop_patterns.spice
    python3 tools/mkpattern.py -o benches/lib/okadrop_patterns.spice

Each pattern is one PWL voltage source whose corner times are brace expressions of the
subcircuit's params, so one file serves every unit interval, start time and edge time:

  okadrop_pat_prbs7 (out vss)  127 bits of PRBS7 (x^7 + x^6 + 1, seed all ones)
  okadrop_pat_prbs9 (out vss)  511 bits of PRBS9 (x^9 + x^5 + 1, seed all ones)
  okadrop_pat_edges (out vss)  isolated edges, 0110 and 1001, a 32-bit 1010 burst, 40 ones
  okadrop_pat_pulses (p n)     a floating differential pulse EMF for the receiver alone

The NRZ patterns are low before t0; bit k occupies t0 + k ui to t0 + (k + 1) ui; each level
change is a linear ramp of tr centred on the bit boundary; after the last bit the source
holds that bit's level. They feed a kit standard cell in the benches, never the IP directly.
"""
import argparse
import sys

# PRBS generators: Fibonacci shift registers, output the bit shifted out of the last stage,
# feedback the XOR of the two tapped stages. Seed all ones, so each pattern starts with its
# longest run of ones (7 for PRBS7, 9 for PRBS9) and the first bit is a rise at t0.
# PRBS15 (x^15 + x^14 + 1) has no PWL subcircuit: it feeds the model's long records only.
PRBS_TAPS = {"prbs7": (7, 6), "prbs9": (9, 5), "prbs15": (15, 14)}

# okadrop_pat_edges, in order: isolated edges with 8-bit settling, a lone 1 and a lone 0
# inside runs (0110, 1001), a 32-bit 1010 burst, then 40 ones (a held bit after a dense
# stretch) and 8 zeros.
EDGES_PARTS = ["11111111", "00000000", "0110", "0000", "1111", "1001", "1111",
               "10" * 16, "1" * 40, "00000000"]

# okadrop_pat_pulses: 32 pulses alternating in sign from +. Start-to-start gaps are PRBS7's
# run lengths in order (1 to 7 ui, as the link's own pulse train on PRBS7 data), except
# that the 24th and the 30th gaps are 300 ns of silence (the coupled baseline settles).
PULSE_GROUPS = (24, 6, 2)
LONG_GAP_S = 300e-9
TAIL_S = 20e-9        # the record should end this long after the last pulse has ended

PWL_POINTS_A_LINE = 4


def prbs(name):
    """One period of the named PRBS as a list of 0/1, output bit first."""
    order, tap = PRBS_TAPS[name]
    mask = (1 << order) - 1
    state = mask
    bits = []
    for _ in range(mask):
        bits.append((state >> (order - 1)) & 1)
        feedback = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | feedback) & mask
    return bits


def run_lengths(bits):
    """Lengths of the runs of equal bits, in order."""
    runs = [1]
    for previous, bit in zip(bits, bits[1:]):
        if bit == previous:
            runs[-1] += 1
        else:
            runs.append(1)
    return runs


def edges_bits():
    return [int(c) for c in "".join(EDGES_PARTS)]


def pulse_gaps():
    """The start-to-start gaps between the pulses: ('ui', n) or ('s', seconds), 31 of them."""
    runs = run_lengths(prbs("prbs7"))
    gaps = []
    count = sum(PULSE_GROUPS)
    ends = set()
    total = 0
    for size in PULSE_GROUPS[:-1]:
        total += size
        ends.add(total - 1)          # the gap after the last pulse of a group
    for i in range(count - 1):
        gaps.append(("s", LONG_GAP_S) if i in ends else ("ui", runs[i]))
    return gaps


def pulse_span_terms():
    """(n_ui, seconds): the last pulse starts at t0 + n_ui * ui + seconds."""
    n_ui = sum(v for kind, v in pulse_gaps() if kind == "ui")
    secs = sum(v for kind, v in pulse_gaps() if kind == "s")
    return n_ui, secs


def _num(x):
    """A number as numparam reads it: plain, exponent form, no SI suffix."""
    return "%.6g" % x


def _at(k, offset=""):
    """The brace expression of time t0 + k ui (+ offset)."""
    base = "t0" if k == 0 else "t0+%d*ui" % k
    return "{%s%s}" % (base, offset)


def _pwl_lines(points):
    """Format (time, value) text pairs into a PWL with continuation lines."""
    out = []
    for i in range(0, len(points), PWL_POINTS_A_LINE):
        chunk = " ".join("%s %s" % p for p in points[i:i + PWL_POINTS_A_LINE])
        out.append(("+ " if i else "") + chunk)
    return out


def nrz_points(bits):
    """PWL corners of an NRZ bit list, low before t0, ramps tr centred on the boundaries."""
    points = [("0", "0")]
    level = 0
    for k, bit in enumerate(bits):
        if bit != level:
            old, new = ("0", "{vhi}") if bit else ("{vhi}", "0")
            points.append((_at(k, "-tr/2"), old))
            points.append((_at(k, "+tr/2"), new))
            level = bit
    return points


def pulse_points():
    """PWL corners of the pulse EMF: trapezoids of FWHM width and ramps tr, signs + - + ..."""
    points = [("0", "0")]
    n_ui, secs = 0, 0.0
    starts = [(0, 0.0)]
    for kind, value in pulse_gaps():
        if kind == "ui":
            n_ui += value
        else:
            secs += value
        starts.append((n_ui, secs))
    for i, (k, s) in enumerate(starts):
        base = "t0" + ("+%d*ui" % k if k else "") + ("+%s" % _num(s) if s else "")
        level = "{amp}" if i % 2 == 0 else "{-amp}"
        points.append(("{%s}" % base, "0"))
        points.append(("{%s+tr}" % base, level))
        points.append(("{%s+width}" % base, level))
        points.append(("{%s+width+tr}" % base, "0"))
    return points


def nrz_subckt(name, bits, about):
    ones = sum(bits)
    lines = ["", "* %s: %s" % (name, about),
             "* %d bits, %d ones, %d level changes; bit k from t0 + k ui; low before t0, then"
             % (len(bits), ones, len(nrz_points(bits)) // 2),
             "* holds the last bit (%d) after t0 + %d ui. Pass vhi={vdd}." % (bits[-1], len(bits)),
             ".subckt %s out vss params: t0=100n ui=2n tr=100p vhi=1.8" % name]
    lines += _wrap_pwl("V1 out vss PWL(", nrz_points(bits))
    lines.append(".ends %s" % name)
    return lines


def pulses_subckt():
    n_ui, secs = pulse_span_terms()
    count = sum(PULSE_GROUPS)
    span_default = 100e-9 + n_ui * 2e-9 + secs + 0.6e-9 + 0.1e-9 + TAIL_S
    gaps = pulse_gaps()
    listed = " ".join("%d" % v if kind == "ui" else "300n" for kind, v in gaps)
    return ["",
            "* okadrop_pat_pulses: a floating differential pulse EMF between p and n (no ground",
            "* node; the bench's 45 Ohm a side and the receiver's termination give it its DC path).",
            "* %d trapezoid pulses, signs alternating from +, amplitude amp, full width at half" % count,
            "* maximum = width, ramps tr (flat top width - tr). Start-to-start gaps, in ui unless",
            "* marked: %s" % listed,
            "* (PRBS7 run lengths in order; the gaps after pulses %d and %d are 300 ns)."
            % (PULSE_GROUPS[0], PULSE_GROUPS[0] + PULSE_GROUPS[1]),
            "* The last pulse starts at t0 + %d*ui + %gn and ends at t0 + %d*ui + %gn + width + tr;"
            % (n_ui, secs * 1e9, n_ui, secs * 1e9),
            "* end the record %gn later: span t0 + %d*ui + %gn + width + tr (%.1f ns at the defaults)."
            % (TAIL_S * 1e9, n_ui, (secs + TAIL_S) * 1e9, span_default * 1e9),
            "* amp defaults to 0, so a bench that does not set it gets a flat source, which the",
            "* measurement refuses.",
            ".subckt okadrop_pat_pulses p n params: t0=100n amp=0 width=0.6n tr=0.1n ui=2n"] + \
        _wrap_pwl("V1 p n PWL(", pulse_points()) + [".ends okadrop_pat_pulses"]


def _wrap_pwl(head, points):
    pwl = _pwl_lines(points)
    pwl[0] = head + pwl[0]
    pwl[-1] += ")"
    return pwl


def text():
    lines = ["* okadrop_patterns: bench stimulus patterns as PWL subcircuits.",
             "* GENERATED by tools/mkpattern.py; do not edit, run `make generated` instead.",
             "* NRZ patterns: params t0 (first bit boundary), ui, tr (10-90% ramp is 0.8 tr,",
             "* linear, centred on the boundary), vhi (high level). They drive a kit standard",
             "* cell in the benches."]
    lines += nrz_subckt("okadrop_pat_prbs7", prbs("prbs7"),
                        "PRBS7, x^7 + x^6 + 1, seed all ones (first bit a rise at t0).")
    lines += nrz_subckt("okadrop_pat_prbs9", prbs("prbs9"),
                        "PRBS9, x^9 + x^5 + 1, seed all ones (first bit a rise at t0).")
    lines += nrz_subckt("okadrop_pat_edges", edges_bits(),
                        "isolated edges, 0110, 1001, a 32-bit 1010 burst, 40 ones, 8 zeros.")
    lines += pulses_subckt()
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("-o", "--output", help="write here instead of standard output")
    args = parser.parse_args(argv)
    body = text()
    if args.output:
        with open(args.output, "w") as f:
            f.write(body)
    else:
        sys.stdout.write(body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
