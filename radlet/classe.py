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

The script fits B R, X / R and Po R / VDD^2 as polynomials in ln k. For each R_high in 12 to 20 ohm
it picks k in 0.75 to 1.2 for least coil and switch loss such that the shunt C the design needs
holds the switch's own drain C plus wiring plus 15% for extraction (the rest is a linear MIM), and
builds the L-match, series coil (C0 at least 20 pF) and bank; the R_high with the highest PAE of
the real network's periodic steady state (ideal switch of the given on-resistance, Q = 10 coils,
the drivers' power added) is the Class-E start point. That start point is then trimmed (Lfeed, Ls,
C at d, bank) for the highest PAE of the same steady state with a floor on output power. The low
range as built (bank off, leaving its MIM in series with the off switches' C; the CS segment alone
under the cascode held at a current limit, --ilim-low) is solved as a switch that sinks at most
that current, and its power, step and PAE are printed; without --ilim-low the script says that it
does not model it. As the network's reference it also prints the on-duty that would put the low
range 6.5 dB down with a plain switch (a mechanism the design does not use). It writes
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


def _state_matrices(net, vdd, g, sink=0.0):
    """State equations x' = a x + b of the network with the switch as a conductance g from d to
    vss in parallel with a constant sink of `sink` A. States: feed current, v(d), series-branch
    current, v(C0), v(rfout)."""
    a = np.zeros((5, 5))
    b = np.zeros(5)
    # feed coil: lfeed di/dt = vdd - rfeed i - v_d
    a[0, 0], a[0, 1], b[0] = -net["rfeed"] / net["lfeed"], -1 / net["lfeed"], 1 / net["lfeed"] * vdd
    # d: cd dv/dt = i_feed - g v_d - sink - i_s
    a[1, 0], a[1, 1], a[1, 2], b[1] = 1 / net["cd"], -g / net["cd"], -1 / net["cd"], -sink / net["cd"]
    # series branch: ls di_s/dt = v_d - v_c0 - rls i_s - v_out
    a[2, 1], a[2, 2], a[2, 3], a[2, 4] = 1 / net["ls"], -net["rls"] / net["ls"], -1 / net["ls"], -1 / net["ls"]
    # C0: c0 dv/dt = i_s
    a[3, 2] = 1 / net["c0"]
    # rfout: cout dv/dt = i_s - v_out / rload
    a[4, 2], a[4, 4] = 1 / net["cout"], -1 / (net["cout"] * net["rload"])
    return a, b


def _stepper(a, b, dt):
    """The exact step over dt of x' = a x + b (b constant): x(t + dt) = phi x(t) + gamma."""
    big = np.zeros((6, 6))
    big[:5, :5], big[:5, 5] = a * dt, b * dt
    e = linalg.expm(big)
    return e[:5, :5], e[:5, 5]


def periodic_steady_state(net, duty, vdd, points=2048, full=False):
    """Periodic steady state of the real network with a switch of on-resistance ron.

    net: dict with lfeed, rfeed, cd (total shunt C at d), c0, ls, rls, cout (shunt C at rfout),
    rload, ron. States: feed current, v(d), series-branch current, v(C0), v(rfout).
    The switch is on for the first share `duty` of the period. Returns (pout, pdc, v_d waveform);
    with full=True a dict that adds the states over one period and the loss of each part
    (feed coil, series coil, switch) in W."""
    g_on, g_off = 1.0 / net["ron"], 1e-9

    if not 0 < duty < 1:
        raise DesignError(f"on-duty {duty} outside 0 to 1")
    period = 1 / F0
    t_on = duty * period
    steps_on = max(int(round(points * duty)), 1)
    steps_off = points - steps_on
    dt_on, dt_off = t_on / steps_on, (period - t_on) / steps_off
    phi_on, gam_on = _stepper(*_state_matrices(net, vdd, g_on), dt_on)
    phi_off, gam_off = _stepper(*_state_matrices(net, vdd, g_off), dt_off)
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
    if not full:
        return pout, pdc, states[:, 1]
    # Losses by part; each state is the value at the start of its step, weighted by its step.
    weights = np.array([dt_on] * steps_on + [dt_off] * steps_off) / period
    on = np.array([True] * steps_on + [False] * steps_off)
    return dict(pout=pout, pdc=pdc, v_d=states[:, 1], states=states,
                feed=net["rfeed"] * float(np.sum(weights * states[:, 0] ** 2)),
                series=net["rls"] * float(np.sum(weights * states[:, 2] ** 2)),
                switch=float(np.sum((weights * states[:, 1] ** 2)[on])) / net["ron"],
                v_turn_on=float(states[0, 1]), peak=float(states[:, 1].max()))


def limited_steady_state(net, duty, vdd, ilim, points=512, periods_max=800, tol=1e-7):
    """Periodic steady state of the network with a current-limited switch (the low range).

    During the first share `duty` of each period the switch takes min(v_d / ron, ilim) from d: it
    is the on-resistance ron below the knee v_d = ron * ilim and a constant sink of ilim above it
    (the cascode held at its current limit); it is open for the rest of the period. Each step of
    T / points is solved exactly (matrix exponential) in the mode that v_d at its start selects,
    and whole periods are repeated from the resistive steady state until the state at the start
    of a period moves by less than tol (relative). Returns the dict of periodic_steady_state(...,
    full=True) with the switch's loss, the share of the on-time spent at the limit (`at_limit`)
    and the periods it took; DesignError if it does not settle within periods_max."""
    if ilim <= 0:
        raise DesignError(f"current limit {ilim} A is not positive")
    g_on, g_off = 1.0 / net["ron"], 1e-9
    period = 1 / F0
    steps_on = max(int(round(points * duty)), 1)
    steps_off = points - steps_on
    dt_on, dt_off = duty * period / steps_on, (1 - duty) * period / steps_off
    res = _stepper(*_state_matrices(net, vdd, g_on), dt_on)
    lim = _stepper(*_state_matrices(net, vdd, g_off, sink=ilim), dt_on)
    off = _stepper(*_state_matrices(net, vdd, g_off), dt_off)
    knee = ilim * net["ron"]
    start = periodic_steady_state(net, duty, vdd, full=True)["states"][0]
    x = start
    for count in range(1, periods_max + 1):
        states, modes = [], []
        for k in range(points):
            states.append(x)
            if k < steps_on:
                mode = lim if x[1] > knee else res
                modes.append(mode is lim)
            else:
                mode = off
            x = mode[0] @ x + mode[1]
        moved = np.max(np.abs(x - states[0]) / (np.abs(states[0]) + 1e-3))
        if moved < tol:
            break
    else:
        raise DesignError(f"the current-limited low range did not settle in {periods_max} periods")
    states = np.array(states)
    vout = states[:, 4]
    fund = 2 * np.fft.rfft(vout)[1] / len(vout)
    weights = np.array([dt_on] * steps_on + [dt_off] * steps_off) / period
    vd_on = states[:steps_on, 1]
    i_sw = np.minimum(vd_on * g_on, ilim)
    return dict(pout=abs(fund) ** 2 / (2 * net["rload"]),
                pdc=vdd * float(np.sum(weights * states[:, 0])),
                v_d=states[:, 1], states=states,
                feed=net["rfeed"] * float(np.sum(weights * states[:, 0] ** 2)),
                series=net["rls"] * float(np.sum(weights * states[:, 2] ** 2)),
                switch=float(np.sum(weights[:steps_on] * vd_on * i_sw)),
                peak=float(states[:, 1].max()), at_limit=float(np.mean(modes)), periods=count)


def network(s, r_high, k, c_req, c0, ron):
    """The L-match, coils and bank at R_high for the ideal solution s (at feed ratio k).

    50 ohm with the bank's shunt C looks like r_m - j q r_m; the series coil and C0 add the Class-E
    excess reactance. The series coil's own R counts in the design R."""
    r_m = r_high
    for _ in range(50):
        q = math.sqrt(Z0 / r_m - 1)
        x_ls = s.x * r_high + q * r_m + 1 / (OMEGA * c0)
        r_ls = x_ls / COIL_Q
        r_m = r_high - r_ls
    if r_m <= 0:
        raise DesignError(f"at R = {r_high:.1f} ohm the series coil alone exceeds R")
    lfeed = k * r_high / OMEGA
    return dict(lfeed=lfeed, rfeed=OMEGA * lfeed / COIL_Q, cd=c_req, c0=c0, ls=x_ls / OMEGA,
                rls=r_ls, cout=q / (OMEGA * Z0), rload=Z0, ron=ron), r_m, q


def low_range_duty(net_hi, net_lo, duty, vdd, step_target, duty_min=0.05):
    """On-duty of the low-range network that puts it step_target dB below the high range.

    The step 10 log10(P_high / P_low(D)) is tabled over D from duty_min to the high range's duty
    in steps of 0.01; the first bracket of the target, from the long duty down, is refined by
    Brent's method to 1e-5. DesignError when no duty in that span reaches the target."""
    p_hi = periodic_steady_state(net_hi, duty, vdd)[0]

    def step(d):
        return 10 * math.log10(p_hi / periodic_steady_state(net_lo, d, vdd)[0]) - step_target

    grid = np.arange(duty, duty_min - 1e-9, -0.01)
    values = [step(d) for d in grid]
    for (d1, v1), (d2, v2) in zip(zip(grid, values), zip(grid[1:], values[1:])):
        if v1 * v2 <= 0:
            return optimize.brentq(step, d2, d1, xtol=1e-5)
    raise DesignError(f"no low-range on-duty in {duty_min:.2f} to {duty:.2f} puts the low range "
                      f"{step_target:.1f} dB down (step {values[0] + step_target:.2f} to "
                      f"{values[-1] + step_target:.2f} dB)")


def r_at_drain(net):
    """R_high of a network: the L-match's resistance from 50 ohm and the bank, plus the series coil's R."""
    q = OMEGA * net["cout"] * Z0
    return Z0 / (1 + q * q) + net["rls"]


def trim(net, duty, vdd, drive_w, pout_floor_w, k_range, r_range, c_fixed):
    """The network near a Class-E start point with the highest PAE in the periodic steady state.

    Free: Lfeed, Ls (each coil keeps Q = 10), the linear C at d and the bank's C. Bounds, as a
    penalty: the network's Pout at least pout_floor_w, k = X_feed / R_high in k_range, R_high in
    r_range, the shunt C at d at least 1.15 x c_fixed. Nelder-Mead from the start point. With
    Q = 10 coils the PAE optimum is not the zero-voltage point: a little less current through the
    coils and the switch pays more than the turn-on charge costs."""
    def build(u):
        lfeed, ls = net["lfeed"] * u[0], net["ls"] * u[1]
        return dict(net, lfeed=lfeed, rfeed=OMEGA * lfeed / COIL_Q, ls=ls, rls=OMEGA * ls / COIL_Q,
                    cd=net["cd"] * u[2], cout=net["cout"] * u[3])

    def cost(u):
        n = build(u)
        r = r_at_drain(n)
        k = OMEGA * n["lfeed"] / r
        pen = max(0.0, k_range[0] - k) + max(0.0, k - k_range[1]) \
            + max(0.0, r_range[0] - r) / r + max(0.0, r - r_range[1]) / r \
            + max(0.0, 1.15 * c_fixed - n["cd"]) / c_fixed
        if pen > 0:
            return 1.0 + pen
        pout, pdc, _ = periodic_steady_state(n, duty, vdd)
        pae = (pout - 1e-3) / (pdc + drive_w)
        return -pae + max(0.0, 10 * math.log10(pout_floor_w / pout)) * 0.2

    res = optimize.minimize(cost, [1.0, 1.0, 1.0, 1.0], method="Nelder-Mead",
                            options=dict(xatol=1e-3, fatol=1e-6, maxiter=600))
    if res.fun >= 0:
        raise DesignError("no network near the Class-E start point meets the trim's bounds")
    return build(res.x)


def design(cd_switch, c_wire, ron, duty, vdd, bank_coff, c0, step_target=6.5, k_range=(0.75, 1.2),
           ron_low=None, drive_mw=35.0, drive_low_mw=15.0, vdd_low=1.62, r_range=(12.0, 20.0),
           duty_now=None, pout_floor_dbm=20.2, mim_spread=0.0, ilim_low=None):
    """The whole design at the typical corner; returns a dict of values for report().

    R_high is chosen over r_range (0.5 ohm steps) for the highest PAE of the network with the
    switch of ron and the drivers' power drive_mw: (Pout - 1 mW) / (P_DC + drive). At each R the
    feed ratio k in k_range gives the least coil and switch loss such that the required shunt C
    holds the switch's drain C and wiring plus 15%. The low range (bank off, leaving the MIM in
    series with the bank switches' off C bank_coff; the switch of ron_low, the low range's stack) gets
    the on-duty that puts it step_target dB down; its PAE is printed with the drivers' low-range
    power drive_low_mw at vdd_low, where the ideal network's powers scale with vdd^2.

    The Class-E solution is the start point; trim() then moves Lfeed, Ls, the C at d and the bank
    to the highest PAE of the steady state with the network's Pout at least pout_floor_dbm, and
    the values written are the trimmed network's, but for the bank: its MIMs are drawn at the
    trimmed C_bank / (1 + mim_spread), so that the corners with high MIM C (the kit's cap 'high',
    where the slow switch sits) see the trimmed C_bank and the typical corner sees less; the low
    range is placed with the bank as drawn.

    With ilim_low (A), the low range as built is also solved: bank off, the switch of ron_low
    limited to ilim_low (the cascode as a current limit, limited_steady_state) at the drive's
    on-duty (duty_now, else duty), against the high range with the drawn bank at the same on-duty;
    its PAE takes the low range's overhead drive_low_mw."""
    if not 0 <= mim_spread < 0.5:
        raise DesignError(f"MIM spread {mim_spread} outside 0 to 0.5")
    if not 0 < duty_now < 1 if duty_now is not None else False:
        raise DesignError(f"present on-duty {duty_now} outside 0 to 1")
    ks = np.exp(np.linspace(math.log(0.7), math.log(40.0), 25))
    sols = sweep(ks, duty)
    fine = sweep(np.linspace(*k_range, 46), duty)
    poly = fit(sols)
    c_fixed = cd_switch + c_wire

    def for_r(r_high):
        best = None
        for s in fine:
            c_req = s.b / (OMEGA * r_high)
            if c_req < 1.15 * c_fixed:
                continue
            # loss budget per unit of ideal output power: feed coil and switch
            rfeed = s.k * r_high / COIL_Q
            loss = (rfeed * s.il_rms2 + ron * s.isw_rms2) / r_high / s.po
            if best is None or loss < best[0]:
                best = (loss, s, c_req)
        if best is None:
            raise DesignError(f"R = {r_high:.1f} ohm: no k in {k_range[0]:g} to {k_range[1]:g} "
                              f"gives a shunt C above 1.15 x {c_fixed * 1e12:.2f} pF")
        _, s, c_req = best
        net, r_m, q = network(s, r_high, s.k, c_req, c0, ron)
        hi = periodic_steady_state(net, duty, vdd, full=True)
        pae = (hi["pout"] - 1e-3) / (hi["pdc"] + drive_mw * 1e-3)
        return dict(r_high=r_high, k=s.k, sol=s, c_req=c_req, c_sh=c_req - c_fixed, net=net,
                    r_match=r_m, q_match=q, hi=hi, pae=pae)

    grid, refused = [], []
    for r in np.arange(r_range[0], r_range[1] + 1e-9, 0.5):
        try:
            grid.append(for_r(float(r)))
        except DesignError as why:
            refused.append(str(why))
    if not grid:
        raise DesignError(refused[0])
    d = dict(max(grid, key=lambda g: g["pae"]))
    start = d["net"]
    net = trim(start, duty, vdd, drive_mw * 1e-3, 1e-3 * 10 ** (pout_floor_dbm / 10), k_range,
               r_range, c_fixed)
    hi = periodic_steady_state(net, duty, vdd, full=True)
    d.update(start=start, start_hi=d["hi"], start_r=d["r_high"], hi=hi, net=net,
             r_high=r_at_drain(net), k=OMEGA * net["lfeed"] / r_at_drain(net),
             c_req=net["cd"], c_sh=net["cd"] - c_fixed, pout_floor_dbm=pout_floor_dbm,
             pae=(hi["pout"] - 1e-3) / (hi["pdc"] + drive_mw * 1e-3))
    cbank_trim = net["cout"]
    cbank = cbank_trim / (1 + mim_spread)
    drawn = periodic_steady_state(dict(net, cout=cbank), duty, vdd, full=True)
    residual = bank_coff / (bank_coff + cbank)
    net_lo = dict(net, cout=cbank * residual, ron=ron_low or ron)
    duty_lo = low_range_duty(dict(net, cout=cbank), net_lo, duty, vdd, step_target)
    lo = periodic_steady_state(net_lo, duty_lo, vdd, full=True)
    scale = (vdd_low / vdd) ** 2
    d.update(grid=grid, refused=refused, poly=poly, duty=duty, cd_switch=cd_switch, c_wire=c_wire,
             ron=ron, c0=c0, vdd=vdd, bank_coff=bank_coff, residual=residual, ron_low=ron_low or ron,
             step_target=step_target, duty_lo=duty_lo, lo=lo, drive_mw=drive_mw,
             drive_low_mw=drive_low_mw, vdd_low=vdd_low,
             step=10 * math.log10(drawn["pout"] / lo["pout"]),
             pae_lo=(lo["pout"] - 1e-3) / (lo["pdc"] + drive_mw * 1e-3 / 2),
             pae_lo_low_vdd=(lo["pout"] * scale - 1e-3) / (lo["pdc"] * scale + drive_low_mw * 1e-3),
             cbank=cbank, cbank_trim=cbank_trim, mim_spread=mim_spread, drawn=drawn,
             pae_drawn=(drawn["pout"] - 1e-3) / (drawn["pdc"] + drive_mw * 1e-3),
             ls=net["ls"], lfeed=net["lfeed"])
    if duty_now is not None:
        d["now"] = (duty_now, periodic_steady_state(net, duty_now, vdd, full=True))
    if ilim_low is not None:
        on = duty_now if duty_now is not None else duty
        lim = limited_steady_state(net_lo, on, vdd, ilim_low)
        ref = periodic_steady_state(dict(net, cout=cbank), on, vdd)
        d["limit"] = dict(ilim=ilim_low, duty=on, lo=lim, pout_hi=ref[0],
                          step=10 * math.log10(ref[0] / lim["pout"]),
                          pae=(lim["pout"] - 1e-3) / (lim["pdc"] + drive_low_mw * 1e-3))
    return d


def _dbm(p):
    return 10 * math.log10(p / 1e-3)


def report(d):
    s, hi, lo = d["sol"], d["hi"], d["lo"]
    lines = [
        f"Class-E, finite DC feed, on-duty {d['duty']:.3f}; fits in ln k over k = 0.7 to 40:",
        "  B R    = " + " ".join(f"{c:+.5f}" for c in d["poly"]["b"]),
        "  X / R  = " + " ".join(f"{c:+.5f}" for c in d["poly"]["x"]),
        "  Po R / VDD^2 = " + " ".join(f"{c:+.5f}" for c in d["poly"]["po"]),
        "R_high grid (network with the switch of %.2f ohm, drivers %.1f mW): ohm, k, dBm, PAE %%:"
        % (d["ron"], d["drive_mw"]),
        "  " + "; ".join(f"{g['r_high']:.1f}, {g['k']:.2f}, {_dbm(g['hi']['pout']):.2f}, "
                         f"{100 * g['pae']:.1f}" for g in d["grid"]),
    ]
    if d["refused"]:
        lines.append(f"  refused: {d['refused'][0]}" + (f" (and {len(d['refused']) - 1} more R)"
                                                        if len(d["refused"]) > 1 else ""))
    st = d["start"]
    lines += [
        f"Class-E start point: R_high = {d['start_r']:.2f} ohm (L-match {d['r_match']:.2f} ohm plus the "
        f"series coil's {d['start_r'] - d['r_match']:.2f} ohm), match Q = {d['q_match']:.3f}, "
        f"k = {s.k:.3f}: B R = {s.b:.4f}, X / R = {s.x:.4f}, Po R / VDD^2 = {s.po:.4f}, "
        f"ideal drain peak = {s.peak:.3f} VDD, switch peak current = {s.isw_peak:.3f} VDD/R",
        f"  Lfeed {st['lfeed']*1e9:.3f} nH, Ls {st['ls']*1e9:.3f} nH, C at d {st['cd']*1e12:.3f} pF, "
        f"C_bank {st['cout']*1e12:.3f} pF: {_dbm(d['start_hi']['pout']):.2f} dBm, PAE "
        f"{100*(d['start_hi']['pout']-1e-3)/(d['start_hi']['pdc']+d['drive_mw']*1e-3):.1f}%, "
        f"d at turn-on {d['start_hi']['v_turn_on']:.2f} V",
        f"trimmed for the highest PAE (network Pout at least {d['pout_floor_dbm']:.1f} dBm, k and "
        f"R_high in their ranges): R_high = {d['r_high']:.2f} ohm, k = X_feed / R = {d['k']:.3f}",
        f"shunt C at d: {d['c_req']*1e12:.3f} pF = switch {d['cd_switch']*1e12:.3f} + wiring "
        f"{d['c_wire']*1e12:.3f} + linear MIM C_sh {d['c_sh']*1e12:.3f} pF "
        f"({(d['c_req']/(d['cd_switch']+d['c_wire'])-1)*100:.0f}% over the fixed C)",
        f"Lfeed = {d['lfeed']*1e9:.3f} nH, Ls = {d['ls']*1e9:.3f} nH, C0 = {d['c0']*1e12:.2f} pF, "
        f"C_bank = {d['cbank_trim']*1e12:.3f} pF trimmed; drawn at {d['cbank']*1e12:.3f} pF = trimmed / "
        f"(1 + MIM spread {d['mim_spread']:.3f}), so that the MIM-high corners see the trimmed value: "
        f"at typical {_dbm(d['drawn']['pout']):.2f} dBm, PAE {100*d['pae_drawn']:.1f}%",
        f"square cap_mim_m3_1 sides (typical): C_sh {mim_side_um(d['c_sh']):.1f} um, C0 {mim_side_um(d['c0']):.1f} um "
        f"(or 4 x {mim_side_um(d['c0'] / 4):.1f} um), C_bank {mim_side_um(d['cbank']):.1f} um "
        f"(or 4 x {mim_side_um(d['cbank'] / 4):.1f} um)",
        f"high range, VDD = {d['vdd']:.2f} V (switch {d['ron']:.2f} ohm, coils Q = {COIL_Q:g}, same R at DC): "
        f"{_dbm(hi['pout']):.2f} dBm from {hi['pdc']*1e3:.0f} mW, drain efficiency {100*hi['pout']/hi['pdc']:.1f}%, "
        f"PAE {100*d['pae']:.1f}% with the drivers, drain peak {hi['peak']:.2f} V",
        f"  losses: feed coil {hi['feed']*1e3:.1f} mW, series coil {hi['series']*1e3:.1f} mW, "
        f"switch {hi['switch']*1e3:.1f} mW, drivers {d['drive_mw']:.1f} mW; d at turn-on {hi['v_turn_on']:.2f} V",
    ]
    if "now" in d:
        duty_now, now = d["now"]
        lines.append(f"  the same network at the drive's present on-duty {duty_now:.3f}: "
                     f"{_dbm(now['pout']):.2f} dBm from {now['pdc']*1e3:.0f} mW, drain efficiency "
                     f"{100*now['pout']/now['pdc']:.1f}%, d at turn-on {now['v_turn_on']:.2f} V, "
                     f"switch loss {now['switch']*1e3:.1f} mW (with the turn-on charge), drain peak {now['peak']:.2f} V")
    if "limit" in d:
        m = d["limit"]
        lines += [
            f"low range as built: bank off ({100*d['residual']:.0f}% residual), the CS segment's "
            f"{d['ron_low']:.2f} ohm under the cascode as a current limit of {m['ilim']*1e3:.0f} mA "
            f"(a constant sink above its knee) over the on-duty {m['duty']:.3f}:",
            f"  {_dbm(m['lo']['pout']):.2f} dBm from {m['lo']['pdc']*1e3:.0f} mW, "
            f"{m['step']:.2f} dB below the high range at the same on-duty "
            f"({_dbm(m['pout_hi']):.2f} dBm), drain efficiency "
            f"{100*m['lo']['pout']/m['lo']['pdc']:.1f}%, at the limit over "
            f"{100*m['lo']['at_limit']:.0f}% of the on-time, drain peak {m['lo']['peak']:.2f} V",
            f"  PAE {100*m['pae']:.1f}% at {d['vdd']:.2f} V with the low range's overhead "
            f"{d['drive_low_mw']:.1f} mW",
        ]
    else:
        lines.append("low range as built (the cascode as a current limit): not modelled, no "
                     "--ilim-low given")
    lines += [
        f"low range by a short on-duty (a mechanism the design does not use, kept as the network's "
        f"reference): bank off ({d['bank_coff']*1e12:.2f} pF of off switch C in series with the MIM: "
        f"{100*d['residual']:.0f}% residual), switch {d['ron_low']:.2f} ohm (the low range's stack), "
        f"on-duty {d['duty_lo']:.3f} for {d['step']:.2f} dB down (target {d['step_target']:.1f} dB)",
        f"  {_dbm(lo['pout']):.2f} dBm from {lo['pdc']*1e3:.0f} mW, drain efficiency "
        f"{100*lo['pout']/lo['pdc']:.1f}%, drain peak {lo['peak']:.2f} V, d at turn-on {lo['v_turn_on']:.2f} V",
        f"  PAE {100*d['pae_lo']:.1f}% at {d['vdd']:.2f} V with half the drivers' high-range power; "
        f"{100*d['pae_lo_low_vdd']:.1f}% at {d['vdd_low']:.2f} V with the drivers' low-range "
        f"{d['drive_low_mw']:.1f} mW",
    ]
    return "\n".join(lines)


def values_file(d, command):
    return "\n".join([
        "* Radlet Class-E load network values.",
        "* Generated by radlet/classe.py; do not edit. Made with:",
        f"*   {command}",
        f"* k = X_feed / R = {d['k']:.4f}, R_high = {d['r_high']:.3f} ohm, on-duty {d['duty']:.3f}"
        f" (the Class-E start point trimmed for PAE)",
        f"* shunt C at d {d['c_req']*1e12:.4f} pF, of which the linear MIM C_sh {d['c_sh']*1e12:.4f} pF",
        f"* C_bank (high range, at rfout) {d['cbank']*1e12:.4f} pF as drawn: the trimmed "
        f"{d['cbank_trim']*1e12:.4f} pF / (1 + MIM spread {d['mim_spread']:.3f})",
        f"* low range with the ideal switch: on-duty {d['duty_lo']:.4f} for {d['step']:.2f} dB down "
        f"(target {d['step_target']:.1f} dB)",
        f".param lfeed = {d['lfeed']:.4e}",
        f".param ls = {d['ls']:.4e}",
        f".param c0_design = {d['c0']:.4e}",
        f".param csh_design = {d['c_sh']:.4e}",
        f".param cbank_design = {d['cbank']:.4e}",
        f".param duty_low_design = {d['duty_lo']:.4f}",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m radlet.classe",
        description="Finite-feed Class-E design of the Radlet load network.",
        usage="python3 -m radlet.classe [--k K] [--duty D] [--duty-now D] [--cd F] [--cwire F] "
              "[--ron OHM] [--ron-low OHM] [--bank-coff F] [--c0 F] [--drive-mw MW] "
              "[--drive-low-mw MW] [--ilim-low A] [--pout-floor-dbm DBM] [--mim-spread S] [--vdd V] [--vdd-low V] [--write FILE]")
    parser.add_argument("--k", help="solve at this feed ratio only and print B R, X / R, Po R / VDD^2, peak")
    parser.add_argument("--duty", type=float, default=0.45, help="on-duty of the switch (0.45)")
    parser.add_argument("--duty-now", type=float, default=None,
                        help="the drive's present on-duty: print the network's figures there too")
    parser.add_argument("--cd", type=float, default=2.2e-12, help="switch drain C from its block simulation (F)")
    parser.add_argument("--cwire", type=float, default=0.1e-12, help="wiring C at d (F)")
    parser.add_argument("--ron", type=float, default=0.8, help="switch stack on-resistance (ohm)")
    parser.add_argument("--ron-low", type=float, default=None, help="switch stack on-resistance in the low range (ohm)")
    parser.add_argument("--bank-coff", type=float, default=2.8e-12,
                        help="off-state C of the bank's switches, in series with its MIM in the low range (F)")
    parser.add_argument("--c0", type=float, default=20e-12, help="series C0 (F), at least 20 pF")
    parser.add_argument("--drive-mw", type=float, default=35.0, help="drivers' power, high range (mW)")
    parser.add_argument("--drive-low-mw", type=float, default=15.0,
                        help="drivers' power, low range, at --vdd-low (mW)")
    parser.add_argument("--ilim-low", type=float, default=None,
                        help="the cascode's current limit in the low range (A); without it the "
                             "low range as built is not modelled")
    parser.add_argument("--pout-floor-dbm", type=float, default=20.2,
                        help="least output power of the trimmed network with the ideal switch (dBm)")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--vdd-low", type=float, default=1.62, help="supply of the low-range PAE figure (V)")
    parser.add_argument("--mim-spread", type=float, default=0.0,
                        help="MIM C spread of the corners as a fraction; the bank is drawn at the "
                             "trimmed C_bank / (1 + spread) (0)")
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
        if args.c0 < 20e-12:
            raise DesignError(f"C0 of {args.c0 * 1e12:.2f} pF is under the 20 pF budget")
        d = design(args.cd, args.cwire, args.ron, args.duty, args.vdd, args.bank_coff, args.c0,
                   ron_low=args.ron_low, drive_mw=args.drive_mw, drive_low_mw=args.drive_low_mw,
                   vdd_low=args.vdd_low, duty_now=args.duty_now, ilim_low=args.ilim_low,
                   pout_floor_dbm=args.pout_floor_dbm, mim_spread=args.mim_spread)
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
