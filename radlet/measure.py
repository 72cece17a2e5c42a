"""Measurement of Radlet's RF benches `pa` and `range` from their wrdata files.

Run after a bench's deck, from the project's root, with SIGNOFF_DIR naming the run folder:

    python3 -m radlet.measure pa [--f0 HZ]      reads $SIGNOFF_DIR/pa.txt
    python3 -m radlet.measure range [--f0 HZ]   reads $SIGNOFF_DIR/range_hi.txt and range_lo.txt

Every figure is computed first and printed last, one `name = number` line each, on stdout; stdout
carries nothing else. On any error the command prints one line on stderr, no figure at all, and
exits with status 2.

Input files are written by ngspice with `set wr_singlescale` and `set wr_vecnames`: the first line
names the columns, the first of them `time` (s, increasing, non-uniform steps), and each further
line holds one number per column. Names match case-insensitively; `i(x)` also matches `x#branch`.

Definitions (the architecture's 'Benches' section and design review R6, R7), with T = 1/f0:

    Window        8 whole carrier periods ending at t_e, resampled uniformly by linear interpolation
                  at 64 points a period: t_k = t_e - 8 T + k T/64, k = 0 .. 511.
    Phasor        X1 = (2/512) * sum_k x(t_k) exp(-j 2 pi 8 k / 512)  (FFT bin 8: the fundamental,
                  peak amplitude); mean <x> = (1/512) * sum_k x(t_k).
    Pout          Re(V1 * conj(I1)) / 2,  V1 of v(rfout), I1 of i(vload).
                  Cross-checks, each an error when broken (swapped supply and load currents fail):
                    |Pout - |V1|^2 / (2 * 50 ohm)| <= 10% of |V1|^2 / (2 * 50 ohm);
                    |<i(vload)>| <= 5% of |I1(vload)|;
                    |<i(vsup)>| >= |I1(vsup)|       (the supply current is DC-dominated);
                    P_DC >= Pout                     (efficiency at most 100%).
    P_DC          < -v(vs) * i(vsup) >  (i(vsup) is negative while the supply delivers power).
    PAE           (Pout - 1 mW) / P_DC; 1 mW is the available 0 dBm drive, so PAE can only
                  understate.
    S11           I_in = (v(src) - v(rfin)) / Z0,  Z0 = 50 ohm;  with phasors V = V1(rfin),
                  I = I1_in:  a = (V + Z0 I) / 2,  b = (V - Z0 I) / 2,  s11_db = 20 log10 |b / a|
                  (|b / a| is floored at 1e-15, so an exact match reads -300 dB).
    vdd ripple    max |v(vddi) - <v(vddi)>| over the window (raw samples and resampled points), mV.
    Part losses   Means over the same window (64 uniform points a period) of the power that each
                  part takes from its ports, from node voltages and branch currents (i_lead =
                  -i(vsup), i_feed = i(l.xdut.xlfeed.lcoil) from vdd to d, i_ls =
                  i(l.xdut.xls.lcoil) from x to rfout, i_lin = i(l.xdut.xlin.lcoil) from rfin to
                  gin, i_in = (v(src) - v(rfin)) / Z0), in mW:
                    loss_lead_mw    < (v(vs) - v(vddi)) i_lead >          supply lead (in P_DC)
                    loss_feed_mw    < (v(vddi) - v(xdut.d)) i_feed >      feed coil
                    loss_series_mw  < (v(xdut.x) - v(rfout)) i_ls >       series coil
                    loss_lin_mw     < (v(rfin) - v(xdut.gin)) i_lin >     input coil
                    loss_bank_mw    < v(rfout) (i_ls - i(vload)) >        bank (the 50 ohm load
                                    and the linear wire C at rfout take the rest)
                    switch at d     P_sw = < v(xdut.d) i_feed > - < v(xdut.x) i_ls >: what leaves
                                    d other than into C0 and the linear C at d (C_sh, wiring)
                    loss_cs_mw      < v(xdut.xsw.mid) i_sw >, i_sw = i_feed - i_ls - i_csh, the
                                    current into the switch at d (i_csh: the C_sh MIM)
                    loss_cg_mw      P_sw - loss_cs_mw
                    loss_vdd_cells_mw  < v(vddi) (i_lead - i_feed) > + < v(xdut.gin) i_lin >:
                                    everything else on vdd and from the input coil: drivers
                                    (input buffer and chain), cascode bias, decap, the bank's
                                    hold resistors and gate inverter, and the switch's gate and
                                    vcg ports, which the top level does not let the bench split
                    balance_pct     100 (Pout + sum of the losses - P_DC - P_in) / (P_DC + P_in),
                                    P_in = < v(rfin) i_in > the drive power taken from rfin
                                    (the split of loss_vdd_cells_mw below is not added again)
                  Split of loss_vdd_cells_mw, from the current each part takes from vdd at its
                  vdd port (the deck reads the top level's feed resistor of each: i_vdd_ibuf,
                  i_vdd_pre, i_vdd_bias, i_vdd_rest; A, into the part):
                    loss_ibuf_mw    < v(vddi) i_vdd_ibuf > + < v(xdut.gin) i_lin >   input buffer
                    loss_drv_pre_mw < v(vddi) i_vdd_pre >                            radlet_drv_pre
                    loss_bias_mw    < v(vddi) i_vdd_bias >                           radlet_cgbias
                    loss_vdd_rest_mw < v(vddi) i_vdd_rest >      the bank's hold resistors and
                                    gate inverter (radlet_capbank)
                    loss_drivers_mw loss_vdd_cells_mw - loss_bias_mw - loss_vdd_rest_mw: the
                                    buffer and the whole driver chain, with the switch's gate
                                    ports that they drive
                    loss_drv_last_mw  loss_drivers_mw - loss_ibuf_mw - loss_drv_pre_mw: the last
                                    stage, and the decap's leakage (the decap sits on the pin's
                                    node with the feed coil; a capacitor takes no mean power over
                                    whole periods of a settled run)
                  The three figures drivers, bias and rest add up to loss_vdd_cells_mw exactly.
                  A linear capacitor takes no mean power over whole periods of a settled run, so
                  the wire C at d, x and rfout needs no current column. The CS/CG split counts
                  the CG's own capacitive current from d (junction, gate overlap), the bias
                  cell's sample of d and the 60 fF of wiring at d and x as if they reached mid.
    Turn-on       vd_turnon_v, vmid_turnon_v: v(xdut.d) and v(xdut.xsw.mid) where v(xdut.ga) crosses
                  <v(vddi)>/2 rising (linear interpolation between raw samples), averaged over
                  the window's crossings; the window must hold exactly one rising crossing a period.
    Drive stop    t_off = the last time |v(src)| exceeds half its peak. The drive counts as stopped
                  when t_off is more than one period before the run's end. The last window then ends
                  one period before the last time the one-period envelope of v(src),
                  e(t) = |fundamental of v(src) over [t - T, t]|, is within 1% of its plateau
                  (the median of e where e exceeds half its largest value): that places the window
                  before any ramp-down shorter than about 50 periods. Otherwise it ends at the
                  run's end.
    Settle (R7)   Last window ending at t_e, earlier window ending at t_e - 30 ns; each run on its
                  own must give |10 log10(Pout_last / Pout_early)| <= 0.05 dB and
                  |P_DC_last / P_DC_early - 1| <= 0.5%. A run too short to hold both is an error.
    Stress        Maxima over each whole run (turn-on and the tail after the drive stop included),
                  worst of both ranges: vdrain_peak_v = max v(xdut.d); vd_cs_max_v =
                  max v(xdut.xsw.mid); vgd_hv_max_v = max over every pair of HV_PAIRS (each
                  g5v0d10v5 device's gate-to-drain and gate-to-source) of max |difference| (a
                  run without one of their node columns is an error).
    Low range's   from range_lo.txt, over the span from the earlier window's start to the last
    overhead and  window's end (t_e - 30 ns - 8 T to t_e: the conduction that the settle rule
    vcg           judges): overhead_low_mw = < v(vddi) (i_vdd_ibuf + i_vdd_pre + i_vdd_last +
                  i_vdd_bias) > over the last window (input buffer, driver chain, last stage and
                  cascode bias, each read at its vdd port); vcg_low_v = the mean of v(xdut.vcg);
                  vcg_low_dev_mv = the largest excursion of vcg's one-period mean from that mean
                  (what moves the CG's current limit from period to period); vcg_low_pp_mv = its
                  raw peak-to-peak (the CG's own gate charge within each period included).
    Gates at rest gate_end_v = max of v(xdut.gs), v(xdut.ga), v(xdut.gb) over the last 2 ns of a range run,
                  worst of both; 0.1 V or more is the error 'gates still on after drive stop'.
                  The last 2 ns must lie after t_off.

Accuracy: linear interpolation lowers a sine's fundamental by about (pi dt f0)^2 / 3 for raw steps
dt, twice that in power: raw steps of T/100 lose about 0.003 dB of Pout, steps of 2 ps (T/208)
under 0.001 dB.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

F0_HZ = 2.4e9               # carrier
Z0_OHM = 50.0               # source, load and reference impedance
POINTS_PER_PERIOD = 64      # uniform resampling
WINDOW_PERIODS = 8          # FFT window, whole periods
SETTLE_GAP_S = 30e-9        # the earlier window ends this long before the last (R7)
SETTLE_POUT_DB = 0.05       # settle limits (R7)
SETTLE_PDC_PCT = 0.5
P_IN_AVAILABLE_W = 1e-3     # 0 dBm available drive
POUT_AGREE = 0.10           # Re(V1 conj(I1))/2 against |V1|^2/(2 Z0)
LOAD_MEAN_MAX = 0.05        # load current's mean against its fundamental amplitude
ENVELOPE_PLATEAU = 0.99     # drive-stop search: envelope within 1% of its plateau
GATE_REST_S = 2e-9          # gates at rest over the run's last 2 ns ...
GATE_REST_V = 0.1           # ... below 0.1 V
S11_FLOOR = 1e-15           # |b/a| floor, so an exact match prints a number

PA_FILE = "pa.txt"
RANGE_FILES = (("high", "range_hi.txt"), ("low", "range_lo.txt"))

POWER_COLUMNS = ("v(rfout)", "i(vload)", "v(vs)", "i(vsup)", "v(src)", "v(vddi)")
PA_COLUMNS = POWER_COLUMNS + ("v(rfin)",)
LOSS_COLUMNS = ("v(xdut.d)", "v(xdut.x)", "v(xdut.xsw.mid)", "v(xdut.gin)", "v(xdut.ga)",
                "i(l.xdut.xlfeed.lcoil)", "i(l.xdut.xls.lcoil)", "i(l.xdut.xlin.lcoil)", "i_csh",
                "i_vdd_ibuf", "i_vdd_pre", "i_vdd_bias", "i_vdd_rest")
GATE_COLUMNS = ("v(xdut.gs)", "v(xdut.ga)", "v(xdut.gb)")   # the switch's three gate ports
STRESS_COLUMNS = ("v(xdut.d)", "v(xdut.xsw.mid)") + GATE_COLUMNS

# Every g5v0d10v5 device's gate-to-drain and gate-to-source voltage, as (name, gate node, other
# node); None is vss. The range and range_change decks write these nodes; hv_nodes() lists them and
# hv_waveforms() forms the differences, so that the list of devices lives here once.
HV_PAIRS = (
    # the CG of radlet_sw: gate vcg, drain d, source mid
    ("cg_gd", "xdut.vcg", "xdut.d"),
    ("cg_gs", "xdut.vcg", "xdut.xsw.mid"),
    # radlet_capbank's switches: gate gbank, drains n1 and n2, sources at vss
    ("bank1_gd", "xdut.xbank.gbank", "xdut.xbank.n1"),
    ("bank2_gd", "xdut.xbank.gbank", "xdut.xbank.n2"),
    ("bank_gs", "xdut.xbank.gbank", None),
    # the vcg pump (radlet_cgpump): its output switches (gates on the phases p2, p1, drains on the
    # flying nodes t1, t2, sources on vcg) and their cross-gated well switches; the input switches
    # are nfet_01v8
    ("pump_p1_gd", "xdut.xcgb.xpump.p2", "xdut.xcgb.xpump.t1"),
    ("pump_p1_gs", "xdut.xcgb.xpump.p2", "xdut.vcg"),
    ("pump_p2_gd", "xdut.xcgb.xpump.p1", "xdut.xcgb.xpump.t2"),
    ("pump_p2_gs", "xdut.xcgb.xpump.p1", "xdut.vcg"),
    ("pump_w1_gd", "xdut.vcg", "xdut.xcgb.xpump.w1"),
    ("pump_w1_gs", "xdut.vcg", "xdut.xcgb.xpump.t1"),
    ("pump_w1b_gd", "xdut.xcgb.xpump.t1", "xdut.xcgb.xpump.w1"),
    ("pump_w2_gd", "xdut.vcg", "xdut.xcgb.xpump.w2"),
    ("pump_w2_gs", "xdut.vcg", "xdut.xcgb.xpump.t2"),
    ("pump_w2b_gd", "xdut.xcgb.xpump.t2", "xdut.xcgb.xpump.w2"),
    # radlet_cgref: the high range's replica (gate vcg, source rt), the ladder's diode (gate dn),
    # the low range's replica (gate vcg, drain rd, source qs on the CS replica, taken at vss, where
    # the gate-to-source is the larger), its pull-down on vcg (gate g),
    # its static pull-up (gate lob, source at the bias's vdd, drain vcg) and the transient pull-up
    # pair (gate lob from vdd to us, gate g from us to vcg)
    ("replica_gs", "xdut.vcg", "xdut.xcgb.xref.rt"),
    ("tap_diode_gs", "xdut.xcgb.xref.dn", None),
    ("lref_rep_gd", "xdut.vcg", "xdut.xcgb.xref.rd"),
    ("lref_rep_gs", "xdut.vcg", None),
    ("lref_pd_gd", "xdut.xcgb.xref.g", "xdut.vcg"),
    ("lref_pd_gs", "xdut.xcgb.xref.g", None),
    ("lref_pu_gd", "xdut.xcgb.xref.lob", "xdut.vcg"),
    ("lref_pu_gs", "xdut.xcgb.xref.lob", "xdut.vdd_bias"),
    ("lref_ps_gd", "xdut.xcgb.xref.lob", "xdut.xcgb.xref.us"),
    ("lref_ps_gs", "xdut.xcgb.xref.lob", "xdut.vdd_bias"),
    ("lref_pg_gd", "xdut.xcgb.xref.g", "xdut.vcg"),
    ("lref_pg_gs", "xdut.xcgb.xref.g", "xdut.xcgb.xref.us"),
    # the pull-ups' well switches: gate lob from vdd to wu, gate lo from vcg to wu
    ("lref_wa_gd", "xdut.xcgb.xref.lob", "xdut.xcgb.xref.wu"),
    ("lref_wa_gs", "xdut.xcgb.xref.lob", "xdut.vdd_bias"),
    ("lref_wb_gd", "lo", "xdut.xcgb.xref.wu"),
    ("lref_wb_gs", "lo", "xdut.vcg"),
)


def hv_nodes():
    """The node voltages, as wrdata column names, that the HV_PAIRS need."""
    nodes = []
    for _, gate, other in HV_PAIRS:
        for node in (gate, other):
            if node is not None and f"v({node})" not in nodes:
                nodes.append(f"v({node})")
    return nodes


def hv_waveforms(run):
    """Name to waveform of each g5v0d10v5 terminal difference in HV_PAIRS; an error on a missing
    node column."""
    waves = {}
    for name, gate, other in HV_PAIRS:
        wave = run.col(f"v({gate})")
        if other is not None:
            wave = wave - run.col(f"v({other})")
        waves[name] = wave
    return waves


class MeasureError(Exception):
    """A measurement that cannot give a figure; its text is the one-line message."""


@dataclass
class Run:
    """One wrdata file: its label (file name), time axis and columns by lower-case name."""

    label: str
    time: np.ndarray
    columns: dict

    def col(self, name):
        """Column `name`, case-insensitive; `i(x)` also finds `x#branch`."""
        key = name.lower()
        if key in self.columns:
            return self.columns[key]
        if key.startswith("i(") and key.endswith(")"):
            alias = key[2:-1] + "#branch"
            if alias in self.columns:
                return self.columns[alias]
        raise MeasureError(f"{self.label}: missing column {name}")

    def require(self, names):
        """Fail with the first of `names` that the file lacks."""
        for name in names:
            self.col(name)


def read_wrdata(path):
    """Read one wrdata file (header line of names, then rows of numbers) into a Run.

    Errors: a missing or empty file, a header not starting with `time`, a name repeated with
    other values (a vector written twice, such as time, is kept once), a row
    with a non-number, a non-finite number or the wrong count of values, fewer than two rows, or a
    time that goes backwards. A repeated time keeps its later row.
    """
    label = os.path.basename(path)
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{label}: file not found ({path})") from None
    except OSError as exc:
        raise MeasureError(f"{label}: cannot read ({exc.strerror})") from None
    numbered = [(n + 1, line.split()) for n, line in enumerate(lines) if line.strip()]
    if not numbered:
        raise MeasureError(f"{label}: empty file")
    names = [name.lower() for name in numbered[0][1]]
    if names[0] != "time":
        raise MeasureError(f"{label}: first column is '{numbered[0][1][0]}', not 'time' "
                           "(write it with set wr_singlescale and set wr_vecnames)")
    rows = []
    for lineno, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{label}: line {lineno} has {len(fields)} values, "
                               f"the header names {len(names)} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(f for f in fields if not _is_number(f))
            raise MeasureError(f"{label}: line {lineno}: '{bad}' is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{label}: line {lineno} holds a non-finite value")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{label}: fewer than two rows of data")
    data = np.array(rows)
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        lineno = numbered[1 + int(np.argmax(step < 0)) + 1][0]
        raise MeasureError(f"{label}: time goes backwards at line {lineno}")
    keep = np.append(step > 0, True)        # of equal times, keep the later row
    data = data[keep]
    columns = {}
    for i, name in enumerate(names):        # a vector written twice (e.g. time) is kept once
        if name in columns and not np.array_equal(columns[name], data[:, i]):
            raise MeasureError(f"{label}: column {name} appears twice with different values")
        columns.setdefault(name, data[:, i])
    return Run(label, data[:, 0], columns)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# --- Windows and phasors ---------------------------------------------------------------------

def window_grid(t_end, f0):
    """Uniform times of the window of 8 whole periods ending at t_end (end point excluded)."""
    n = WINDOW_PERIODS * POINTS_PER_PERIOD
    period = 1.0 / f0
    return t_end - WINDOW_PERIODS * period + np.arange(n) * (period / POINTS_PER_PERIOD)


def resample(run, values, t_end, f0):
    """Linear interpolation of `values` (on run.time) onto the window ending at t_end."""
    grid = window_grid(t_end, f0)
    if grid[0] < run.time[0] - 1e-18 or t_end > run.time[-1] + 1e-18:
        raise MeasureError(f"{run.label}: the window {grid[0] * 1e9:.3f} to {t_end * 1e9:.3f} ns "
                           f"lies outside the run ({run.time[0] * 1e9:.3f} to "
                           f"{run.time[-1] * 1e9:.3f} ns)")
    return np.interp(grid, run.time, values)


def mean_and_fundamental(samples):
    """Mean and fundamental phasor (peak amplitude) of one window's uniform samples.

    X1 = (2/N) * FFT(x)[8] with N = 512 points over 8 periods; mean = FFT(x)[0] / N.
    """
    spectrum = np.fft.rfft(samples) / len(samples)
    return spectrum[0].real, 2.0 * spectrum[WINDOW_PERIODS]


@dataclass
class WindowPower:
    """Powers and current components of one window (SI units; phasors are peak amplitudes)."""

    pout_w: float           # Re(V1 conj(I1)) / 2
    pout_v_w: float         # |V1|^2 / (2 Z0)
    pdc_w: float            # < -v(vs) i(vsup) >
    iload_mean_a: float
    iload_1_a: float        # |I1(vload)|
    isup_mean_a: float
    isup_1_a: float         # |I1(vsup)|


def window_power(run, t_end, f0):
    """Pout, its cross-check, P_DC and the current components over the window ending at t_end."""
    _, v1 = mean_and_fundamental(resample(run, run.col("v(rfout)"), t_end, f0))
    iload_mean, i1 = mean_and_fundamental(resample(run, run.col("i(vload)"), t_end, f0))
    isup_mean, isup1 = mean_and_fundamental(resample(run, run.col("i(vsup)"), t_end, f0))
    supply = -run.col("v(vs)") * run.col("i(vsup)")
    pdc = float(np.mean(resample(run, supply, t_end, f0)))
    return WindowPower(pout_w=0.5 * float(np.real(v1 * np.conj(i1))),
                       pout_v_w=abs(v1) ** 2 / (2.0 * Z0_OHM),
                       pdc_w=pdc,
                       iload_mean_a=float(iload_mean), iload_1_a=float(abs(i1)),
                       isup_mean_a=float(isup_mean), isup_1_a=float(abs(isup1)))


def check_power(run, wp):
    """Raise MeasureError unless the window's powers are physically consistent.

    These checks catch swapped supply and load columns and a reversed ammeter.
    """
    label = run.label
    if abs(wp.iload_mean_a) > LOAD_MEAN_MAX * wp.iload_1_a:
        raise MeasureError(
            f"{label}: load current i(vload) has a mean of {wp.iload_mean_a * 1e3:.4g} mA, more "
            f"than 5% of its fundamental {wp.iload_1_a * 1e3:.4g} mA (supply and load swapped?)")
    if wp.pout_v_w <= 0 or abs(wp.pout_w - wp.pout_v_w) > POUT_AGREE * wp.pout_v_w:
        raise MeasureError(
            f"{label}: Pout from v(rfout) and i(vload), {wp.pout_w * 1e3:.4g} mW, disagrees with "
            f"|V1|^2/(2*50 ohm), {wp.pout_v_w * 1e3:.4g} mW, by more than 10%")
    if abs(wp.isup_mean_a) < wp.isup_1_a:
        raise MeasureError(
            f"{label}: supply current i(vsup) is not DC-dominated: mean {wp.isup_mean_a * 1e3:.4g}"
            f" mA, fundamental {wp.isup_1_a * 1e3:.4g} mA (supply and load swapped?)")
    if wp.pdc_w <= 0:
        raise MeasureError(
            f"{label}: the supply delivers no power (P_DC = {wp.pdc_w * 1e3:.4g} mW); i(vsup) "
            "must be negative while the supply delivers")
    if wp.pdc_w < wp.pout_w:
        raise MeasureError(
            f"{label}: efficiency above 100%: P_DC {wp.pdc_w * 1e3:.4g} mW is below Pout "
            f"{wp.pout_w * 1e3:.4g} mW")


# --- Drive stop and settling -----------------------------------------------------------------

@dataclass
class Drive:
    """Where the last window ends, whether the drive stops, and its stop time t_off."""

    t_end: float
    stopped: bool
    t_off: float


def find_drive(run, f0):
    """Locate the drive's stop in v(src) and the end of the last window before it.

    t_off is the last time |v(src)| exceeds half its peak; the drive counts as stopped when t_off
    is more than one period before the run's end. The window then ends one period before the last
    time the one-period envelope of v(src) is within 1% of its plateau.
    """
    time, vsrc = run.time, run.col("v(src)")
    period = 1.0 / f0
    peak = float(np.max(np.abs(vsrc)))
    if peak <= 0:
        raise MeasureError(f"{run.label}: no drive: v(src) is zero throughout")
    t_off = float(time[np.nonzero(np.abs(vsrc) > 0.5 * peak)[0][-1]])
    if t_off >= time[-1] - period:
        return Drive(t_end=float(time[-1]), stopped=False, t_off=float(time[-1]))
    step = period / POINTS_PER_PERIOD
    grid = time[0] + np.arange(int((time[-1] - time[0]) / step) + 1) * step
    samples = np.interp(grid, time, vsrc)
    rotated = samples * np.exp(-2j * np.pi * np.arange(len(grid)) / POINTS_PER_PERIOD)
    sums = np.cumsum(np.concatenate(([0.0], rotated)))
    envelope = np.abs(sums[POINTS_PER_PERIOD:] - sums[:-POINTS_PER_PERIOD]) * 2 / POINTS_PER_PERIOD
    env_time = grid[POINTS_PER_PERIOD - 1:]       # envelope[i] covers the period ending here
    plateau = float(np.median(envelope[envelope > 0.5 * envelope.max()]))
    full = np.nonzero((envelope >= ENVELOPE_PLATEAU * plateau) & (env_time <= t_off))[0]
    if len(full) == 0:
        raise MeasureError(f"{run.label}: the drive never holds a steady amplitude")
    return Drive(t_end=float(env_time[full[-1]]) - period, stopped=True, t_off=t_off)


@dataclass
class Settle:
    """Last and earlier windows' powers and their differences (R7)."""

    last: WindowPower
    early: WindowPower
    pout_drift_db: float    # 10 log10(Pout_last / Pout_early)
    pdc_drift_pct: float    # 100 (P_DC_last / P_DC_early - 1)


def settle(run, drive, f0):
    """Powers of the last window and of one 30 ns earlier; an error unless they agree (R7)."""
    period = 1.0 / f0
    t_early = drive.t_end - SETTLE_GAP_S
    if t_early - WINDOW_PERIODS * period < run.time[0]:
        need = (SETTLE_GAP_S + WINDOW_PERIODS * period) * 1e9
        have = (drive.t_end - run.time[0]) * 1e9
        raise MeasureError(f"{run.label}: run too short for the settle rule: both windows need "
                           f"{need:.2f} ns before the last window's end, the run holds "
                           f"{have:.2f} ns")
    last = window_power(run, drive.t_end, f0)
    check_power(run, last)
    early = window_power(run, t_early, f0)
    if early.pout_w <= 0 or early.pdc_w <= 0:
        raise MeasureError(f"{run.label}: not settled: no output or supply power in the window "
                           "30 ns before the last")
    pout_drift = 10.0 * math.log10(last.pout_w / early.pout_w)
    pdc_drift = 100.0 * (last.pdc_w / early.pdc_w - 1.0)
    if abs(pout_drift) > SETTLE_POUT_DB or abs(pdc_drift) > SETTLE_PDC_PCT:
        raise MeasureError(
            f"{run.label}: not settled: over the 30 ns before its last window Pout moved "
            f"{pout_drift:+.3f} dB (limit 0.05) and P_DC {pdc_drift:+.3f}% (limit 0.5)")
    return Settle(last, early, pout_drift, pdc_drift)


# --- Figures of one window -------------------------------------------------------------------

def dbm(power_w):
    """Power in dBm: 10 log10(P / 1 mW)."""
    return 10.0 * math.log10(power_w / 1e-3)


def pae_pct(wp):
    """PAE in %: 100 (Pout - 1 mW) / P_DC."""
    return 100.0 * (wp.pout_w - P_IN_AVAILABLE_W) / wp.pdc_w


def s11_db(run, t_end, f0):
    """S11 at the fundamental from the waves at rfin: 20 log10 |(V - Z0 I) / (V + Z0 I)|."""
    _, v = mean_and_fundamental(resample(run, run.col("v(rfin)"), t_end, f0))
    current = (run.col("v(src)") - run.col("v(rfin)")) / Z0_OHM
    _, i = mean_and_fundamental(resample(run, current, t_end, f0))
    incident = (v + Z0_OHM * i) / 2.0
    reflected = (v - Z0_OHM * i) / 2.0
    if abs(incident) == 0:
        raise MeasureError(f"{run.label}: no incident wave at rfin: v(src) and v(rfin) are zero")
    return 20.0 * math.log10(max(abs(reflected / incident), S11_FLOOR))


def vdd_ripple_mv(run, t_end, f0):
    """Peak of |v(vddi) - mean| over the window, mean from the uniform samples, in mV."""
    vddi = run.col("v(vddi)")
    uniform = resample(run, vddi, t_end, f0)
    mean = float(np.mean(uniform))
    t_start = t_end - WINDOW_PERIODS / f0
    raw = vddi[(run.time >= t_start) & (run.time <= t_end)]
    return 1e3 * float(max(np.max(np.abs(uniform - mean)), np.max(np.abs(raw - mean), initial=0.0)))


# --- Part losses and turn-on ---------------------------------------------------------------

def window_mean(run, values, t_end, f0):
    """Mean of `values` over the window ending at t_end (uniform resampling)."""
    return float(np.mean(resample(run, values, t_end, f0)))


def part_losses(run, t_end, f0, pout_w):
    """Power taken by each part over the window ending at t_end, in W (see the module docstring).

    Returns an ordered dict of figure name (without the _mw unit) to watts, then P_DC and P_in.
    """
    col = run.col
    i_lead = -col("i(vsup)")
    i_feed = col("i(l.xdut.xlfeed.lcoil)")
    i_ls = col("i(l.xdut.xls.lcoil)")
    i_lin = col("i(l.xdut.xlin.lcoil)")
    i_in = (col("v(src)") - col("v(rfin)")) / Z0_OHM
    vdd, vd, vx = col("v(vddi)"), col("v(xdut.d)"), col("v(xdut.x)")
    vout, vmid = col("v(rfout)"), col("v(xdut.xsw.mid)")

    def mean(values):
        return window_mean(run, values, t_end, f0)

    p_sw = mean(vd * i_feed) - mean(vx * i_ls)
    p_cs = mean(vmid * (i_feed - i_ls - col("i_csh")))
    losses = {
        "loss_lead": mean((col("v(vs)") - vdd) * i_lead),
        "loss_feed": mean((vdd - vd) * i_feed),
        "loss_series": mean((vx - vout) * i_ls),
        "loss_lin": mean((col("v(rfin)") - col("v(xdut.gin)")) * i_lin),
        "loss_bank": mean(vout * (i_ls - col("i(vload)"))),
        "loss_cs": p_cs,
        "loss_cg": p_sw - p_cs,
        "loss_vdd_cells": mean(vdd * (i_lead - i_feed)) + mean(col("v(xdut.gin)") * i_lin),
    }
    pdc = mean(col("v(vs)") * i_lead)
    pin = mean(col("v(rfin)") * i_in)
    total_in = pdc + pin
    if total_in <= 0:
        raise MeasureError(f"{run.label}: no power enters the PA (P_DC + P_in = "
                           f"{total_in * 1e3:.4g} mW)")
    balance = 100.0 * (pout_w + sum(losses.values()) - total_in) / total_in
    return losses, balance


def vdd_split(run, t_end, f0, vdd_cells_w):
    """Split of loss_vdd_cells (W) into the parts on vdd (see the module docstring), in W."""
    col = run.col
    vdd = col("v(vddi)")

    def mean(values):
        return window_mean(run, values, t_end, f0)

    ibuf = mean(vdd * col("i_vdd_ibuf")) + mean(col("v(xdut.gin)") * col("i(l.xdut.xlin.lcoil)"))
    pre = mean(vdd * col("i_vdd_pre"))
    bias = mean(vdd * col("i_vdd_bias"))
    rest = mean(vdd * col("i_vdd_rest"))
    drivers = vdd_cells_w - bias - rest
    return {"loss_drivers": drivers, "loss_ibuf": ibuf, "loss_drv_pre": pre,
            "loss_drv_last": drivers - ibuf - pre, "loss_bias": bias, "loss_vdd_rest": rest}


def turn_on(run, t_end, f0):
    """v(xdut.d) and v(xdut.xsw.mid) where v(xdut.ga) crosses <v(vddi)>/2 rising, window mean.

    Exactly one rising crossing a period must fall in the window; otherwise an error.
    """
    t_start = t_end - WINDOW_PERIODS / f0
    half = 0.5 * window_mean(run, run.col("v(vddi)"), t_end, f0)
    time, gate = run.time, run.col("v(xdut.ga)")
    below = gate < half
    rising = np.nonzero(below[:-1] & ~below[1:])[0]
    t_cross = time[rising] + (half - gate[rising]) * (time[rising + 1] - time[rising]) / (
        gate[rising + 1] - gate[rising])
    t_cross = t_cross[(t_cross >= t_start) & (t_cross < t_end)]
    if len(t_cross) != WINDOW_PERIODS or np.any(np.diff(t_cross) < 0.5 / f0):
        raise MeasureError(f"{run.label}: v(xdut.ga) crosses {half:.4g} V rising {len(t_cross)} "
                           f"times in the last window, not once a period "
                           f"({WINDOW_PERIODS} times)")
    vd = np.interp(t_cross, time, run.col("v(xdut.d)"))
    vmid = np.interp(t_cross, time, run.col("v(xdut.xsw.mid)"))
    return float(np.mean(vd)), float(np.mean(vmid))


# --- Benches ---------------------------------------------------------------------------------

def measure_pa(folder, f0=F0_HZ):
    """Figures of the pa bench from folder/pa.txt, as an ordered dict of name to value."""
    run = read_wrdata(os.path.join(folder, PA_FILE))
    run.require(PA_COLUMNS + LOSS_COLUMNS)
    drive = find_drive(run, f0)
    result = settle(run, drive, f0)
    last = result.last
    losses, balance = part_losses(run, drive.t_end, f0, last.pout_w)
    vd_on, vmid_on = turn_on(run, drive.t_end, f0)
    figures = {
        "pout_dbm": dbm(last.pout_w),
        "pae_pct": pae_pct(last),
        "psupply_mw": 1e3 * last.pdc_w,
        "s11_db": s11_db(run, drive.t_end, f0),
        "vdd_ripple_mv": vdd_ripple_mv(run, drive.t_end, f0),
        "pdc_drift_pct": result.pdc_drift_pct,
        "pout_drift_db": result.pout_drift_db,
    }
    figures.update({name + "_mw": 1e3 * value for name, value in losses.items()})
    figures.update({"balance_pct": balance, "vd_turnon_v": vd_on, "vmid_turnon_v": vmid_on})
    split = vdd_split(run, drive.t_end, f0, losses["loss_vdd_cells"])
    figures.update({name + "_mw": 1e3 * value for name, value in split.items()})
    return _finite(run.label, figures)


@dataclass
class Stress:
    """Whole-run maxima of one range run and its gates' level over the last 2 ns."""

    vdrain_peak_v: float
    vd_cs_max_v: float
    vgd_hv_max_v: float
    gate_end_v: float


def run_peaks(run):
    """Whole-run maxima of one run: the drain (vdrain_peak_v), the CS drain mid (vd_cs_max_v) and
    the largest gate-to-drain or gate-to-source magnitude of HV_PAIRS (vgd_hv_max_v)."""
    return {"vdrain_peak_v": float(np.max(run.col("v(xdut.d)"))),
            "vd_cs_max_v": float(np.max(run.col("v(xdut.xsw.mid)"))),
            "vgd_hv_max_v": float(max(np.max(np.abs(w)) for w in hv_waveforms(run).values()))}


def stress(run, drive):
    """Stress maxima over the whole run and the gates' highest level over its last 2 ns."""
    peaks = run_peaks(run)
    if not drive.stopped:
        raise MeasureError(f"{run.label}: the drive never stops, so the tail after the packet "
                           "is not recorded")
    t_rest = run.time[-1] - GATE_REST_S
    if t_rest < drive.t_off:
        raise MeasureError(f"{run.label}: the run ends {(run.time[-1] - drive.t_off) * 1e9:.3f} ns "
                           "after the drive stops; the gate check needs its last 2 ns after it")
    tail = run.time >= t_rest
    gate = float(max(np.max(run.col(name)[tail]) for name in GATE_COLUMNS))
    return Stress(gate_end_v=gate, **peaks)


def measure_range(folder, f0=F0_HZ):
    """Figures of the range bench from folder/range_hi.txt (lo = 0) and range_lo.txt (lo = 1)."""
    runs = {}
    for key, name in RANGE_FILES:
        runs[key] = read_wrdata(os.path.join(folder, name))
        runs[key].require(POWER_COLUMNS + STRESS_COLUMNS)
    drives, power, peaks, ripple = {}, {}, {}, {}
    for key, run in runs.items():
        drive = drives[key] = find_drive(run, f0)
        power[key] = settle(run, drive, f0).last
        ripple[key] = vdd_ripple_mv(run, drive.t_end, f0)
        peaks[key] = stress(run, drive)
    for key, run in runs.items():
        if peaks[key].gate_end_v >= GATE_REST_V:
            raise MeasureError(f"{run.label}: gates still on after drive stop: "
                               f"{peaks[key].gate_end_v:.4g} V over the last 2 ns "
                               f"(limit {GATE_REST_V} V)")
    pout_high, pout_low = dbm(power["high"].pout_w), dbm(power["low"].pout_w)
    low, low_end = runs["low"], drives["low"].t_end
    vcg = low_vcg(low, low_end, f0)

    def worst(attr):
        return max(getattr(p, attr) for p in peaks.values())

    return _finite("range", {
        "step_db": pout_high - pout_low,
        "pae_low_pct": pae_pct(power["low"]),
        "pae_high_pct": pae_pct(power["high"]),
        "pout_high_dbm": pout_high,
        "pout_low_dbm": pout_low,
        "vdrain_peak_v": worst("vdrain_peak_v"),
        "vgd_hv_max_v": worst("vgd_hv_max_v"),
        "vd_cs_max_v": worst("vd_cs_max_v"),
        "gate_end_v": worst("gate_end_v"),
        "vdd_ripple_mv": max(ripple.values()),
        "overhead_low_mw": 1e3 * overhead_w(low, low_end, f0),
        "vcg_low_v": vcg["mean"],
        "vcg_low_dev_mv": 1e3 * vcg["dev"],
        "vcg_low_pp_mv": 1e3 * vcg["pp"],
    })


OVERHEAD_COLUMNS = ("i_vdd_ibuf", "i_vdd_pre", "i_vdd_last", "i_vdd_bias")


def overhead_w(run, t_end, f0):
    """Power that the input buffer, the driver chain, the last stage and the cascode bias take
    from vdd over the window ending at t_end: < v(vddi) (sum of their vdd port currents) >."""
    current = sum(run.col(name) for name in OVERHEAD_COLUMNS)
    return window_mean(run, run.col("v(vddi)") * current, t_end, f0)


def low_vcg(run, t_end, f0):
    """vcg over the conduction span of the settle rule (from the earlier window's start to the
    last window's end, t_end - 30 ns - 8 periods to t_end), on the uniform grid: its mean, the
    largest excursion of its one-period mean from that mean (dev), and its peak-to-peak (pp)."""
    period = 1.0 / f0
    t0 = t_end - SETTLE_GAP_S - WINDOW_PERIODS * period
    if t0 < run.time[0]:
        raise MeasureError(f"{run.label}: run too short for the vcg span")
    step = period / POINTS_PER_PERIOD
    grid = t0 + np.arange(int(round((t_end - t0) / step)) + 1) * step
    v = np.interp(grid, run.time, run.col("v(xdut.vcg)"))
    sums = np.cumsum(np.concatenate(([0.0], v)))
    averaged = (sums[POINTS_PER_PERIOD:] - sums[:-POINTS_PER_PERIOD]) / POINTS_PER_PERIOD
    raw = run.col("v(xdut.vcg)")[(run.time >= t0) & (run.time <= t_end)]
    mean = float(np.mean(v))
    return {"mean": mean, "dev": float(np.max(np.abs(averaged - mean))),
            "pp": float(max(np.max(v), np.max(raw, initial=-np.inf))
                        - min(np.min(v), np.min(raw, initial=np.inf)))}


def _finite(label, figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{label}: {name} is not a finite number")
    return figures


def format_figures(figures):
    """The `name = number` lines, in order, in plain decimals (6 places, no exponent)."""
    return "".join(f"{name} = {round(value, 6) + 0.0:.6f}\n" for name, value in figures.items())


# --- Command line ----------------------------------------------------------------------------

class FigureParser(argparse.ArgumentParser):
    """Argument errors become MeasureError; help goes to stderr, keeping stdout for figures."""

    def __init__(self, *args, usage_hint, **kwargs):
        super().__init__(*args, **kwargs)
        self.usage_hint = usage_hint

    def error(self, message):
        raise MeasureError(f"usage: {message} ({self.usage_hint})")

    def print_help(self, file=None):
        super().print_help(sys.stderr)


def run_post(label, parser, argv, compute):
    """Shared body of the post scripts: parse argv (with --f0), read $SIGNOFF_DIR, compute the
    figures with compute(args, folder) and print them; 0 on success, 2 with one line on stderr
    and no figure on any error."""
    parser.add_argument("--f0", type=float, default=F0_HZ, help="carrier in Hz (default 2.4e9)")
    try:
        args = parser.parse_args(argv)
        if not (math.isfinite(args.f0) and args.f0 > 0):
            raise MeasureError(f"--f0 must be a positive frequency in Hz, not {args.f0}")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set (it names the run folder)")
        text = format_figures(compute(args, folder))
    except MeasureError as exc:
        print(f"{label}: error: {exc}", file=sys.stderr)
        return 2
    except Exception as exc:  # noqa: BLE001 - any fault must still end in one line, no figure
        print(f"{label}: error: {type(exc).__name__}: {exc}".replace("\n", " "), file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0


BENCHES = {"pa": measure_pa, "range": measure_range}


def main(argv=None):
    """Command-line entry: compute every figure, then print them; 0 on success, 2 on error."""
    parser = FigureParser(prog="python3 -m radlet.measure",
                          description="Figures of the pa and range benches from $SIGNOFF_DIR.",
                          usage_hint="python3 -m radlet.measure pa|range [--f0 HZ]")
    parser.add_argument("bench", choices=sorted(BENCHES))
    return run_post("radlet.measure", parser, argv,
                    lambda args, folder: BENCHES[args.bench](folder, args.f0))


if __name__ == "__main__":
    sys.exit(main())
