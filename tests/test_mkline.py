"""Tests of tools/mkline.py and of the ladder it writes, line/okadrop_line.spice.

The kit's metal5 figures are typed here (sheet 29 mOhm/sq nominal) with the drawn width
(10 um); the ladder's element values are read back from the generated text and summed."""
import io
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LINE = ROOT / "line" / "okadrop_line.spice"
sys.path.insert(0, str(ROOT / "tools"))
import mkline  # noqa: E402

LEN_MM = 5.0
R_PER_MM = 0.029 * 1000 / 10      # Ohm/mm: 29 mOhm/sq, 10 um wide, 1000 um a mm


def generated():
    buf = io.StringIO()
    mkline.main(buf)
    return buf.getvalue()


def elements(text):
    """[(name, nodes, value, scale)] for R, L, C, K lines; scale is met_r, met_c or None."""
    out = []
    for line in text.splitlines():
        if not line or line[0] in "*." or line[0] == "+":
            continue
        f = line.split()
        value = f[-1]
        m = re.fullmatch(r"\{([-+\d.eE]+)\*(met_r|met_c)\}", value)
        out.append((f[0], f[1:-1], float(m[1]) if m else float(value), m[2] if m else None))
    return out


def header(text):
    nums = lambda pat: [float(x) for x in re.search(pat, text).groups()]
    per_mm = dict(zip(["r", "ls", "lm", "k", "cg", "cm", "g"], nums(
        r"Per mm, nominal: R ([\d.]+) Ohm,\n\* L self ([\d.]+) nH, L mutual ([\d.]+) nH \(k ([\d.]+)\), "
        r"C to ground ([\d.]+) fF, C between ([\d.]+) fF, G ([\d.e+-]+) S")))
    whole = dict(zip(["r", "c", "zdiff", "delay"], nums(
        r"Whole line, nominal: R ([\d.]+) Ohm a line, C ([\d.]+) pF a line, Zdiff ([\d.]+) Ohm, delay ([\d.]+) ps")))
    return per_mm, whole


def test_committed_file_is_the_generators_output():
    assert LINE.read_text() == generated()


def test_per_mm_resistance_from_the_sheet_figure():
    r, *_ = mkline.per_mm()
    assert r == pytest.approx(R_PER_MM, rel=1e-9) and r == pytest.approx(2.9, rel=1e-9)
    per_mm, whole = header(generated())
    assert per_mm["r"] == pytest.approx(2.9, abs=0.005)
    assert whole["r"] == pytest.approx(2.9 * LEN_MM, abs=0.05)


def test_sections():
    el = elements(generated())
    series_p = [e for e in el if re.fullmatch(r"Rp\d+", e[0])]
    assert len(series_p) >= 10
    assert len([e for e in el if e[0].startswith("K")]) == len(series_p)


def test_totals_equal_per_mm_times_length():
    r, ls, lm, cg, cm, g = mkline.per_mm()
    el = elements(generated())

    def total(pattern):
        return sum(v for n, _, v, _ in el if re.fullmatch(pattern, n))

    for side in "pn":
        assert total(r"R%s\d+" % side) == pytest.approx(r * LEN_MM, rel=1e-4)
        assert total(r"L%s\d+" % side) == pytest.approx(ls * LEN_MM, rel=1e-4)
        assert total(r"Cg%s\d+" % side) == pytest.approx(cg * LEN_MM, rel=1e-4)
    assert total(r"Cm\d+") == pytest.approx(cm * LEN_MM, rel=1e-4)
    assert total(r"R[pn]\d+") == pytest.approx(2 * 14.5, rel=1e-4)
    per_mm, whole = header(generated())
    assert whole["c"] * 1e-12 == pytest.approx(cg * LEN_MM, abs=0.0006e-12)
    # Mutual inductance as the coupling factor of each section's pair.
    for n, _, v, _ in el:
        if n.startswith("K"):
            assert v == pytest.approx(lm / ls, rel=1e-4)


def test_corner_scaling_on_every_metal_r_and_every_c():
    """Every series (metal) R carries met_r and every C met_c; L, K and the dielectric
    conductance G (the shunt Rg resistors) carry none, as the header says."""
    el = elements(generated())
    for name, _, _, scale in el:
        if re.fullmatch(r"R[pn]\d+", name):
            assert scale == "met_r", name
        elif name.startswith("C"):
            assert scale == "met_c", name
        else:
            assert scale is None, name
    assert any(n.startswith("Rg") for n, *_ in el)


def test_zdiff_and_delay_agree_with_its_own_numbers():
    text = generated()
    per_mm, whole = header(text)
    lloop = 2 * (per_mm["ls"] - per_mm["lm"]) * 1e-9          # H/mm, odd mode loop
    cdiff = (per_mm["cg"] / 2 + per_mm["cm"]) * 1e-15         # F/mm, line to line
    assert math.sqrt(lloop / cdiff) == pytest.approx(whole["zdiff"], abs=1.0)
    assert math.sqrt(lloop * cdiff) * LEN_MM * 1e12 == pytest.approx(whole["delay"], abs=1.0)
    assert per_mm["k"] == pytest.approx(per_mm["lm"] / per_mm["ls"], abs=0.002)
    # The same from the ladder's own elements.
    el = elements(text)
    ls = sum(v for n, _, v, _ in el if re.fullmatch(r"Lp\d+", n))
    k = [v for n, _, v, _ in el if n.startswith("K")][0]
    cg = sum(v for n, _, v, _ in el if re.fullmatch(r"Cgp\d+", n))
    cm = sum(v for n, _, v, _ in el if re.fullmatch(r"Cm\d+", n))
    z = math.sqrt(2 * ls * (1 - k) / (cg / 2 + cm))
    assert z == pytest.approx(whole["zdiff"], abs=1.0)
    assert math.sqrt(2 * ls * (1 - k) * (cg / 2 + cm)) * 1e12 == pytest.approx(whole["delay"], abs=1.0)


def test_ladder_connects_both_ends():
    el = elements(generated())
    for side, a, b in (("p", "txp", "rxp"), ("n", "txn", "rxn")):
        links = {}
        for n, nodes, *_ in el:
            if re.fullmatch(r"[RL]%s\d+" % side, n):
                links.setdefault(nodes[0], []).append(nodes[1])
        node, seen = a, 0
        while node != b:
            (node,) = links[node]
            seen += 1
        assert seen == 2 * sum(1 for n, *_ in el if re.fullmatch(r"R%s\d+" % side, n))


@pytest.mark.parametrize("met_r", [1.0, 1.24])
def test_dc_resistance_in_ngspice(tmp_path, met_r):
    """1 mA through one line to a grounded far end: 14.5 mV times met_r."""
    assert shutil.which("ngspice"), "ngspice is needed"
    deck = "\n".join([
        "* line DC resistance", ".include %s" % LINE, ".param met_r=%g met_c=1" % met_r,
        "X1 txp txn rxp rxn okadrop_line", "I1 0 txp 1m", "Vp rxp 0 0", "Rn txn 0 1meg", "Vn rxn 0 0",
        ".control", "op", "print v(txp)", ".endc", ".end", ""])
    (tmp_path / "r.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "r.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    m = re.search(r"v\(txp\) = ([-+\d.e]+)", done.stdout)
    assert m, done.stdout + done.stderr
    assert float(m[1]) == pytest.approx(14.5e-3 * met_r, rel=1e-3)


def test_no_dc_path_to_ground():
    """The dielectric-loss conductance is blocked at DC: each Rg ends on a node that only a
    capacitor to ground holds, so the line loads the termination's divider with nothing."""
    el = elements(generated())
    rg = [(n, nodes) for n, nodes, *_ in el if n.startswith("Rg")]
    assert rg
    for name, (a, b) in rg:
        users = [(n, nodes) for n, nodes, *_ in el if b in nodes and n != name]
        assert len(users) == 1, (name, users)
        (n, nodes), = users
        assert n.startswith("C") and "0" in nodes, (name, n, nodes)
