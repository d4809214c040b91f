#!/usr/bin/env python3
"""Write the drawn core's LVS schematic: every level and leaf below okadrop_core from cells/,
with the estimated wire-load capacitors (instances named Cw...) left out.

Usage: mklvs.py OUT.spice   (make lvs-netlist writes build/lvs/okadrop_core.spice)
The schematic benches keep those capacitors; LVS fails on ideal elements, and the drawn core
carries its own wiring.
"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
# Top level first, then the levels, then the leaves.
FILES = ["okadrop_core", "okadrop_tx_top", "okadrop_rx_top", "okadrop_prebuf", "okadrop_delay",
         "okadrop_tx", "okadrop_term", "okadrop_rxamp", "okadrop_schmitt"]
WIRE = re.compile(r"^\s*[Cc][Ww]\w*\s")


def strip(text):
    """The netlist's lines less the wire-load capacitors; a continuation line of one goes too."""
    out, dropping = [], False
    for line in text.splitlines():
        if line.startswith("+"):
            if not dropping:
                out.append(line)
            continue
        dropping = bool(WIRE.match(line))
        if not dropping:
            out.append(line)
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: mklvs.py OUT.spice")
    parts = ["* okadrop_core for LVS, written by tools/mklvs.py from cells/ (the estimated\n"
             "* wire-load capacitors Cw* left out). Do not edit: run make lvs-netlist.\n"]
    for name in FILES:
        path = ROOT / "cells" / f"{name}.spice"
        parts.append(strip(path.read_text()))
    body = "".join(parts)
    if re.search(r"^\s*[Cc]\w*\s", body, re.M):
        sys.exit("mklvs: an ideal capacitor is left in the LVS schematic")
    out = pathlib.Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(body)


if __name__ == "__main__":
    main(sys.argv)
