"""Tests of the behavioural model model/radlet_pa.va: compiled by OpenVAF into a temporary folder,
then each device in a small ngspice deck with a known answer.

  radlet_sw_va    gates at 1.8 V and 1 A DC into d: V(d) = I (ron_cg + ron_a ron_b / (ron_a + ron_b)),
                  and I (ron_cg + ron_a) with half a alone;
                  gates at 0 V, C at d from a .ac at five biases (4, 1.8, 1.3 and 1.1 V, and
                  -0.5 V where C is held at C(0)) against cfix + cj0 / (1 + V/vj)^mj
                  + cstep/2 (1 - tanh((V - vstep)/vsw))
  radlet_drv_va   a sine of amplitude vin_pk at gin: the gates' on-duty (time above V(vdd)/2)
                  in both ranges and their 20-80% rising edge in the high range; gb held low in the low range;
                  the supply current and the input admittance
  radlet_bank_va  series C and R at 2.4 GHz in both ranges

The model PA (model/radlet_pa_model.spice) must set every device parameter, by name, from its
.param m_<name>. A missing compiler, a failed compile, an ngspice error, a parameter the device
does not know, or a missing OSDI library fails.
"""
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from radlet import measure
from radlet import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VA = os.path.join(ROOT, "model", "radlet_pa.va")
F0 = 2.4e9
VDD = 1.8


class DeckError(Exception):
    pass


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """The model compiled into a fresh folder; a missing openvaf or a failed compile fails."""
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH; the behavioural model cannot be compiled")
    out = tmp_path_factory.mktemp("osdi") / "radlet_pa.osdi"
    proc = subprocess.run(["openvaf", VA, "-o", str(out)], capture_output=True, text=True)
    if proc.returncode != 0 or not out.is_file() or out.stat().st_size == 0:
        pytest.fail(f"openvaf failed ({proc.returncode}): {proc.stdout}{proc.stderr}")
    return str(out)


def run_deck(folder, osdi_path, body):
    """Run `body` (elements and a .control section) in `folder` with the OSDI library loaded.

    Returns {name: value} of the lines 'RESULT name value' that the deck echoes. Raises DeckError
    on a non-zero exit or an error line in ngspice's output; a model parameter that the device
    does not know (which ngspice only warns of, and ignores) counts as an error.
    """
    folder = str(folder)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as f:
        f.write(f"* radlet_pa.va test deck\n.control\npre_osdi {osdi_path}\n.endc\n{body}\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=folder)
    try:
        log = spice.run("deck.sp", folder, timeout=300, env=env)
    except spice.SpiceError as exc:
        raise DeckError(str(exc)) from None
    results = {}
    for ln in log.splitlines():
        fields = ln.split()
        if len(fields) == 3 and fields[0] == "RESULT":
            results[fields[1]] = float(fields[2])
    return results


# --- switch -----------------------------------------------------------------------------------

SW = dict(ron_a=2.0, ron_b=3.0, ron_cg=0.5, vth=0.6, vgw=0.05, vgon=1.8, isat=100.0, alpha=1.3, cfix=2.1e-12, cj0=2.5e-12, vj=0.8, mj=0.45,
          cstep=11e-12, vstep=1.3, vsw=0.2)


def sw_model():
    return ".model sw radlet_sw_va " + " ".join(f"{k}={v}" for k, v in SW.items())


def c_formula(v):
    v = max(v, 0.0)
    return (SW["cfix"] + SW["cj0"] / (1 + v / SW["vj"]) ** SW["mj"]
            + SW["cstep"] * 0.5 * (1 - math.tanh((v - SW["vstep"]) / SW["vsw"])))


def test_switch_on_resistance(osdi, tmp_path):
    body = f"""{sw_model()}
vg g 0 {VDD}
idc 0 d dc 1
nsw d g g 0 sw
.control
op
echo "RESULT vd $&v(d)"
.endc"""
    vd = run_deck(tmp_path, osdi, body)["vd"]
    want = 1.0 * (SW["ron_cg"] + SW["ron_a"] * SW["ron_b"] / (SW["ron_a"] + SW["ron_b"]))
    assert abs(vd / want - 1) < 0.01, (vd, want)


def test_switch_half_a_alone(osdi, tmp_path):
    # gb low: only half a conducts, so V = I (ron_cg + ron_a) (catches a swapped or shared gate)
    body = f"""{sw_model()}
vga ga 0 {VDD}
vgb gb 0 0
idc 0 d dc 1
nsw d ga gb 0 sw
.control
op
echo "RESULT vd $&v(d)"
.endc"""
    vd = run_deck(tmp_path, osdi, body)["vd"]
    assert abs(vd / (SW["ron_cg"] + SW["ron_a"]) - 1) < 0.01, vd


def test_switch_saturated_current(osdi, tmp_path):
    # isat 0.4 A a half: with both gates at vgon and 6 V at d the current is near 2 isat
    # (I_lin = 6 V / 1.7 ohm = 3.5 A, so I = 3.5 * 0.8 / sqrt(0.8^2 + 3.5^2) = 0.78 A)
    body = f"""{sw_model().replace("isat=100.0", "isat=0.4")}
vg g 0 {VDD}
vd d 0 6
nsw d g g 0 sw
.control
op
echo "RESULT id $&i(vd)"
.endc"""
    ilin = 6.0 / (SW["ron_cg"] + SW["ron_a"] * SW["ron_b"] / (SW["ron_a"] + SW["ron_b"]))
    want = ilin * 0.8 / math.sqrt(0.8 ** 2 + ilin ** 2)
    got = -run_deck(tmp_path, osdi, body)["id"]
    assert abs(got / want - 1) < 0.01, (got, want)


def test_switch_drain_capacitance(osdi, tmp_path):
    # 1.3 V is the middle of the step, 1.1 V on its slope, 4 V and 1.8 V past it, -0.5 V below 0
    biases = (("c4v", 4.0), ("c1v8", 1.8), ("c1v3", 1.3), ("c1v1", 1.1), ("cneg", -0.5))
    lines = [sw_model(), "vg g 0 0"]
    for i, (_, v) in enumerate(biases):
        lines += [f"vd{i} d{i} 0 dc {v} ac 1", f"nsw{i} d{i} g g 0 sw"]
    lines += [".control", f"ac lin 1 {F0} {F0}"]
    for i, (name, _) in enumerate(biases):
        lines += [f"let {name} = -imag(i(vd{i}))/(2*pi*{F0})", f'echo "RESULT {name} $&{name}"']
    lines += [".endc"]
    got = run_deck(tmp_path, osdi, "\n".join(lines))
    for name, v in biases:
        want = c_formula(v)
        assert abs(got[name] / want - 1) < 0.01, (name, got[name], want)


# --- driver -----------------------------------------------------------------------------------

DRV = dict(f0=F0, vin_pk=0.5, duty_hi=0.45, duty_lo=0.30, edge=40e-12, kswing=1.0, rin=800.0,
           cin=0.4e-12, cdrv_hi=5e-12, cdrv_lo=3e-12)


def drv_model():
    return ".model drv radlet_drv_va " + " ".join(f"{k}={v}" for k, v in DRV.items())


@pytest.fixture(scope="module")
def drive_run(osdi, tmp_path_factory):
    """Both ranges driven by one sine of amplitude vin_pk; the gates' waveforms."""
    folder = tmp_path_factory.mktemp("drive")
    body = f"""{drv_model()}
vdd vdd 0 {VDD}
vin gin 0 sin(0 {DRV['vin_pk']} {F0})
vlo0 lo0 0 0
vlo1 lo1 0 {VDD}
nhi gin lo0 vdd ga0 gb0 0 drv
nlo gin lo1 vdd ga1 gb1 0 drv
.control
set wr_singlescale
set wr_vecnames
option numdgt = 10
tran 0.1p 2.5n 0 0.1p
wrdata drive.txt v(ga0) v(gb0) v(ga1) v(gb1)
.endc"""
    run_deck(folder, osdi, body)
    return measure.read_wrdata(os.path.join(str(folder), "drive.txt"))


def on_duty(run, name):
    # fraction of 4 whole periods (from the 2nd on) that the gate is above vdd/2
    period = 1 / F0
    grid = period + np.arange(4 * 20000) * (4 * period / 80000)
    return float(np.mean(np.interp(grid, run.time, run.col(name)) > VDD / 2))


def rise_2080(run, name):
    # 20-80% of kswing * vdd on the first rising edge after one period
    t, v = run.time, run.col(name)
    lo, hi = 0.2 * DRV["kswing"] * VDD, 0.8 * DRV["kswing"] * VDD

    def crossing(level, after):
        k = np.nonzero((t[:-1] >= after) & (v[:-1] < level) & (v[1:] >= level))[0][0]
        return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])

    t20 = crossing(lo, 1 / F0)
    return crossing(hi, t20) - t20


def test_driver_on_duty_high_range(drive_run):
    assert abs(on_duty(drive_run, "v(ga0)") - DRV["duty_hi"]) < 0.01
    assert abs(on_duty(drive_run, "v(gb0)") - DRV["duty_hi"]) < 0.01


def test_driver_on_duty_low_range(drive_run):
    assert abs(on_duty(drive_run, "v(ga1)") - DRV["duty_lo"]) < 0.01


def test_driver_edge(drive_run):
    # high range (on-duty 0.45): the width x_w linearises the sine at its threshold, which here
    # makes the edge about 2% long; at an on-duty of 0.30 it is about 5% long
    edge = rise_2080(drive_run, "v(ga0)")
    assert abs(edge / DRV["edge"] - 1) < 0.05, edge


def test_driver_holds_gb_low_in_low_range(drive_run):
    assert np.max(np.abs(drive_run.col("v(gb1)"))) < 1e-3


def test_driver_supply_current_and_input(osdi, tmp_path):
    body = f"""{drv_model()}
vdd vdd 0 {VDD}
vlo0 lo0 0 0
vlo1 lo1 0 {VDD}
vin0 gin0 0 dc 0 ac 1
vin1 gin1 0 dc 0 ac 1
nhi gin0 lo0 vdd ga0 gb0 0 drv
nlo gin1 lo1 vdd ga1 gb1 0 drv
.control
op
let isup = -i(vdd)
echo "RESULT isup $&isup"
ac lin 1 {F0} {F0}
let yin = -i(vin0)
let gin = real(yin)
let cin = imag(yin)/(2*pi*{F0})
echo "RESULT gin $&gin"
echo "RESULT cin $&cin"
.endc"""
    got = run_deck(tmp_path, osdi, body)
    want = (DRV["cdrv_hi"] + DRV["cdrv_lo"]) * F0 * VDD
    assert abs(got["isup"] / want - 1) < 0.01, got["isup"]
    assert abs(got["gin"] * DRV["rin"] - 1) < 0.01, got["gin"]
    assert abs(got["cin"] / DRV["cin"] - 1) < 0.01, got["cin"]


# --- bank -------------------------------------------------------------------------------------

BANK = dict(cmim=2.1e-12, ron=0.53, cswoff=3.0e-12)


def test_bank_both_ranges(osdi, tmp_path):
    body = f""".model bank radlet_bank_va cmim={BANK['cmim']} ron={BANK['ron']} cswoff={BANK['cswoff']}
vdd vdd 0 {VDD}
vlo0 lo0 0 0
vlo1 lo1 0 {VDD}
vr0 out0 0 dc 0 ac 1
vr1 out1 0 dc 0 ac 1
nhi out0 lo0 vdd 0 bank
nlo out1 lo1 vdd 0 bank
.control
ac lin 1 {F0} {F0}
let z0 = -1/i(vr0)
let r_on = real(z0)
let c_high = -1/(2*pi*{F0}*imag(z0))
let c_low = -imag(i(vr1))/(2*pi*{F0})
echo "RESULT r_on $&r_on"
echo "RESULT c_high $&c_high"
echo "RESULT c_low $&c_low"
.endc"""
    got = run_deck(tmp_path, osdi, body)
    w = 2 * np.pi * F0
    # high range: cmim in series with ron parallel to cswoff
    z = 1 / (1j * w * BANK["cmim"]) + 1 / (1 / BANK["ron"] + 1j * w * BANK["cswoff"])
    assert abs(got["r_on"] / z.real - 1) < 0.01, got["r_on"]
    assert abs(got["c_high"] / (-1 / (w * z.imag)) - 1) < 0.01, got["c_high"]
    series = 1 / (1 / BANK["cmim"] + 1 / BANK["cswoff"])
    assert abs(got["c_low"] / series - 1) < 0.01, got["c_low"]


# --- the model PA's parameter names ------------------------------------------------------------

MODEL_PA = os.path.join(ROOT, "model", "radlet_pa_model.spice")
NAMES = {"radlet_sw_va": set(SW), "radlet_drv_va": set(DRV), "radlet_bank_va": set(BANK)}


def model_cards(text):
    """The .model cards of a netlist, continuation lines joined: [(name, type, {param: value})]."""
    joined = re.sub(r"\n\+", " ", text)
    cards = []
    for line in joined.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".model":
            params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(fields[3:])))
            cards.append((fields[1], fields[2], params))
    return cards


def test_model_pa_names_every_parameter(osdi, tmp_path):
    # the model PA sets each device's parameters, all of them, from .params m_<name>, and the
    # devices know every name (ngspice would ignore an unknown one)
    with open(MODEL_PA) as f:
        cards = model_cards(f.read())
    assert sorted(kind for _, kind, _ in cards) == sorted(NAMES)
    values = {**SW, **DRV, **BANK}
    lines = [f"vdd vdd 0 {VDD}"]
    for i, (name, kind, params) in enumerate(cards):
        assert set(params) == NAMES[kind], (kind, sorted(params))
        for param, value in params.items():
            assert value == f"{{m_{param}}}", (kind, param, value)
        lines.append(f".model {name} {kind} " +
                     " ".join(f"{p}={values[p]}" for p in params))
        ports = {"radlet_sw_va": "d{i} vdd vdd 0", "radlet_drv_va": "0 0 vdd ga{i} gb{i} 0",
                 "radlet_bank_va": "vdd 0 vdd 0"}[kind].format(i=i)
        lines.append(f"n{i} {ports} {name}")
        if kind == "radlet_sw_va":
            lines.append(f"r{i} vdd d{i} 1")
    lines += [".control", "op", 'echo "RESULT done 1"', ".endc"]
    assert run_deck(tmp_path, osdi, "\n".join(lines))["done"] == 1


# --- failures ---------------------------------------------------------------------------------

def test_missing_osdi_fails(tmp_path):
    body = f"""{sw_model()}
vg g 0 {VDD}
idc 0 d dc 1
nsw d g g 0 sw
.control
op
echo "RESULT vd $&v(d)"
.endc"""
    with pytest.raises(DeckError):
        run_deck(tmp_path, str(tmp_path / "absent.osdi"), body)
