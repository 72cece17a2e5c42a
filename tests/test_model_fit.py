"""Tests of radlet.model_fit: each fit on synthetic data with known answers, the tables' failures,
and the ngspice runner's. The three fit decks on the kit's netlists run in the model bench (signoff
run signoff/radlet.toml, bench model, every corner), not here."""
import math
import os
import stat

import numpy as np
import pytest

from radlet import model_fit as mf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F0 = 2.4e9
VDD = 1.8


# --- switch ------------------------------------------------------------------------------------

# the DC points of d in model/fit_switch.sp
VD_DECK = np.concatenate([np.arange(25) * 0.1, 2.5 + 0.5 * np.arange(8)])


@pytest.mark.parametrize("cv", [
    (2.0e-12, 3.0e-12, 0.2, 0.33, 11e-12, 1.3, 0.2),    # near the switch at tt
    (1.2e-12, 2.0e-12, 0.8, 0.4, 8e-12, 1.6, 0.1),      # a sharp step
    (0.8e-12, 3.0e-12, 0.6, 0.5, 5e-12, 1.0, 0.3),      # a soft step
])
def test_drain_c_recovered(cv):
    c = mf.drain_c(VD_DECK, *cv)
    got = mf.fit_drain_c(VD_DECK, c)
    for g, want in zip(got, cv):
        assert abs(g / want - 1) < 0.01
    vv = np.linspace(0, 6, 601)
    assert np.max(np.abs(mf.drain_c(vv, *got) / mf.drain_c(vv, *cv) - 1)) < 0.002


@pytest.mark.parametrize("cfix,cj0,vj,mj", [
    (1.2e-12, 2.0e-12, 0.8, 0.3),     # mj near 0.3
    (0.8e-12, 3.0e-12, 0.6, 0.5),     # mj near 0.5
    (2.0e-12, 1.5e-12, 1.5, 0.4),
])
def test_drain_c_without_step(cfix, cj0, vj, mj):
    v = np.linspace(0, 6, 13)
    c = mf.drain_c(v, cfix, cj0, vj, mj, 0.0, 1.0, 0.1)
    got = mf.fit_drain_c(v, c)
    for g, want in zip(got[:4], (cfix, cj0, vj, mj)):
        assert abs(g / want - 1) < 0.01
    assert got[4] < 1e-3 * (cfix + cj0)
    vv = np.linspace(0, 6, 601)
    assert np.max(np.abs(mf.drain_c(vv, *got) / mf.drain_c(vv, cfix, cj0, vj, mj, 0, 1, 1) - 1)) \
        < 0.002


def test_drain_c_rejects_bad_input():
    v = np.linspace(0, 6, 13)
    c = mf.drain_c(v, 1e-12, 2e-12, 0.7, 0.4, 5e-12, 1.3, 0.2)
    with pytest.raises(mf.FitError):
        mf.fit_drain_c(v[::-1], c)
    c2 = c.copy()
    c2[3] = np.nan
    with pytest.raises(mf.FitError):
        mf.fit_drain_c(v, c2)
    with pytest.raises(mf.FitError):
        mf.fit_drain_c(v[:3], c[:3])
    c2 = c.copy()
    c2[5] = 0.0
    with pytest.raises(mf.FitError):
        mf.fit_drain_c(v, c2)


def test_charge():
    v = np.array([0.0, 0.4, 1.0, 2.5, 6.0])
    c = 1e-12 * (3 + 2 * v)                       # linear: the trapezoid is exact
    assert mf.charge(v, c, 0, 2) == pytest.approx(1e-12 * (3 * 2 + 2 ** 2), rel=1e-12)
    assert mf.charge(v, c, 0.5, 5) == pytest.approx(1e-12 * (3 * 4.5 + 25 - 0.25), rel=1e-12)
    with pytest.raises(mf.FitError):              # beyond the table
        mf.charge(v, c, 0, 6.5)


def switch_tables(cv, vdd=VDD, vcg=2.4, v=VD_DECK, ipk=mf.IPK, isat=0.45):
    """fit_switch.sp's four tables for a switch of 0.8 ohm per CS half behind a shared 0.3 ohm CG
    (1.1 ohm with one half on, 0.7 ohm with both), s(Vg) with vth 0.6 V, vgw 0.05 V, saturated
    current isat s^1.3, drain C drain_c(v, *cv); the current sweep 0 to ipk (vi 0 to 1 V)."""
    vi = np.linspace(0, 1, 41)
    i = ipk * vi
    ron = np.column_stack([vi, 1.1 * i, 1.1 * i, 0.7 * i, np.full_like(i, vdd),
                           np.full_like(i, vcg), i])
    gn = np.linspace(0, 1, 41)
    g = mf.gate_state(gn * vdd, 0.6, 0.05, vdd)
    gate = np.column_stack([gn, gn * vdd, -g * mf.VD_GATE, -isat * g ** 1.3])
    cdv = np.concatenate([[0.0], v])[None, :]
    y = 1j * 2 * math.pi * F0 * mf.drain_c(v, *cv)      # current into d at 1 V AC
    cd = np.empty((1, 1 + 2 * v.size))
    cd[0, 0], cd[0, 1::2], cd[0, 2::2] = F0, -y.real, -y.imag
    return ron, gate, cdv, cd


def test_switch_params_known():
    cv = (2.0e-12, 3.0e-12, 0.2, 0.33, 11e-12, 1.3, 0.2)
    p, more = mf.switch_params(*switch_tables(cv), VDD, 2.4)
    assert list(p) == list(mf.NAMES[:15])
    assert abs(p["ron_a"] - 0.8) < 1e-9 and abs(p["ron_b"] - 0.8) < 1e-9
    assert abs(p["ron_cg"] - 0.3) < 1e-9 and abs(p["vth"] / 0.6 - 1) < 0.01
    assert abs(p["vgw"] / 0.05 - 1) < 0.01 and p["vgon"] == pytest.approx(VDD)
    assert abs(p["isat"] / 0.45 - 1) < 1e-9 and abs(p["alpha"] / 1.3 - 1) < 0.01
    for k, want in zip(mf.CV_NAMES, cv):
        assert abs(p[k] / want - 1) < 0.01
    assert more["cd_fit_err_max"] < 1e-6
    assert abs(more["cd_charge_err_0_2"]) < 1e-6 and abs(more["cd_charge_err_0_5"]) < 1e-6
    with pytest.raises(mf.FitError):      # a C table that stops short of 5 V
        mf.switch_params(*switch_tables(cv, v=VD_DECK[:27]), VDD, 2.4)


def test_switch_params_low_range_mode():
    # the low range's mode: the sweep ends at IPK_LO and the chords sit at a quarter of the high
    # range's currents; a stack resistive up to there gives the same split, and the current limit
    # of the cascode at a low vcg comes through as isat
    cv = (2.0e-12, 3.0e-12, 0.2, 0.33, 6e-12, 0.6, 0.15)
    p, _ = mf.switch_params(*switch_tables(cv, vcg=1.45, ipk=mf.IPK_LO, isat=0.21), VDD, 1.45,
                            ipk=mf.IPK_LO)
    assert abs(p["ron_a"] - 0.8) < 1e-9 and abs(p["ron_cg"] - 0.3) < 1e-9
    assert abs(p["isat"] / 0.21 - 1) < 1e-9
    assert abs(p["vstep"] / 0.6 - 1) < 0.01
    # a table from the other mode (its sweep ends at 0.4 A) is refused, not read at the wrong place
    with pytest.raises(mf.FitError, match="ends at"):
        mf.switch_params(*switch_tables(cv, vcg=1.45), VDD, 1.45, ipk=mf.IPK_LO)


def test_switch_params_refuses_the_old_table_width():
    cv = (2.0e-12, 3.0e-12, 0.2, 0.33, 11e-12, 1.3, 0.2)
    ron, gate, cdv, cd = switch_tables(cv)
    with pytest.raises(mf.FitError, match="columns"):
        mf.switch_params(ron[:, :6], gate, cdv, cd, VDD, 2.4)


def test_range_params_takes_the_switch_from_the_low_set():
    high = {k: float(n) for n, k in enumerate(mf.NAMES)}
    low = {k + mf.LO_SUFFIX: 100.0 + n for n, k in enumerate(mf.SWITCH_NAMES)}
    both = dict(high, **low)
    assert list(mf.range_params(both, 0).items()) == list(high.items())
    got = mf.range_params(both, 1)
    assert list(got) == list(mf.NAMES)
    for n, k in enumerate(mf.SWITCH_NAMES):
        assert got[k] == 100.0 + n
    for k in mf.NAMES[len(mf.SWITCH_NAMES):]:       # the drive and the bank keep their own
        assert got[k] == high[k]
    assert mf.range_params(high, 0) == mf.range_params(both, 0)
    with pytest.raises(mf.FitError, match="isat_lo"):
        mf.range_params({k: v for k, v in both.items() if k != "isat_lo"}, 1)
    with pytest.raises(mf.FitError, match="cswoff"):
        mf.range_params({k: v for k, v in both.items() if k != "cswoff"}, 0)


def test_split_ron_known_answer_both_orders():
    # CS halves 1.2 and 2.0 ohm behind a 0.4 ohm CG
    r_a, r_b = 1.6, 2.4
    r_ab = 0.4 + 1.2 * 2.0 / 3.2
    for ra, rb, want in ((r_a, r_b, (1.2, 2.0)), (r_b, r_a, (2.0, 1.2))):
        a, b, cg = mf.split_ron(ra, rb, r_ab)
        assert abs(a - want[0]) < 1e-9 and abs(b - want[1]) < 1e-9 and abs(cg - 0.4) < 1e-9


def test_split_ron_fails_without_a_shared_resistance():
    with pytest.raises(mf.FitError):      # both on below the halves' parallel value
        mf.split_ron(2.0, 2.0, 0.9)
    with pytest.raises(mf.FitError):      # both on above one half alone
        mf.split_ron(2.0, 2.0, 2.1)
    with pytest.raises(mf.FitError):
        mf.split_ron(2.0, float("nan"), 1.2)


def test_chord_ron():
    # V = R0 I + a I^2: the chord to 0.4 A is R0 + 0.4 a
    r0, a = 1.7, 1.0
    i = np.linspace(0, 0.4, 41)
    assert abs(mf.chord_ron(i, r0 * i + a * i * i) / (r0 + 0.4 * a) - 1) < 1e-9
    # a grid that does not land on 0.4 A: interpolated
    i = np.arange(0, 0.46, 0.03)
    assert abs(mf.chord_ron(i, r0 * i + a * i * i) / (r0 + 0.4 * a) - 1) < 0.01
    with pytest.raises(mf.FitError):      # does not reach the peak current
        mf.chord_ron(np.linspace(0, 0.3, 31), np.linspace(0, 0.6, 31))


@pytest.mark.parametrize("vth,vgw", [(0.6, 0.05), (0.45, 0.03), (0.8, 0.1)])
def test_gate_state_recovered(vth, vgw):
    vg = np.linspace(0, VDD, 41)
    got_vth, got_vgw = mf.fit_gate_state(vg, mf.gate_state(vg, vth, vgw, VDD))
    assert abs(got_vth / vth - 1) < 0.01
    assert abs(got_vgw / vgw - 1) < 0.01


def test_gate_state_is_linear_in_overdrive_and_one_at_vgon():
    # well above vth the state is (Vg - vth)/(vgon - vth): half the overdrive, half the conductance
    assert mf.gate_state(1.8, 0.6, 0.02, 1.8) == pytest.approx(1.0)
    assert mf.gate_state(1.2, 0.6, 0.02, 1.8) == pytest.approx(0.5, rel=1e-3)
    assert mf.gate_state(0.3, 0.6, 0.02, 1.8) < 1e-6


@pytest.mark.parametrize("isat,alpha", [(0.45, 1.3), (0.8, 1.0), (0.3, 2.0)])
def test_saturation_recovered(isat, alpha):
    state = mf.gate_state(np.linspace(0, VDD, 41), 0.55, 0.04, VDD)
    got = mf.fit_saturation(state, isat * state ** alpha)
    assert abs(got[0] / isat - 1) < 1e-9 and abs(got[1] / alpha - 1) < 0.01


def test_saturation_fails_without_current():
    state = np.linspace(0, 1, 21)
    with pytest.raises(mf.FitError):
        mf.fit_saturation(state, np.zeros_like(state))
    with pytest.raises(mf.FitError):
        mf.fit_saturation(state[:3], state[:3])


def test_gate_state_fails_when_not_off():
    vg = np.linspace(0, VDD, 41)
    with pytest.raises(mf.FitError):
        mf.fit_gate_state(vg, mf.gate_state(vg, -0.3, 0.2, VDD))


# --- drive -------------------------------------------------------------------------------------

def trapezoid(t, duty, edge, lo, hi, f0=F0, delay=37e-12):
    """Periodic trapezoid: full ramps of edge/0.6 (20-80% = edge), time above the midpoint
    duty/f0."""
    per = 1 / f0
    tr = edge / 0.6
    ph = np.mod(t - delay, per)
    flat = duty * per - tr             # above the mid level for flat + tr/2 + tr/2
    x = np.where(ph < tr, ph / tr,
                 np.where(ph < tr + flat, 1.0,
                          np.where(ph < 2 * tr + flat, 1.0 - (ph - tr - flat) / tr, 0.0)))
    return lo + (hi - lo) * x


def uneven_times(t0, t1, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4e-12, 1.6e-12, int((t1 - t0) / 0.9e-12))
    t = t0 + np.concatenate([[0], np.cumsum(steps)])
    return np.concatenate([t[t < t1 - 0.1e-12], [t1]])


@pytest.mark.parametrize("duty,edge,lo,hi", [(0.53, 45e-12, 0.0, 1.8), (0.45, 30e-12, -0.03, 1.83)])
def test_gate_waveform(duty, edge, lo, hi):
    t = uneven_times(14.9e-9, 25e-9)
    ga = trapezoid(t, duty, edge, lo, hi)
    # duty is measured at vdd/2 = 0.9 V; a trapezoid off centre shifts it: expected value
    mid = lo + 0.5 * (hi - lo)
    want_duty = duty + (mid - 0.5 * VDD) / (hi - lo) * (edge / 0.6) * F0 * 2
    d, e, k = mf.gate_waveform(t, ga, VDD)
    assert abs(d - want_duty) < 0.005
    assert abs(e / edge - 1) < 0.02
    assert abs(k - hi / VDD) < 1e-3


def test_fundamental_and_window():
    t = uneven_times(14.9e-9, 25e-9)
    x = 0.7 * np.cos(2 * math.pi * F0 * t + 0.4) + 0.2 * np.cos(2 * math.pi * 3 * F0 * t) + 0.3
    t0, t1 = mf.settled_window(t)
    assert t0 == 15e-9 and abs((t1 - t0) * F0 - 24) < 1e-9
    x1 = mf.fundamental(t, x, F0, t0, t1)
    assert abs(x1 - 0.7 * np.exp(0.4j)) < 1e-4
    assert abs(mf.window_mean(t, x, t0, t1) - 0.3) < 1e-4
    with pytest.raises(mf.FitError):      # starts after the window
        mf.settled_window(t[t > 16e-9])


def drive_table(t, ga, vin, rin, cin, p_chain, p_pump, vdd=VDD):
    """A fit_drive.sp table: time, v(ga), v(gin), i(vii), i(vmeas), v(vdd), i(vsupb), v(vsrc)."""
    w = 2 * math.pi * F0
    vg = vin * np.sin(w * t)
    ig = vg / rin + cin * vin * w * np.cos(w * t)
    vd = vdd * np.ones_like(t)
    im = p_chain / vdd * np.ones_like(t)
    return np.column_stack([t, ga, vg, ig, im, vd,
                            -p_pump / vdd * np.ones_like(t), vdd * np.ones_like(t)])


def test_drive_params_known():
    t = uneven_times(14.9e-9, 25e-9)
    hi = drive_table(t, trapezoid(t, 0.53, 45e-12, 0, 1.8), 1.1, 4400.0, 0.57e-12, 0.044, 0.5e-3)
    lo = drive_table(t, trapezoid(t, 0.52, 45e-12, 0, 1.8), 1.0, 4000.0, 0.6e-12, 0.025, 0.5e-3)
    p, more = mf.drive_params(hi, lo, VDD)
    assert list(p) == ["duty_hi", "duty_lo", "edge", "kswing", "vin_pk", "rin", "cin",
                       "cdrv_hi", "cdrv_lo"]
    assert abs(p["duty_hi"] - 0.53) < 0.005 and abs(p["duty_lo"] - 0.52) < 0.005
    assert abs(p["edge"] / 45e-12 - 1) < 0.02
    assert abs(p["vin_pk"] / 1.1 - 1) < 1e-3
    assert abs(p["rin"] / 4400 - 1) < 0.01 and abs(p["cin"] / 0.57e-12 - 1) < 0.01
    assert abs(p["cdrv_hi"] / (0.0445 / (VDD ** 2 * F0)) - 1) < 1e-6
    assert abs(p["cdrv_lo"] / (0.0255 / (VDD ** 2 * F0)) - 1) < 1e-6


def test_drive_params_wrong_vdd_fails():
    t = uneven_times(14.9e-9, 25e-9)
    hi = drive_table(t, trapezoid(t, 0.53, 45e-12, 0, 1.8), 1.1, 4400.0, 0.57e-12, 0.044, 0.5e-3)
    with pytest.raises(mf.FitError):
        mf.drive_params(hi, hi, 1.62)


# --- bank --------------------------------------------------------------------------------------

@pytest.mark.parametrize("cmim,ron,cswoff", [(2.1e-12, 0.53, 2.97e-12), (1.5e-12, 1.3, 1.2e-12),
                                             (3.0e-12, 0.2, 6.0e-12)])
def test_bank_solve(cmim, ron, cswoff):
    z_hi, y_lo = mf.bank_model(F0, cmim, ron, cswoff)
    got = mf.solve_bank(z_hi, y_lo, F0)
    for g, want in zip(got, (cmim, ron, cswoff)):
        assert abs(g / want - 1) < 1e-6


def test_bank_params_from_tables():
    z_hi, y_lo = mf.bank_model(F0, 2.0e-12, 0.6, 2.8e-12)
    ih, il = -1 / z_hi, -y_lo           # i(vrf) at 1 V
    p = mf.bank_params(np.array([[F0, ih.real, ih.imag]]), np.array([[F0, il.real, il.imag]]))
    assert list(p) == ["cmim", "ron", "cswoff"]
    assert abs(p["cmim"] / 2.0e-12 - 1) < 1e-6 and abs(p["ron"] / 0.6 - 1) < 1e-6
    with pytest.raises(mf.FitError):      # not a capacitive bank
        mf.solve_bank(complex(0.5, 30.0), complex(0, 0.02), F0)


# --- tables and runs ---------------------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return str(path)


def test_read_table_good(tmp_path):
    p = write(tmp_path / "a.txt", " v-sweep v(a) v(b)\n 0 1 2\n 1 2 3\n")
    assert mf.read_table(p, 3, 2).shape == (2, 3)


@pytest.mark.parametrize("text", [
    " x v(a)\n 0 1\n 1 abc\n",            # garbled number
    " x v(a)\n 0 1\n 1\n",                # short row
    " x v(a)\n 0 1\n",                    # too few rows
    " x v(a) v(b)\n 0 1 2\n 1 2 3\n",     # other width
    " x v(a)\n 0 1\n 1 nan\n",            # not finite
    "",                                   # empty
])
def test_read_table_bad(tmp_path, text):
    p = write(tmp_path / "a.txt", text)
    with pytest.raises(mf.FitError):
        mf.read_table(p, 2, 2)


def test_read_table_missing(tmp_path):
    with pytest.raises(mf.FitError):
        mf.read_table(str(tmp_path / "none.txt"), 2, 1)


def test_deck_text_sets_vcg():
    text = "* t\n.include fit_cells.spice\n.param vcg=2.4\nv1 a 0 {vcg}\n"
    assert ".param vcg=2.25\n" in mf.deck_text(text, 2.25)
    with pytest.raises(mf.FitError):
        mf.deck_text("* t\nv1 a 0 1\n", 2.4)
    for name in mf.DECKS:                 # each project deck holds one such line
        with open(os.path.join(ROOT, "model", name + ".sp")) as f:
            mf.deck_text(f.read(), 2.4)


def test_deck_text_sets_losel_only_when_asked():
    text = "* t\n.param vcg=2.4\n.param losel=0\n.param iscale={0.4 - 0.3*losel}\n"
    out = mf.deck_text(text, 1.45, losel=1)
    assert ".param vcg=1.45\n" in out and ".param losel=1\n" in out
    assert ".param iscale={0.4 - 0.3*losel}" in out
    assert ".param losel=0\n" in mf.deck_text(text, 1.45)
    with pytest.raises(mf.FitError, match="losel"):
        mf.deck_text("* t\n.param vcg=2.4\n", 1.45, losel=1)
    with open(os.path.join(ROOT, "model", "fit_switch.sp")) as f:
        mf.deck_text(f.read(), 1.45, losel=1)   # the switch's deck has its one line


def test_param_lines():
    lines = mf.param_lines({"ron_a": 2.08, "cj0": 1.6e-11})
    assert lines == [".param m_ron_a = 2.08", ".param m_cj0 = 1.6e-11"]


def fake_ngspice(tmp_path, monkeypatch, body):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")


def cells_files(tmp_path):
    h = write(tmp_path / "header.spice", "* header\n")
    n = write(tmp_path / "cells.spice", "* cells\n")
    return h, n


def test_block_params_fails_on_ngspice_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: unknown subckt'; exit 0")
    h, n = cells_files(tmp_path)
    with pytest.raises(mf.FitError, match="reported: Error: unknown subckt"):
        mf.block_params(h, n, str(tmp_path / "work"), VDD, 2.4, ROOT)


def test_block_params_fails_on_ngspice_exit(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 1")
    h, n = cells_files(tmp_path)
    with pytest.raises(mf.FitError, match="exited"):
        mf.block_params(h, n, str(tmp_path / "work"), VDD, 2.4, ROOT)


def test_block_params_fails_on_missing_tables(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 0")     # runs, writes nothing
    h, n = cells_files(tmp_path)
    with pytest.raises(mf.FitError, match="missing table"):
        mf.block_params(h, n, str(tmp_path / "work"), VDD, 2.4, ROOT)


def test_low_switch_params_fails_on_missing_tables(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 0")     # runs, writes nothing
    h, n = cells_files(tmp_path)
    with pytest.raises(mf.FitError, match="missing table"):
        mf.low_switch_params(h, n, str(tmp_path / "work"), VDD, 1.45, ROOT)
    # the deck it ran is the switch's, in the low range's mode at the low range's vcg
    text = (tmp_path / "work" / "fit_switch.sp").read_text()
    assert ".param losel=1\n" in text and ".param vcg=1.45\n" in text


def test_block_params_missing_header(tmp_path):
    with pytest.raises(mf.FitError):
        mf.block_params(str(tmp_path / "none"), str(tmp_path / "none2"), str(tmp_path / "w"),
                        VDD, 2.4, ROOT)
