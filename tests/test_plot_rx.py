"""tools/plot_rx.py's own checks: known sweeps and records, swapped directions, a corner folder
that ran another corner, missing and garbled inputs (its --selftest, which needs no plotting
library)."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_plot_rx_selftest():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "plot_rx.py"), "--selftest"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
