"""Tests of radlet.loop: phase margin on synthetic loop-gain tables with known answers, the
double-injection formula, the Rf break of radlet_ibuf's text, and failing inputs."""
import os

import numpy as np
import pytest

from radlet import loop

F = np.logspace(3, 11, 801)


def two_pole(a0, p1, p2, sign=1.0):
    s = 1j * F
    return sign * a0 / ((1 + s / p1) * (1 + s / p2))


def exact_pm(a0, p1, p2):
    # unity crossing of a0/((1+jf/p1)(1+jf/p2)) found by bisection on |T| = 1
    lo, hi = p1, a0 * p1 * 10
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        m = a0 / abs((1 + 1j * mid / p1) * (1 + 1j * mid / p2))
        lo, hi = (mid, hi) if m > 1 else (lo, mid)
    fc = np.sqrt(lo * hi)
    return 180 - np.degrees(np.arctan(fc / p1) + np.arctan(fc / p2)), fc


@pytest.mark.parametrize("a0,p1,p2", [(13, 1e7, 1e9), (10, 1e7, 1e8), (100, 1e6, 1e8)])
def test_two_pole_margin(a0, p1, p2):
    want, fc_want = exact_pm(a0, p1, p2)
    pm, fc = loop.phase_margin(F, two_pole(a0, p1, p2))
    assert abs(pm - want) < 0.5
    assert abs(fc / fc_want - 1) < 0.02


def test_low_margin_not_confused_with_high():
    # 100/((1+s/1e6)(1+s/1e7)) has about 18 deg; twice the gain would give about 13 deg and
    # a phase read from -180 instead of 0 would give about 162 deg
    pm, _ = loop.phase_margin(F, two_pole(100, 1e6, 1e7))
    want, _ = exact_pm(100, 1e6, 1e7)
    pm2, _ = loop.phase_margin(F, two_pole(200, 1e6, 1e7))
    assert 15 < want < 22 and abs(pm - want) < 0.5
    assert pm2 < pm - 3


def test_positive_feedback_fails():
    with pytest.raises(loop.LoopError):
        loop.phase_margin(F, two_pole(13, 1e7, 1e9, sign=-1.0))


def test_no_crossing_fails():
    with pytest.raises(loop.LoopError):
        loop.phase_margin(F, two_pole(0.5, 1e7, 1e9))
    with pytest.raises(loop.LoopError):
        loop.phase_margin(F[:100], two_pole(1e6, 1e7, 1e9)[:100])


def test_garbled_tables_fail():
    t = two_pole(13, 1e7, 1e9)
    with pytest.raises(loop.LoopError):
        loop.phase_margin(F[::-1], t)
    bad = t.copy()
    bad[5] = np.nan
    with pytest.raises(loop.LoopError):
        loop.phase_margin(F, bad)
    with pytest.raises(loop.LoopError):
        loop.phase_margin(F[:2], t[:2])


def test_double_injection_recovers_loop_gain():
    # Break between a return side (Thevenin -K*vg behind Zr) and a forward side Zg:
    # T = K*Zg/(Zg+Zr), Tv = K + Zr/Zg, Ti = (1+K)*Zg/Zr.
    s = 1j * F
    k = 13 / (1 + s / 1e9)
    zr = 1e4 + 0 * s
    zg = 1 / (s * 2 * np.pi * 1e-12)
    t = k * zg / (zg + zr)
    got = loop.loop_gain(k + zr / zg, (1 + k) * zg / zr)
    assert np.allclose(got, t, rtol=1e-9)


def test_read_table(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text(" frequency v(g) v(g)\n 1e3 1.0 0.0\n 1e4 1.0 0.0\n 1e5 0.5 -0.5\n")
    assert loop.read_table(str(p), 3).shape == (3, 3)
    p.write_text(" frequency v(g) v(g)\n 1e3 1.0 oops\n 1e4 1.0 0.0\n 1e5 0.5 -0.5\n")
    with pytest.raises(loop.LoopError):
        loop.read_table(str(p), 3)
    p.write_text(" frequency v(g) v(g)\n 1e3 1.0\n 1e4 1.0 0.0\n 1e5 0.5 -0.5\n")
    with pytest.raises(loop.LoopError):
        loop.read_table(str(p), 3)
    with pytest.raises(loop.LoopError):
        loop.read_table(str(tmp_path / "missing.txt"), 3)


IBUF = """.subckt radlet_ibuf in out vdd vss
xcc in g sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrf out g vss sky130_fd_pr__res_high_po w=1 l=30
xmn out g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=3
xmp out g vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=2
.ends radlet_ibuf
"""


def test_broken_ibuf_opens_rf_at_gate():
    text = loop.broken_ibuf(IBUF)
    assert text.startswith(".subckt radlet_ibuf_lb in out vdd vss gbrk rbrk")
    assert "xrf out rbrk vss sky130_fd_pr__res_high_po" in text
    assert "xcc in gbrk " in text and "xmn out gbrk vss" in text
    assert " g " not in text


def test_broken_ibuf_missing_or_ambiguous_fails():
    with pytest.raises(loop.LoopError):
        loop.broken_ibuf(IBUF.replace("radlet_ibuf", "other_cell"))
    with pytest.raises(loop.LoopError):
        loop.broken_ibuf(IBUF.replace("xrf out g vss", "xrf out2 g vss"))


def test_main_fails_without_environment(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(k, raising=False)
    assert loop.main() != 0


def test_main_fails_on_missing_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main() != 0


def test_deck_is_a_plain_file_that_takes_the_broken_buffer():
    deck = open(loop.DECK).read()
    assert f".include {loop.CELLS}" in deck
    assert "radlet_ibuf_lb" in deck and deck.rstrip().endswith(".end")
    text = loop.cells_text("/h.spice", "/n.spice", "/root", loop.broken_ibuf(IBUF))
    assert ".include /h.spice" in text and ".include /n.spice" in text
    assert ".include /root/cells/radlet_pa.spice" in text
    assert ".subckt radlet_ibuf_lb in out vdd vss gbrk rbrk" in text
