"""Settle time of Radlet's low range after a range change (bench range_change).

Run after the deck benches/range_change.sp, from the project's root, with SIGNOFF_DIR naming the
run folder:

    python3 -m radlet.change [--f0 HZ]      reads $SIGNOFF_DIR/change.txt

The deck runs the whole PA through a high-range packet, a change of the pin lo from 0 to vdd
(through its 1 kohm) between packets, and a low-range packet to the end of the run. The file holds
time, v(rfout) and v(lo) (the pin, behind its 1 kohm), written with `set wr_singlescale` and
`set wr_vecnames`.

Definitions, with T = 1/f0:

    Change       t_change = the first time v(lo) rises through half its final value.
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
                 0 when P never leaves the band after the change.

Prints `settle_ns`, `pout_final_dbm` and `change_ns` (t_change), one `name = number` line each, on
stdout. On a missing or garbled file or column, a pin that never rises, a run too short for its
final windows or one that has not settled at its end, it prints one line on stderr, no figure, and
exits with status 2.
"""

import math
import os
import sys

import numpy as np

from radlet.measure import (F0_HZ, POINTS_PER_PERIOD, Z0_OHM, FigureParser, MeasureError,
                            read_wrdata, run_post)

FINAL_S = 10e-9             # final level: mean over the run's last 10 ns
FINAL_AGREE_DB = 0.05       # ... which must agree with the 10 ns before (settled run)
BAND_DB = 0.1               # settle band around the final level
POWER_FLOOR_W = 1e-12       # no output: -90 dBm

CHANGE_FILE = "change.txt"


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
    """First time the pin rises through half its final value; an error if it never rises."""
    final = float(lo[-1])
    if not final > 0.5:
        raise MeasureError(f"v(lo) ends at {final:.4g} V: the pin never changes to the low range")
    above = np.nonzero(lo >= 0.5 * final)[0]
    k = int(above[0])
    if k == 0:
        raise MeasureError("v(lo) is already high at the start: no range change in the run")
    t0, t1, v0, v1 = time[k - 1], time[k], lo[k - 1], lo[k]
    return float(t0 + (0.5 * final - v0) * (t1 - t0) / (v1 - v0))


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


def measure_change(folder, f0=F0_HZ):
    """Figures from folder/change.txt."""
    run = read_wrdata(os.path.join(folder, CHANGE_FILE))
    figures = settle(run.time, run.col("v(rfout)"), run.col("v(lo)"), f0)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    return figures


def main(argv=None):
    """Command-line entry: 0 with the figures on stdout, 2 with one line on stderr."""
    parser = FigureParser(prog="python3 -m radlet.change",
                          description="Settle time of the low range after a range change.",
                          usage_hint="python3 -m radlet.change [--f0 HZ]")
    return run_post("radlet.change", parser, argv,
                    lambda args, folder: measure_change(folder, args.f0))


if __name__ == "__main__":
    sys.exit(main())
