"""The layout picture generator fails on a missing GDS or a wrong command line."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "layout_png.py"


def test_missing_gds_fails(tmp_path):
    done = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "nokit.gds"), str(tmp_path / "x.png")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "no such file" in done.stderr
    assert not (tmp_path / "x.png").exists()


def test_wrong_command_line_fails():
    done = subprocess.run([sys.executable, str(TOOL), "only_one.gds"], capture_output=True, text=True)
    assert done.returncode == 2
