"""Tests of radlet.measure on short synthetic wrdata files written to a temporary folder.

Each run is a carrier of known amplitude on a non-uniform time axis (steps T/100 on average,
jittered by +-50% with a fixed seed), the drive ramped up over 2 ns and, in range runs, down over
2 ns before a tail. The library functions and the command line (a subprocess) are both tested.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from radlet import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F0 = 2.4e9
T = 1.0 / F0
VDD = 1.8
VS_PEAK = math.sqrt(8 * 50 * 1e-3)      # open-circuit source peak for 0 dBm available


# Loss columns of the synthetic pa run: name -> (DC, sine amplitude, phase in rad). The mean of a
# product of two such columns over whole periods is dc1 dc2 + a1 a2 cos(p1 - p2) / 2.
LOSS = {
    "i(l.xdut.xlfeed.lcoil)": (0.17, 0.15, -0.4),
    "v(xdut.d)": (1.70, 2.50, -2.0),
    "v(xdut.x)": (0.0, 2.80, -1.7),
    "i(l.xdut.xls.lcoil)": (0.0, 0.12, -1.1),
    "v(xdut.xsw.mid)": (0.60, 0.50, -2.2),
    "i_csh": (0.0, 0.05, -2.0 + math.pi / 2),
    "v(xdut.gin)": (0.0, 0.30, 0.2),
    "i(l.xdut.xlin.lcoil)": (0.0, 0.004, 0.5),
    # currents that parts take from vdd (split of loss_vdd_cells_mw)
    "i_vdd_ibuf": (0.0006, 0.001, 0.9),
    "i_vdd_pre": (0.008, 0.02, 0.1),
    "i_vdd_bias": (0.0005, 0.01, 1.0),
    "i_vdd_rest": (0.0007, 0.05, -2.5),
}


TURN_ON = 1.0          # phase (rad) of the synthetic CS turn-on


def product_mean(*terms):
    """Mean of the product of two (dc, amp, phase) columns over whole periods."""
    (d1, a1, p1), (d2, a2, p2) = terms
    return d1 * d2 + a1 * a2 * math.cos(p1 - p2) / 2


def envelope(t, stop=None, ramp=2e-9):
    """Drive envelope: up over `ramp` from 0, and down over `ramp` from `stop` if given."""
    env = np.clip(t / ramp, 0.0, 1.0)
    if stop is not None:
        env = env * np.clip((stop + ramp - t) / ramp, 0.0, 1.0)
    return env


def make_run(pout_w=0.1, idc_a=0.2, t_stop=80e-9, drive_stop=None, tau=None, rfin="match",
             seed=1, stress=False, swap=False, gates_on=False, spikes=None):
    """Columns of one synthetic run, as an ordered dict of name to array.

    pout_w: fundamental power in the 50 ohm load; idc_a: supply current (drawn from v(vs) = VDD);
    drive_stop: start of the 2 ns ramp-down; tau: the output amplitude settles as
    1 - 0.3 exp(-t/tau); rfin: 'match' (50 ohm), 'open', or a load resistance in ohm;
    spikes: {column: (time, value)}, each value set at the sample nearest its time.
    """
    rng = np.random.default_rng(seed)
    steps = (T / 100) * rng.uniform(0.5, 1.5, size=int(1.2 * t_stop / (T / 100)) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t_stop]
    t = np.append(t, t_stop)
    w = 2 * np.pi * F0
    env = envelope(t, drive_stop)
    settle = 1.0 if tau is None else 1.0 - 0.3 * np.exp(-t / tau)
    amp = math.sqrt(2 * 50 * pout_w) * env * settle
    vout = amp * np.sin(w * t + 0.7)
    iload = vout / 50.0
    isup = -(idc_a * env * settle ** 2) * (1 + 0.05 * np.sin(2 * w * t))
    vsrc = VS_PEAK * env * np.sin(w * t)
    if rfin == "match":
        vrfin = vsrc / 2
    elif rfin == "open":
        vrfin = vsrc.copy()
    else:
        vrfin = vsrc * rfin / (rfin + 50.0)
    vddi = VDD + 0.1 * isup + 0.02 * env * np.sin(w * t + 0.3)
    cols = {"time": t, "v(rfout)": vout,
            "i(vload)": isup if swap else iload,
            "v(vs)": np.full_like(t, VDD),
            "i(vsup)": iload if swap else isup,
            "v(src)": vsrc, "v(rfin)": vrfin, "v(vddi)": vddi}
    # Part-loss and turn-on columns: a DC term and one sine each (LOSS below), scaled by the
    # drive's envelope; ga crosses the window's mean vdd / 2 rising where w t = 1 (mod 2 pi).
    for name, (dc, amp, phase) in LOSS.items():
        cols[name] = dc + amp * env * np.sin(w * t + phase)
    cols["v(xdut.ga)"] = 0.5 * (VDD - 0.1 * idc_a) + 0.9 * env * np.sin(w * t - TURN_ON)
    if stress:
        gate = VDD * (np.sin(w * t) > 0) * (env > 0.05 if not gates_on else 1.0)
        cols["v(xdut.d)"] = 3.5 * VDD * env * np.clip(np.sin(w * t + 1.0), 0, None)
        cols["v(xdut.xsw.mid)"] = 1.2 * env * np.clip(np.sin(w * t + 1.0), 0, None)
        cols["v(xdut.gs)"] = gate
        cols["v(xdut.ga)"] = gate
        cols["v(xdut.gb)"] = gate
        # every node that measure.HV_PAIRS reads: vcg at 2.4 V, the bank's n1 at half of d, the
        # rest at 0 V, so that the CG's gate-to-drain |2.4 - d| is the largest difference
        for node in measure.hv_nodes():
            cols.setdefault(node, np.zeros_like(t))
        # vcg with a 40 mV peak-to-peak ripple at the carrier, at zero where d peaks; each
        # block's supply current 1 mA (overhead_low_mw: vdd times 4 mA)
        cols["v(xdut.vcg)"] = 2.4 + 0.02 * np.sin(w * t + 1.0 - math.pi / 2)
        for name in measure.OVERHEAD_COLUMNS:
            cols[name] = np.full_like(t, 1e-3)
        cols["v(xdut.xbank.n1)"] = 0.5 * cols["v(xdut.d)"]
        for column, (when, value) in (spikes or {}).items():
            cols[column] = cols[column].copy()
            cols[column][np.argmin(np.abs(t - when))] = value
    return cols


def write_run(folder, name, cols, drop=None):
    """Write columns as ngspice wrdata (header of names, then rows), leaving out `drop`."""
    names = [n for n in cols if n != drop]
    data = np.column_stack([cols[n] for n in names])
    path = os.path.join(folder, name)
    np.savetxt(path, data, fmt="%.9e", header=" ".join(names), comments="")
    return path


def make_range(folder, hi=None, lo=None):
    """Write range_hi.txt and range_lo.txt: 95 ns runs, drive stopping at 78 ns."""
    base = dict(t_stop=95e-9, drive_stop=78e-9, stress=True)
    write_run(folder, "range_hi.txt", make_run(**{**base, "pout_w": 0.1, **(hi or {})}))
    write_run(folder, "range_lo.txt",
              make_run(**{**base, "pout_w": 0.025, "idc_a": 0.09, "seed": 2, **(lo or {})}))


def run_cli(folder, *args):
    """Run the command line as signoff does; return (exit code, stdout, stderr)."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    proc = subprocess.run([sys.executable, "-m", "radlet.measure", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    return proc.returncode, proc.stdout, proc.stderr


def assert_failed(code, out, err, words):
    """Non-zero exit, no figure on stdout, one line on stderr that holds `words`."""
    assert code != 0
    assert "=" not in out and out == ""
    assert len(err.strip().splitlines()) == 1
    assert words.lower() in err.lower()


# --- pa: power, PAE, supply ------------------------------------------------------------------

def test_pout_pae_psupply_of_known_sine(tmp_path):
    write_run(tmp_path, "pa.txt", make_run(pout_w=0.1, idc_a=0.2))
    fig = measure.measure_pa(str(tmp_path))
    assert fig["pout_dbm"] == pytest.approx(20.0, abs=0.01)
    # supply current carries a 5% second harmonic, which adds no mean power
    assert fig["psupply_mw"] == pytest.approx(1e3 * VDD * 0.2, rel=1e-3)
    assert fig["pae_pct"] == pytest.approx(100 * (0.1 - 1e-3) / (VDD * 0.2), rel=2e-3)
    assert abs(fig["pout_drift_db"]) < 0.005 and abs(fig["pdc_drift_pct"]) < 0.05
    # v(vddi) ripple: 20 mV at f0 plus 0.1 ohm times the supply current's 10 mA second harmonic
    x = np.linspace(0, 2 * np.pi, 100001)
    ripple = np.max(np.abs(20.0 * np.sin(x + 0.3) - 1.0 * np.sin(2 * x)))
    assert fig["vdd_ripple_mv"] == pytest.approx(ripple, rel=2e-3)
    assert list(fig) == ["pout_dbm", "pae_pct", "psupply_mw", "s11_db", "vdd_ripple_mv",
                         "pdc_drift_pct", "pout_drift_db", "loss_lead_mw", "loss_feed_mw",
                         "loss_series_mw", "loss_lin_mw", "loss_bank_mw", "loss_cs_mw",
                         "loss_cg_mw", "loss_vdd_cells_mw", "balance_pct", "vd_turnon_v",
                         "vmid_turnon_v", "loss_drivers_mw", "loss_ibuf_mw", "loss_drv_pre_mw",
                         "loss_drv_last_mw", "loss_bias_mw", "loss_vdd_rest_mw"]


def expected_losses(pout_w=0.1, idc_a=0.2):
    """Each part's loss in mW, worked by hand from the columns of make_run (settled, env = 1)."""
    L = LOSS
    feed, vd, vx, ls = (L["i(l.xdut.xlfeed.lcoil)"], L["v(xdut.d)"], L["v(xdut.x)"],
                        L["i(l.xdut.xls.lcoil)"])
    mid, csh, gin, lin = (L["v(xdut.xsw.mid)"], L["i_csh"], L["v(xdut.gin)"],
                          L["i(l.xdut.xlin.lcoil)"])
    vout = (0.0, math.sqrt(2 * 50 * pout_w), 0.7)
    iload = (0.0, vout[1] / 50, 0.7)
    vddi = (VDD - 0.1 * idc_a, 0.02, 0.3)     # its 2f term from the supply current drops out
    rfin = (0.0, VS_PEAK / 2, 0.0)            # matched input: v(rfin) = v(src) / 2
    i_in = (0.0, VS_PEAK / 100, 0.0)
    # the lead: 0.1 ohm times the supply current, whose 5% second harmonic adds 0.05^2 / 2
    lead = 0.1 * idc_a ** 2 * (1 + 0.05 ** 2 / 2)
    feed_loss = product_mean(vddi, feed) - product_mean(vd, feed)
    series = product_mean(vx, ls) - product_mean(vout, ls)
    lin_loss = product_mean(rfin, lin) - product_mean(gin, lin)
    bank = product_mean(vout, ls) - product_mean(vout, iload)
    p_sw = product_mean(vd, feed) - product_mean(vx, ls)
    cs = product_mean(mid, feed) - product_mean(mid, ls) - product_mean(mid, csh)
    cells = VDD * idc_a - lead - product_mean(vddi, feed) + product_mean(gin, lin)
    losses = {"loss_lead_mw": lead, "loss_feed_mw": feed_loss, "loss_series_mw": series,
              "loss_lin_mw": lin_loss, "loss_bank_mw": bank, "loss_cs_mw": cs,
              "loss_cg_mw": p_sw - cs, "loss_vdd_cells_mw": cells}
    pdc, pin = VDD * idc_a, product_mean(rfin, i_in)
    balance = 100 * (pout_w + sum(losses.values()) - pdc - pin) / (pdc + pin)
    return {k: 1e3 * v for k, v in losses.items()}, balance


def test_part_losses_of_known_waveforms(tmp_path):
    write_run(tmp_path, "pa.txt", make_run(pout_w=0.1, idc_a=0.2))
    fig = measure.measure_pa(str(tmp_path))
    losses, balance = expected_losses(0.1, 0.2)
    for name, value in losses.items():
        assert fig[name] == pytest.approx(value, rel=2e-3, abs=2e-3), name
    assert fig["balance_pct"] == pytest.approx(balance, abs=0.05)   # linear interpolation: 0.02%
    # turn-on at w t = TURN_ON: d and mid there
    vd, mid = LOSS["v(xdut.d)"], LOSS["v(xdut.xsw.mid)"]
    assert fig["vd_turnon_v"] == pytest.approx(vd[0] + vd[1] * math.sin(TURN_ON + vd[2]),
                                               abs=2e-3)
    assert fig["vmid_turnon_v"] == pytest.approx(mid[0] + mid[1] * math.sin(TURN_ON + mid[2]),
                                                 abs=2e-3)


def test_part_losses_follow_the_current_sign(tmp_path):
    # A reversed feed-coil current must reverse the feed coil's loss, not leave it in place.
    cols = make_run()
    cols["i(l.xdut.xlfeed.lcoil)"] = -cols["i(l.xdut.xlfeed.lcoil)"]
    write_run(tmp_path, "pa.txt", cols)
    fig = measure.measure_pa(str(tmp_path))
    assert fig["loss_feed_mw"] == pytest.approx(-expected_losses()[0]["loss_feed_mw"], rel=2e-3)


def expected_vdd_split(pout_w=0.1, idc_a=0.2):
    """The split of loss_vdd_cells_mw in mW, worked by hand from the columns of make_run."""
    L = LOSS
    vddi = (VDD - 0.1 * idc_a, 0.02, 0.3)
    part = {name: 1e3 * product_mean(vddi, L["i_vdd_" + name]) for name in
            ("ibuf", "pre", "bias", "rest")}
    ibuf = part["ibuf"] + 1e3 * product_mean(L["v(xdut.gin)"], L["i(l.xdut.xlin.lcoil)"])
    cells = expected_losses(pout_w, idc_a)[0]["loss_vdd_cells_mw"]
    drivers = cells - part["bias"] - part["rest"]
    return {"loss_drivers_mw": drivers, "loss_ibuf_mw": ibuf, "loss_drv_pre_mw": part["pre"],
            "loss_drv_last_mw": drivers - ibuf - part["pre"], "loss_bias_mw": part["bias"],
            "loss_vdd_rest_mw": part["rest"]}


def test_vdd_split_of_known_waveforms(tmp_path):
    write_run(tmp_path, "pa.txt", make_run(pout_w=0.1, idc_a=0.2))
    fig = measure.measure_pa(str(tmp_path))
    expected = expected_vdd_split(0.1, 0.2)
    # hand figures: drivers 51.08, buffer 1.649, drv_pre 14.44, drv_last 34.99, bias 0.966,
    # rest 0.775 mW (rest: 1.78 V * 0.7 mA = 1.246 mW less 0.471 mW of the ripple's product
    # with its sine)
    for name, value in (("loss_drivers_mw", 51.08), ("loss_ibuf_mw", 1.649),
                        ("loss_drv_pre_mw", 14.44), ("loss_drv_last_mw", 34.99),
                        ("loss_bias_mw", 0.966), ("loss_vdd_rest_mw", 0.775)):
        assert expected[name] == pytest.approx(value, abs=0.01), name
    for name, value in expected.items():
        assert fig[name] == pytest.approx(value, rel=2e-3, abs=2e-3), name
    # the three parts tile loss_vdd_cells_mw, and the drivers' three parts tile the drivers
    assert (fig["loss_drivers_mw"] + fig["loss_bias_mw"] + fig["loss_vdd_rest_mw"]
            == pytest.approx(fig["loss_vdd_cells_mw"], abs=1e-9))
    assert (fig["loss_ibuf_mw"] + fig["loss_drv_pre_mw"] + fig["loss_drv_last_mw"]
            == pytest.approx(fig["loss_drivers_mw"], abs=1e-9))
    # the split adds nothing to the balance
    assert fig["balance_pct"] == pytest.approx(expected_losses(0.1, 0.2)[1], abs=0.05)


@pytest.mark.parametrize("column", ["i_vdd_ibuf", "i_vdd_pre", "i_vdd_bias", "i_vdd_rest"])
def test_vdd_split_follows_scale_and_sign(tmp_path, column):
    # A part's current doubled, or reversed, must double or reverse its figure, and the drivers'
    # remainder must move the other way by as much.
    names = {"i_vdd_ibuf": "loss_ibuf_mw", "i_vdd_pre": "loss_drv_pre_mw",
             "i_vdd_bias": "loss_bias_mw", "i_vdd_rest": "loss_vdd_rest_mw"}
    expected = expected_vdd_split()
    own = 1e3 * product_mean((VDD - 0.1 * 0.2, 0.02, 0.3), LOSS[column])
    for scale in (2.0, -1.0):
        cols = make_run()
        cols[column] = scale * cols[column]
        write_run(tmp_path, "pa.txt", cols)
        fig = measure.measure_pa(str(tmp_path))
        assert fig[names[column]] == pytest.approx(expected[names[column]] + (scale - 1) * own,
                                                   rel=2e-3, abs=2e-3)
        moved = "loss_drv_last_mw" if column in ("i_vdd_ibuf", "i_vdd_pre") else "loss_drivers_mw"
        assert fig[moved] == pytest.approx(expected[moved] - (scale - 1) * own, rel=2e-3,
                                           abs=2e-3)
        assert fig["loss_vdd_cells_mw"] == pytest.approx(expected_losses()[0]["loss_vdd_cells_mw"],
                                                         rel=2e-3)


@pytest.mark.parametrize("column", ["i_vdd_bias", "i_vdd_rest"])
def test_garbled_vdd_split_column(tmp_path, column):
    cols = make_run()
    path = write_run(tmp_path, "pa.txt", cols)
    index = list(cols).index(column)
    garble(path, 800, lambda line: " ".join(
        f if i != index else "4.2e-3e" for i, f in enumerate(line.split())) + "\n")
    with pytest.raises(measure.MeasureError, match=r"line 800: '4\.2e-3e' is not a number"):
        measure.measure_pa(str(tmp_path))
    assert_failed(*run_cli(tmp_path, "pa"), "is not a number")


def test_balance_of_a_consistent_network(tmp_path):
    # Columns that obey Kirchhoff's laws (the series coil carries the load current, 2 ohm of it,
    # the input coil the source's current): the bank takes nothing, the coil its I^2 R / 2, and
    # the parts with Pout add up to P_DC + P_in.
    cols = make_run(pout_w=0.1, idc_a=0.2)
    t = cols["time"]
    w = 2 * np.pi * F0
    env = envelope(t)
    i_feed = cols["i(l.xdut.xlfeed.lcoil)"]
    cols["v(xdut.d)"] = cols["v(vddi)"] - 0.3 * i_feed - 0.4 * env * np.cos(w * t - 0.4)
    i_ls = cols["i(vload)"]
    cols["i(l.xdut.xls.lcoil)"] = i_ls
    cols["v(xdut.x)"] = cols["v(rfout)"] + 2.0 * i_ls
    cols["i(l.xdut.xlin.lcoil)"] = (cols["v(src)"] - cols["v(rfin)"]) / 50
    write_run(tmp_path, "pa.txt", cols)
    fig = measure.measure_pa(str(tmp_path))
    assert fig["loss_bank_mw"] == pytest.approx(0.0, abs=1e-3)
    assert fig["loss_series_mw"] == pytest.approx(1e3 * 2.0 * 0.1 / 50, rel=2e-3)
    assert abs(fig["balance_pct"]) < 0.05


def test_gate_that_does_not_toggle_fails(tmp_path):
    cols = make_run()
    cols["v(xdut.ga)"] = np.zeros_like(cols["time"])
    write_run(tmp_path, "pa.txt", cols)
    with pytest.raises(measure.MeasureError, match="crosses .* rising 0 times"):
        measure.measure_pa(str(tmp_path))
    assert_failed(*run_cli(tmp_path, "pa"), "not once a period")


def test_half_power_is_3db_down(tmp_path):
    write_run(tmp_path, "pa.txt", make_run(pout_w=0.05, idc_a=0.2))
    assert measure.measure_pa(str(tmp_path))["pout_dbm"] == pytest.approx(16.9897, abs=0.01)


def test_cli_prints_only_figures(tmp_path):
    write_run(tmp_path, "pa.txt", make_run())
    code, out, err = run_cli(tmp_path, "pa")
    assert code == 0, err
    lines = out.strip().splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(measure.measure_pa(str(tmp_path)))
    pout = float(lines[0].split(" = ")[1])
    assert pout == pytest.approx(20.0, abs=0.01)


def test_cli_f0_argument(tmp_path):
    write_run(tmp_path, "pa.txt", make_run())
    code, out, err = run_cli(tmp_path, "pa", "--f0", "2.4e9")
    assert code == 0, err
    assert_failed(*run_cli(tmp_path, "pa", "--f0", "zero"), "usage")
    assert_failed(*run_cli(tmp_path, "pa", "--f0", "-1"), "positive")
    assert_failed(*run_cli(tmp_path, "amp"), "usage")


def test_column_names_are_case_insensitive_and_branch_alias(tmp_path):
    cols = make_run()
    renamed = {("V(RFOUT)" if k == "v(rfout)" else "vload#branch" if k == "i(vload)" else k): v
               for k, v in cols.items()}
    write_run(tmp_path, "pa.txt", renamed)
    assert measure.measure_pa(str(tmp_path))["pout_dbm"] == pytest.approx(20.0, abs=0.01)


# --- swapped supply and load -----------------------------------------------------------------

def test_swapped_supply_and_load_currents_fail(tmp_path):
    write_run(tmp_path, "pa.txt", make_run(swap=True))
    with pytest.raises(measure.MeasureError, match="swapped"):
        measure.measure_pa(str(tmp_path))
    assert_failed(*run_cli(tmp_path, "pa"), "swapped")


def test_reversed_load_ammeter_fails(tmp_path):
    cols = make_run()
    cols["i(vload)"] = -cols["i(vload)"]
    write_run(tmp_path, "pa.txt", cols)
    with pytest.raises(measure.MeasureError, match="disagrees"):
        measure.measure_pa(str(tmp_path))


def test_supply_sign_and_efficiency_checks():
    def wp(**kw):
        base = dict(pout_w=0.1, pout_v_w=0.1, pdc_w=0.3, iload_mean_a=0.0, iload_1_a=0.06,
                    isup_mean_a=-0.17, isup_1_a=0.01)
        return measure.WindowPower(**{**base, **kw})
    run = measure.Run("x.txt", np.zeros(2), {})
    measure.check_power(run, wp())
    with pytest.raises(measure.MeasureError, match="no power"):
        measure.check_power(run, wp(pdc_w=-0.3))
    with pytest.raises(measure.MeasureError, match="above 100%"):
        measure.check_power(run, wp(pdc_w=0.09))
    with pytest.raises(measure.MeasureError, match="DC-dominated"):
        measure.check_power(run, wp(isup_1_a=0.2))


def test_efficiency_above_100_percent_fails_on_cli(tmp_path):
    write_run(tmp_path, "pa.txt", make_run(pout_w=0.1, idc_a=0.05))
    assert_failed(*run_cli(tmp_path, "pa"), "efficiency above 100%")


# --- settle rule (R7) ------------------------------------------------------------------------

def test_50ns_settling_sine_fails_settle_rule(tmp_path):
    write_run(tmp_path, "pa.txt", make_run(tau=50e-9))
    with pytest.raises(measure.MeasureError, match=r"pa\.txt: not settled"):
        measure.measure_pa(str(tmp_path))
    assert_failed(*run_cli(tmp_path, "pa"), "not settled")


def test_fast_settling_sine_passes(tmp_path):
    write_run(tmp_path, "pa.txt", make_run(tau=3e-9))
    fig = measure.measure_pa(str(tmp_path))
    assert abs(fig["pout_drift_db"]) < 0.05


def test_settle_rule_applies_to_each_range_run(tmp_path):
    make_range(tmp_path, lo={"tau": 50e-9})
    with pytest.raises(measure.MeasureError, match=r"range_lo\.txt: not settled"):
        measure.measure_range(str(tmp_path))
    make_range(tmp_path, hi={"tau": 50e-9})
    assert_failed(*run_cli(tmp_path, "range"), "range_hi.txt: not settled")


def test_run_too_short_for_both_windows(tmp_path):
    write_run(tmp_path, "pa.txt", make_run(t_stop=30e-9))
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.measure_pa(str(tmp_path))
    assert_failed(*run_cli(tmp_path, "pa"), "too short")


def test_last_window_ends_before_drive_ramp_down(tmp_path):
    path = write_run(tmp_path, "range_hi.txt", make_run(t_stop=95e-9, drive_stop=78e-9))
    run = measure.read_wrdata(path)
    drive = measure.find_drive(run, F0)
    assert drive.stopped
    assert 78e-9 - T < drive.t_end <= 78e-9
    assert drive.t_off == pytest.approx(79e-9, abs=T / 2)


# --- range: powers, stress maxima, gates -----------------------------------------------------

def test_range_figures(tmp_path):
    make_range(tmp_path)
    fig = measure.measure_range(str(tmp_path))
    assert list(fig) == ["step_db", "pae_low_pct", "pae_high_pct", "pout_high_dbm",
                         "pout_low_dbm", "vdrain_peak_v", "vgd_hv_max_v", "vd_cs_max_v",
                         "gate_end_v", "vdd_ripple_mv", "overhead_low_mw", "vcg_low_v",
                         "vcg_low_dev_mv", "vcg_low_pp_mv"]
    assert fig["pout_high_dbm"] == pytest.approx(20.0, abs=0.01)
    assert fig["pout_low_dbm"] == pytest.approx(13.9794, abs=0.01)
    assert fig["step_db"] == pytest.approx(6.0206, abs=0.01)
    assert fig["pae_low_pct"] == pytest.approx(100 * 0.024 / (VDD * 0.09), rel=2e-3)
    assert fig["pae_high_pct"] == pytest.approx(100 * 0.099 / (VDD * 0.2), rel=2e-3)
    assert fig["vdrain_peak_v"] == pytest.approx(3.5 * VDD, rel=1e-3)
    assert fig["vd_cs_max_v"] == pytest.approx(1.2, rel=1e-3)
    assert fig["vgd_hv_max_v"] == pytest.approx(3.5 * VDD - 2.4, rel=1e-3)
    assert fig["gate_end_v"] == 0.0
    code, out, err = run_cli(tmp_path, "range")
    assert code == 0, err
    assert fig["overhead_low_mw"] == pytest.approx(1e3 * VDD * 4 * 1e-3, rel=0.02)
    assert fig["vcg_low_v"] == pytest.approx(2.4, abs=1e-3)
    assert fig["vcg_low_dev_mv"] == pytest.approx(0.0, abs=0.01)
    assert fig["vcg_low_pp_mv"] == pytest.approx(40.0, rel=1e-2)
    assert len(out.strip().splitlines()) == 14


STRESS = [("v(xdut.d)", "vdrain_peak_v", 7.1, 6.4),
          ("v(xdut.xsw.mid)", "vd_cs_max_v", 1.9, 1.5),
          ("v(xdut.xbank.n1)", "vgd_hv_max_v", 5.3, 4.6)]   # the bank's gate at 0 V: |0 - n1|


@pytest.mark.parametrize("column, figure, big, small", STRESS)
@pytest.mark.parametrize("high_larger", [True, False])
def test_stress_worst_of_both_ranges(tmp_path, column, figure, big, small, high_larger):
    first, second = (big, small) if high_larger else (small, big)
    make_range(tmp_path, hi={"spikes": {column: (40e-9, first)}},
               lo={"spikes": {column: (40e-9, second)}})
    assert measure.measure_range(str(tmp_path))[figure] == pytest.approx(abs(big))


@pytest.mark.parametrize("column, figure, big, small", STRESS)
@pytest.mark.parametrize("when", [1e-9, 88e-9])
def test_stress_at_turn_on_or_in_tail(tmp_path, column, figure, big, small, when):
    # 1 ns: turn-on, before any window; 88 ns: the tail after the drive stops at 78 ns
    make_range(tmp_path, lo={"spikes": {column: (when, big)}})
    assert measure.measure_range(str(tmp_path))[figure] == pytest.approx(abs(big))


def test_missing_hv_node_fails(tmp_path):
    make_range(tmp_path)
    cols = make_run(t_stop=95e-9, drive_stop=78e-9, stress=True)
    del cols["v(xdut.xbank.n1)"]
    write_run(tmp_path, "range_lo.txt", cols)
    with pytest.raises(measure.MeasureError, match=r"missing column v\(xdut.xbank.n1\)"):
        measure.measure_range(str(tmp_path))


def test_gates_still_on_after_drive_stop(tmp_path):
    make_range(tmp_path, lo={"gates_on": True})
    with pytest.raises(measure.MeasureError, match="gates still on after drive stop"):
        measure.measure_range(str(tmp_path))
    assert_failed(*run_cli(tmp_path, "range"), "gates still on after drive stop")


@pytest.mark.parametrize("column", ["v(xdut.gs)", "v(xdut.ga)", "v(xdut.gb)"])
def test_one_gate_port_still_on_fails(tmp_path, column):
    # each of the switch's three gate ports alone, held at 1 V through the run's last 4 ns
    make_range(tmp_path)
    cols = make_run(t_stop=95e-9, drive_stop=78e-9, stress=True, pout_w=0.025, idc_a=0.09, seed=2)
    cols[column] = np.where(cols["time"] > 91e-9, 1.0, cols[column])
    write_run(tmp_path, "range_lo.txt", cols)
    with pytest.raises(measure.MeasureError, match="gates still on after drive stop: 1 V"):
        measure.measure_range(str(tmp_path))


@pytest.mark.parametrize("column", ["v(xdut.gs)", "v(xdut.gb)"])
def test_missing_gate_column_fails(tmp_path, column):
    make_range(tmp_path)
    cols = make_run(t_stop=95e-9, drive_stop=78e-9, stress=True)
    del cols[column]
    write_run(tmp_path, "range_hi.txt", cols)
    with pytest.raises(measure.MeasureError, match="missing column"):
        measure.measure_range(str(tmp_path))


def test_range_drive_that_never_stops_fails(tmp_path):
    make_range(tmp_path, hi={"drive_stop": None})
    with pytest.raises(measure.MeasureError, match="never stops"):
        measure.measure_range(str(tmp_path))


# --- S11 -------------------------------------------------------------------------------------

@pytest.mark.parametrize("rfin, expected", [("open", 0.0),
                                            (100.0, 20 * math.log10(1 / 3)),
                                            (12.5, 20 * math.log10(0.6))])
def test_s11_of_known_reflection(tmp_path, rfin, expected):
    write_run(tmp_path, "pa.txt", make_run(rfin=rfin))
    assert measure.measure_pa(str(tmp_path))["s11_db"] == pytest.approx(expected, abs=0.01)


def test_s11_of_matched_input_is_very_low(tmp_path):
    write_run(tmp_path, "pa.txt", make_run(rfin="match"))
    assert measure.measure_pa(str(tmp_path))["s11_db"] < -60


# --- bad input -------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="pa.txt: file not found"):
        measure.measure_pa(str(tmp_path))
    assert_failed(*run_cli(tmp_path, "pa"), "file not found")
    write_run(tmp_path, "range_hi.txt", make_run(t_stop=95e-9, drive_stop=78e-9, stress=True))
    assert_failed(*run_cli(tmp_path, "range"), "range_lo.txt: file not found")


@pytest.mark.parametrize("column", ["i(vload)", "v(vddi)", "i(l.xdut.xlfeed.lcoil)",
                                    "i(l.xdut.xls.lcoil)", "i_csh", "v(xdut.xsw.mid)",
                                    "v(xdut.ga)", "i_vdd_ibuf", "i_vdd_pre", "i_vdd_bias",
                                    "i_vdd_rest"])
def test_missing_column_pa(tmp_path, column):
    write_run(tmp_path, "pa.txt", make_run(), drop=column)
    with pytest.raises(measure.MeasureError, match=rf"missing column {re.escape(column)}"):
        measure.measure_pa(str(tmp_path))
    assert_failed(*run_cli(tmp_path, "pa"), f"missing column {column}")


def test_missing_column_range(tmp_path):
    make_range(tmp_path)
    write_run(tmp_path, "range_hi.txt",
              make_run(t_stop=95e-9, drive_stop=78e-9, stress=True), drop="v(xdut.xsw.mid)")
    assert_failed(*run_cli(tmp_path, "range"), "range_hi.txt: missing column v(xdut.xsw.mid)")


def garble(path, lineno, edit):
    """Replace line `lineno` (1-based) of a file by edit(line)."""
    with open(path) as handle:
        lines = handle.readlines()
    lines[lineno - 1] = edit(lines[lineno - 1])
    with open(path, "w") as handle:
        handle.writelines(lines)


def test_non_numeric_value(tmp_path):
    path = write_run(tmp_path, "pa.txt", make_run())
    garble(path, 500, lambda line: line.replace(line.split()[2], "1.2.3e-4", 1))
    with pytest.raises(measure.MeasureError, match=r"line 500: '1\.2\.3e-4' is not a number"):
        measure.measure_pa(str(tmp_path))
    assert_failed(*run_cli(tmp_path, "pa"), "is not a number")


def test_short_row(tmp_path):
    path = write_run(tmp_path, "pa.txt", make_run())
    width = len(make_run())
    garble(path, 700, lambda line: " ".join(line.split()[:-1]) + "\n")
    with pytest.raises(measure.MeasureError, match=f"line 700 has {width - 1} values"):
        measure.measure_pa(str(tmp_path))
    assert_failed(*run_cli(tmp_path, "pa"), f"line 700 has {width - 1} values")


def test_garbled_loss_column(tmp_path):
    # the last column (a loss column) garbled on one line
    path = write_run(tmp_path, "pa.txt", make_run())
    garble(path, 900, lambda line: " ".join(line.split()[:-1] + ["0.1x"]) + "\n")
    with pytest.raises(measure.MeasureError, match=r"line 900: '0\.1x' is not a number"):
        measure.measure_pa(str(tmp_path))


def test_non_finite_value_and_backward_time(tmp_path):
    path = write_run(tmp_path, "pa.txt", make_run())
    garble(path, 300, lambda line: line.replace(line.split()[1], "nan", 1))
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.measure_pa(str(tmp_path))
    path = write_run(tmp_path, "pa.txt", make_run())
    garble(path, 300, lambda line: "5e-9 " + " ".join(line.split()[1:]) + "\n")
    with pytest.raises(measure.MeasureError, match="time goes backwards"):
        measure.measure_pa(str(tmp_path))


def test_time_written_twice_is_kept_once(tmp_path):
    cols = make_run()
    path = write_run(tmp_path, "pa.txt", cols)
    with open(path) as handle:
        lines = handle.readlines()
    lines = [line.split()[0] + " " + line for line in lines]      # ngspice: wrdata time ...
    with open(path, "w") as handle:
        handle.writelines(lines)
    assert measure.measure_pa(str(tmp_path))["pout_dbm"] == pytest.approx(20.0, abs=0.01)
    garble(path, 1, lambda line: line.replace("time time", "time v(vddi)", 1))
    assert_failed(*run_cli(tmp_path, "pa"), "column v(vddi) appears twice")


def test_figures_print_without_exponent():
    text = measure.format_figures({"a_v": 4.4e-13, "b_db": -0.0000004, "c_mw": 356.0438})
    assert text == "a_v = 0.000000\nb_db = 0.000000\nc_mw = 356.043800\n"


def test_header_must_start_with_time(tmp_path):
    path = write_run(tmp_path, "pa.txt", make_run())
    garble(path, 1, lambda line: line.replace("time", "t", 1))
    assert_failed(*run_cli(tmp_path, "pa"), "not 'time'")


def test_signoff_dir_unset():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    proc = subprocess.run([sys.executable, "-m", "radlet.measure", "pa"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert_failed(proc.returncode, proc.stdout, proc.stderr, "SIGNOFF_DIR is not set")
