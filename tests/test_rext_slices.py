"""tools/rext_slices.py: the sliced switch fingers of the resistance study."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import rext_slices  # noqa: E402


def _subckts(lines):
    out, name = {}, None
    for line in lines:
        if line.startswith(".subckt"):
            name = line.split()[1]
            out[name] = []
        elif line.startswith(".ends"):
            name = None
        elif name:
            out[name].append(line)
    return out


def test_ideal_has_pieces_and_no_ladder():
    spec = rext_slices.FINGERS[0]
    body = _subckts(rext_slices.finger(*spec, "ideal"))["cs_finger_ideal"]
    assert len([l for l in body if l.startswith("xp")]) == spec[4]
    assert not [l for l in body if l.startswith("r")]
    # the pieces add up to the finger's width
    widths = [float(re.search(r"w=(\S+)", l).group(1)) for l in body if l.startswith("xp")]
    assert abs(sum(widths) - spec[2]) < 1e-9


def test_full_metal_reaches_every_piece_half_metal_does_not():
    spec = rext_slices.FINGERS[1]
    full = _subckts(rext_slices.finger(*spec, "full"))["cg_finger_full"]
    half = _subckts(rext_slices.finger(*spec, "half"))["cg_finger_half"]
    n = spec[4]
    # mcon from li1 into metal 1 at every piece on both sides with full-height metal
    assert len([l for l in full if l.startswith("rm_")]) == 2 * n
    # with half-height metal, 45% of each column
    assert len([l for l in half if l.startswith("rm_")]) < n
    # via1 only where a strap crosses: the drain side's pieces within its two straps
    drain_vias = [l for l in full if l.startswith("rv_dd")]
    dw = spec[2] / n
    expected = sum(1 for k in range(n) for lo, hi in spec[5]
                   if lo <= -spec[2] / 2 + (k + 0.5) * dw <= hi)
    assert len(drain_vias) == expected


def test_shared_column_doubles_each_element():
    spec = rext_slices.FINGERS[0]
    body = _subckts(rext_slices.finger(*spec, "full"))["cs_finger_full"]
    dw = spec[2] / spec[4]
    li = [float(l.split()[3]) for l in body if l.startswith("rl_dd")]
    assert li and abs(li[0] - 2 * 12.8 * dw / 0.17) < 1e-3


def test_command_line_writes_six_subcircuits(tmp_path):
    out = tmp_path / "slices.spice"
    subprocess.run([sys.executable, str(ROOT / "tools" / "rext_slices.py"), str(out)], check=True)
    names = [l.split()[1] for l in out.read_text().splitlines() if l.startswith(".subckt")]
    assert names == ["cs_finger_ideal", "cs_finger_full", "cs_finger_half",
                     "cg_finger_ideal", "cg_finger_full", "cg_finger_half"]
