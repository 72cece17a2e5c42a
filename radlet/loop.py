"""Phase margin of radlet_ibuf's resistive self-bias loop (command bench ibuf_loop).

The loop (gate -> inverter -> output -> Rf -> gate) is broken at the gate end of Rf in a copy of
the radlet_ibuf subcircuit text from $SIGNOFF_NETLIST. A 0 V series source and a 0 A shunt
current source sit at the break, so the bias does not move (Middlebrook's double injection, as
in Tian's method). Two .ac runs in one ngspice deck:

  voltage injection (series source vinj = 1):  Tv = -v(r) / v(g)
  current injection (shunt source iinj = 1):   Ti = i(vinj) / (1 - i(vinj))
  loop gain                                     T  = (Tv*Ti - 1) / (Tv + Ti + 2)

where g is the forward side (the inverter's gate, with Cc) and r the return side (Rf's end);
i(vinj) is the current from the junction into the return side. The phase margin is
180 deg plus the phase of T at the first frequency where |T| falls through 1, with the phase
unwrapped from the low-frequency end, where a negative-feedback loop has a phase near 0.

The deck is the plain ngspice deck benches/ibuf_loop.sp (the buffer in the drive fixture). This
command copies it into $SIGNOFF_DIR with loop_cells.spice beside it: the kit header
($SIGNOFF_HEADER), the cells ($SIGNOFF_NETLIST), the top level cells/radlet_pa.spice (for the input
coil) and the broken buffer radlet_ibuf_lb; it runs ngspice there. Prints `pm_deg = ...`; exits non-zero
on an ngspice failure, a missing or unparsed table, a non-negative-feedback loop at low
frequency, or no unity-gain crossing.
"""
import math
import os
import re
import sys

import numpy as np

from radlet import spice


class LoopError(Exception):
    pass


def loop_gain(tv, ti):
    """Middlebrook's combination of the voltage and current injection ratios."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(freq, t):
    """Phase margin in degrees of loop gain t (complex) over increasing freq.

    Raises LoopError for a table that is empty, not increasing or not finite, for a loop whose
    low-frequency gain is not positive (not negative feedback), or with no unity-gain crossing.
    """
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.ndim != 1 or freq.size < 3 or t.shape != freq.shape:
        raise LoopError("loop-gain table too short or misshapen")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(t))):
        raise LoopError("loop-gain table holds non-finite values")
    if np.any(np.diff(freq) <= 0):
        raise LoopError("frequencies do not increase")
    mag = np.abs(t)
    if mag[0] <= 1.0:
        raise LoopError(f"low-frequency loop gain {mag[0]:.3g} is not above 1")
    if abs(np.angle(t[0], deg=True)) > 90.0:
        raise LoopError(f"low-frequency loop phase {np.angle(t[0], deg=True):.1f} deg: "
                        "not negative feedback (sign slip?)")
    phase = np.degrees(np.unwrap(np.angle(t)))
    below = np.nonzero(mag < 1.0)[0]
    if below.size == 0:
        raise LoopError("no unity-gain crossing in the swept range")
    k = below[0]
    # interpolate the crossing in log-frequency and log-magnitude
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    y0, y1 = math.log10(mag[k - 1]), math.log10(mag[k])
    a = (0.0 - y0) / (y1 - y0)
    ph = phase[k - 1] + a * (phase[k] - phase[k - 1])
    fc = 10 ** (x0 + a * (x1 - x0))
    return 180.0 + ph, fc


def read_table(path, ncols):
    """Read an ngspice wrdata table (header line, then rows of ncols numbers)."""
    if not os.path.isfile(path):
        raise LoopError(f"missing table {path}")
    rows = []
    with open(path) as f:
        lines = f.read().splitlines()
    if not lines:
        raise LoopError(f"empty table {path}")
    for line in lines[1:]:
        if not line.strip():
            continue
        try:
            vals = [float(x) for x in line.split()]
        except ValueError:
            raise LoopError(f"unparsed line in {path}: {line[:60]!r}")
        if len(vals) != ncols:
            raise LoopError(f"{path}: {len(vals)} columns, expected {ncols}")
        rows.append(vals)
    if len(rows) < 3:
        raise LoopError(f"{path}: too few rows")
    return np.array(rows)


def broken_ibuf(netlist_text):
    """Copy of radlet_ibuf's text as radlet_ibuf_lb with the Rf branch opened at the gate end.

    Ports: in out vdd vss g r (g: the inverter's gate and Cc; r: Rf's gate-side end).
    """
    m = re.search(r"^\.subckt\s+radlet_ibuf\s+(.*?)$(.*?)^\.ends\b.*?$", netlist_text,
                  flags=re.M | re.S | re.I)
    if not m:
        raise LoopError("radlet_ibuf not found in the netlist")
    ports = m.group(1).split()
    if ports[:4] != ["in", "out", "vdd", "vss"]:
        raise LoopError(f"radlet_ibuf ports {ports} are not in out vdd vss")
    body = m.group(2).splitlines()
    hits = [i for i, ln in enumerate(body)
            if ln.strip().lower().startswith("x") and "res_high_po" in ln.lower()
            and "out" in ln.split()[1:3]]
    if len(hits) != 1:
        raise LoopError(f"expected one res_high_po from out (Rf), found {len(hits)}")
    tok = body[hits[0]].split()
    gate = tok[2] if tok[1] == "out" else tok[1]
    if tok[1] == "out":
        tok[2] = "rbrk"
    else:
        tok[1] = "rbrk"
    body[hits[0]] = " ".join(tok)
    # the gate node becomes a port; its internal name must not clash
    text = "\n".join(body)
    text = re.sub(rf"(?<![\w.]){re.escape(gate)}(?![\w.])", "gbrk", text)
    return (".subckt radlet_ibuf_lb in out vdd vss gbrk rbrk\n" + text.strip("\n") +
            "\n.ends radlet_ibuf_lb\n")


DECK = "benches/ibuf_loop.sp"         # the plain deck, relative to the project's root
CELLS = "loop_cells.spice"             # written into the run folder; the deck includes it


def cells_text(header, netlist, root, ibuf_lb):
    """The include file of the deck: kit header, signoff's cells, the top level, the broken buffer."""
    return (f"* Written by radlet/loop.py for benches/ibuf_loop.sp: kit header, cells, top level,\n"
            f"* and radlet_ibuf with its Rf opened at the gate end.\n"
            f".include {header}\n.include {netlist}\n"
            f"* the top level, for the input coil's model and value (lin); radlet_pa is not instantiated\n"
            f".include {root}/cells/radlet_pa.spice\n{ibuf_lb}")


def run(env):
    header = env.get("SIGNOFF_HEADER")
    netlist = env.get("SIGNOFF_NETLIST")
    work = env.get("SIGNOFF_DIR")
    if not (header and netlist and work):
        raise LoopError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    with open(netlist) as f:
        ibuf_lb = broken_ibuf(f.read())
    root = os.path.abspath(os.getcwd())
    with open(os.path.join(root, DECK)) as f:
        deck_text = f.read()
    deck = os.path.join(work, "ibuf_loop.sp")
    with open(deck, "w") as f:
        f.write(deck_text)
    with open(os.path.join(work, CELLS), "w") as f:
        f.write(cells_text(header, netlist, root, ibuf_lb))
    for name in ("loop_v.txt", "loop_i.txt"):
        p = os.path.join(work, name)
        if os.path.exists(p):
            os.remove(p)
    try:
        spice.run("ibuf_loop.sp", work)
    except spice.SpiceError as exc:
        raise LoopError(str(exc)) from None
    tvt = read_table(os.path.join(work, "loop_v.txt"), 5)
    tit = read_table(os.path.join(work, "loop_i.txt"), 3)
    if tvt.shape[0] != tit.shape[0] or not np.allclose(tvt[:, 0], tit[:, 0]):
        raise LoopError("the two injection runs have different frequencies")
    vg = tvt[:, 1] + 1j * tvt[:, 2]
    vr = tvt[:, 3] + 1j * tvt[:, 4]
    ix = tit[:, 1] + 1j * tit[:, 2]
    if np.any(vg == 0) or np.any(ix == 1):
        raise LoopError("degenerate injection result")
    tv = -vr / vg
    ti = ix / (1.0 - ix)
    return phase_margin(tvt[:, 0], loop_gain(tv, ti))


def main():
    try:
        pm, fc = run(os.environ)
    except (LoopError, OSError) as e:
        print(f"ibuf_loop: {e}", file=sys.stderr)
        return 1
    print(f"pm_deg = {pm:.3f}")
    print(f"fc_mhz = {fc / 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
