"""Class-E load network with finite DC-feed inductance: the Radlet design script.

The ideal-switch Class-E circuit (normalised to VDD = 1, R = 1, omega = 1):

    VDD --[feed coil, X_feed = k R]-- d ;  d --[switch, on for a share D of the period]-- 0
    d --[shunt C, B = omega C]-- 0 ;     d --[series branch: R + jX, tuned at f0]-- 0

With the switch off (theta in [0, 2 pi (1 - D))), and a sinusoidal load current
i_o = I sin(theta + phi) forced by the high-Q series branch:

    k di_L/dtheta = 1 - v          (feed coil)
    B dv/dtheta   = i_L - i_o      (shunt C)

and with it on, v = 0 and k di_L/dtheta = 1. The unknowns I, phi, B and i_L(0) satisfy, at turn-on
theta_on = 2 pi (1 - D):

    v(theta_on) = 0               zero voltage (ZVS)
    dv/dtheta(theta_on) = 0       zero slope (ZdVS)
    i_L(2 pi) = i_L(0)            the feed coil's volt-seconds balance
    V1 . (in phase with i_o) = I  the fundamental of v across R

and the quadrature part of the fundamental gives the excess reactance X. Output power is
Po R / VDD^2 = I^2 / 2. As k grows without bound at D = 0.5 these tend to B R = 0.1836,
X / R = 1.1525, Po R / VDD^2 = 0.5768 (the infinite-feed limits).

The script fits B R, X / R and Po R / VDD^2 as polynomials in ln k, picks k for least coil and
switch loss such that the shunt C the design needs holds the switch's own drain C plus wiring plus
15% for extraction (the rest is a linear MIM), then places R_high, the L-match and the range bank so
that the low range, with the bank's off-state residual C, sits 6.5 dB below the high range (found by
a periodic steady state of the real network with an ideal switch). It writes
cells/classe_values.spice.
"""

import argparse
import math
import sys

import numpy as np
from scipy import integrate, linalg, optimize

F0 = 2.4e9
OMEGA = 2 * math.pi * F0
Z0 = 50.0
COIL_Q = 10.0
MIM_F_PER_UM2 = 2e-15      # cap_mim_m3_1 area capacitance (kit model, typical)
MIM_DW_UM = 0.15           # cap_mim_m3_1: C = ca (w + dw)(l + dw), dw 0.15 um (kit model, typical)


class DesignError(Exception):
    """A design input or result that the script cannot use."""


def check_ratio(text):
    """A feed-to-load ratio k = X_feed / R from the command line: a finite number above zero."""
    if text is None or str(text).strip() == "":
        raise DesignError("missing feed-to-load ratio k")
    try:
        k = float(text)
    except (TypeError, ValueError):
        raise DesignError(f"feed-to-load ratio k is not a number: {text!r}") from None
    if not math.isfinite(k) or k <= 0:
        raise DesignError(f"feed-to-load ratio k must be a finite number above zero, not {text!r}")
    return k


def _off_state(k, b, amp, phi, il0, theta_on):
    """Integrate the off interval from theta = 0 (v = 0) to theta_on; returns the solution object."""

    def rhs(theta, y):
        il, v = y
        return [(1.0 - v) / k, (il - amp * math.sin(theta + phi)) / b]

    return integrate.solve_ivp(rhs, (0.0, theta_on), [il0, 0.0], rtol=1e-11, atol=1e-13, dense_output=True)


def _residuals(unknowns, k, duty):
    amp, phi, b, il0 = unknowns
    if b <= 0 or amp <= 0:
        return [1e3] * 4
    theta_on = 2 * math.pi * (1 - duty)
    sol = _off_state(k, b, amp, phi, il0, theta_on)
    il_on, v_on = sol.y[:, -1]
    # on interval: v = 0, the feed current ramps by (2 pi D) / k
    il_end = il_on + 2 * math.pi * duty / k
    # fundamental of v in phase with i_o: (1/pi) * integral of v sin(theta + phi)
    in_phase = integrate.quad(lambda t: sol.sol(t)[1] * math.sin(t + phi), 0, theta_on, limit=200)[0] / math.pi
    return [v_on, il_on - amp * math.sin(theta_on + phi), il_end - il0, in_phase - amp]


class Solution:
    """One ideal Class-E solution at (k, duty), normalised to VDD = 1, R = 1."""

    def __init__(self, k, duty, amp, phi, b, il0):
        self.k, self.duty, self.amp, self.phi, self.b, self.il0 = k, duty, amp, phi, b, il0
        theta_on = 2 * math.pi * (1 - duty)
        self._sol = _off_state(k, b, amp, phi, il0, theta_on)
        theta = np.linspace(0, theta_on, 4001)
        v = self._sol.sol(theta)[1]
        quad = integrate.quad(lambda t: self._sol.sol(t)[1] * math.cos(t + phi), 0, theta_on, limit=200)[0] / math.pi
        self.x = quad / amp                        # X / R
        self.po = amp ** 2 / 2                     # Po R / VDD^2
        self.peak = float(v.max())                 # v_peak / VDD
        # currents over one period, for the loss budget
        theta_s = np.linspace(theta_on, 2 * math.pi, 2001)
        il_s = self._sol.y[0, -1] + (theta_s - theta_on) / k
        i_sw = il_s - amp * np.sin(theta_s + phi)
        il_off = self._sol.sol(theta)[0]
        self.il_rms2 = (np.trapezoid(il_off ** 2, theta) + np.trapezoid(il_s ** 2, theta_s)) / (2 * math.pi)
        self.isw_rms2 = np.trapezoid(i_sw ** 2, theta_s) / (2 * math.pi)
        self.isw_peak = float(i_sw.max())


def _solve_at(k, duty, guess):
    root, info, ok, _ = optimize.fsolve(_residuals, guess, args=(k, duty), full_output=True, xtol=1e-12)
    if ok == 1 and max(abs(r) for r in info["fvec"]) < 1e-8 and root[2] > 0 and root[0] > 0:
        return Solution(k, duty, *root)
    return None


def sweep(ks, duty):
    """Solutions over a list of k, followed from the infinite-feed branch by continuation.

    The equations have more than one root at small k; starting at k = 1e4 from the known
    infinite-feed solution and stepping down in small ratios keeps to the Class-E branch whose
    X / R falls toward zero near k = 0.73 (at 50% duty)."""
    ks = sorted({float(check_ratio(k)) for k in ks}, reverse=True)
    if not 0.2 <= duty <= 0.8:
        raise DesignError(f"on-duty {duty} outside 0.2 to 0.8")
    out, guess, k_now = [], (1.074, -0.5669, 0.1836, 0.5768), 1e4
    for k in ks:
        path = np.exp(np.linspace(math.log(k_now), math.log(k), max(2, int(abs(math.log(k_now / k)) / 0.15) + 2)))
        for step in (path[1:] if k_now != k else path[-1:]):
            s = _solve_at(step, duty, guess)
            if s is None:
                raise DesignError(f"no Class-E root at k = {step:.4g}, duty = {duty:g}")
            guess, k_now = (s.amp, s.phi, s.b, s.il0), step
        out.append(s)
    return sorted(out, key=lambda s: s.k)


def solve(k, duty=0.5):
    """Solve the ideal finite-feed Class-E at feed ratio k and on-duty duty; DesignError if no root."""
    return sweep([k], duty)[0]


def fit(solutions, degree=4):
    """Polynomials in ln k of B R, X / R and Po R / VDD^2 (numpy coefficient arrays, highest first)."""
    lk = np.log([s.k for s in solutions])
    return {name: np.polyfit(lk, [getattr(s, attr) for s in solutions], degree)
            for name, attr in (("b", "b"), ("x", "x"), ("po", "po"))}


def mim_side_um(c):
    """Side of a square cap_mim_m3_1 of capacitance c (typical corner)."""
    return math.sqrt(c / MIM_F_PER_UM2) - MIM_DW_UM


def periodic_steady_state(net, duty, vdd, points=2048):
    """Periodic steady state of the real network with a switch of on-resistance ron.

    net: dict with lfeed, rfeed, cd (total shunt C at d), c0, ls, rls, cout (shunt C at rfout),
    rload, ron. States: feed current, v(d), series-branch current, v(C0), v(rfout).
    Returns (pout, pdc, v_d waveform)."""
    g_on, g_off = 1.0 / net["ron"], 1e-9

    def matrices(g):
        a = np.zeros((5, 5))
        b = np.zeros(5)
        # feed coil: lfeed di/dt = vdd - rfeed i - v_d
        a[0, 0], a[0, 1], b[0] = -net["rfeed"] / net["lfeed"], -1 / net["lfeed"], 1 / net["lfeed"]
        # d: cd dv/dt = i_feed - g v_d - i_s
        a[1, 0], a[1, 1], a[1, 2] = 1 / net["cd"], -g / net["cd"], -1 / net["cd"]
        # series branch: ls di_s/dt = v_d - v_c0 - rls i_s - v_out
        a[2, 1], a[2, 2], a[2, 3], a[2, 4] = 1 / net["ls"], -net["rls"] / net["ls"], -1 / net["ls"], -1 / net["ls"]
        # C0: c0 dv/dt = i_s
        a[3, 2] = 1 / net["c0"]
        # rfout: cout dv/dt = i_s - v_out / rload
        a[4, 2], a[4, 4] = 1 / net["cout"], -1 / (net["cout"] * net["rload"])
        return a, b * vdd

    period = 1 / F0
    t_on = duty * period
    steps_on = max(int(round(points * duty)), 1)
    steps_off = points - steps_on
    dt_on, dt_off = t_on / steps_on, (period - t_on) / steps_off

    def stepper(a, b, dt):
        big = np.zeros((6, 6))
        big[:5, :5], big[:5, 5] = a * dt, b * dt
        e = linalg.expm(big)
        return e[:5, :5], e[:5, 5]

    phi_on, gam_on = stepper(*matrices(g_on), dt_on)
    phi_off, gam_off = stepper(*matrices(g_off), dt_off)
    seq = [(phi_on, gam_on)] * steps_on + [(phi_off, gam_off)] * steps_off
    m, g = np.eye(5), np.zeros(5)
    for p, q in seq:
        m, g = p @ m, p @ g + q
    x = np.linalg.solve(np.eye(5) - m, g)
    states = [x]
    for p, q in seq[:-1]:
        x = p @ x + q
        states.append(x)
    states = np.array(states)
    vout = states[:, 4]
    fund = 2 * np.fft.rfft(vout)[1] / len(vout)
    pout = abs(fund) ** 2 / (2 * net["rload"])
    pdc = vdd * states[:, 0].mean()
    return pout, pdc, states[:, 1]


def design(cd_switch, c_wire, ron, duty, vdd, bank_residual, c0, step_target=6.5, k_range=(0.75, 1.2), ron_low=None):
    """The whole design at the typical corner; returns a dict of values and a text report."""
    ks = np.exp(np.linspace(math.log(0.7), math.log(40.0), 25))
    sols = sweep(ks, duty)
    fine = sweep(np.linspace(*k_range, 46), duty)
    poly = fit(sols)
    c_fixed = cd_switch + c_wire

    def for_r(r_high):
        """Best k at this R, the network, and its two-range steady states."""
        best = None
        for s in fine:
            k = s.k
            c_req = s.b / (OMEGA * r_high)
            if c_req < 1.15 * c_fixed:
                continue
            # loss budget, per unit of ideal output power: feed coil, series coil, switch
            lfeed = k * r_high / OMEGA
            rfeed = OMEGA * lfeed / COIL_Q
            loss = (rfeed * s.il_rms2 + ron * s.isw_rms2) / r_high / s.po
            if best is None or loss < best[0]:
                best = (loss, k, s, c_req)
        if best is None:
            raise DesignError(f"at R = {r_high:.1f} ohm no k in {k_range} gives a shunt C above 1.15 x {c_fixed*1e12:.2f} pF")
        _, k, s, c_req = best
        # L-match: 50 ohm with shunt C_bank looks like r_m - j q r_m; the series coil and C0 add
        # the Class-E excess reactance. The series coil's own R counts in the design R.
        r_m = r_high
        for _ in range(50):
            q = math.sqrt(Z0 / r_m - 1)
            x_ls = s.x * r_high + q * r_m + 1 / (OMEGA * c0)
            r_ls = x_ls / COIL_Q
            r_m = r_high - r_ls
        cbank = q / (OMEGA * Z0)
        ls = x_ls / OMEGA
        lfeed = k * r_high / OMEGA
        net = dict(lfeed=lfeed, rfeed=OMEGA * lfeed / COIL_Q, cd=c_req, c0=c0, ls=ls, rls=r_ls,
                   cout=cbank, rload=Z0, ron=ron)
        p_hi, pdc_hi, v_hi = periodic_steady_state(net, duty, vdd)
        p_lo, pdc_lo, v_lo = periodic_steady_state(dict(net, cout=cbank * bank_residual, ron=ron_low or ron), duty, vdd)
        return dict(r_high=r_high, k=k, sol=s, c_req=c_req, c_sh=c_req - c_fixed, cbank=cbank, ls=ls,
                    lfeed=lfeed, r_match=r_m, q_match=q, p_hi=p_hi, p_lo=p_lo, pdc_hi=pdc_hi,
                    pdc_lo=pdc_lo, vpk_hi=float(v_hi.max()), vpk_lo=float(v_lo.max()),
                    step=10 * math.log10(p_hi / p_lo))

    grid, refused = [], []
    for r in np.linspace(12.0, 16.0, 9):
        try:
            grid.append(for_r(r))
        except DesignError as why:
            refused.append(str(why))
    if not grid:
        raise DesignError(refused[0])
    target = None
    for lo_, hi_ in zip(grid, grid[1:]):
        if (lo_["step"] - step_target) * (hi_["step"] - step_target) <= 0:
            r = optimize.brentq(lambda r: for_r(r)["step"] - step_target, lo_["r_high"], hi_["r_high"], xtol=1e-3)
            target = for_r(r)
            break
    if target is None:
        # No R_high of the plan's range places the step: take the one nearest the target and say so.
        target = min(grid, key=lambda g: abs(g["step"] - step_target))
    target["grid"] = [(g["r_high"], g["k"], g["step"], 10 * math.log10(g["p_hi"] / 1e-3)) for g in grid]
    target["step_short"] = step_target - target["step"] if abs(target["step"] - step_target) > 0.05 else 0.0
    target.update(poly=poly, duty=duty, cd_switch=cd_switch, c_wire=c_wire, ron=ron,
                  c0=c0, vdd=vdd, bank_residual=bank_residual, ron_low=ron_low or ron, step_target=step_target)
    return target


def report(d):
    s = d["sol"]
    lines = [
        f"Class-E, finite DC feed, on-duty {d['duty']:.3f}; fits in ln k over k = 0.7 to 40:",
        "  B R    = " + " ".join(f"{c:+.5f}" for c in d["poly"]["b"]),
        "  X / R  = " + " ".join(f"{c:+.5f}" for c in d["poly"]["x"]),
        "  Po R / VDD^2 = " + " ".join(f"{c:+.5f}" for c in d["poly"]["po"]),
        f"chosen k = X_feed / R = {d['k']:.3f}: B R = {s.b:.4f}, X / R = {s.x:.4f}, "
        f"Po R / VDD^2 = {s.po:.4f}, ideal drain peak = {s.peak:.3f} VDD, switch peak current = {s.isw_peak:.3f} VDD/R",
        f"R_high = {d['r_high']:.2f} ohm (L-match {d['r_match']:.2f} ohm plus the series coil's "
        f"{d['r_high'] - d['r_match']:.2f} ohm), match Q = {d['q_match']:.3f}",
        f"shunt C at d: {d['c_req']*1e12:.3f} pF = switch {d['cd_switch']*1e12:.3f} + wiring "
        f"{d['c_wire']*1e12:.3f} + linear MIM C_sh {d['c_sh']*1e12:.3f} pF "
        f"({(d['c_req']/(d['cd_switch']+d['c_wire'])-1)*100:.0f}% over the fixed C)",
        f"Lfeed = {d['lfeed']*1e9:.3f} nH, Ls = {d['ls']*1e9:.3f} nH, C0 = {d['c0']*1e12:.2f} pF, "
        f"C_bank = {d['cbank']*1e12:.3f} pF",
        f"square cap_mim_m3_1 sides (typical): C_sh {mim_side_um(d['c_sh']):.1f} um, C0 {mim_side_um(d['c0']):.1f} um "
        f"(or 4 x {mim_side_um(d['c0'] / 4):.1f} um), C_bank {mim_side_um(d['cbank']):.1f} um (or 4 x {mim_side_um(d['cbank'] / 4):.1f} um)",
        "loss budget at VDD = %.2f V (ideal switch of %.2f ohm, coils Q = %g, same R at DC):"
        % (d["vdd"], d["ron"], COIL_Q),
    ]
    rfeed = OMEGA * d["lfeed"] / COIL_Q
    r = d["r_high"]
    scale = d["vdd"] ** 2 / r  # watts per normalised unit
    p_ideal = s.po * scale
    feed_loss = rfeed * s.il_rms2 * scale / r
    sw_loss = d["ron"] * s.isw_rms2 * scale / r
    ls_loss = p_ideal * (r - d["r_match"]) / r
    lines += [
        f"  ideal Po {p_ideal*1e3:.1f} mW; feed coil {feed_loss*1e3:.1f} mW; switch {sw_loss*1e3:.1f} mW; "
        f"series coil {ls_loss*1e3:.1f} mW (first-order estimates)",
        f"  network with the ideal switch: high range {10*math.log10(d['p_hi']/1e-3):.2f} dBm from "
        f"{d['pdc_hi']*1e3:.0f} mW, drain peak {d['vpk_hi']:.2f} V",
        f"  low range (bank at {d['bank_residual']*100:.0f}% residual C): {10*math.log10(d['p_lo']/1e-3):.2f} dBm "
        f"from {d['pdc_lo']*1e3:.0f} mW, drain peak {d['vpk_lo']:.2f} V; step {d['step']:.2f} dB "
        f"(switch {d['ron_low']:.2f} ohm with half the CS off)",
    ]
    lines.append("  R_high grid (ohm, k, step dB, high-range dBm): " + "; ".join(
        f"{r:.1f}, {k:.2f}, {st:.2f}, {p:.2f}" for r, k, st, p in d.get("grid", [])))
    if d["step_short"]:
        lines.append(f"  NOT MET: no R_high in 12 to 16 ohm places the low range {d['step_target']:.1f} dB down; "
                     f"the nearest is {d['step']:.2f} dB at {d['r_high']:.2f} ohm")
    return "\n".join(lines)


def values_file(d, command):
    return "\n".join([
        "* Radlet Class-E load network values.",
        "* Generated by radlet/classe.py; do not edit. Made with:",
        f"*   {command}",
        f"* k = X_feed / R = {d['k']:.4f}, R_high = {d['r_high']:.3f} ohm, on-duty {d['duty']:.3f}",
        f"* shunt C at d {d['c_req']*1e12:.4f} pF, of which the linear MIM C_sh {d['c_sh']*1e12:.4f} pF",
        f"* C_bank (high range, at rfout) {d['cbank']*1e12:.4f} pF",
        f"* low range with the ideal switch: {d['step']:.2f} dB down (target {d['step_target']:.1f} dB)",
        f".param lfeed = {d['lfeed']:.4e}",
        f".param ls = {d['ls']:.4e}",
        f".param c0_design = {d['c0']:.4e}",
        f".param csh_design = {d['c_sh']:.4e}",
        f".param cbank_design = {d['cbank']:.4e}",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m radlet.classe",
        description="Finite-feed Class-E design of the Radlet load network.",
        usage="python3 -m radlet.classe [--k K] [--duty D] [--cd F] [--cwire F] [--ron OHM] "
              "[--residual FRACTION] [--c0 F] [--vdd V] [--write FILE]")
    parser.add_argument("--k", help="solve at this feed ratio only and print B R, X / R, Po R / VDD^2, peak")
    parser.add_argument("--duty", type=float, default=0.45, help="on-duty of the switch (0.45)")
    parser.add_argument("--cd", type=float, default=2.2e-12, help="switch drain C from its block simulation (F)")
    parser.add_argument("--cwire", type=float, default=0.1e-12, help="wiring C at d (F)")
    parser.add_argument("--ron", type=float, default=0.8, help="switch stack on-resistance (ohm)")
    parser.add_argument("--ron-low", type=float, default=None, help="switch stack on-resistance with half the CS off (ohm)")
    parser.add_argument("--residual", type=float, default=0.25, help="bank C left with its switches off (fraction)")
    parser.add_argument("--c0", type=float, default=8e-12, help="series C0 (F)")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--write", help="write the .param file here")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return 2 if stop.code else 0
    try:
        if args.k is not None:
            s = solve(check_ratio(args.k), args.duty)
            print(f"k = {s.k:g}, duty = {s.duty:g}: B R = {s.b:.5f}, X / R = {s.x:.5f}, "
                  f"Po R / VDD^2 = {s.po:.5f}, drain peak = {s.peak:.4f} VDD")
            return 0
        d = design(args.cd, args.cwire, args.ron, args.duty, args.vdd, args.residual, args.c0, ron_low=args.ron_low)
    except DesignError as error:
        print(f"classe: {error}", file=sys.stderr)
        return 1
    print(report(d))
    if args.write:
        command = "python3 -m radlet.classe " + " ".join(argv if argv is not None else sys.argv[1:])
        with open(args.write, "w") as out:
            out.write(values_file(d, command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
