"""The model's sweeps at one corner: supply (AM-AM) and frequency, both ranges (command benches).

Run by `signoff sim signoff/sweeps/radlet_sweeps.toml amam|freq --corner tt` (make amam, make
freq), from the project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD
set as for the model bench:

    python3 -m radlet.sweep amam     supply 1.2 to 2.0 V in 0.1 V steps at 2.4 GHz
    python3 -m radlet.sweep freq     carrier 2.3 to 2.5 GHz in 25 MHz steps at the corner's supply

The model's parameters come from the block benches at the corner's supply (radlet/model_fit.py,
each range's switch set at the vcg of the transistor PA's run in that range there, as in the
model bench); the model PA
(model/radlet_model.sp) then runs at every point in both ranges, and the transistor PA
(model/pa_point.sp) at three points in both ranges, to show where the model holds. Every point
is one row of $SIGNOFF_DIR/NAME.csv (kind, range, vdd_v, f_ghz, pout_dbm, pae_pct,
vdrain_peak_v, s11_db, status): a point that could not run or did not settle is kept, with its
reason in status and no figures. Runs go two at a time, one folder each.

Prints the count of points and of failed points (`points = N`, `failed = N`) and the largest
model-minus-transistor Pout difference over the transistor points that both settled
(`worst_err_db`, left out with a line on stderr when no such pair settled); exits 2 when the fit fails or no point at all gives figures.
"""
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from radlet import measure
from radlet import model_fit
from radlet.model import (F0_HZ, ModelError, fit_at_corner, model_point, signoff_env,
                          transistor_point)

SWEEPS = {
    # name: (swept quantity, model points, transistor points)
    "amam": ("vdd", [round(1.2 + 0.1 * k, 2) for k in range(9)], [1.4, 1.62, 1.8, 2.0]),
    "freq": ("f0", [round(2.3e9 + 25e6 * k) for k in range(9)], [2.3e9, 2.4e9, 2.5e9]),
}
RANGES = {"high": 0, "low": 1}
FIELDS = ["kind", "range", "vdd_v", "f_ghz", "pout_dbm", "pae_pct", "vdrain_peak_v", "s11_db",
          "status"]
WORKERS = 2


def header_at(header_text, vdd):
    """The kit header with its `.param vdd=` line set to vdd; an error unless it has one."""
    lines = header_text.splitlines()
    hits = [i for i, line in enumerate(lines) if line.replace(" ", "").lower().startswith(".paramvdd=")]
    if len(hits) != 1:
        raise ModelError(f"the kit header has {len(hits)} '.param vdd=' lines, expected one")
    lines[hits[0]] = f".param vdd={vdd!r}"
    return "\n".join(lines) + "\n"


def points(name, vdd0):
    """(kind, range, vdd, f0) of every point of sweep `name`; vdd0 is the corner's supply."""
    quantity, model_values, transistor_values = SWEEPS[name]
    out = []
    for kind, values in (("model", model_values), ("transistor", transistor_values)):
        for rng in RANGES:
            for value in values:
                vdd, f0 = (value, 2.4e9) if quantity == "vdd" else (vdd0, value)
                out.append((kind, rng, vdd, f0))
    return out


def run_point(point, header_text, netlist, root, work, params, known=None):
    """One point's CSV row; a failure becomes its status. A point in known (a Point by its
    (kind, range, vdd, f0)) was run already and is not run again."""
    kind, rng, vdd, f0 = point
    tag = f"{kind}_{rng}_{vdd:.2f}V_{f0 / 1e6:.0f}MHz"
    folder = os.path.join(work, tag)
    row = {"kind": kind, "range": rng, "vdd_v": f"{vdd:.3f}", "f_ghz": f"{f0 / 1e9:.4f}"}
    try:
        if known and point in known:
            fig = known[point]
        else:
            os.makedirs(folder, exist_ok=True)
            header = os.path.join(folder, "header.spice")
            with open(header, "w") as handle:
                handle.write(header_at(header_text, vdd))
            if kind == "model":
                fig = model_point(header, netlist, root, folder, params, f0, RANGES[rng])
            else:
                fig, _ = transistor_point(header, netlist, root, folder, f0, RANGES[rng])
        row.update({"pout_dbm": f"{fig.pout_dbm:.3f}", "pae_pct": f"{fig.pae_pct:.2f}",
                    "vdrain_peak_v": f"{fig.vdrain_peak_v:.3f}", "s11_db": f"{fig.s11_db:.2f}",
                    "status": "ok"})
    except (ModelError, measure.MeasureError, OSError) as exc:
        row.update({"pout_dbm": "", "pae_pct": "", "vdrain_peak_v": "", "s11_db": "",
                    "status": str(exc).replace("\n", " ").replace(",", ";")})
    return row


def worst_error(rows):
    """Largest |Pout_model - Pout_transistor| over the points where both gave figures, or nan."""
    model = {(r["range"], r["vdd_v"], r["f_ghz"]): float(r["pout_dbm"])
             for r in rows if r["kind"] == "model" and r["status"] == "ok"}
    errors = [abs(model[key] - float(r["pout_dbm"])) for r in rows
              if r["kind"] == "transistor" and r["status"] == "ok"
              and (key := (r["range"], r["vdd_v"], r["f_ghz"])) in model]
    return max(errors) if errors else math.nan


def run(name, env):
    header, netlist, work, vdd0 = signoff_env(env)
    root = os.path.abspath(os.getcwd())
    with open(header) as handle:
        header_text = handle.read()
    # the fit at the corner's own supply, with each range's vcg from the transistor PA there;
    # those PA runs are also the sweep's transistor points at the corner's supply and 2.4 GHz
    fit = fit_at_corner(header, netlist, root, work, vdd0)
    params = fit.params
    known = {("transistor", "high", vdd0, F0_HZ): fit.high,
             ("transistor", "low", vdd0, F0_HZ): fit.low}
    todo = points(name, vdd0)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(lambda p: run_point(p, header_text, netlist, root, work, params,
                                                 known), todo))
    with open(os.path.join(work, f"{name}.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    failed = sum(r["status"] != "ok" for r in rows)
    if failed == len(rows):
        raise ModelError(f"no point of the {name} sweep gave figures")
    figures = {"points": len(rows), "failed": failed}
    worst = worst_error(rows)
    if math.isfinite(worst):                      # no pair settled: nothing to compare, said so
        figures["worst_err_db"] = round(worst, 3)
    else:
        print(f"sweep {name}: no transistor point settled beside a model point", file=sys.stderr)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in SWEEPS:
        print(f"usage: python3 -m radlet.sweep {'|'.join(SWEEPS)}", file=sys.stderr)
        return 2
    try:
        figures = run(argv[0], os.environ)
    except (ModelError, model_fit.FitError, measure.MeasureError, OSError) as exc:
        print(f"sweep {argv[0]}: {exc}".replace("\n", " "), file=sys.stderr)
        return 2
    for key, value in figures.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
