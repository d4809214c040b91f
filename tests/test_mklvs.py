"""tools/mklvs.py: the drawn core's LVS schematic leaves out the estimated wire loads only."""
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import mklvs  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_strip_drops_wire_loads_and_their_continuations():
    text = ("XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            "Cwd d vss 5f\n"
            "+ m=1\n"
            "XC1 a b sky130_fd_pr__cap_mim_m3_1 w=12 l=12\n"
            "+ m=1\n")
    out = mklvs.strip(text)
    assert "Cwd" not in out
    assert out.count("+ m=1") == 1
    assert "XC1 a b" in out and "XM1 d g" in out


def test_strip_keeps_devices_named_like_wires_elsewhere():
    # an instance whose name only contains "cw" later is no wire load
    text = "XCwide a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2\nRcw a b 1k\n"
    assert mklvs.strip(text) == text


def test_written_netlist_has_every_level_and_no_ideal_capacitor(tmp_path):
    out = tmp_path / "core.spice"
    subprocess.run([sys.executable, str(ROOT / "tools" / "mklvs.py"), str(out)], check=True)
    body = out.read_text()
    for name in mklvs.FILES:
        assert f".subckt {name} " in body
    for line in body.splitlines():
        assert not line.lstrip().lower().startswith("c"), line


def test_missing_argument_fails():
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "mklvs.py")], capture_output=True)
    assert r.returncode != 0
