"""Tests of tools/merge_fingers.py: parallel fingers with a known sum, a finger extracted with
drain and source swapped, devices on other nets kept apart, and a garbled or missing input."""
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import merge_fingers as mf  # noqa: E402

NET = """.subckt cell d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10.3 as=1.0 ps=10.0 w=10 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=2.0 pd=20.0 as=3.0 ps=30.0 w=10 l=0.15
X2 d g2 s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15
C0 d vss 1.5f
.ends cell""".splitlines()


def test_parallel_fingers_sum_and_swap():
    out = mf.merge(NET)
    mos = [line for line in out if line.startswith("XM")]
    assert len(mos) == 2
    first = mos[0]
    assert first.startswith("XM0 d g s vss sky130_fd_pr__nfet_01v8")
    assert "w=20 " in first and "nf=2 " in first
    # X1 is extracted with drain and source swapped: its as goes to the drain side
    assert "ad=4.5 " in first and "as=3 " in first and "pd=40.3 " in first and first.endswith("ps=30")
    assert "w=5 " in mos[1] and "nf=1 " in mos[1]
    assert "C0 d vss 1.5f" in out and out[0].startswith(".subckt")


def test_garbled_or_missing_input_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("X0 d g s vss sky130_fd_pr__nfet_01v8 ad=x pd=1 as=1 ps=1 w=1 l=0.15\n")
    tool = Path(__file__).resolve().parent.parent / "tools" / "merge_fingers.py"
    for source in (bad, tmp_path / "missing.spice"):
        out = tmp_path / "out.spice"
        proc = subprocess.run([sys.executable, str(tool), str(source), str(out)],
                              capture_output=True, text=True)
        assert proc.returncode == 1 and not out.exists()
    short = tmp_path / "short.spice"
    short.write_text("X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 w=1 l=0.15\n")
    proc = subprocess.run([sys.executable, str(tool), str(short), str(tmp_path / "o.spice")],
                          capture_output=True, text=True)
    assert proc.returncode == 1 and "as, ps missing" in proc.stderr
