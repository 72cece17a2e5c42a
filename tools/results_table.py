"""Print the README's table of results from the last `signoff run signoff/radlet.toml`.

Reads build/signoff/radlet/report.json (the verdict of each row) and each bench run's own printed
figures (`name = number` lines in run.log, post.log and command.log under build/signoff/radlet/spec/BENCH/CORNER).
A run that printed no figure (for example a run that did not settle) is shown with the first line
of its error. The column "From" says which netlists the row's bench simulates: the drawn blocks
(a [[cell]] with a layout in the configuration) as their extracted netlists, the others as their
schematics, read from the cells that the bench's deck or command names (a deck that instantiates
the top level uses every cell); the model bench's rows compare the Verilog-A model, fitted at
that corner, with the transistor PA on those netlists, and say so. A row with signoff's `at` key
shows, at each corner, the least and greatest figure over its runs at the at values. Usage: python3 tools/results_table.py [build/signoff/radlet]
"""

import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)(?:\s|$)", re.I)


def figures(folder):
    """{name: value} printed by one run: its deck's log, then its post script's log."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").split("\n"):
                match = VALUE.match(line)
                if match:
                    found[match[1].lower()] = float(match[2])
    return found


def failure(folder):
    path = folder / "post.log"
    if path.exists():
        for line in path.read_text(errors="replace").split("\n"):
            if "not settled" in line:
                return "not settled: " + re.search(r"Pout moved (\S+ dB)", line)[1] + " in 30 ns"
            if "error" in line:
                return line.split("error:", 1)[-1].strip()[:60]
    return "no figure"


SHORT = {"radlet_sw": "sw", "radlet_drv_last": "drv_last", "radlet_capbank": "capbank"}


def sources(config):
    """{bench: 'schematic' | 'extracted' | 'extracted sw, ...; rest schematic'} of a configuration."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    cells = data.get("library", {}).get("cells", [])
    drawn = [c["name"] for c in data.get("cell", []) if c.get("layout")]
    out = {}
    for bench in data.get("bench", []):
        if "deck" in bench:
            models = {line.split()[-1] for line in Path(bench["deck"]).read_text().splitlines()
                      if line[:1].lower() == "x" and len(line.split()) > 1}
            used = cells if "radlet_pa" in models else [c for c in cells if c in models]
        else:
            used = bench.get("cell", [])
            used = [used] if isinstance(used, str) else used
        ext = [c for c in used if c in drawn]
        if not ext:
            out[bench["name"]] = "schematic"
        elif len(ext) == len(used):
            out[bench["name"]] = "extracted"
        else:
            out[bench["name"]] = "extracted " + ", ".join(SHORT.get(c, c) for c in ext) + "; rest schematic"
        if bench["name"] == "model":
            out["model"] = "model (Verilog-A) against transistors: " + out["model"]
    return out


def crossing_range(bench_folder, corner, at, figure):
    """A row with `at`: the least and greatest figure over the corner's runs at every combination
    of the at values (signoff's folders CORNER_temp_T_vdd_V), or what kept a run from a figure."""
    keys = sorted(at)
    combos = [[]]
    for key in keys:
        values = at[key] if isinstance(at[key], list) else [at[key]]
        combos = [c + [(key, v)] for c in combos for v in values]
    found = []
    for combo in combos:
        folder = bench_folder / (corner + "".join(f"_{k}_{v:g}" for k, v in combo))
        value = figures(folder).get(figure) if folder.exists() else None
        if value is None:
            what = "not run" if not folder.exists() else f"none ({failure(folder)})"
            return f"{what} at " + ", ".join(f"{k} {v:g}" for k, v in combo)
        found.append(value)
    return f"{min(found):.4g} to {max(found):.4g} ({len(found)} runs)"


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/signoff/radlet")
    report = json.loads((out / "report.json").read_text())
    rows = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    spec = {}
    for config in ("signoff/radlet.limits.toml", "signoff/radlet.toml"):
        with open(config, "rb") as handle:
            spec.update({row["name"]: row for row in tomllib.load(handle).get("spec", [])})
    source = sources("signoff/radlet.toml")
    print("| Row | Limit | " + " | ".join(CORNERS) + " | Verdict | From |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for name, row in spec.items():
        bench, figure = row["figure"].split(".")
        limit = " ".join(x for x in (f">= {row['min']}" if "min" in row else "", f"<= {row['max']}" if "max" in row else "") if x)
        unit = row.get("unit", "")
        only = row.get("corners", CORNERS)
        cells = []
        for corner in CORNERS:
            if "samples" in row or corner not in only:
                cells.append("")
                continue
            if "at" in row:
                cells.append(crossing_range(out / "spec" / bench, corner, row["at"], figure))
                continue
            folder = out / "spec" / bench / corner
            value = figures(folder).get(figure) if folder.exists() else None
            cells.append(f"{value:.4g}" if value is not None else ("not run" if not folder.exists() else f"none ({failure(folder)})"))
        verdict = rows.get(name, {}).get("status", "not judged")
        text = rows.get(name, {}).get("text", "")
        if "samples" in row:
            cells[0] = text.split(";")[0]
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {name}{stretch} | {limit} {unit} | " + " | ".join(cells) + f" | {verdict} | {source.get(bench, 'not built')} |")

if __name__ == "__main__":
    main(sys.argv)
