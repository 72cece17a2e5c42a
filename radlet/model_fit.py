"""Parameters of the Radlet behavioural model, fitted to block simulations at one corner.

Three plain ngspice decks (model/fit_switch.sp, model/fit_drive.sp, model/fit_bank.sp) simulate
the blocks on the corner's kit header and cells; this module fits the model's parameters to the
tables they write. All values in SI units.

Switch radlet_sw (fit_switch.sp):
  ron_a, ron_b,  the CS halves' on-resistances and the common-gate device's, which both halves'
  ron_cg         currents share: the model's on-conductance is G/(1 + ron_cg G) with
                 G = sa/ron_a + sb/ron_b. From chords (V(d)(I)/I, the line through the origin and
                 the curve at I) with the gates at vdd and vcg at its given value: R_a, R_b with
                 one half on at IPK/4, R_ab with both on at IPK/2 (IPK = 0.4 A, the Class-E
                 peak), below the knee, where the stack is a resistor: the model's current limit
                 (isat, alpha below) carries the bend toward the peak. Solved so that ron_cg +
                 ron_a = R_a, ron_cg + ron_b = R_b and ron_cg + ron_a ron_b/(ron_a + ron_b) = R_ab.
                 (Chords at the peak itself counted the bend twice, and failed where the
                 cascode's own limit is under the peak: a half alone carries at most 0.36 A at
                 ss_cold.)
  isat, alpha    one half's saturated current with d at 2 V (above mid's ceiling) against its
                 gate state: I_sat = isat s^alpha, isat at the full drive; the model limits the
                 switch current to it (I = I_lin / sqrt(1 + (I_lin / I_sat)^2)), as the CS does
                 when its gate falls while the drain current still flows.
  vth, vgw,      gate state s(Vg) = G(Vg) / G(vgon) = sp((Vg - vth)/vgw) / sp((vgon - vth)/vgw),
  vgon           sp(u) = ln(1 + exp(u)): linear in the overdrive above vth, exponential below;
                 G the conductance at V(d) = 50 mV with ga swept 0 to vdd and gb at 0, vgon = vdd
                 (the gate level of the on-resistances); least squares. A tanh state (its first
                 form) put 3.5% of the full conductance at 0.5 V of gate and cost the model's
                 PAE 11 points at tt (Radlet design notes, Behavioural model).
  cfix, cj0,     the off switch's small-signal drain C at 2.4 GHz at 33 DC points of d (0 to
  vj, mj,        2.4 V every 0.1 V, 2.5 to 6 V every 0.5 V), C(V) = cfix + cj0/(1 + V/vj)^mj
  cstep, vstep,  + cstep/2 (1 - tanh((V - vstep)/vsw)): below about vcg - V_GS the CG conducts
  vsw            and d also sees mid and the CG's channel (at tt about 14 to 16 pF up to 1.2 V,
                 3.4 pF at 1.8 V), a step that the tanh term carries. Least squares in
                 relative error, cfix, cj0 and cstep solved linearly (not negative) for each vj,
                 mj, vstep, vsw. The by-products give the fit's largest point error and its
                 charge error from 0 to 2 V and 0 to 5 V (both C curves integrated by trapezoid
                 on the table's points): the charge is what the Class-E waveform feels.
Low range's switch (fit_switch.sp at losel = 1, at the low range's own vcg): in the low range only
  the segment (gs, 600 um) switches, under a cascode gate that the low range sets apart (a current
  limit once the cascode is biased as one). The same fits give the model's low-range set, each name
  with the suffix _lo: ron_a_lo the segment's on-resistance and ron_b_lo the rest of half a's
  (ga alone; the model's low range holds that gate low), ron_cg_lo the common-gate device's at that
  vcg, with the chords at a quarter of the high range's currents (IPK_LO: 25 mA alone, 50 mA
  with both, under the cascode's limit: 0.15 A at vcg 1.45 V, 0.21 A at 1.69 V, tt); vth_lo,
  vgw_lo, vgon_lo, isat_lo, alpha_lo from the segment's gate alone (isat_lo its saturated
  current with d at 2 V: the common-gate device's limit where vcg is low); the drain C at that
  vcg (cfix_lo ... vsw_lo).
Driver chain into the switch's gates (fit_drive.sp), over a window of whole carrier periods from
T_SETTLE to the end of the run:
  duty_hi, duty_lo   fraction of time gs is above vdd/2 (high range, low range); gs, the
                 segment's gate, switches in both ranges, and in the high range with ga and gb
  edge           mean 20-80% rise and fall time of gs (high range), 20 and 80% of the way from
                 gs's low level to its high level (the means of each period's least and greatest
                 value: gs has no flat top, it rises toward vdd until it falls)
  kswing         gs's high level over vdd (high range)
  vin_pk         peak of the fundamental of v(gin) (high range)
  rin, cin       gin's admittance at f0, Y = I1/V1 (I1 the input coil's current into gin):
                 rin = 1/Re(Y), cin = Im(Y)/(2 pi f0) (high range)
  cdrv_hi, cdrv_lo   supply power of the buffer, the driver chain and the vcg pump over
                 vdd^2 f0 (each range), measured at the IP's vdd node behind the decap (the
                 supply lead's ringing with the decap leaves the window's average alone)
Bank radlet_capbank (fit_bank.sp): cmim from rfout to x; from x to vss, 1/ron in the high range
only and cswoff in both. cmim, ron and cswoff solve the three equations Re and Im of the high
range's Z and Im of the low range's Y at f0 exactly.
"""
import math
import os
import re
from collections import OrderedDict

import numpy as np
from scipy import optimize

from radlet import spice

F0 = 2.4e9              # carrier [Hz]
IPK = 0.4               # Class-E peak switch current [A], the chord's end
IPK_LO = 0.1            # the low range's fit sweeps to a quarter of it [A] (fit_switch.sp, losel 1)
VD_GATE = 0.05          # V(d) of the gate-state sweep [V]
T_SETTLE = 15e-9        # start of the drive's settled window [s]
MIN_PERIODS = 8         # least whole carrier periods in the drive's window
DECKS = ("fit_switch", "fit_drive", "fit_bank")
CELLS = "fit_cells.spice"
NGSPICE_TIMEOUT = 600   # [s] a deck that runs longer has stalled
# the model (model/radlet_pa.va) takes a grading coefficient below 1
MJ_MAX = 0.95
CV_NAMES = ("cfix", "cj0", "vj", "mj", "cstep", "vstep", "vsw")
CHARGE_SPANS = ((0.0, 2.0), (0.0, 5.0))    # [V] the drain C's charge checks

NAMES = ("ron_a", "ron_b", "ron_cg", "vth", "vgw", "vgon", "isat", "alpha", "cfix", "cj0", "vj", "mj", "cstep", "vstep", "vsw",
         "duty_hi", "duty_lo", "edge", "kswing", "vin_pk", "rin", "cin", "cdrv_hi", "cdrv_lo",
         "cmim", "ron", "cswoff", "f0")


# the switch's parameters, which the low range's fit gives again at its own vcg (suffix _lo)
SWITCH_NAMES = NAMES[:15]
LO_SUFFIX = "_lo"


class FitError(Exception):
    pass


# ---------------------------------------------------------------------------------------------
# tables

def read_table(path, ncols, min_rows=1):
    """An ngspice wrdata table (wr_vecnames: a header line of ncols names, then rows of ncols
    numbers; a complex vector takes two columns, real and imaginary). Returns an array of shape
    (rows, ncols). FitError on a missing file, a header or row of another width, an unparsed
    number, fewer than min_rows rows, or a value that is not finite."""
    if not os.path.isfile(path):
        raise FitError(f"missing table {path}")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if not lines:
        raise FitError(f"empty table {path}")
    if len(lines[0].split()) != ncols:
        raise FitError(f"{path}: header has {len(lines[0].split())} names, expected {ncols}")
    rows = []
    for line in lines[1:]:
        try:
            vals = [float(x) for x in line.split()]
        except ValueError:
            raise FitError(f"unparsed line in {path}: {line[:60]!r}") from None
        if len(vals) != ncols:
            raise FitError(f"{path}: a row of {len(vals)} columns, expected {ncols}")
        rows.append(vals)
    if len(rows) < min_rows:
        raise FitError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    return data


def _finite(name, *arrays):
    for a in arrays:
        if not np.all(np.isfinite(np.asarray(a, dtype=complex))):
            raise FitError(f"{name}: input is not finite")


# ---------------------------------------------------------------------------------------------
# switch

def split_ron(r_a, r_b, r_ab):
    """ron_a, ron_b, ron_cg with ron_cg + ron_a = r_a, ron_cg + ron_b = r_b and
    ron_cg + ron_a ron_b/(ron_a + ron_b) = r_ab: the halves in parallel behind a shared series
    resistance. The left side rises with ron_cg, so bisection finds the one root; an error
    when no root has ron_cg >= 0 and both halves positive."""
    for name, r in (("r_a", r_a), ("r_b", r_b), ("r_ab", r_ab)):
        if not (math.isfinite(r) and r > 0):
            raise FitError(f"split_ron: {name} = {r} is not a positive resistance")

    def excess(rcg):
        ra, rb = r_a - rcg, r_b - rcg
        return rcg + ra * rb / (ra + rb) - r_ab

    hi = min(r_a, r_b)
    if not (excess(0.0) <= 0 and excess(hi * (1 - 1e-12)) >= 0):
        raise FitError(f"split_ron: no shared resistance fits R_a {r_a:.4g}, R_b {r_b:.4g}, "
                       f"R_ab {r_ab:.4g} ohm (both halves together must lie between the halves' "
                       "parallel value and the lower of the two)")
    lo = 0.0
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if excess(mid) < 0:
            lo = mid
        else:
            hi = mid
    rcg = 0.5 * (lo + hi)
    return r_a - rcg, r_b - rcg, rcg


def chord_ron(i, v, ipk=IPK):
    """The chord resistance V(ipk)/ipk of an I-V curve that starts at or below I = 0 (line through
    the origin and the curve at ipk; v linearly interpolated)."""
    i = np.asarray(i, dtype=float)
    v = np.asarray(v, dtype=float)
    _finite("chord_ron", i, v)
    if i.ndim != 1 or i.shape != v.shape or i.size < 2:
        raise FitError("chord_ron: I-V table too short or misshapen")
    if np.any(np.diff(i) <= 0):
        raise FitError("chord_ron: currents do not increase")
    if i[0] > 0 or i[-1] < ipk * (1 - 1e-9):
        raise FitError(f"chord_ron: currents {i[0]:.3g} to {i[-1]:.3g} A do not span 0 to {ipk} A")
    vpk = float(np.interp(ipk, i, v))
    ron = vpk / ipk
    if not ron > 0:
        raise FitError(f"chord_ron: V(d) at {ipk} A is {vpk:.3g} V")
    return ron


def fit_saturation(state, current):
    """isat, alpha of I_sat = isat * state^alpha fitted to one half's saturated current against
    its gate state (both arrays over the gate sweep): isat is the current at the full drive
    (state 1), alpha the least-squares slope of ln I against ln state over the points that carry
    at least 5% of isat (the exponential tail below threshold is left out)."""
    state = np.asarray(state, dtype=float)
    current = np.asarray(current, dtype=float)
    _finite("fit_saturation", state, current)
    if state.ndim != 1 or state.shape != current.shape or state.size < 5:
        raise FitError("fit_saturation: table too short or misshapen")
    isat = float(current[-1])
    if not isat > 0:
        raise FitError(f"fit_saturation: no saturated current at the full drive ({isat:.3g} A)")
    use = (current >= 0.05 * isat) & (state > 0)
    if np.count_nonzero(use) < 3:
        raise FitError("fit_saturation: fewer than three points above 5% of the full current")
    x, y = np.log(state[use]), np.log(current[use] / isat)
    alpha = float(np.sum(x * y) / np.sum(x * x))     # line through (0, 0): I = isat at state 1
    if not 0.2 < alpha < 4:
        raise FitError(f"fit_saturation: exponent {alpha:.3g} outside 0.2 to 4")
    return isat, alpha


def softplus(u):
    """ln(1 + exp(u)), without overflow."""
    u = np.asarray(u, dtype=float)
    return np.maximum(u, 0.0) + np.log1p(np.exp(-np.abs(u)))


def gate_state(vg, vth, vgw, vgon):
    """The model's gate state s(Vg) = sp((Vg - vth)/vgw) / sp((vgon - vth)/vgw), sp(u) =
    ln(1 + exp(u)): a conductance that rises linearly with the gate's overdrive above vth (the
    triode region) and falls off exponentially below it, 1 at the gate level vgon where the
    on-resistances were taken."""
    vg = np.asarray(vg, dtype=float)
    return softplus((vg - vth) / vgw) / softplus((vgon - vth) / vgw)


def fit_gate_state(vg, s):
    """vth, vgw of gate_state(Vg, vth, vgw, vgon = the sweep's last gate voltage) fitted (least
    squares) to the gate state s, the conductance over its value at the full gate drive."""
    vg = np.asarray(vg, dtype=float)
    s = np.asarray(s, dtype=float)
    _finite("fit_gate_state", vg, s)
    if vg.ndim != 1 or vg.shape != s.shape or vg.size < 5:
        raise FitError("fit_gate_state: table too short or misshapen")
    if np.any(np.diff(vg) <= 0):
        raise FitError("fit_gate_state: gate voltages do not increase")
    if not 0.9 < s[-1] < 1.1:
        raise FitError(f"fit_gate_state: s = {s[-1]:.3g} at the full drive, not normalised")
    if s[0] > 0.1:
        raise FitError(f"fit_gate_state: the switch is not off at {vg[0]:.3g} V (s = {s[0]:.3g})")
    vgon = float(vg[-1])
    # start: the threshold where the line through the 50% and 90% points meets s = 0
    k50, k90 = int(np.argmax(s >= 0.5)), int(np.argmax(s >= 0.9))
    v50, v90 = float(vg[k50]), float(vg[k90])
    v0 = v50 - 0.5 * (v90 - v50) / 0.4 if v90 > v50 else v50 - 0.1
    span = vg[-1] - vg[0]

    def res(p):
        return gate_state(vg, p[0], p[1], vgon) - s

    best = None
    for w0 in (0.02, 0.05, 0.1, 0.2):
        sol = optimize.least_squares(res, [min(max(v0, vg[0]), vgon - 0.05), w0],
                                     bounds=([vg[0] - span, 1e-3], [vgon, span]),
                                     xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000)
        if best is None or sol.cost < best.cost:
            best = sol
    sol = best
    if not sol.success:
        raise FitError(f"fit_gate_state: {sol.message}")
    return float(sol.x[0]), float(sol.x[1])


def drain_c(v, cfix, cj0, vj, mj, cstep, vstep, vsw):
    """The model's drain C: cfix + cj0/(1 + V/vj)^mj + cstep/2 (1 - tanh((V - vstep)/vsw))."""
    v = np.asarray(v, dtype=float)
    return cfix + cj0 / (1.0 + v / vj) ** mj + cstep * 0.5 * (1.0 - np.tanh((v - vstep) / vsw))


def _cv_basis(v, vj, mj, vstep, vsw):
    """The three shapes that cfix, cj0, cstep multiply, shape (..., len(v), 3) for broadcast
    arrays vj, mj, vstep, vsw."""
    vj, mj, vstep, vsw = (np.asarray(x, dtype=float)[..., None] for x in (vj, mj, vstep, vsw))
    junction = (1.0 + v / vj) ** (-mj)
    step = 0.5 * (1.0 - np.tanh((v - vstep) / vsw))
    return np.stack(np.broadcast_arrays(np.ones_like(junction), junction, step), axis=-1)


def _cv_linear(v, c, vj, mj, vstep, vsw):
    """cfix, cj0, cstep (not negative) for given vj, mj, vstep, vsw; least squares in relative
    error."""
    a = _cv_basis(v, vj, mj, vstep, vsw) / c[:, None]
    x, _ = optimize.nnls(a, np.ones_like(v))
    return x


def _cv_linear_batch(a):
    """Least squares of a x = 1 with x >= 0 for a stack a of shape (G, n, 3): the best of the
    seven supports' unconstrained solutions that are not negative (exact for three unknowns).
    Returns the residual sums of squares, shape (G,)."""
    m = np.einsum("gni,gnj->gij", a, a)
    r = a.sum(axis=1)
    ridge = 1e-12 * np.trace(m, axis1=1, axis2=2)[:, None, None]    # keeps a collinear pair
                                                                    # solvable
    best = np.full(a.shape[0], float(a.shape[1]))      # x = 0
    for mask in range(1, 8):
        s = [k for k in range(3) if mask >> k & 1]
        xs = np.linalg.solve(m[:, s][:, :, s] + ridge * np.eye(len(s)), r[:, s][:, :, None])[..., 0]
        x = np.zeros_like(r)
        x[:, s] = xs
        sse = a.shape[1] - 2 * np.einsum("gi,gi->g", x, r) + np.einsum("gi,gij,gj->g", x, m, x)
        best = np.where(np.all(xs >= 0, axis=1), np.minimum(best, sse), best)
    return best


def charge(v, c, v0, v1):
    """Trapezoid integral of the table c(v) from v0 to v1 (within the table; its points between
    v0 and v1 and the ends linearly interpolated)."""
    v = np.asarray(v, dtype=float)
    c = np.asarray(c, dtype=float)
    if v0 < v[0] - 1e-12 or v1 > v[-1] + 1e-12:
        raise FitError(f"charge: {v0:.3g} to {v1:.3g} V is outside the table's "
                       f"{v[0]:.3g} to {v[-1]:.3g} V")
    inside = (v > v0) & (v < v1)
    vv = np.concatenate([[v0], v[inside], [v1]])
    cc = np.concatenate([[np.interp(v0, v, c)], c[inside], [np.interp(v1, v, c)]])
    return float(np.sum(0.5 * (cc[1:] + cc[:-1]) * np.diff(vv)))


def fit_drain_c(v, c):
    """cfix, cj0, vj, mj, cstep, vstep, vsw of drain_c fitted to C at DC voltages v (>= 0), least
    squares in relative error. cfix, cj0 and cstep are solved linearly (not negative) for each
    (vj, mj, vstep, vsw); a grid over those four starts least_squares from its three best
    points, and the best end wins. Bounds: vj 1e-3 to 1e3 V, mj 0.01 to 0.95 (a grading
    coefficient under 1, where the model's charge has its closed form), vstep within the
    table, vsw 1e-4 to 1 times the table's span. Where cstep comes out 0, vstep and vsw are
    whatever the start left them (they change nothing)."""
    v = np.asarray(v, dtype=float)
    c = np.asarray(c, dtype=float)
    _finite("fit_drain_c", v, c)
    if v.ndim != 1 or v.shape != c.shape or v.size < 8:
        raise FitError("fit_drain_c: table too short or misshapen")
    if np.any(np.diff(v) <= 0) or v[0] < 0:
        raise FitError("fit_drain_c: voltages do not increase from 0 or above")
    if np.any(c <= 0):
        raise FitError("fit_drain_c: a capacitance is not positive")
    scale = float(np.max(c))
    cn = c / scale
    span = float(v[-1] - v[0])
    lo = [math.log(1e-3), 0.01, float(v[0]), math.log(1e-4 * span)]
    hi = [math.log(1e3), MJ_MAX, float(v[-1]), math.log(span)]

    def res(p):
        vj, mj, vstep, vsw = math.exp(p[0]), p[1], p[2], math.exp(p[3])
        x = _cv_linear(v, cn, vj, mj, vstep, vsw)
        return _cv_basis(v, vj, mj, vstep, vsw) @ x / cn - 1.0

    # grid: ln vj for vj 0.01 to 100 V, mj 0.05 to 0.95, vstep across the table, ln vsw for vsw
    # span/300 to span/3
    axes = (np.linspace(math.log(0.01), math.log(100.0), 13), np.linspace(0.05, MJ_MAX, 12),
            np.linspace(v[0], v[-1], 25), np.linspace(math.log(span / 300), math.log(span / 3), 6))
    grid = [x.ravel() for x in np.meshgrid(*axes, indexing="ij")]
    sse = _cv_linear_batch(_cv_basis(v, np.exp(grid[0]), grid[1], grid[2], np.exp(grid[3]))
                           / cn[:, None])
    best = None
    for k in np.argsort(sse)[:3]:
        sol = optimize.least_squares(res, [x[k] for x in grid], bounds=(lo, hi),
                                     x_scale=[1.0, 0.1, 0.1, 1.0], xtol=1e-12, ftol=1e-12,
                                     gtol=1e-12, max_nfev=5000)
        if best is None or sol.cost < best.cost:
            best = sol
    vj, mj, vstep, vsw = (math.exp(best.x[0]), float(best.x[1]), float(best.x[2]),
                          math.exp(best.x[3]))
    cfix, cj0, cstep = _cv_linear(v, cn, vj, mj, vstep, vsw) * scale
    return float(cfix), float(cj0), vj, mj, float(cstep), vstep, vsw


def switch_params(ron_table, gate_table, cdv_table, cd_table, vdd, vcg, f0=F0, ipk=IPK):
    """The switch's parameters from fit_switch.sp's four tables (arrays as read_table gives). ipk
    is where the current sweep ends (IPK in the high range's mode, IPK_LO in the low range's): the
    chords are taken at ipk/4 with one part on and at ipk/2 with both."""
    if ron_table.shape[1] != 7:
        raise FitError(f"fit_switch: the on-resistance table has {ron_table.shape[1]} columns, "
                       "expected 7")
    vgh = ron_table[:, 4]
    if np.max(np.abs(vgh - vdd)) > 1e-3:
        raise FitError(f"fit_switch: the deck's vdd is {vgh[0]:.4g} V, expected {vdd:.4g} V")
    if np.max(np.abs(ron_table[:, 5] - vcg)) > 1e-3:
        raise FitError(f"fit_switch: the deck's vcg is {ron_table[0, 5]:.4g} V, expected {vcg:.4g} V")
    i = ron_table[:, 6]
    if abs(i[-1] - ipk) > 1e-6 * ipk:
        raise FitError(f"fit_switch: the current sweep ends at {i[-1]:.4g} A, expected {ipk:.4g} A")
    out = OrderedDict()
    r_a = chord_ron(i, ron_table[:, 1], ipk / 4)
    r_b = chord_ron(i, ron_table[:, 2], ipk / 4)
    r_ab = chord_ron(i, ron_table[:, 3], ipk / 2)
    out["ron_a"], out["ron_b"], out["ron_cg"] = split_ron(r_a, r_b, r_ab)
    vg = gate_table[:, 1]
    if abs(vg[-1] - vdd) > 1e-3:
        raise FitError(f"fit_switch: the gate sweep ends at {vg[-1]:.4g} V, not at vdd")
    g = -gate_table[:, 2] / VD_GATE
    if not g[-1] > 0:
        raise FitError("fit_switch: no conductance at the full gate drive")
    out["vth"], out["vgw"] = fit_gate_state(vg, g / g[-1])
    out["vgon"] = float(vg[-1])
    isat = -gate_table[:, 3]
    out["isat"], out["alpha"] = fit_saturation(gate_state(vg, out["vth"], out["vgw"], out["vgon"]),
                                               isat)
    vdc = cdv_table[0, 1:]
    cur = cd_table[0, 1::2] + 1j * cd_table[0, 2::2]
    if vdc.size != cur.size:
        raise FitError("fit_switch: the C table's DC points and currents differ in number")
    if abs(cd_table[0, 0] - f0) > 1e-6 * f0:
        raise FitError(f"fit_switch: the .ac ran at {cd_table[0, 0]:.4g} Hz, not at f0")
    c = -cur.imag / (2 * math.pi * f0)
    cv = fit_drain_c(vdc, c)
    for k, x in zip(CV_NAMES, cv):
        out[k] = x
    fit = drain_c(vdc, *cv)
    more = {"ron_ab": chord_ron(i, ron_table[:, 3], ipk), "cd_v": vdc, "cd_c": c,
            "cd_fit_err_max": float(np.max(np.abs(fit / c - 1)))}
    for v0, v1 in CHARGE_SPANS:
        q = charge(vdc, c, v0, v1)
        more[f"cd_charge_err_{v0:g}_{v1:g}"] = charge(vdc, fit, v0, v1) / q - 1
    return out, more


# ---------------------------------------------------------------------------------------------
# drive waveforms

def settled_window(t, f0=F0, t_settle=T_SETTLE, min_periods=MIN_PERIODS):
    """(t0, t1): whole carrier periods from t_settle to at most the table's end."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 10 or np.any(np.diff(t) <= 0):
        raise FitError("waveform: times too few or not increasing")
    if t[0] > t_settle + 1e-15:
        raise FitError(f"waveform starts at {t[0]:.4g} s, after the window's start {t_settle:.4g} s")
    n = int(math.floor((t[-1] - t_settle) * f0 + 1e-6))
    if n < min_periods:
        raise FitError(f"waveform: {n} whole periods after {t_settle:.3g} s, expected {min_periods}")
    return t_settle, t_settle + n / f0


def _clip(t, x, t0, t1):
    """The piecewise-linear waveform restricted to [t0, t1], with interpolated end points."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x)
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    if np.iscomplexobj(x):
        xe = np.interp([t0, t1], t, x.real) + 1j * np.interp([t0, t1], t, x.imag)
    else:
        xe = np.interp([t0, t1], t, x)
    xx = np.concatenate([[xe[0]], x[inside], [xe[1]]])
    return tt, xx


def window_mean(t, x, t0, t1):
    """Time average of the piecewise-linear x over [t0, t1]."""
    tt, xx = _clip(t, x, t0, t1)
    return float(np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)) / (t1 - t0))


def fundamental(t, x, f0, t0, t1):
    """Complex peak amplitude X1 of x's component at f0 over [t0, t1] (whole periods), x(t) ~
    Re(X1 exp(j w t)): X1 = 2/T int x exp(-j w t) dt, x piecewise linear (integrated exactly)."""
    tt, xx = _clip(t, np.asarray(x, dtype=float), t0, t1)
    w = 2 * math.pi * f0
    # exact integral of a linear segment times exp(-j w t)
    ta, tb = tt[:-1], tt[1:]
    xa, xb = xx[:-1], xx[1:]
    h = tb - ta
    ea, eb = np.exp(-1j * w * ta), np.exp(-1j * w * tb)
    slope = (xb - xa) / h
    # int (xa + slope (t - ta)) e^{-jwt} dt from ta to tb
    seg = (xa * ea - xb * eb) / (1j * w) + slope * (eb - ea) / (w * w)
    return complex(2.0 / (t1 - t0) * np.sum(seg))


def time_above(t, x, thr, t0, t1):
    """Fraction of [t0, t1] where the piecewise-linear x is above thr (crossings interpolated)."""
    tt, xx = _clip(t, np.asarray(x, dtype=float), t0, t1)
    h = np.diff(tt)
    a, b = xx[:-1] - thr, xx[1:] - thr
    frac = np.where((a > 0) & (b > 0), 1.0, 0.0)
    cross = (a > 0) != (b > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        part = np.where(a > 0, a / (a - b), b / (b - a))
    frac = np.where(cross, part, frac)
    return float(np.sum(frac * h) / (t1 - t0))


def levels(t, x, t0, t1, f0=F0):
    """Low and high levels of a periodic two-level waveform over [t0, t1] (whole periods): the
    means over the periods of each period's least and greatest value. (The switch gate has no flat
    top: it rises toward vdd until it falls, so its top is its peak.)"""
    n = int(round((t1 - t0) * f0))
    lows, highs = [], []
    for k in range(n):
        _, xx = _clip(t, x, t0 + k / f0, t0 + (k + 1) / f0)
        lows.append(np.min(xx))
        highs.append(np.max(xx))
    return float(np.mean(lows)), float(np.mean(highs))


def _cross_time(t, x, k, level):
    """Time where x crosses level between samples k and k+1."""
    return t[k] + (level - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k])


def edge_times(t, x, lo, hi, t0, t1):
    """20-80% rise and fall times (levels lo + 0.2 and 0.8 (hi - lo)) of each edge whose 50%
    crossing lies in [t0, t1]: from the 50% crossing back to the last crossing of the start level
    and on to the first crossing of the end level. Returns (rises, falls) as arrays."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    sw = hi - lo
    if not sw > 0:
        raise FitError("waveform: high level not above low level")
    v20, v50, v80 = lo + 0.2 * sw, lo + 0.5 * sw, lo + 0.8 * sw
    rises, falls = [], []
    up = np.nonzero((x[:-1] < v50) & (x[1:] >= v50))[0]
    dn = np.nonzero((x[:-1] >= v50) & (x[1:] < v50))[0]
    for ks, rising in ((up, True), (dn, False)):
        for k in ks:
            tc = _cross_time(t, x, k, v50)
            if not (t0 <= tc <= t1):
                continue
            start, end = (v20, v80) if rising else (v80, v20)
            # back: last sample on the far side of the start level
            j = k
            while j >= 0 and ((x[j] > start) if rising else (x[j] < start)):
                j -= 1
            # forward: first sample past the end level
            m = k + 1
            while m < x.size and ((x[m] < end) if rising else (x[m] > end)):
                m += 1
            if j < 0 or m >= x.size:
                continue
            ta = _cross_time(t, x, j, start)
            tb = _cross_time(t, x, m - 1, end)
            (rises if rising else falls).append(tb - ta)
    return np.array(rises), np.array(falls)


def gate_waveform(t, ga, vdd, f0=F0, t_settle=T_SETTLE):
    """duty (fraction above vdd/2), mean 20-80% edge, high level over vdd of a gate waveform."""
    t = np.asarray(t, dtype=float)
    ga = np.asarray(ga, dtype=float)
    _finite("gate_waveform", t, ga)
    t0, t1 = settled_window(t, f0, t_settle)
    duty = time_above(t, ga, 0.5 * vdd, t0, t1)
    lo, hi = levels(t, ga, t0, t1, f0)
    if not (lo < 0.5 * vdd < hi):
        raise FitError(f"gate waveform: levels {lo:.3g} to {hi:.3g} V do not straddle vdd/2")
    rises, falls = edge_times(t, ga, lo, hi, t0, t1)
    n = int(round((t1 - t0) * f0))
    if rises.size < n - 1 or falls.size < n - 1:
        raise FitError(f"gate waveform: {rises.size} rises and {falls.size} falls in {n} periods")
    edge = float(np.mean(np.concatenate([rises, falls])))
    return duty, edge, hi / vdd


def drive_params(hi_table, lo_table, vdd, f0=F0, t_settle=T_SETTLE):
    """The drive's parameters from fit_drive.sp's two tables (time, v(gs), v(gin), i(vii),
    i(vmeas), v(vdd), i(vsupb), v(vsrc)): the supply power is v(vdd) i(vmeas) (buffer and driver
    chain) plus the pump's, vdd (-i(vsupb))."""
    out = OrderedDict()
    power = {}
    for name, tab in (("hi", hi_table), ("lo", lo_table)):
        if tab.shape[1] != 8:
            raise FitError(f"fit_drive ({name}): {tab.shape[1]} columns, expected 8")
        vd = float(np.mean(tab[:, 7]))
        if np.max(np.abs(tab[:, 7] - vdd)) > 1e-3:
            raise FitError(f"fit_drive ({name}): the deck's vdd is {vd:.4g} V, expected {vdd:.4g} V")
        t = tab[:, 0]
        duty, edge, kswing = gate_waveform(t, tab[:, 1], vdd, f0, t_settle)
        out["duty_" + name] = duty
        t0, t1 = settled_window(t, f0, t_settle)
        power[name] = (window_mean(t, tab[:, 5] * tab[:, 4], t0, t1)
                       - vd * window_mean(t, tab[:, 6], t0, t1))
        if name == "hi":
            out["edge"], out["kswing"] = edge, kswing
            v1 = fundamental(t, tab[:, 2], f0, t0, t1)
            i1 = fundamental(t, tab[:, 3], f0, t0, t1)
            if abs(v1) == 0:
                raise FitError("fit_drive: no fundamental at gin")
            y = i1 / v1
            if not (y.real > 0 and y.imag > 0):
                raise FitError(f"fit_drive: gin's admittance {y:.4g} S is not a lossy capacitance")
            vin_pk, rin, cin = abs(v1), 1.0 / y.real, y.imag / (2 * math.pi * f0)
    out["vin_pk"], out["rin"], out["cin"] = vin_pk, rin, cin
    for name in ("hi", "lo"):
        if not power[name] > 0:
            raise FitError(f"fit_drive ({name}): supply power {power[name]:.4g} W is not positive")
        out["cdrv_" + name] = power[name] / (vdd * vdd * f0)
    order = ("duty_hi", "duty_lo", "edge", "kswing", "vin_pk", "rin", "cin", "cdrv_hi", "cdrv_lo")
    return OrderedDict((k, out[k]) for k in order), {"p_hi": power["hi"], "p_lo": power["lo"]}


# ---------------------------------------------------------------------------------------------
# bank

def bank_model(f0, cmim, ron, cswoff):
    """The model's (Z in the high range, Y in the low range) at f0."""
    w = 2 * math.pi * f0
    z_hi = 1 / (1j * w * cmim) + 1 / (1 / ron + 1j * w * cswoff)
    y_lo = 1 / (1 / (1j * w * cmim) + 1 / (1j * w * cswoff))
    return z_hi, y_lo


def solve_bank(z_hi, y_lo, f0=F0):
    """cmim, ron, cswoff with Re Z_hi, Im Z_hi and Im Y_lo of the model equal to the given ones.

    With G = 1/ron and B = w cswoff the high range's inner branch is (G - jB)/(G^2 + B^2):
    Re Z = G/(G^2 + B^2) gives G for each B (the root on the switch-on side, G > B), Im Z then
    cmim, and the low range's series C, cmim cswoff/(cmim + cswoff) = Im Y/w, rises with cswoff
    from 0 toward cmim: one root in cswoff, found by bisection (brentq)."""
    _finite("solve_bank", z_hi, y_lo)
    w = 2 * math.pi * f0
    r, x = z_hi.real, z_hi.imag
    cser = y_lo.imag / w
    if not (r > 0 and x < 0 and cser > 0):
        raise FitError(f"solve_bank: Z_hi {z_hi:.4g} ohm, Y_lo {y_lo:.4g} S are not a bank")

    def branch(coff):
        b = w * coff
        disc = 1.0 - 4.0 * r * r * b * b
        g = (1.0 + math.sqrt(max(disc, 0.0))) / (2.0 * r)
        xin = -b / (g * g + b * b)
        cm = -1.0 / (w * (x - xin))
        return g, cm

    def f(coff):
        _, cm = branch(coff)
        return cm * coff / (cm + coff) - cser

    # cswoff up to where Re Z = G/(G^2 + B^2) has a root at all: B = 1/(2 r)
    lo, hi = cser * 1e-9, 1.0 / (2.0 * r * w) * (1 - 1e-12)
    if f(lo) >= 0:
        raise FitError("solve_bank: no off C small enough")
    if not f(hi) > 0:
        raise FitError("solve_bank: the low range's C is not reached")
    coff = optimize.brentq(f, lo, hi, xtol=1e-30, rtol=1e-14, maxiter=500)
    g, cm = branch(coff)
    if not (cm > 0 and g > 0):
        raise FitError("solve_bank: no positive solution")
    return cm, 1.0 / g, coff


def bank_params(hi_table, lo_table, f0=F0):
    for tab in (hi_table, lo_table):
        if abs(tab[0, 0] - f0) > 1e-6 * f0:
            raise FitError(f"fit_bank: the .ac ran at {tab[0, 0]:.4g} Hz, not at f0")
    y_hi = -(hi_table[0, 1] + 1j * hi_table[0, 2])
    y_lo = -(lo_table[0, 1] + 1j * lo_table[0, 2])
    cmim, ron, cswoff = solve_bank(1.0 / y_hi, y_lo, f0)
    return OrderedDict([("cmim", cmim), ("ron", ron), ("cswoff", cswoff)])


# ---------------------------------------------------------------------------------------------
# block simulations

def cells_text(header, netlist, root):
    return (f"* Written by radlet/model_fit.py for the model's fit decks (model/fit_*.sp): the kit\n"
            f"* header, the cells, the top level (the input coil's model and lin; radlet_pa is not\n"
            f"* instantiated).\n"
            f".include {header}\n.include {netlist}\n.include {root}/cells/radlet_pa.spice\n")


def deck_text(text, vcg, losel=None):
    """The deck with its `.param vcg=...` line set to vcg and, unless losel is None, its
    `.param losel=...` line set to losel."""
    for name, value in (("vcg", f"{vcg:.6g}"), ("losel", None if losel is None else f"{losel:d}")):
        if value is None:
            continue
        pat = re.compile(rf"^\.param\s+{name}\s*=\s*\S+\s*$", re.M | re.I)
        if len(pat.findall(text)) != 1:
            raise FitError(f"a fit deck must hold exactly one `.param {name}=...` line")
        text = pat.sub(f".param {name}={value}", text)
    return text


TABLES = {
    "fit_switch": ("fit_sw_ron.txt", "fit_sw_gate.txt", "fit_sw_cdv.txt", "fit_sw_cd.txt"),
    "fit_drive": ("fit_drv_hi.txt", "fit_drv_lo.txt"),
    "fit_bank": ("fit_bank_hi.txt", "fit_bank_lo.txt"),
}


def run_deck(name, work, root, vcg, losel=None):
    """Copy model/NAME.sp into work with vcg (and losel, unless None) set, run it there
    (radlet.spice: its rule of what fails). FitError on a failure."""
    with open(os.path.join(root, "model", name + ".sp")) as f:
        text = deck_text(f.read(), vcg, losel)
    with open(os.path.join(work, name + ".sp"), "w") as f:
        f.write(text)
    for table in TABLES[name]:
        p = os.path.join(work, table)
        if os.path.exists(p):
            os.remove(p)
    try:
        spice.run(name + ".sp", work, timeout=NGSPICE_TIMEOUT)
    except spice.SpiceError as exc:
        raise FitError(f"{name}: {exc}") from None


def block_params(header, netlist, work, vdd, vcg, root, details=None):
    """Simulate the three fit decks on the corner's header and netlist in the folder work, one at
    a time, and return the model's parameters (OrderedDict, SI units, NAMES' order). root is the
    project's root (model/ and cells/). If details is a dict, the fits' by-products go into it
    (ron_ab; the C table, the fit's largest relative error and its charge errors cd_charge_err_0_2
    and cd_charge_err_0_5; the drive's power). Writes nothing outside work. ngspice's start-up
    file is the caller's (signoff's, with the kit's compatibility mode): a .spiceinit in work
    would shadow it, so the decks set num_threads=1 themselves."""
    root, work = _prepare(header, netlist, work, root)
    for name in DECKS:
        run_deck(name, work, root, vcg)

    def tab(name, ncols, rows):
        return read_table(os.path.join(work, name), ncols, rows)

    sw, sw_more = switch_params(tab("fit_sw_ron.txt", 7, 21), tab("fit_sw_gate.txt", 4, 21),
                                tab("fit_sw_cdv.txt", 34, 1), tab("fit_sw_cd.txt", 67, 1), vdd, vcg)
    drv, drv_more = drive_params(tab("fit_drv_hi.txt", 8, 1000), tab("fit_drv_lo.txt", 8, 1000), vdd)
    bank = bank_params(tab("fit_bank_hi.txt", 3, 1), tab("fit_bank_lo.txt", 3, 1))
    out = OrderedDict()
    out.update(sw)
    out.update(drv)
    out.update(bank)
    out["f0"] = F0
    if list(out) != list(NAMES):
        raise FitError(f"parameter order {list(out)}")
    for k, v in out.items():
        if not math.isfinite(v):
            raise FitError(f"{k} is not finite")
    if details is not None:
        details.update(sw_more)
        details.update(drv_more)
    return out


def _prepare(header, netlist, work, root):
    """Absolute root and work, work made, and its fit_cells.spice written; FitError on a missing
    header or netlist."""
    for p in (header, netlist):
        if not os.path.isfile(p):
            raise FitError(f"missing file {p}")
    root = os.path.abspath(root)
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, CELLS), "w") as f:
        f.write(cells_text(os.path.abspath(header), os.path.abspath(netlist), root))
    return root, work


def low_switch_params(header, netlist, work, vdd, vcg_lo, root, details=None):
    """The switch's low-range set: model/fit_switch.sp at losel = 1 (the segment alone driven,
    ga and gb at 0) with vcg at vcg_lo, the low range's own, in the folder work. Returns the
    switch's parameters (SWITCH_NAMES' order) each under its name with the suffix _lo; the fit's
    by-products go into details (a dict) as in block_params, with the same suffix."""
    root, work = _prepare(header, netlist, work, root)
    run_deck("fit_switch", work, root, vcg_lo, losel=1)

    def tab(name, ncols, rows):
        return read_table(os.path.join(work, name), ncols, rows)

    sw, more = switch_params(tab("fit_sw_ron.txt", 7, 21), tab("fit_sw_gate.txt", 4, 21),
                             tab("fit_sw_cdv.txt", 34, 1), tab("fit_sw_cd.txt", 67, 1), vdd,
                             vcg_lo, ipk=IPK_LO)
    if list(sw) != list(SWITCH_NAMES):
        raise FitError(f"parameter order {list(sw)}")
    out = OrderedDict((k + LO_SUFFIX, v) for k, v in sw.items())
    for k, v in out.items():
        if not math.isfinite(v):
            raise FitError(f"{k} is not finite")
    if details is not None:
        details.update((k + LO_SUFFIX, v) for k, v in more.items())
    return out


def range_params(params, losel):
    """The model's parameters for a run in one range: the high range's set (NAMES) for losel = 0;
    for losel = 1 the same with the switch's parameters taken from their _lo entries (the low
    range's fit). FitError when a name is missing."""
    missing = [k for k in NAMES if k not in params]
    if losel:
        missing += [k + LO_SUFFIX for k in SWITCH_NAMES if k + LO_SUFFIX not in params]
    if missing:
        raise FitError(f"no model parameter {', '.join(missing)}")
    out = OrderedDict((k, params[k]) for k in NAMES)
    if losel:
        for k in SWITCH_NAMES:
            out[k] = params[k + LO_SUFFIX]
    return out


def param_lines(params):
    """`.param m_NAME = VALUE` lines, one a parameter, in the given order."""
    return [f".param m_{k} = {float(v):.8g}" for k, v in params.items()]
