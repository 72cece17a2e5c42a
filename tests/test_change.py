"""Tests of radlet/change.py: settle time of the low range after a range change."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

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


def write(folder, t, columns):
    names = ["time"] + list(columns)
    with open(os.path.join(folder, "change.txt"), "w") as handle:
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


def test_file_round_trip_and_missing_column(tmp_path):
    t, vout, lo = run(10e-9, step=4e-12)
    write(tmp_path, t, {"v(rfout)": vout, "v(lo)": lo})
    fig = measure_change(str(tmp_path))
    assert fig["settle_ns"] == pytest.approx(settle(t, vout, lo, F0)["settle_ns"], abs=0.2)
    write(tmp_path, t, {"v(rfout)": vout})
    with pytest.raises(MeasureError, match="missing column v\\(lo\\)"):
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
