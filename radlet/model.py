"""The model bench: Radlet's Verilog-A model against its transistors at one corner (command `model`).

Run by signoff once a corner, from the project's root, with SIGNOFF_HEADER (the kit at the
corner), SIGNOFF_NETLIST (the leaf cells, drawn blocks as their extracted netlists), SIGNOFF_DIR
(the run folder) and SIGNOFF_VDD set:

    python3 -m radlet.model

Steps, each in its own folder under $SIGNOFF_DIR:

  transistor/   the whole PA on transistors in the high range (model/pa_point.sp, the pa bench's
                fixture): Pout_t, and vcg, the cascode gate bias that the block benches hold;
  transistor_lo/  the same in the low range (lo = 1): Pout_t_low, the transistors' step, and
                vcg_low, the cascode gate bias that the low range sets (mean over the last 4 ns);
  fit/          the block benches and the parameter fit (radlet/model_fit.py) at vcg: the
                switch's on-resistance, gate state and C(V); the driver chain's swing, on-duty,
                edge, input admittance and supply power in each range; the bank's R and C;
  fit_lo/       the switch's block bench again at vcg_low with the segment (gs) alone driven, as
                in the low range: the low range's switch set (on-resistance, current limit, C(V));
  model_hi/     the model PA (model/radlet_model.sp: model/radlet_pa.va's devices with the
  model_lo/     passives of cells/), lo = 0 with the high range's set, lo = 1 with the switch's
                low-range set (radlet/model_fit.py, range_params): each range fitted at its own
                vcg, so that a current limit set by the low range's vcg reaches the model.

Figures (`name = number`, signoff prefixes them with `model.`):

    pout_err_db         |Pout_model - Pout_t|, high range, dB (the row model_agreement)
    pout_dbm, pae_pct   the model's high-range output power and PAE
    pout_low_dbm, pae_low_pct, step_db   the model's low range, and Pout_high - Pout_low
    vdrain_peak_v       the model's drain peak over its high-range run
    pout_t_dbm, pae_t_pct, vcg_v         the transistor PA's, at the same corner
    pout_low_t_dbm, pae_low_t_pct, vcg_low_v   the transistor PA's low range
    step_t_db           the transistors' step, Pout_t - Pout_t_low
    step_err_db         |step_db - step_t_db| (the row model_step_agreement)
    and the fitted parameters in engineering units (ron_a_ohm, cj0_pf, edge_ps, ...; the low
    range's switch set as ron_a_lo_ohm, isat_lo_a, ...).

Pout, PAE and settling are radlet/measure.py's (8-period window, 30 ns settle rule). Nothing is
written outside $SIGNOFF_DIR, and no other bench reads what this one writes. Any failed
simulation, missing or garbled table or unsettled run ends with one line on stderr, no figure,
and exit status 2.
"""
import math
import os
import re
import sys
from dataclasses import dataclass

from radlet import measure
from radlet import model_fit
from radlet import spice

POINT_DECK = "model/pa_point.sp"          # transistor PA at one point
MODEL_DECK = "model/radlet_model.sp"      # model PA
MODEL_TOP = "model/radlet_pa_model.spice"
TOP = "cells/radlet_pa.spice"
OSDI = "build/model/radlet_pa.osdi"
F0_HZ = 2.4e9

# ngspice's start-up file is signoff's (SPICE_USERINIT_DIR: the kit's compatibility mode and one
# thread); no run folder holds a .spiceinit of its own, which would shadow it.


class ModelError(Exception):
    """A model bench step that cannot give a figure; its text is the one-line message."""


def set_param(text, name, value):
    """Deck text with its one `.param NAME = ...` line set to value; an error unless exactly one."""
    pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*\S+\s*$", re.M | re.I)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ModelError(f"the deck has {len(found)} '.param {name} =' lines, expected one")
    return pattern.sub(f".param {name} = {value!r}", text)


def run_ngspice(deck_text, folder, name):
    """Write deck_text as folder/NAME.sp and run it (radlet.spice: its rule of what fails);
    return ngspice's output. ModelError on a failure."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(deck_text)
    try:
        return spice.run(name + ".sp", folder)
    except spice.SpiceError as exc:
        raise ModelError(f"{folder}: {exc}") from None


def meas_value(output, name):
    """The number of a `name = number` line in ngspice's output; an error when missing."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", output, flags=re.M)
    if not found:
        raise ModelError(f"ngspice printed no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number")
    return value


@dataclass
class Point:
    """Figures of one settled PA run."""

    pout_dbm: float
    pae_pct: float
    pdc_mw: float
    vdrain_peak_v: float
    s11_db: float


def point_figures(path, f0=F0_HZ):
    """Pout, PAE, P_DC, the drain peak and S11 of one wrdata file (radlet/measure.py's definitions).

    The drain peak is the highest raw sample of v(xdut.d) over the settled window (the model's
    start-up is not the circuit's: its limiter rests with the gates part on, so a whole-run peak
    would be the model's start-up)."""
    run = measure.read_wrdata(path)
    run.require(measure.POWER_COLUMNS + ("v(xdut.d)",))
    drive = measure.find_drive(run, f0)
    last = measure.settle(run, drive, f0).last
    t0 = drive.t_end - measure.WINDOW_PERIODS / f0
    window = (run.time >= t0) & (run.time <= drive.t_end)
    return Point(pout_dbm=measure.dbm(last.pout_w), pae_pct=measure.pae_pct(last),
                 pdc_mw=1e3 * last.pdc_w,
                 vdrain_peak_v=float(max(run.col("v(xdut.d)")[window])),
                 s11_db=measure.s11_db(run, drive.t_end, f0))


def include_text(title, header, netlist, root, extra):
    """An include file: the kit header, the cell netlist, then the extra lines."""
    return (f"* Written by radlet/model.py: {title}\n.include {header}\n.include {netlist}\n"
            + extra)


def transistor_point(header, netlist, root, folder, f0=F0_HZ, losel=0):
    """The transistor PA at one point; returns (Point, vcg_v)."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "point_cells.spice"), "w") as handle:
        handle.write(include_text("kit, cells and the top level for model/pa_point.sp",
                                  header, netlist, root, f".include {root}/{TOP}\n"))
    with open(os.path.join(root, POINT_DECK)) as handle:
        text = handle.read()
    text = set_param(set_param(text, "f0", f0), "losel", losel)
    output = run_ngspice(text, folder, "point")
    figures = point_figures(os.path.join(folder, "point.txt"), f0)
    return figures, meas_value(output, "vcg_v")


def model_point(header, netlist, root, folder, params, f0=F0_HZ, losel=0):
    """The model PA at one point with the fitted params, the range's own set (the switch's low-
    range set when losel = 1: radlet/model_fit.py, range_params); returns its Point."""
    osdi = os.path.join(root, OSDI)
    if not os.path.isfile(osdi):
        raise ModelError(f"{OSDI} is missing (make model compiles it)")
    try:
        params = model_fit.range_params(params, losel)
    except model_fit.FitError as exc:
        raise ModelError(str(exc)) from None
    os.makedirs(folder, exist_ok=True)
    params = dict(params, f0=f0)           # the driver's edge and power follow the carrier
    lines = model_fit.param_lines(params)
    with open(os.path.join(folder, "model_cells.spice"), "w") as handle:
        handle.write(include_text("kit, cells, the compiled model, its parameters, the model top",
                                  header, netlist, root,
                                  f".control\npre_osdi {osdi}\n.endc\n" + "\n".join(lines)
                                  + f"\n.include {root}/{MODEL_TOP}\n"))
    with open(os.path.join(root, MODEL_DECK)) as handle:
        text = handle.read()
    text = set_param(set_param(text, "f0", f0), "losel", losel)
    run_ngspice(text, folder, "model")
    return point_figures(os.path.join(folder, "model.txt"), f0)


# Fitted parameters as printed: (parameter, printed name, scale to the printed unit)
DISPLAY = [
    ("ron_a", "ron_a_ohm", 1.0), ("ron_b", "ron_b_ohm", 1.0), ("ron_cg", "ron_cg_ohm", 1.0),
    ("vth", "vth_v", 1.0), ("vgon", "vgon_v", 1.0), ("isat", "isat_a", 1.0),
    ("alpha", "alpha", 1.0),
    ("vgw", "vgw_v", 1.0), ("cfix", "cfix_pf", 1e12), ("cj0", "cj0_pf", 1e12),
    ("vj", "vj_v", 1.0), ("mj", "mj", 1.0), ("cstep", "cstep_pf", 1e12),
    ("vstep", "vstep_v", 1.0), ("vsw", "vsw_v", 1.0), ("vin_pk", "vin_pk_v", 1.0),
    ("duty_hi", "duty_hi_pct", 100.0), ("duty_lo", "duty_lo_pct", 100.0),
    ("edge", "edge_ps", 1e12), ("kswing", "kswing", 1.0), ("rin", "rin_ohm", 1.0),
    ("cin", "cin_ff", 1e15), ("cdrv_hi", "cdrv_hi_pf", 1e12), ("cdrv_lo", "cdrv_lo_pf", 1e12),
    ("cmim", "bank_cmim_pf", 1e12), ("ron", "bank_ron_ohm", 1.0),
    ("cswoff", "bank_cswoff_pf", 1e12),
]


# The low range's switch set as printed (the segment's on-resistance, the common-gate device's at
# the low range's vcg, the current limit and the drain C's step there)
DISPLAY_LO = [
    ("ron_a_lo", "ron_a_lo_ohm", 1.0), ("ron_cg_lo", "ron_cg_lo_ohm", 1.0),
    ("isat_lo", "isat_lo_a", 1.0), ("alpha_lo", "alpha_lo", 1.0),
    ("cstep_lo", "cstep_lo_pf", 1e12), ("vstep_lo", "vstep_lo_v", 1.0),
]


def display(params):
    """The fitted parameters under their printed names; an error when one is missing."""
    missing = [name for name, _, _ in DISPLAY + DISPLAY_LO if name not in params]
    if missing:
        raise ModelError(f"the fit gave no {', '.join(missing)}")
    return {printed: scale * float(params[name]) for name, printed, scale in DISPLAY + DISPLAY_LO}


@dataclass
class CornerFit:
    """The transistor PA in both ranges at one corner and the model's parameters fitted there."""

    high: Point           # the transistor PA, high range
    vcg: float            # its cascode gate bias [V]
    low: Point            # the transistor PA, low range
    vcg_low: float        # its cascode gate bias in the low range [V]
    params: dict          # the high range's set and the switch's low-range set (suffix _lo)


def figures_of(fit, high, low):
    """The bench's figures in print order, from the corner's fit and the model's two runs."""
    step = high.pout_dbm - low.pout_dbm
    step_t = fit.high.pout_dbm - fit.low.pout_dbm
    out = {
        "pout_err_db": abs(high.pout_dbm - fit.high.pout_dbm),
        "pout_dbm": high.pout_dbm,
        "pae_pct": high.pae_pct,
        "pout_low_dbm": low.pout_dbm,
        "pae_low_pct": low.pae_pct,
        "step_db": step,
        "vdrain_peak_v": high.vdrain_peak_v,
        "pout_t_dbm": fit.high.pout_dbm,
        "pae_t_pct": fit.high.pae_pct,
        "vcg_v": fit.vcg,
        "pout_low_t_dbm": fit.low.pout_dbm,
        "pae_low_t_pct": fit.low.pae_pct,
        "vcg_low_v": fit.vcg_low,
        "step_t_db": step_t,
        "step_err_db": abs(step - step_t),
    }
    out.update(display(fit.params))
    for name, value in out.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not a finite number")
    return out


def signoff_env(env):
    """(header, netlist, work, vdd) of a command bench's environment, as signoff sets it;
    ModelError when one is missing or vdd is not a number."""
    header, netlist, work = (env.get(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                                  "SIGNOFF_DIR"))
    if not (header and netlist and work):
        raise ModelError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    try:
        vdd = float(env.get("SIGNOFF_VDD", ""))
    except ValueError:
        raise ModelError("SIGNOFF_VDD is not a number") from None
    return header, netlist, work, vdd


def fit_at_corner(header, netlist, root, work, vdd):
    """The transistor PA in the high range at the corner (work/transistor) and in the low range
    (work/transistor_lo), then the block benches and the fit with vcg held at the high range's
    own (work/fit) and the switch's bench again at the low range's vcg with the segment alone
    driven (work/fit_lo): a CornerFit."""
    high, vcg = transistor_point(header, netlist, root, os.path.join(work, "transistor"))
    low, vcg_low = transistor_point(header, netlist, root, os.path.join(work, "transistor_lo"),
                                    losel=1)
    params = model_fit.block_params(header, netlist, os.path.join(work, "fit"), vdd, vcg, root)
    params.update(model_fit.low_switch_params(header, netlist, os.path.join(work, "fit_lo"), vdd,
                                              vcg_low, root))
    return CornerFit(high, vcg, low, vcg_low, params)


def run(env):
    header, netlist, work, vdd = signoff_env(env)
    root = os.path.abspath(os.getcwd())
    fit = fit_at_corner(header, netlist, root, work, vdd)
    high = model_point(header, netlist, root, os.path.join(work, "model_hi"), fit.params, losel=0)
    low = model_point(header, netlist, root, os.path.join(work, "model_lo"), fit.params, losel=1)
    return figures_of(fit, high, low)


def main():
    try:
        figures = run(os.environ)
    except (ModelError, model_fit.FitError, measure.MeasureError, OSError) as exc:
        print(f"model: {exc}".replace("\n", " "), file=sys.stderr)
        return 2
    sys.stdout.write(measure.format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
