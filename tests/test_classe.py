"""Tests of the Class-E design script: infinite-feed limits, bad ratios, no root, the network solver."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from radlet import classe

ROOT = Path(__file__).resolve().parents[1]


def test_infinite_feed_limits():
    # At 50% duty and k toward infinity: B R = 0.1836, X / R = 1.1525, Po R / VDD^2 = 0.5768 (within 0.5%)
    s = classe.solve(1e4, 0.5)
    assert s.b == pytest.approx(0.1836, rel=0.005)
    assert s.x == pytest.approx(1.1525, rel=0.005)
    assert s.po == pytest.approx(0.5768, rel=0.005)
    # the ideal drain peak at infinite feed is about 3.56 VDD
    assert s.peak == pytest.approx(3.562, rel=0.005)


def test_finite_feed_branch_reaches_zero_excess_reactance():
    # The branch followed from infinite feed has X / R crossing zero near k = 0.73 at 50% duty,
    # with B R near 0.68 and Po R / VDD^2 near 1.36 (the parallel-circuit Class-E point).
    s = classe.solve(0.755, 0.5)
    assert abs(s.x) < 0.06
    assert s.b == pytest.approx(0.676, rel=0.02)
    assert s.po == pytest.approx(1.361, rel=0.02)


def test_fit_reproduces_solutions():
    sols = classe.sweep([0.8, 1.0, 1.5, 2.5, 4, 7, 12, 20, 35], 0.5)
    poly = classe.fit(sols)
    for s in sols:
        lk = math.log(s.k)
        assert classe.np.polyval(poly["b"], lk) == pytest.approx(s.b, rel=0.02)
        assert classe.np.polyval(poly["po"], lk) == pytest.approx(s.po, rel=0.02)


@pytest.mark.parametrize("bad", [None, "", "abc", "0", "-1", "nan", "inf"])
def test_bad_ratio_is_refused(bad):
    with pytest.raises(classe.DesignError):
        classe.check_ratio(bad)


@pytest.mark.parametrize("bad", ["abc", "0", "-2", ""])
def test_bad_ratio_on_the_command_line(bad):
    done = subprocess.run([sys.executable, "-m", "radlet.classe", "--k", bad], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "classe:" in done.stderr and len(done.stderr.strip().split("\n")) == 1


def test_missing_ratio_value_on_the_command_line():
    done = subprocess.run([sys.executable, "-m", "radlet.classe", "--k"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "usage" in done.stderr


def test_no_root_fails():
    # Below the branch's end (about k = 0.6 at 50% duty) there is no Class-E solution.
    with pytest.raises(classe.DesignError, match="no Class-E root"):
        classe.solve(0.3, 0.5)


def test_steady_state_of_a_known_network():
    # The ideal infinite-feed design built as a real network: a huge feed coil, the shunt C of
    # B R = 0.1836, a series branch of loaded Q 100 tuned to leave X = 1.1525 R, a near-ideal
    # switch. Its steady state must give Po = 0.5768 VDD^2 / R, all of the supply power, and the
    # ideal drain peak of 3.56 VDD (the finite Q moves them by under 1%).
    r, vdd, w = 10.0, 1.0, classe.OMEGA
    ls = 100 * r / w
    net = dict(lfeed=1e-3, rfeed=0.0, cd=0.1836 / (w * r), c0=1 / (w * (w * ls - 1.1525 * r)), ls=ls,
               rls=0.0, cout=1e-15, rload=r, ron=1e-4)
    pout, pdc, v = classe.periodic_steady_state(net, 0.5, vdd)
    assert pout == pytest.approx(0.5768 * vdd ** 2 / r, rel=0.01)
    assert pdc == pytest.approx(pout, rel=0.01)
    assert v.max() == pytest.approx(3.562, rel=0.01)


def _series_equivalent(net, c_out):
    """The same network with 50 ohm and the shunt C at rfout turned by hand into their series
    equivalent at f0: R = 50 / (1 + Q^2) as the load, -jQR folded into C0."""
    w = classe.OMEGA
    q = w * c_out * 50.0
    r_eq = 50.0 / (1 + q * q)
    x_c0 = 1 / (w * net["c0"]) + q * r_eq
    return dict(net, c0=1 / (w * x_c0), cout=1e-15, rload=r_eq)


@pytest.mark.parametrize("residual", [1.0, 0.25])
def test_low_range_power_of_a_known_network(residual):
    # High- and low-range bank at rfout against its series equivalent worked by hand: with a
    # series branch of high loaded Q both give the same power within 0.2 dB, so the low-range
    # power ratio that the design places is that of the hand-worked networks.
    w = classe.OMEGA
    base = dict(lfeed=0.6e-9, rfeed=0.0, cd=4.5e-12, c0=0.6e-12, ls=12e-9, rls=0.0, cout=2.9e-12 * residual,
                rload=50.0, ron=0.5)
    p, _, _ = classe.periodic_steady_state(base, 0.45, 1.8)
    p_eq, _, _ = classe.periodic_steady_state(_series_equivalent(base, base["cout"]), 0.45, 1.8)
    assert 10 * math.log10(p / p_eq) == pytest.approx(0.0, abs=0.2)


def test_low_range_ratio_is_below_high_range():
    base = dict(lfeed=0.6e-9, rfeed=0.09, cd=4.5e-12, c0=8e-12, ls=2.1e-9, rls=0.3, cout=2.9e-12, rload=50.0, ron=0.8)
    p_hi, _, _ = classe.periodic_steady_state(base, 0.45, 1.8)
    p_lo, _, _ = classe.periodic_steady_state(dict(base, cout=0.25 * 2.9e-12), 0.45, 1.8)
    assert p_lo < p_hi


def test_committed_values_are_the_scripts_own(tmp_path):
    # cells/classe_values.spice is generated: the command in its header, run again, writes the same
    # .param lines (the top level reads them).
    committed = (ROOT / "cells" / "classe_values.spice").read_text()
    command = [line for line in committed.split("\n") if "python3 -m radlet.classe" in line][0]
    args = command.split("python3 -m radlet.classe", 1)[1].split()
    args[args.index("--write") + 1] = str(tmp_path / "values.spice")
    done = subprocess.run([sys.executable, "-m", "radlet.classe", *args], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    fresh = (tmp_path / "values.spice").read_text()
    params = lambda text: [line for line in text.split("\n") if line.startswith(".param")]
    assert params(fresh) == params(committed)


def test_mim_side_of_a_known_capacitor():
    # cap_mim_m3_1 at typical: C = 2 fF/um2 x (w + 0.15)(l + 0.15); a 31.5 um square is 2.003 pF
    assert classe.mim_side_um(2.003445e-12) == pytest.approx(31.5, abs=0.01)
    assert classe.mim_side_um(2 * 2.003445e-12) > 31.5 * 1.4


def _integrated_pout(net, duty, vdd, periods=150, average=20, ilim=None):
    """Output power of the switched network found independently of the script's solver: the same
    circuit equations integrated in time (scipy's Radau) from rest, interval by interval, over
    `periods` carrier periods, with the fundamental taken at 256 uniform points a period over the
    last `average` of them. The switch takes v_d / ron during the on-duty, or min(v_d / ron, ilim)
    with a current limit ilim (then with steps of at most T/64, for the limit's corner)."""
    from scipy import integrate
    import numpy as np
    w = classe.OMEGA
    T = 1 / classe.F0

    def rhs(on):
        def f(t, y):
            i_f, v_d, i_s, v_c0, v_o = y
            if not on:
                i_sw = 1e-9 * v_d
            elif ilim is None:
                i_sw = v_d / net["ron"]
            else:
                i_sw = min(v_d / net["ron"], ilim)
            return [(vdd - net["rfeed"] * i_f - v_d) / net["lfeed"],
                    (i_f - i_sw - i_s) / net["cd"],
                    (v_d - v_c0 - net["rls"] * i_s - v_o) / net["ls"],
                    i_s / net["c0"],
                    (i_s - v_o / net["rload"]) / net["cout"]]
        return f

    steps = {} if ilim is None else {"max_step": T / 64}
    y = np.zeros(5)
    times, vout = [], []
    for n in range(periods):
        grid = n * T + np.arange(256) * T / 256
        for on, t0, t1 in ((True, n * T, (n + duty) * T), (False, (n + duty) * T, (n + 1) * T)):
            sol = integrate.solve_ivp(rhs(on), (t0, t1), y, method="Radau", rtol=1e-8,
                                      atol=1e-11, dense_output=True, **steps)
            y = sol.y[:, -1]
            if n >= periods - average:
                tt = grid[(grid >= t0) & (grid < t1)]
                times.append(tt)
                vout.append(sol.sol(tt)[4])
    t, v = np.concatenate(times), np.concatenate(vout)
    phasor = 2 * np.mean(v * np.exp(-1j * w * t))
    return abs(phasor) ** 2 / (2 * net["rload"])


def test_low_range_duty_against_time_integration():
    # A small network with known values; the script finds the low range's on-duty for a 6.5 dB
    # step. Integrating the same circuit in time at that duty, and at the high range's, must give
    # the 6.5 dB within 0.1 dB; a duty 0.03 shorter must give a visibly different step.
    w = classe.OMEGA
    hi = dict(lfeed=0.83e-9, rfeed=w * 0.83e-9 / 10, cd=4.0e-12, c0=20e-12, ls=1.67e-9,
              rls=w * 1.67e-9 / 10, cout=2.1e-12, rload=50.0, ron=1.1)
    lo = dict(hi, cout=0.57 * 2.1e-12, ron=1.55)
    duty = classe.low_range_duty(hi, lo, 0.45, 1.8, 6.5)
    assert 0.1 < duty < 0.3
    step = 10 * math.log10(_integrated_pout(hi, 0.45, 1.8) / _integrated_pout(lo, duty, 1.8))
    assert step == pytest.approx(6.5, abs=0.1)
    shorter = 10 * math.log10(_integrated_pout(hi, 0.45, 1.8) / _integrated_pout(lo, duty - 0.03, 1.8))
    assert abs(shorter - 6.5) > 0.5


def test_low_range_duty_out_of_reach_fails():
    # With the bank's C fully kept and the same switch, shortening the duty alone cannot reach a
    # 30 dB step from 0.45 down to 0.05: a clear error, not a duty.
    w = classe.OMEGA
    hi = dict(lfeed=0.83e-9, rfeed=w * 0.83e-9 / 10, cd=4.0e-12, c0=20e-12, ls=1.67e-9,
              rls=w * 1.67e-9 / 10, cout=2.1e-12, rload=50.0, ron=1.1)
    with pytest.raises(classe.DesignError, match="no low-range on-duty"):
        classe.low_range_duty(hi, dict(hi), 0.45, 1.8, 30.0)


@pytest.mark.parametrize("spread", [-0.1, 0.5, 2.0])
def test_mim_spread_out_of_range_fails(spread):
    with pytest.raises(classe.DesignError, match="MIM spread"):
        classe.design(3.3e-12, 0.25e-12, 1.1, 0.45, 1.8, 2.8e-12, 20e-12, mim_spread=spread)


def test_committed_bank_is_the_trimmed_bank_over_the_spread():
    # The header names the trimmed C_bank and the spread; the drawn value (.param cbank_design) is
    # trimmed / (1 + spread): 2.2052 pF / 1.115 = 1.9778 pF for the committed network.
    text = (ROOT / "cells" / "classe_values.spice").read_text()
    line = [l for l in text.split("\n") if "C_bank (high range" in l][0]
    drawn = float(line.split("rfout) ")[1].split(" pF")[0])
    trimmed = float(line.split("the trimmed ")[1].split(" pF")[0])
    spread = float(line.split("MIM spread ")[1].rstrip(")"))
    assert spread == pytest.approx(0.115)
    assert drawn == pytest.approx(trimmed / (1 + spread), rel=1e-3)
    param = [l for l in text.split("\n") if l.startswith(".param cbank_design")][0]
    assert float(param.split("=")[1]) * 1e12 == pytest.approx(drawn, rel=1e-3)


def _mims(cell, names):
    """(w, l) of the named cap_mim_m3_1 instances of cells/CELL.spice."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    sizes = []
    for name in names:
        line = [l for l in text.split("\n") if l.split()[:1] == [name]][0]
        assert "sky130_fd_pr__cap_mim_m3_1" in line
        w = float(line.split("w=")[1].split()[0])
        l = float(line.split("l=")[1].split()[0])
        sizes.append((w, l))
    return sizes


@pytest.mark.parametrize("param, cell, names", [
    ("csh_design", "radlet_series_cap", ["xcs1"]),
    ("c0_design", "radlet_series_cap", ["xc01", "xc02", "xc03", "xc04"]),
    ("cbank_design", "radlet_capbank", ["xcb1", "xcb2", "xcb3", "xcb4"]),
])
def test_cells_hold_the_scripts_capacitors(param, cell, names):
    # The network's MIMs are sized by hand from the script's report: each cell must hold the
    # committed value within 1% (typical corner, C = 2 fF/um2 x (w + 0.15)(l + 0.15)), so that a
    # rerun of the script that moves C_sh, C0 or the bank cannot leave the cells behind.
    text = (ROOT / "cells" / "classe_values.spice").read_text()
    line = [l for l in text.split("\n") if l.startswith(f".param {param}")][0]
    wanted = float(line.split("=")[1])
    held = sum(classe.MIM_F_PER_UM2 * (w + classe.MIM_DW_UM) * (l + classe.MIM_DW_UM)
               for w, l in _mims(cell, names))
    assert held == pytest.approx(wanted, rel=0.01)


def test_current_limited_low_range_against_time_integration():
    # The low range as built: the switch limited to 0.15 A. The script's stepped steady state and
    # a time integration of the same circuit agree within 0.1 dB; the limit holds the output well
    # below the unlimited switch's; with a limit far above the switch's peak current the script
    # gives the unlimited switch's steady state.
    w = classe.OMEGA
    net = dict(lfeed=0.77e-9, rfeed=w * 0.77e-9 / 10, cd=4.3e-12, c0=20e-12, ls=1.64e-9,
               rls=w * 1.64e-9 / 10, cout=0.6 * 2.0e-12, rload=50.0, ron=3.0)
    lim = classe.limited_steady_state(net, 0.53, 1.8, 0.15)
    free = classe.periodic_steady_state(net, 0.53, 1.8)[0]
    integrated = _integrated_pout(net, 0.53, 1.8, periods=120, average=10, ilim=0.15)
    assert 10 * math.log10(lim["pout"] / integrated) == pytest.approx(0.0, abs=0.1)
    assert 10 * math.log10(free / lim["pout"]) > 1.0
    assert 0 < lim["at_limit"] <= 1
    huge = classe.limited_steady_state(net, 0.53, 1.8, 100.0)
    assert huge["at_limit"] == 0
    assert 10 * math.log10(huge["pout"] / free) == pytest.approx(0.0, abs=0.01)


def test_current_limit_must_be_positive():
    w = classe.OMEGA
    net = dict(lfeed=0.77e-9, rfeed=w * 0.77e-9 / 10, cd=4.3e-12, c0=20e-12, ls=1.64e-9,
               rls=w * 1.64e-9 / 10, cout=1.2e-12, rload=50.0, ron=3.0)
    with pytest.raises(classe.DesignError, match="not positive"):
        classe.limited_steady_state(net, 0.53, 1.8, 0.0)
