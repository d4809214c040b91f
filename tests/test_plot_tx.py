"""tools/plot_tx.py's own checks: known sweeps, the slow end's interpolation, missing, repeated
and garbled figures (its --self-test, which needs no plotting library)."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_plot_tx_self_test():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "plot_tx.py"), "--self-test"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
