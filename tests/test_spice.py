"""radlet/spice.py, the one ngspice runner: a deck that runs, and each way a run fails."""
import os

import pytest

from radlet import spice

GOOD = """* a divider with a known answer
v1 a 0 2
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
.endc
.end
"""


def write(folder, text, name="deck.sp"):
    with open(os.path.join(folder, name), "w") as f:
        f.write(text)
    return name


def test_good_deck_returns_output_and_writes_log(tmp_path):
    out = spice.run(write(tmp_path, GOOD), str(tmp_path))
    assert "v(b) = 1.5" in out.replace("e+00", "")
    with open(tmp_path / "deck.log") as f:
        assert f.read() == out


@pytest.mark.parametrize("body, words", [
    # an expression on a vector that does not exist: ngspice prints an error and still exits 0
    ("v1 a 0 1\nr1 a 0 1k\n.control\nop\nlet q = nosuchvec + 1\n.endc\n", "error"),
    # an instance of a subcircuit that is not defined: ngspice stops with exit status 1
    ("v1 a 0 1\nx1 a 0 nosuch\n.control\nop\n.endc\n", "exited with 1"),
    # a model parameter that the device does not know is only warned of
    ("v1 a 0 1\nd1 a 0 dm\n.model dm d is=1e-14 nosuchpar=3\n.control\nop\n.endc\n",
     "unrecognized parameter"),
])
def test_reported_faults_fail(tmp_path, body, words):
    with pytest.raises(spice.SpiceError) as info:
        spice.run(write(tmp_path, "* faulty deck\n" + body + ".end\n"), str(tmp_path))
    assert "deck.sp" in str(info.value)
    assert words in str(info.value).lower()


def test_failure_lines_are_read_in_any_case():
    assert spice.failures("Note: fine\nERROR: bad\nwarning: unrecognized Parameter x\n") == [
        "ERROR: bad", "warning: unrecognized Parameter x"]
    assert spice.failures("Note: no such line here\nterror is not a word\n") == []


def test_missing_deck_fails_on_exit_code(tmp_path):
    with pytest.raises(spice.SpiceError, match="exited with|reported"):
        spice.run("absent.sp", str(tmp_path))


def test_time_out_fails(tmp_path):
    deck = "* a long run\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.control\ntran 1f 1u\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="ran past 1 s"):
        spice.run(write(tmp_path, deck), str(tmp_path), timeout=1)


def test_ngspice_missing_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    with pytest.raises(spice.SpiceError, match="could not start"):
        spice.run(write(tmp_path, GOOD), str(tmp_path), env=env)
