"""Tests of the model bench's own code (radlet/model.py) and the sweeps' (radlet/sweep.py).

No ngspice here: the deck edits, the figures of a synthetic settled run with a known answer, the
error of a pair of figures, and the failures (a deck without its parameter line, a missing
figure in ngspice's output, a fitted parameter missing, a run that is not settled).
"""
import math

import numpy as np
import pytest

from radlet import measure, model, sweep

F0 = 2.4e9


def test_set_param_replaces_the_one_line():
    text = "* deck\n.param f0 = 2.4e9\n.param losel = 0\nbsrc src 0 v = {f0}\n"
    out = model.set_param(model.set_param(text, "losel", 1), "f0", 2.3e9)
    assert ".param losel = 1\n" in out and ".param f0 = 2300000000.0\n" in out
    assert "bsrc src 0 v = {f0}" in out


def test_set_param_fails_without_the_line_or_with_two():
    with pytest.raises(model.ModelError):
        model.set_param("* deck\n.param f00 = 1\n", "f0", 2.4e9)
    with pytest.raises(model.ModelError):
        model.set_param(".param f0 = 1\n.param f0 = 2\n", "f0", 2.4e9)


def test_meas_value_reads_the_last_and_fails_when_missing():
    out = "vcg_v                =  2.41000e+00\nother = 3\nvcg_v = 2.43\n"
    assert model.meas_value(out, "vcg_v") == pytest.approx(2.43)
    with pytest.raises(model.ModelError):
        model.meas_value("vcg = 2.4\n", "vcg_v")


def test_display_scales_and_fails_on_a_missing_parameter():
    params = {name: 1.0 for name, _, _ in model.DISPLAY + model.DISPLAY_LO}
    params.update({"cj0": 2.5e-12, "edge": 45e-12, "duty_hi": 0.53})
    shown = model.display(params)
    assert shown["cj0_pf"] == pytest.approx(2.5)
    assert shown["edge_ps"] == pytest.approx(45.0)
    assert shown["duty_hi_pct"] == pytest.approx(53.0)
    params["cstep_lo"] = 6e-12
    assert model.display(params)["cstep_lo_pf"] == pytest.approx(6.0)
    for name in ("cswoff", "isat_lo"):
        with pytest.raises(model.ModelError, match=name):
            model.display({k: v for k, v in params.items() if k != name})


def write_run(path, vout_pk, isup, vdd=1.8, drift=0.0):
    """A settled PA run: 80 ns, output vout_pk into 50 ohm, supply isup, source matched."""
    t = np.arange(0.0, 80e-9, 2e-12)
    ramp = np.minimum(t / 2e-9, 1.0)
    src = 0.6325 * ramp * np.sin(2 * np.pi * F0 * t)
    vout = vout_pk * ramp * np.sin(2 * np.pi * F0 * t + 0.3) * (1 + drift * t / 80e-9)
    cols = {"v(rfout)": vout, "i(vload)": vout / 50.0, "v(vs)": np.full_like(t, vdd),
            "i(vsup)": np.full_like(t, -isup), "v(src)": src, "v(rfin)": src / 2,
            "v(vddi)": np.full_like(t, vdd), "v(xdut.d)": 2.0 + 3.0 * np.sin(2 * np.pi * F0 * t)}
    with open(path, "w") as handle:
        handle.write("time " + " ".join(cols) + "\n")
        for k in range(len(t)):
            handle.write(f"{t[k]:.6e} " + " ".join(f"{c[k]:.8e}" for c in cols.values()) + "\n")


def test_point_figures_known_answer(tmp_path):
    path = tmp_path / "model.txt"
    write_run(path, vout_pk=3.0, isup=0.2)            # 90 mW out, 360 mW in
    fig = model.point_figures(str(path))
    assert fig.pout_dbm == pytest.approx(10 * math.log10(90.0), abs=0.01)
    assert fig.pae_pct == pytest.approx(100 * (0.090 - 0.001) / 0.360, rel=0.005)
    assert fig.pdc_mw == pytest.approx(360.0, rel=1e-3)
    assert fig.vdrain_peak_v == pytest.approx(5.0, abs=0.01)
    assert fig.s11_db < -40                            # rfin at half the open-circuit source


def test_point_figures_fails_when_not_settled_or_a_column_is_missing(tmp_path):
    path = tmp_path / "model.txt"
    write_run(path, vout_pk=3.0, isup=0.2, drift=0.5)  # Pout still rising
    with pytest.raises(measure.MeasureError):
        model.point_figures(str(path))
    text = path.read_text().replace("v(xdut.d)", "v(xdut.dd)")
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        model.point_figures(str(path))


def corner_fit(pout_t, pout_low_t):
    params = {name: 1.0 for name, _, _ in model.DISPLAY + model.DISPLAY_LO}
    return model.CornerFit(model.Point(pout_t, 35.0, 300.0, 5.0, -3.0), 2.4,
                           model.Point(pout_low_t, 22.0, 120.0, 3.5, -3.0), 1.45, params)


def test_figures_of_error_is_the_magnitude_in_both_orders():
    low = model.Point(14.0, 30.0, 100.0, 4.0, -3.0)
    for m, t in ((20.0, 20.5), (20.5, 20.0)):
        out = model.figures_of(corner_fit(t, 15.0), model.Point(m, 36.0, 300.0, 5.5, -3.0), low)
        assert out["pout_err_db"] == pytest.approx(0.5)
        assert out["step_db"] == pytest.approx(m - 14.0)


def test_figures_of_step_against_the_transistors():
    # transistors 20.2 and 14.9 dBm (step 5.3 dB), the model 20.4 and 15.4 (5.0 dB): 0.3 dB apart,
    # whichever side the model's step lies on
    for low_m, want in ((15.4, 0.3), (14.8, 0.3)):
        out = model.figures_of(corner_fit(20.2, 14.9), model.Point(20.4, 36.0, 300.0, 5.5, -3.0),
                               model.Point(low_m, 20.0, 100.0, 4.0, -3.0))
        assert out["step_t_db"] == pytest.approx(5.3)
        assert out["step_err_db"] == pytest.approx(want)
        assert out["pout_low_t_dbm"] == pytest.approx(14.9)
        assert out["vcg_low_v"] == pytest.approx(1.45) and out["vcg_v"] == pytest.approx(2.4)
    # every figure that the bench adds is printed
    for name in ("step_t_db", "step_err_db", "pout_low_t_dbm", "vcg_low_v", "isat_lo_a"):
        assert name in out


def test_model_point_refuses_a_low_range_without_its_set(tmp_path, monkeypatch):
    # the low range's run needs the switch's low-range set: without it, no run and an error
    monkeypatch.setattr(model, "run_ngspice", lambda *a, **k: (_ for _ in ()).throw(
        AssertionError("ran without the low range's set")))
    root = tmp_path / "root"
    (root / "build" / "model").mkdir(parents=True)
    (root / model.OSDI).write_text("")
    params = {name: 1.0 for name in model.model_fit.NAMES}
    with pytest.raises(model.ModelError, match="_lo"):
        model.model_point("h", "n", str(root), str(tmp_path / "m"), params, losel=1)


def test_header_at_sets_the_supply_and_fails_without_it():
    text = "* tt\n.include x.spice\n.param vdd=1.8\n.temp 27\n"
    assert ".param vdd=1.4\n" in sweep.header_at(text, 1.4)
    with pytest.raises(model.ModelError):
        sweep.header_at("* tt\n.temp 27\n", 1.4)


def test_sweep_points_cover_both_ranges_and_three_transistor_points():
    pts = sweep.points("amam", 1.8)
    model_pts = [p for p in pts if p[0] == "model"]
    trans = [p for p in pts if p[0] == "transistor"]
    assert {p[2] for p in model_pts} >= {1.2, 2.0} and len(model_pts) == 18
    assert len(trans) == 8 and {p[1] for p in trans} == {"high", "low"}
    freq = sweep.points("freq", 1.8)
    assert min(p[3] for p in freq) <= 2.3e9 and max(p[3] for p in freq) >= 2.5e9
    assert all(p[2] == 1.8 for p in freq)


def test_worst_error_over_matching_points_only():
    rows = [
        {"kind": "model", "range": "high", "vdd_v": "1.800", "f_ghz": "2.4000", "pout_dbm": "20.0", "status": "ok"},
        {"kind": "transistor", "range": "high", "vdd_v": "1.800", "f_ghz": "2.4000", "pout_dbm": "20.4", "status": "ok"},
        {"kind": "model", "range": "low", "vdd_v": "1.800", "f_ghz": "2.4000", "pout_dbm": "18.0", "status": "ok"},
        {"kind": "transistor", "range": "low", "vdd_v": "1.800", "f_ghz": "2.4000", "pout_dbm": "", "status": "not settled"},
    ]
    assert sweep.worst_error(rows) == pytest.approx(0.4)
    assert math.isnan(sweep.worst_error(rows[2:]))


def test_signoff_env_reads_and_fails():
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "w", "SIGNOFF_VDD": "1.62"}
    assert model.signoff_env(env) == ("h", "n", "w", 1.62)
    with pytest.raises(model.ModelError):
        model.signoff_env(dict(env, SIGNOFF_VDD="x"))
    with pytest.raises(model.ModelError):
        model.signoff_env({k: v for k, v in env.items() if k != "SIGNOFF_NETLIST"})


def test_run_point_reuses_a_known_point_without_a_run(tmp_path, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("a known point was run again")
    monkeypatch.setattr(sweep, "transistor_point", no_run)
    known = {("transistor", "high", 1.8, 2.4e9): model.Point(20.28, 35.47, 298.0, 4.43, -3.33)}
    row = sweep.run_point(("transistor", "high", 1.8, 2.4e9), "", "n", "r", str(tmp_path), {},
                          known)
    assert row["status"] == "ok" and row["pout_dbm"] == "20.280" and row["s11_db"] == "-3.33"
    # a point not known is run (here: the stand-in, whose failure becomes the row's status)
    monkeypatch.setattr(sweep, "transistor_point",
                        lambda *a, **k: (_ for _ in ()).throw(model.ModelError("ran")))
    row = sweep.run_point(("transistor", "low", 1.8, 2.4e9), ".param vdd=1.8\n", "n", "r",
                          str(tmp_path), {}, known)
    assert row["status"] == "ran"
