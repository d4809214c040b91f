"""Tests of tools/bincheck.py: a geometry the kit's ff bins refuse is named, good ones pass,
and a check that cannot run (garbled line, nothing to check, no ngspice) fails."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FF = CASES / "bincheck_ff.toml"


def run(*files, limits=FF, env=None):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "bincheck.py"),
                           "--limits", str(limits), *map(str, files)],
                          capture_output=True, text=True, cwd=ROOT, env=env)
    return done.returncode, done.stdout, done.stderr


def test_good_geometries_pass():
    code, out, err = run(CASES / "bincheck_good.spice")
    assert code == 0, err
    assert "2 geometries x 1 corners" in out


def test_bad_bin_is_named_with_corner_and_place():
    code, out, err = run(CASES / "bincheck_bad.spice")
    assert code == 1, out + err
    assert "sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 refused" in out
    assert "at ff_hot" in out and "bincheck_bad.spice:5" in out
    assert "w=1 l=0.15" not in out          # the good device beside it is not blamed
    assert "1 of 2 geometries" in out


def test_mosfet_without_length_fails():
    code, out, err = run(CASES / "bincheck_garbled.spice")
    assert code == 2 and "without w or l" in err


def test_nothing_to_check_fails():
    code, out, err = run(CASES / "bincheck_nomos.spice")
    assert code == 2 and "no MOSFET" in err


def test_missing_file_fails():
    code, out, err = run(CASES / "no_such_file.spice")
    assert code == 2 and "cannot read" in err


def test_limits_without_corners_fails(tmp_path):
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "models"\n')
    code, out, err = run(CASES / "bincheck_good.spice", limits=empty)
    assert code == 2 and "no [[corner]]" in err


def test_no_ngspice_fails():
    env = dict(os.environ, PATH=os.path.dirname(sys.executable))
    code, out, err = run(CASES / "bincheck_good.spice", env=env)
    assert code == 2 and "ngspice is not on PATH" in err
