"""Tests of radlet/change.py: settle time of the low range after a range change."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from radlet import measure
from radlet.change import BAND_DB, measure_change, settle
from radlet.measure import MeasureError

F0 = 2.4e9
T_CHANGE = 45e-9
T_PACKET = 50e-9


def run(tau, t_end=200e-9, amp=1.5, lo_high=1.8, step=2e-12):
    """Time, v(rfout) and v(lo): a packet whose amplitude settles as 1 - exp(-(t - 50 ns)/tau)
    after lo rises (1 ns edge) at 45 ns; nothing before the packet."""
    t = np.arange(0.0, t_end + step / 2, step)
    env = np.where(t > T_PACKET, 1.0 - np.exp(-(t - T_PACKET) / tau), 0.0)
    vout = amp * env * np.sin(2 * np.pi * F0 * t)
    lo = lo_high * np.clip((t - T_CHANGE + 0.5e-9) / 1e-9, 0.0, 1.0)
    return t, vout, lo


def write(folder, t, columns, name="change.txt"):
    names = ["time"] + list(columns)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for k in range(len(t)):
            handle.write(" ".join(f"{x:.9e}" for x in [t[k]] + [c[k] for c in columns.values()]) + "\n")


def test_known_settle_time():
    # 20 log10(1 - exp(-x)) = -0.1 dB at x = 4.470; the one-period envelope lags by about T/2
    tau = 10e-9
    t, vout, lo = run(tau)
    fig = settle(t, vout, lo, F0)
    x = -math.log(1.0 - 10 ** (-BAND_DB / 20.0))
    expected = (T_PACKET + x * tau - T_CHANGE) * 1e9
    assert fig["settle_ns"] == pytest.approx(expected, abs=0.5)
    assert fig["change_ns"] == pytest.approx(45.0, abs=0.01)
    assert fig["pout_final_dbm"] == pytest.approx(10 * math.log10(1.5 ** 2 / 100 / 1e-3), abs=0.01)


def test_twice_the_time_constant_is_seen():
    fast = settle(*run(5e-9), F0)["settle_ns"]
    slow = settle(*run(10e-9), F0)["settle_ns"]
    assert slow - fast == pytest.approx(5 * 4.470, abs=0.5)


def test_not_settled_at_the_end_fails():
    with pytest.raises(MeasureError, match="not settled"):
        settle(*run(60e-9), F0)


def test_pin_that_never_rises_fails():
    t, vout, lo = run(10e-9)
    with pytest.raises(MeasureError, match="never changes"):
        settle(t, vout, 0.0 * lo, F0)


def test_run_too_short_fails():
    t, vout, lo = run(2e-9, t_end=60e-9)
    with pytest.raises(MeasureError, match="too short"):
        settle(t, vout, lo, F0)


def full_columns(t, vout, lo, vcg, d_peak=4.0):
    """Every column the post script reads: the drive (src) as the output's carrier, d peaking at
    d_peak, mid at a fifth of d, vcg as given, every other HV_PAIRS node at 0 V."""
    w = 2 * np.pi * F0
    d = d_peak * np.clip(np.sin(w * t), 0, None) * (np.abs(vout) > 0).astype(float)
    cols = {"v(rfout)": vout, "v(lo)": lo, "v(src)": np.sign(vout) * np.abs(vout) + 0.0 * t,
            "v(xdut.d)": d, "v(xdut.xsw.mid)": 0.2 * d}
    for node in measure.hv_nodes():
        cols.setdefault(node, np.zeros_like(t))
    cols["v(xdut.vcg)"] = vcg
    return cols


def both_passes(tmp_path, vcg_down, d_peak_down=4.0):
    """Pass up as run(10 ns); pass down: the same packet with lo falling and vcg_down."""
    t, vout, lo = run(10e-9, step=4e-12)
    write(tmp_path, t, full_columns(t, vout, lo, np.full_like(t, 1.4)))
    write(tmp_path, t, full_columns(t, vout, 1.8 - lo, vcg_down(t), d_peak_down),
          "change_down.txt")
    return t, vout, lo


def test_both_passes(tmp_path):
    # pass down: vcg climbs from 1.4 V at the packet's start (50 ns) to 2.5 V at 60 ns, then holds
    t, vout, lo = both_passes(tmp_path, lambda t: 1.4 + 1.1 * np.clip((t - 50e-9) / 10e-9, 0, 1),
                              d_peak_down=5.0)
    fig = measure_change(str(tmp_path))
    assert fig["settle_ns"] == pytest.approx(settle(t, vout, lo, F0)["settle_ns"], abs=0.2)
    assert fig["settle_down_ns"] == pytest.approx(fig["settle_ns"], abs=0.2)
    assert fig["change_down_ns"] == pytest.approx(45.0, abs=0.01)
    assert fig["vcg_early_down_v"] == pytest.approx(2.5, abs=1e-3)
    assert fig["vdrain_peak_v"] == pytest.approx(5.0, rel=1e-3)
    assert fig["vd_cs_max_v"] == pytest.approx(1.0, rel=1e-3)
    # the CG's gate-to-drain |vcg - d| is the largest difference (the others read vcg or 0 V)
    up = measure.read_wrdata(str(tmp_path / "change.txt"))
    down = measure.read_wrdata(str(tmp_path / "change_down.txt"))
    expected = max(float(np.max(np.abs(r.col("v(xdut.vcg)") - r.col("v(xdut.d)"))))
                   for r in (up, down))
    assert expected > 3.0
    assert fig["vgd_hv_max_v"] == pytest.approx(expected, rel=1e-6)


def test_vcg_still_low_20_ns_after_the_packet_is_seen(tmp_path):
    # vcg reaches 2.5 V only at 80 ns, 30 ns after the packet's start. The drive (the packet's
    # envelope 1 - exp(-(t - 50 ns) / 10 ns)) passes 1% of its peak at 50.1 ns, so the span
    # starts at 70.1 ns, where vcg is 1.4 + 1.1 * 20.1 / 30 V
    both_passes(tmp_path, lambda t: 1.4 + 1.1 * np.clip((t - 50e-9) / 30e-9, 0, 1))
    fig = measure_change(str(tmp_path))
    start = -10 * math.log(0.99)
    assert fig["vcg_early_down_v"] == pytest.approx(1.4 + 1.1 * (20 + start) / 30, abs=2e-3)


def test_a_pass_the_wrong_way_fails(tmp_path):
    t, vout, lo = both_passes(tmp_path, lambda t: np.full_like(t, 2.4))
    write(tmp_path, t, full_columns(t, vout, lo, np.full_like(t, 2.4)), "change_down.txt")
    with pytest.raises(MeasureError, match="must fall"):
        measure_change(str(tmp_path))


def test_missing_column_or_pass_fails(tmp_path):
    t, vout, lo = both_passes(tmp_path, lambda t: np.full_like(t, 2.4))
    cols = full_columns(t, vout, lo, np.full_like(t, 1.4))
    del cols["v(xdut.xbank.n1)"]
    write(tmp_path, t, cols)
    with pytest.raises(MeasureError, match="missing column v\\(xdut.xbank.n1\\)"):
        measure_change(str(tmp_path))
    os.remove(tmp_path / "change_down.txt")
    with pytest.raises(MeasureError):
        measure_change(str(tmp_path))


def test_garbled_or_missing_file_exits_2(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    cmd = [sys.executable, "-m", "radlet.change"]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    missing = subprocess.run(cmd, cwd=root, env=env, capture_output=True, text=True)
    assert missing.returncode == 2 and missing.stdout == ""
    (tmp_path / "change.txt").write_text("time v(rfout) v(lo)\n0 0 0\n1e-12 zero 0\n")
    garbled = subprocess.run(cmd, cwd=root, env=env, capture_output=True, text=True)
    assert garbled.returncode == 2 and garbled.stdout == "" and "not a number" in garbled.stderr
