#!/usr/bin/env python3
"""Check every MOSFET geometry of the cells against the kit's model bins, at every corner.

signoff's ngspice start-up sets ng_nomodcheck, so a geometry that falls on a model bin with
non-physical parameters (for example nfet_01v8 w 6 nf 2 at ff: u0 negative) simulates there
without a word. This check runs ngspice with its model checks on: one operating point per
corner holding each distinct (device, w, l, nf) of the given SPICE files, at the corner's
process and temperature from the locked limits. A geometry on a bin that ngspice refuses is
named with its corner and the file that holds it.

    python3 tools/bincheck.py [--limits signoff/okadrop.limits.toml] cells/*.spice

Exit 0: every geometry valid at every corner; 1: some are not (listed); 2: the check could
not run (no ngspice, no kit, no MOSFET found, a MOSFET line without w or l, no corners).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

DEVICE = re.compile(r"\b(sky130_fd_pr__[np]fet_\w+)\b", re.I)
PARAM = re.compile(r"\b(w|l|nf)\s*=\s*([0-9.]+(?:e[-+]?\d+)?)", re.I)


class CheckError(Exception):
    pass


def geometries(paths):
    """{(device, w, l, nf): [file:line, ...]} of every MOSFET instance in the files."""
    found = {}
    for path in paths:
        try:
            lines = open(path).read().splitlines()
        except OSError as e:
            raise CheckError("cannot read %s: %s" % (path, e.strerror))
        for n, line in enumerate(lines, 1):
            m = DEVICE.search(line) if line[:1] in ("x", "X") else None
            if not m:
                continue
            dev = m.group(1).lower()
            kv = {k.lower(): v for k, v in PARAM.findall(line)}
            if "w" not in kv or "l" not in kv:
                raise CheckError("%s:%d: %s without w or l" % (path, n, dev))
            key = (dev, float(kv["w"]), float(kv["l"]), int(float(kv.get("nf", "1"))))
            found.setdefault(key, []).append("%s:%d" % (path, n))
    if not found:
        raise CheckError("no MOSFET instance found in %s" % " ".join(paths))
    return found


def corners(limits):
    try:
        with open(limits, "rb") as f:
            data = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CheckError("cannot read the corners in %s: %s" % (limits, e))
    out = []
    for c in data.get("corner", []):
        if "process" not in c or "temp" not in c:
            raise CheckError("corner %r in %s has no process or temp" % (c.get("name"), limits))
        out.append((c.get("name", c["process"]), c["process"], float(c["temp"])))
    if not out:
        raise CheckError("no [[corner]] in %s" % limits)
    return out


def deck(lib, process, temp, geoms):
    lines = ["* bincheck", ".lib %s %s" % (lib, process), ".temp %g" % temp, "Vdd vdd 0 1.8"]
    for i, (dev, w, l, nf) in enumerate(geoms):
        # Each device on: an nfet diode from vdd, a pfet diode to ground.
        nodes = "vdd vdd 0 0" if "nfet" in dev else "0 0 vdd vdd"
        lines.append("XM%d %s %s w=%g l=%g nf=%d" % (i, nodes, dev, w, l, nf))
    lines += [".control", "op", "echo bincheck_ok = 1", ".endc", ".end", ""]
    return "\n".join(lines)


def runs_clean(ngspice, text, workdir):
    """True if ngspice takes the deck with model checks on and solves its operating point."""
    path = os.path.join(workdir, "bincheck.sp")
    with open(path, "w") as f:
        f.write(text)
    env = dict(os.environ, HOME=workdir)   # no user start-up file with ng_nomodcheck
    try:
        done = subprocess.run([ngspice, "-b", path], capture_output=True, text=True,
                              cwd=workdir, env=env, timeout=300)
    except subprocess.TimeoutExpired:
        raise CheckError("ngspice took over 300 s on one corner")
    out = done.stdout + done.stderr
    return "bincheck_ok = 1" in out and "Fatal" not in out and "rror" not in out, out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("files", nargs="+")
    ap.add_argument("--limits", default="signoff/okadrop.limits.toml")
    ap.add_argument("--lib", default=None, help="the kit's combined sky130.lib.spice")
    args = ap.parse_args(argv)
    try:
        ngspice = shutil.which("ngspice")
        if not ngspice:
            raise CheckError("ngspice is not on PATH")
        lib = args.lib or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A", "libs.tech", "combined", "sky130.lib.spice")
        if not os.path.isfile(lib):
            raise CheckError("the kit's library %s is missing" % lib)
        found = geometries(args.files)
        geoms = sorted(found)
        corner_list = corners(args.limits)
        bad = []
        with tempfile.TemporaryDirectory() as work:
            for name, process, temp in corner_list:
                ok, _ = runs_clean(ngspice, deck(lib, process, temp, geoms), work)
                if ok:
                    continue
                # Name the culprits one geometry at a time.
                culprits = [g for g in geoms
                            if not runs_clean(ngspice, deck(lib, process, temp, [g]), work)[0]]
                if not culprits:
                    raise CheckError("corner %s fails as a whole but no geometry alone" % name)
                bad += [(name, g) for g in culprits]
    except CheckError as e:
        print("bincheck: error: %s" % e, file=sys.stderr)
        return 2
    n = len(corner_list)
    if bad:
        for name, (dev, w, l, nf) in bad:
            print("bincheck: %s w=%g l=%g nf=%d refused by the model checks at %s (%s)"
                  % (dev, w, l, nf, name, ", ".join(found[(dev, w, l, nf)])))
        print("bincheck: %d of %d geometries x %d corners refused" % (len(bad), len(geoms), n))
        return 1
    print("bincheck: %d geometries x %d corners, every one valid with model checks on"
          % (len(geoms), n))
    return 0


if __name__ == "__main__":
    sys.exit(main())
