"""Tests of tools/curves.py on small synthetic run folders: the pictures are written, with their
run named in the caption; a missing run file or column fails with a clear message."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "curves.py"
sys.path.insert(0, str(ROOT / "tools"))

import curves  # noqa: E402

F0 = 2.4e9
PA_COLUMNS = ("v(xdut.d)", "v(xdut.xsw.mid)", "v(xdut.ga)", "v(xdut.vcg)")


def write_run(folder, bench, name, columns, t):
    """A signoff-like run folder: spec/BENCH/tt/ with the wrdata file, run.sp and cells.spice."""
    where = folder / "spec" / bench / "tt"
    where.mkdir(parents=True)
    (where / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.temp 27\n")
    (where / "cells.spice").write_text("* The cells of bench\n* radlet_sw, extracted by the project\n"
                                       "* radlet_sw\n.subckt radlet_sw d ga gb vcg vss\n.ends\n")
    names = ["time"] + list(columns)
    lines = [" ".join(names)]
    for k in range(len(t)):
        lines.append(" ".join(f"{x:.9e}" for x in [t[k]] + [c[k] for c in columns.values()]))
    (where / name).write_text("\n".join(lines) + "\n")
    return where / name


def pa_columns(t, drop=None):
    phase = 2 * np.pi * F0 * t
    cols = {"v(xdut.d)": 1.8 + 2.0 * np.sin(phase), "v(xdut.xsw.mid)": 0.8 + 0.7 * np.sin(phase),
            "v(xdut.ga)": 0.9 - 0.9 * np.sin(phase), "v(xdut.vcg)": 2.5 + 0.05 * np.sin(phase),
            "v(rfout)": np.sin(phase)}
    cols.pop(drop, None)
    return cols


def change_columns(t):
    """High-range packet to 42 ns, lo rising at 45 ns, low-range packet from 50 ns (1 ns ramp)."""
    env = np.where(t < 42e-9, 3.0, 0.0) + np.where(t > 50e-9, 2.4 * np.clip((t - 50e-9) / 1e-9, 0, 1), 0.0)
    lo = 1.8 * np.clip((t - 45e-9) / 1e-9, 0.0, 1.0)
    return {"v(rfout)": env * np.sin(2 * np.pi * F0 * t), "v(lo)": lo}


@pytest.fixture
def runs(tmp_path):
    t_pa = np.arange(0.0, 10e-9 + 1e-15, 5e-12)
    write_run(tmp_path / "runs" / "pa", "pa", "pa.txt", pa_columns(t_pa), t_pa)
    t_ch = np.arange(0.0, 80e-9 + 1e-15, 10e-12)
    write_run(tmp_path / "runs" / "change", "range_change", "change.txt", change_columns(t_ch), t_ch)
    return tmp_path / "runs"


def tool(*args):
    return subprocess.run([sys.executable, str(TOOL), *args], capture_output=True, text=True)


def test_pictures_written(runs, tmp_path):
    out = tmp_path / "docs"
    done = tool("--runs", str(runs), "--out", str(out))
    assert done.returncode == 0, done.stderr
    for picture in ("wave_tt.png", "range_change.png"):
        png = out / picture
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert png.stat().st_size < 100_000


def test_caption_names_the_run(runs):
    path = curves.find_run_file(runs / "pa", "pa", "pa.txt")
    label = curves.run_label(path)
    assert "signoff sim signoff/radlet.toml pa --corner tt --samples 0" in label
    assert "(tt, 1.8 V, 27 C)" in label
    assert "radlet_sw as extracted layouts" in label
    assert any(ch.isdigit() for ch in label.split(" of ")[1][:10])


def test_missing_column_fails(tmp_path):
    t = np.arange(0.0, 10e-9 + 1e-15, 5e-12)
    write_run(tmp_path / "runs" / "pa", "pa", "pa.txt", pa_columns(t, drop="v(xdut.vcg)"), t)
    out = tmp_path / "docs"
    done = tool("--runs", str(tmp_path / "runs"), "--out", str(out))
    assert done.returncode == 1
    assert "wave_tt.png not written" in done.stderr
    assert "missing column v(xdut.vcg)" in done.stderr
    assert not (out / "wave_tt.png").exists()
    # the other run's folder is missing too: said, not skipped
    assert "range_change.png not written" in done.stderr


def test_missing_run_file_fails(runs, tmp_path):
    (runs / "change" / "spec" / "range_change" / "tt" / "change.txt").unlink()
    out = tmp_path / "docs"
    done = tool("--runs", str(runs), "--out", str(out))
    assert done.returncode == 1
    assert "no spec/range_change/*/change.txt" in done.stderr
    assert not (out / "range_change.png").exists()
    assert (out / "wave_tt.png").exists()


def test_run_shorter_than_two_periods_fails(tmp_path):
    t = np.arange(0.0, 0.5e-9, 5e-12)
    path = write_run(tmp_path, "pa", "pa.txt", pa_columns(t), t)
    with pytest.raises(curves.CurveError, match="shorter than 2 carrier periods"):
        curves.plot_wave(path, tmp_path / "x.png", "label")
