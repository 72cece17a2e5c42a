"""The crossings runner takes a run's figures only from a line of NAME=NUMBER items."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_figures_line_is_taken():
    assert crossings.is_figures("step_db=2.1632, pae_low_pct=37.089, gate_v=2.7771e-06..3.7234e-06")


def test_ngspice_error_is_not_figures():
    # an error that holds '=' must read as a run that could not run, never as figures
    line = ('doAnalyses: TRAN:  Timestep too small; time = 2.76225e-09, timestep = 2.5e-24: trouble '
            'with node "xdut.xcgb.cpa", tran simulation(s) aborted')
    assert not crossings.is_figures(line)
    assert not crossings.is_figures("ngspice had not finished after 20 minutes")
    assert not crossings.is_figures("")
    assert not crossings.is_figures("pout_dbm=nan")


def test_shortened_figures_line_is_recorded_with_its_count():
    text = "edge_ps=50.91, duty_pct=53.951, drive_lo_mw=18.801 and 2 more"
    assert crossings.figures_text(text) == ("edge_ps=50.91, duty_pct=53.951, drive_lo_mw=18.801 "
                                            "(2 more in the run's log)")
    assert crossings.figures_text("edge_ps=50.91") == "edge_ps=50.91"
    assert crossings.figures_text("error: timestep too small and 2 more") is None
