"""Merge a Magic-extracted cell's identical parallel fingers into one kit instance with m copies.

Magic extracts the kit generators' multi-finger transistors as one device a finger: the drawn
switch has 800, the bank 700. Simulated that way, one whole-PA transient takes over ten minutes
against about 30 s merged, which the CI time of the Radlet architecture (one PA transient <= 5
CPU-minutes) does not allow.

Fingers that share all four nets and the model, with the same W, L and junction areas and
perimeters (a finger extracted with drain and source swapped is compared with its sides swapped),
are one kit instance of one finger's sizes with m = mult = the number of fingers. ngspice
multiplies every conductance and charge of an instance by m, so the copies simulate as the fingers
side by side. One device of total W with nf fingers does not: the kit's models (BSIM4, rbodyMod =
1) give every instance the same body resistors (rbpb, rbpd, rbps, rbdb, rbsb, 50 ohm each), which
do not scale with nf, so the merged device put 50 ohm where the fingers have 50 ohm / N, in series
with the junction C of all N fingers: a lossy drain C at 2.4 GHz (Radlet design notes, Layout).
mult = m gives the copies the mismatch of their total area; they share one draw, where the fingers
would each have their own.

Every other line (the extracted capacitors, resistors, MIMs, the subcircuit header) is kept as it
is, and the merged instance stands where the group's first finger stood.

    python3 tools/merge_fingers.py IN.spice OUT.spice

Input: the flat netlist that `signoff extract` writes (build/extracted/CELL.spice). A device line
that it cannot read (a MOSFET of the kit with a missing w, l, ad, as, pd or ps, a non-number, or
an m that is not a whole number of at least 1) is an error: nothing is written and the exit status
is 1.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$", re.I)
PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")
NEEDED = ("w", "l", "ad", "as", "pd", "ps")
# Instance parameters of one side of the channel and their other-side partners.
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd", "sa": "sb",
        "sb": "sa"}
COPIES = ("m", "mult")


class MergeError(Exception):
    pass


def _params(text, line):
    """The line's parameters in their order (names in lower case, values as numbers)."""
    values = OrderedDict()
    for key, raw in PARAM.findall(text):
        try:
            values[key.lower()] = float(raw)
        except ValueError:
            raise MergeError(f"not a number in: {line.strip()}") from None
    missing = [key for key in NEEDED if key not in values]
    if missing:
        raise MergeError(f"{', '.join(missing)} missing in: {line.strip()}")
    return values


def _copies(values, line):
    count = values.get("m", 1.0)
    if count < 1 or count != int(count):
        raise MergeError(f"m is not a whole number of at least 1 in: {line.strip()}")
    return int(count)


def merge(lines):
    """The netlist lines with each group of identical parallel fingers as one instance with m."""
    sides = {}                  # (model, nets, gate, bulk) -> the net the group calls drain
    groups = OrderedDict()      # key -> {"nets": (d, g, s, b), "model", "params", "count"}
    out = []
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            out.append(line.rstrip("\n"))
            continue
        _, drain, gate, source, bulk, model, rest = match.groups()
        values = _params(rest, line)
        count = _copies(values, line)
        a, b = sorted((drain, source))
        pair = (model.lower(), a, b, gate, bulk)
        first_drain = sides.setdefault(pair, drain)
        if drain != first_drain:    # extracted with drain and source swapped: swap its sides too
            drain, source = source, drain
            values = OrderedDict((SWAP.get(key, key), value) for key, value in values.items())
        sizes = OrderedDict((key, value) for key, value in values.items() if key not in COPIES)
        key = pair + (tuple(sorted((k, round(v, 9)) for k, v in sizes.items())),)
        if key not in groups:
            groups[key] = {"nets": (drain, gate, source, bulk), "model": model,
                           "params": sizes, "count": 0}
            out.append(key)
        groups[key]["count"] += count
    text, n = [], 0
    for item in out:
        if isinstance(item, tuple):
            g = groups[item]
            order = [key for key in NEEDED] + [key for key in g["params"] if key not in NEEDED]
            sizes = " ".join(f"{key}={g['params'][key]:.6g}" for key in order)
            text.append(f"XM{n} {' '.join(g['nets'])} {g['model']} {sizes} "
                        f"m={g['count']} mult={g['count']}")
            n += 1
        else:
            text.append(item)
    return text


def main(argv):
    if len(argv) != 3:
        print("usage: python3 tools/merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 1
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        if not any(MOS.match(line.strip()) for line in lines):
            raise MergeError(f"{argv[1]} holds no kit MOSFET")
        merged = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* Generated by tools/merge_fingers.py from {argv[1]}: identical parallel "
                     "fingers as one instance with m copies\n")
        handle.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
