"""The one ngspice runner of Radlet's own decks (model bench, model fit, loop bench, model tests).

    output = run(deck, folder, timeout=NGSPICE_TIMEOUT_S, env=None)

runs `ngspice -b DECK` in `folder` (DECK a file name there), writes what ngspice printed (stdout,
then stderr) to DECK's name with .log in the same folder, and returns it. ngspice goes on after
many faults (a failed measure, an unknown vector, a device parameter it ignores) and still exits 0,
so its output is read as well. A run fails, with SpiceError, when:

- ngspice cannot start, or runs past `timeout` seconds (a stalled time step);
- it exits non-zero;
- a line of its output holds the word 'error' in any case ('Error:', 'interrupted due to error');
- a line says 'unknown model type', 'unable to find definition' or 'unrecognized parameter'
  (a model parameter that a device does not know is only warned of, and ignored).
"""
import os
import re
import subprocess

NGSPICE_TIMEOUT_S = 1200    # [s] longer than any of these decks takes at any corner: a stalled run

FAILURE = re.compile(r"\berror\b|unknown model type|unable to find definition|"
                     r"unrecognized parameter", flags=re.I)


class SpiceError(Exception):
    """An ngspice run that failed; its text names the deck and the reason."""


def failures(output):
    """The lines of ngspice's output that make a run fail (see the module docstring)."""
    return [line.strip() for line in output.splitlines() if FAILURE.search(line)]


def run(deck, folder, timeout=NGSPICE_TIMEOUT_S, env=None):
    """Run `ngspice -b deck` in folder; return its output; SpiceError on a failure."""
    log = os.path.join(folder, os.path.splitext(deck)[0] + ".log")
    try:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                              text=True, timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: ngspice ran past {timeout} s") from None
    except OSError as exc:
        raise SpiceError(f"{deck}: ngspice could not start: {exc}") from None
    output = proc.stdout + proc.stderr
    with open(log, "w") as handle:
        handle.write(output)
    bad = failures(output)
    said = ("; ".join(bad[:3]) + " ") if bad else ""
    if proc.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {proc.returncode}: {said}(see {log})")
    if bad:
        raise SpiceError(f"{deck}: ngspice reported: {said}(see {log})")
    return output
