"""On-resistance of one finger group of each drawn device type, with and without wire resistance.

    python3 tools/rx_table.py [build/rx]

Reads the cut-outs that layout/radlet_rx.tcl extracts into build/rx/ (`make rx`), and simulates
at tt (the kit's combined models, 27 C) the DC resistance R = 0.1 V / Id of each group, its gate
fully on (nfet: gate 1.8 V, drain 0.1 V, source 0; pfet: gate 0, source 1.8 V, drain 1.7 V):

  kit       the kit model alone: one instance of the group's W and nf (the schematics' style)
  c_only    Magic's capacitance-only netlist (one device a finger; what signoff simulates)
  extresist Magic's netlist with wire resistance (extresist; each contact column lumped)
  ladder    one finger cut into N slices of the kit model, each slice's drain and source reached
            through its share of the contact column: the diffusion contacts, the local
            interconnect ladder (12.8 ohm/sq), the mcons, the metal 1 ladder where metal 1 is
            drawn over the column, and the via1 cuts where the column meets its strap; the
            finger's R over nf (each inner column is shared by two fingers, so a finger sees
            twice the column's R). Also with the metal 1 over only the strap's half of each column
            (viasrc/viadrn +-45, the layouts before this one) for comparison, and with the
            diffusion contacts left out (ladder_nc: the kit model's rdsw may already hold part
            of them).

Writes its decks and logs under build/rx/sim/ and prints one table (ohm). Exit status 1 when a
netlist is missing or a simulation gives no figure.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from radlet import spice  # noqa: E402  (the project's one ngspice runner)

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK}/sky130A/libs.tech/combined/sky130.lib.spice"
SPINIT = f"{PDK}/sky130A/libs.tech/combined/spinit"

# Kit sheet and contact resistances (Magic's sky130A extraction rules: ohm/sq, ohm a cut)
R_LI = 12.8
R_M1 = 0.125
R_MCON = 9.3
R_VIA1 = 4.5
R_LICON = {"n": 185.0, "p": 585.0}
W_LI, W_M1 = 0.17, 0.23          # contact column's local interconnect and metal 1 widths (um)

# Each group as drawn (layout/radlet_drv_last.tcl, layout/radlet_capbank.tcl); the cut counts
# a column are those of the drawn GDS (29 diffusion contacts and 27 mcons on a 10 um column).
# Straps: (y0, y1) from the finger's lower end, and the via1 cuts a column has there.
GROUPS = {
    "rx_n": dict(model="sky130_fd_pr__nfet_01v8", kind="n", l=0.15, fw=10.0, nf=10,
                 pol=+1, drain_strap=(6.55, 9.55, 8), source_strap=(0.45, 3.45, 8),
                 half_drain=(5.5, 10.0), half_source=(0.0, 4.5),
                 label="drv_last b nfet, 10 x 10 um"),
    "rx_p": dict(model="sky130_fd_pr__pfet_01v8", kind="p", l=0.15, fw=10.0, nf=32,
                 pol=-1, drain_strap=(0.45, 2.45, 5), source_strap=(7.55, 9.55, 5),
                 half_drain=(0.0, 4.5), half_source=(5.5, 10.0),
                 label="drv_last b pfet, 32 x 10 um"),
    "rx_hv": dict(model="sky130_fd_pr__nfet_g5v0d10v5", kind="n", l=0.5, fw=10.0, nf=70,
                  pol=+1, drain_strap=(8.55, 9.55, 3), source_strap=(0.45, 1.45, 3),
                  half_drain=(5.5, 10.0), half_source=(0.0, 4.5),
                  label="capbank switch row, 70 x 10 um, L 0.5"),
}
N_LICON, N_MCON = 29, 27
SLICES = 20


def finger_rule(w, nf):
    wf = w / nf
    return (int((nf + 1) / 2) * wf * 0.29, int((nf + 2) / 2) * wf * 0.29,
            2 * int((nf + 1) / 2) * (wf + 0.29), 2 * int((nf + 2) / 2) * (wf + 0.29))


def bias(g):
    """Sources for d, g, s and the bulk: the group's DC point."""
    if g["pol"] > 0:
        return "vd d 0 0.1\nvg g 0 1.8\nvs s 0 0\n"
    return "vd d 0 1.7\nvg g 0 0\nvs s 0 1.8\n"


def column(prefix, g, m1_range, strap, out, contacts=True):
    """Netlist lines of one contact column's share for one finger: nodes {prefix}k (diffusion at
    slice k) to the terminal node {prefix}t. m1_range None: no metal 1 (then none carries)."""
    n, fw = SLICES, g["fw"]
    dy = fw / n
    lines = []
    for k in range(n):
        yc = (k + 0.5) * dy
        # diffusion contacts of the slice (twice the column's share: shared by two fingers)
        r_c = 2 * R_LICON[g["kind"]] * n / N_LICON if contacts else 1e-3
        lines.append(f"R{prefix}c{k} {prefix}{k} {prefix}li{k} {r_c:.6g}")
        if k:
            lines.append(f"R{prefix}l{k} {prefix}li{k-1} {prefix}li{k} {2 * R_LI * dy / W_LI:.6g}")
        on_m1 = m1_range[0] <= yc <= m1_range[1]
        if on_m1:
            lines.append(f"R{prefix}m{k} {prefix}li{k} {prefix}m1{k} {2 * R_MCON * n / N_MCON:.6g}")
        if k and on_m1 and m1_range[0] <= yc - dy:
            lines.append(f"R{prefix}w{k} {prefix}m1{k-1} {prefix}m1{k} {2 * R_M1 * dy / W_M1:.6g}")
    y0, y1, cuts = strap
    inside = [k for k in range(n) if y0 <= (k + 0.5) * dy <= y1]
    for k in inside:
        lines.append(f"R{prefix}v{k} {prefix}m1{k} {prefix}t {2 * R_VIA1 * len(inside) / cuts:.6g}")
    out.extend(lines)


def ladder_deck(g, half, contacts=True):
    n = SLICES
    lines = ["* one finger in slices with its columns' ladders", f".lib {LIB} tt", bias(g)]
    w = g["fw"]
    ad, as_, pd, ps = 0.165 * w, 0.165 * w, w + 0.33, w + 0.33
    for k in range(n):
        lines.append(f"xs{k} dd{k} g ss{k} s {g['model']} w={w} l={g['l']} ad={ad:.4g} as={as_:.4g} "
                     f"pd={pd:.4g} ps={ps:.4g} m={1.0 / n:.6g}")
    body = []
    d_m1 = g["half_drain"] if half else (0.0, g["fw"])
    s_m1 = g["half_source"] if half else (0.0, g["fw"])
    # straps: where the drawn via1 cuts stand (the +-45 layouts had them in the metal's half)
    d_strap = (d_m1[0] + 0.5, d_m1[1] - 0.5, g["drain_strap"][2]) if half else g["drain_strap"]
    s_strap = (s_m1[0] + 0.5, s_m1[1] - 0.5, g["source_strap"][2]) if half else g["source_strap"]
    column("dd", g, d_m1, d_strap, body, contacts)
    column("ss", g, s_m1, s_strap, body, contacts)
    lines += body
    lines += ["vdm d ddt 0", "vsm sst s 0"]
    return "\n".join(lines), "i(vdm)", g["nf"]


def group_deck(g, netlist, subckt):
    header = re.search(rf"^\.subckt\s+{subckt}\s+(.*)$", Path(netlist).read_text(), re.M)
    if not header:
        raise RuntimeError(f"{netlist}: no .subckt {subckt}")
    nodes = {"d": "dd", "g": "g", "s": "s"}
    pins = " ".join(nodes[pin] for pin in header.group(1).split())
    lines = [f"* {subckt}", f".lib {LIB} tt", f".include {netlist}", bias(g),
             "vdm d dd 0", f"xg {pins} {subckt}"]
    return "\n".join(lines), "i(vdm)", 1


def kit_deck(g):
    w = g["fw"] * g["nf"]
    ad, as_, pd, ps = finger_rule(w, g["nf"])
    lines = ["* the kit model", f".lib {LIB} tt", bias(g), "vdm d dd 0",
             f"x1 dd g s s {g['model']} w={w:g} l={g['l']} nf={g['nf']} ad={ad:.4g} as={as_:.4g} "
             f"pd={pd:.4g} ps={ps:.4g}"]
    return "\n".join(lines), "i(vdm)", 1


def run(deck, probe, scale, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(Path(SPINIT).read_text())
    path = folder / f"{name}.sp"
    path.write_text(deck + f"\n.temp 27\n.control\nop\nlet r_ohm = 0.1/abs({probe})/{scale}\n"
                    "print r_ohm\n.endc\n.end\n")
    try:
        output = spice.run(path.name, str(folder))
    except spice.SpiceError as why:
        raise RuntimeError(str(why)) from None
    found = re.search(r"r_ohm\s*=\s*([-+0-9.eE]+)", output)
    if not found:
        raise RuntimeError(f"{path}: no r_ohm (see {folder / (name + '.log')})")
    return float(found.group(1))


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else "build/rx")
    sim = root / "sim"
    rows = []
    try:
        for name, g in GROUPS.items():
            c_net, r_net = root / f"{name}_c.spice", root / f"{name}_r.spice"
            for path in (c_net, r_net):
                if not path.is_file():
                    raise RuntimeError(f"{path}: missing (make rx)")
            figures = {
                "kit": run(*kit_deck(g), sim, f"{name}_kit"),
                "c_only": run(*group_deck(g, c_net.resolve(), name), sim, f"{name}_c"),
                "extresist": run(*group_deck(g, r_net.resolve(), name), sim, f"{name}_r"),
                "ladder": run(*ladder_deck(g, False), sim, f"{name}_ladder"),
                "ladder_45": run(*ladder_deck(g, True), sim, f"{name}_ladder45"),
                "ladder_nc": run(*ladder_deck(g, False, False), sim, f"{name}_laddernc"),
            }
            rows.append((name, g["label"], figures))
    except RuntimeError as why:
        print(f"rx_table: {why}", file=sys.stderr)
        return 1
    print("group   device                                  kit    c_only  extresist  ladder"
          "  ladder_+-45  ladder_nc   (ohm, tt, DC, |Vds| 0.1 V, gate fully on)")
    for name, label, f in rows:
        print(f"{name:7s} {label:38s} {f['kit']:7.4g} {f['c_only']:7.4g} {f['extresist']:9.4g} "
              f"{f['ladder']:7.4g} {f['ladder_45']:10.4g} {f['ladder_nc']:10.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
