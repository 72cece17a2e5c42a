"""tools/rx_table.py: the finger rule, the sliced finger's deck, and its refusal of missing netlists."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import rx_table  # noqa: E402


def test_finger_rule_matches_the_schematics():
    # cells/radlet_drv_last.spice, half b's nfet: W 100, nf 10
    ad, as_, pd, ps = rx_table.finger_rule(100, 10)
    assert (round(ad, 4), round(as_, 4), round(pd, 4), round(ps, 4)) == (14.5, 17.4, 102.9, 123.48)
    # cells/radlet_capbank.spice, a bank switch: W 3500, nf 350
    ad, as_, pd, ps = rx_table.finger_rule(3500, 350)
    assert (round(ad, 4), round(as_, 4), round(pd, 4), round(ps, 4)) == (507.5, 510.4, 3601.5, 3622.08)


def test_ladder_deck_has_every_slice_and_both_columns():
    g = rx_table.GROUPS["rx_hv"]
    deck, probe, scale = rx_table.ladder_deck(g, half=False)
    slices = re.findall(r"^xs\d+ dd\d+ g ss\d+ s sky130_fd_pr__nfet_g5v0d10v5 .* m=0\.05$", deck, re.M)
    assert len(slices) == rx_table.SLICES
    assert scale == g["nf"] and probe == "i(vdm)"
    # full-height metal: a metal 1 ladder step between every pair of neighbouring slices
    assert len(re.findall(r"^Rddw\d+ ", deck, re.M)) == rx_table.SLICES - 1
    assert len(re.findall(r"^Rssw\d+ ", deck, re.M)) == rx_table.SLICES - 1
    # the strap's via1 cuts reach the terminal only inside the strap (1 um of 10: two slices)
    assert len(re.findall(r"^Rddv\d+ ddm1\d+ ddt ", deck, re.M)) == 2


def test_half_height_metal_leaves_the_far_half_in_local_interconnect():
    deck, _, _ = rx_table.ladder_deck(rx_table.GROUPS["rx_n"], half=True)
    # metal 1 over 4.5 um of 10 um: 9 of 20 slices on metal, 8 metal steps between them
    assert len(re.findall(r"^Rddm\d+ ", deck, re.M)) == 9
    assert len(re.findall(r"^Rddw\d+ ", deck, re.M)) == 8


def test_contacts_left_out():
    deck, _, _ = rx_table.ladder_deck(rx_table.GROUPS["rx_p"], half=False, contacts=False)
    values = [float(v) for v in re.findall(r"^Rddc\d+ \S+ \S+ (\S+)$", deck, re.M)]
    assert values and max(values) < 0.01


def test_missing_netlists_fail(tmp_path, capsys):
    assert rx_table.main(["rx_table.py", str(tmp_path)]) == 1
    assert "missing (make rx)" in capsys.readouterr().err
