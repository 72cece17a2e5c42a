"""Range changes of Radlet, both ways (bench range_change).

Run after the deck benches/range_change.sp, from the project's root, with SIGNOFF_DIR naming the
run folder:

    python3 -m radlet.change [--f0 HZ]      reads $SIGNOFF_DIR/change.txt and change_down.txt

The deck runs the whole PA twice. Pass up (change.txt): a high-range packet, the pin lo from 0 to
vdd (through its 1 kohm) between packets, and a low-range packet to the end of the run. Pass down
(change_down.txt): a low-range packet, lo from vdd to 0, a high-range packet. Each file holds time,
v(rfout), v(lo) (the pin, behind its 1 kohm), v(src), v(xdut.d), v(xdut.xsw.mid) and the nodes of
radlet.measure.HV_PAIRS, written with `set wr_singlescale` and `set wr_vecnames`.

Definitions, with T = 1/f0:

    Change       t_change = the first time v(lo) crosses half-way between its first and last
                 values (rising in pass up, falling in pass down).
    Envelope     P(t) = |X1|^2 / (2 * 50 ohm), X1 the fundamental of v(rfout) over the one period
                 ending at t (uniform samples, 64 a period, linear interpolation), in dBm with a
                 floor of 1e-12 W (the gap between packets has no output).
    Final level  the mean of P in dBm over the last 10 ns of the run. The run must have settled:
                 it must agree within 0.05 dB (the settle rule of the pa and range benches) with
                 the mean over the 10 ns before, or the script fails.
    Band         0.1 dB around the final level: twice the 0.05 dB within which the pa and range
                 benches call a run settled, so that a settled run's own drift does not end the
                 count early, and 2.3% in power, small against the range step's 5 to 8 dB window.
    settle_ns    (the last time after t_change at which P lies outside the band) - t_change, in ns;
                 0 when P never leaves the band after the change. settle_down_ns: the same in
                 pass down.
    vcg_early_down_v  pass down: the lowest v(xdut.vcg) from 20 ns after the second packet's
                 start (the first time after t_change that |v(src)| exceeds 1% of its peak) to
                 the end of the run: the high-range packet's pump starts from the low range's vcg.
    Stress       maxima over both whole runs: vdrain_peak_v = max v(xdut.d), vd_cs_max_v =
                 max v(xdut.xsw.mid), vgd_hv_max_v = max |difference| over HV_PAIRS (every
                 g5v0d10v5 device's gate-to-drain and gate-to-source).

Prints settle_ns, pout_final_dbm, change_ns (pass up), settle_down_ns, pout_final_down_dbm,
change_down_ns, vcg_early_down_v, vdrain_peak_v, vd_cs_max_v and vgd_hv_max_v, one
`name = number` line each, on stdout. On a missing or garbled file or column, a pin that never
changes, a run too short for its final windows or one that has not settled at its end, it prints
one line on stderr, no figure, and exits with status 2.
"""

import math
import os
import sys

import numpy as np

from radlet.measure import (F0_HZ, POINTS_PER_PERIOD, Z0_OHM, FigureParser, MeasureError,
                            read_wrdata, run_peaks, run_post)

FINAL_S = 10e-9             # final level: mean over the run's last 10 ns
FINAL_AGREE_DB = 0.05       # ... which must agree with the 10 ns before (settled run)
BAND_DB = 0.1               # settle band around the final level
POWER_FLOOR_W = 1e-12       # no output: -90 dBm

CHANGE_FILE = "change.txt"              # pass up: high range, lo to 1, low range
CHANGE_DOWN_FILE = "change_down.txt"    # pass down: low range, lo to 0, high range
EARLY_S = 20e-9             # vcg_early_down_v: from 20 ns after the second packet's start
DRIVE_START = 0.01          # ... which starts where |v(src)| first exceeds 1% of its peak


def envelope_dbm(time, v, f0):
    """Grid times and the one-period fundamental power of v in dBm on a uniform grid.

    Each value covers the period that ends at its grid time; the first lies one period after the
    start of the run.
    """
    period = 1.0 / f0
    step = period / POINTS_PER_PERIOD
    count = int(math.floor((time[-1] - time[0]) / step + 1e-9)) + 1
    if count < 2 * POINTS_PER_PERIOD:
        raise MeasureError("run shorter than two carrier periods")
    grid = time[0] + np.arange(count) * step
    samples = np.interp(grid, time, v)
    rotated = samples * np.exp(-2j * np.pi * np.arange(count) / POINTS_PER_PERIOD)
    sums = np.cumsum(np.concatenate(([0.0], rotated)))
    amplitude = np.abs(sums[POINTS_PER_PERIOD:] - sums[:-POINTS_PER_PERIOD]) * 2 / POINTS_PER_PERIOD
    power = np.maximum(amplitude ** 2 / (2.0 * Z0_OHM), POWER_FLOOR_W)
    return grid[POINTS_PER_PERIOD - 1:], 10.0 * np.log10(power / 1e-3)


def change_time(time, lo):
    """First time the pin crosses half-way between its first and last values; an error if it
    never changes (less than 0.5 V between them)."""
    first, final = float(lo[0]), float(lo[-1])
    if abs(final - first) < 0.5:
        raise MeasureError(f"v(lo) goes from {first:.4g} V to {final:.4g} V: the pin never "
                           "changes range")
    half = 0.5 * (first + final)
    crossed = (lo >= half) if final > first else (lo <= half)
    k = int(np.nonzero(crossed)[0][0])
    t0, t1, v0, v1 = time[k - 1], time[k], lo[k - 1], lo[k]
    return float(t0 + (half - v0) * (t1 - t0) / (v1 - v0))


def settle(time, vout, lo, f0=F0_HZ):
    """Figures of one range_change run: settle_ns, pout_final_dbm, change_ns."""
    t_change = change_time(time, lo)
    grid, dbm = envelope_dbm(time, vout, f0)
    t_end = grid[-1]
    last = grid > t_end - FINAL_S
    before = (grid > t_end - 2 * FINAL_S) & ~last
    if grid[0] > t_end - 2 * FINAL_S or t_end - 2 * FINAL_S < t_change:
        raise MeasureError("run too short: the final level needs 20 ns after the change")
    final = float(np.mean(dbm[last]))
    drift = final - float(np.mean(dbm[before]))
    if abs(drift) > FINAL_AGREE_DB:
        raise MeasureError(f"not settled at the end of the run: the output moved {drift:+.3f} dB "
                           f"over its last 10 ns (limit {FINAL_AGREE_DB})")
    after = grid >= t_change
    outside = after & (np.abs(dbm - final) > BAND_DB)
    t_last = float(grid[np.nonzero(outside)[0][-1]]) if np.any(outside) else t_change
    return {"settle_ns": 1e9 * (t_last - t_change),
            "pout_final_dbm": final,
            "change_ns": 1e9 * t_change}


def vcg_early(time, vcg, src, t_change):
    """Lowest vcg from EARLY_S after the first drive after t_change to the end of the run."""
    peak = float(np.max(np.abs(src)))
    driven = np.nonzero((time > t_change) & (np.abs(src) > DRIVE_START * peak))[0]
    if peak <= 0 or len(driven) == 0:
        raise MeasureError("no drive after the change of lo")
    t_from = float(time[driven[0]]) + EARLY_S
    if t_from >= time[-1]:
        raise MeasureError("run too short: vcg_early_down_v needs 20 ns after the packet's start")
    return float(np.min(vcg[time >= t_from]))


def measure_change(folder, f0=F0_HZ):
    """Figures from folder/change.txt (pass up) and folder/change_down.txt (pass down)."""
    up = read_wrdata(os.path.join(folder, CHANGE_FILE))
    down = read_wrdata(os.path.join(folder, CHANGE_DOWN_FILE))
    figures = settle(up.time, up.col("v(rfout)"), up.col("v(lo)"), f0)
    if not up.col("v(lo)")[-1] > up.col("v(lo)")[0]:
        raise MeasureError(f"{up.label}: the pin must rise to the low range in pass up")
    if not down.col("v(lo)")[-1] < down.col("v(lo)")[0]:
        raise MeasureError(f"{down.label}: the pin must fall to the high range in pass down")
    back = settle(down.time, down.col("v(rfout)"), down.col("v(lo)"), f0)
    figures.update({"settle_down_ns": back["settle_ns"],
                    "pout_final_down_dbm": back["pout_final_dbm"],
                    "change_down_ns": back["change_ns"],
                    "vcg_early_down_v": vcg_early(down.time, down.col("v(xdut.vcg)"),
                                                  down.col("v(src)"), back["change_ns"] * 1e-9)})
    peaks = [run_peaks(up), run_peaks(down)]
    figures.update({name: max(p[name] for p in peaks) for name in peaks[0]})
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    return figures


def main(argv=None):
    """Command-line entry: 0 with the figures on stdout, 2 with one line on stderr."""
    parser = FigureParser(prog="python3 -m radlet.change",
                          description="Range changes both ways: settle times, vcg and stress.",
                          usage_hint="python3 -m radlet.change [--f0 HZ]")
    return run_post("radlet.change", parser, argv,
                    lambda args, folder: measure_change(folder, args.f0))


if __name__ == "__main__":
    sys.exit(main())
