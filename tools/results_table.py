"""Print the README's table of results from the last `signoff run signoff/radlet.toml`.

Reads build/signoff/radlet/report.json (the verdict of each row) and each bench run's own printed
figures (`name = number` lines in run.log, post.log and command.log under build/signoff/radlet/spec/BENCH/CORNER).
A run that printed no figure (for example a run that did not settle) is shown with the first line
of its error. Usage: python3 tools/results_table.py [build/signoff/radlet]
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


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/signoff/radlet")
    report = json.loads((out / "report.json").read_text())
    rows = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    spec = {}
    for config in ("signoff/radlet.limits.toml", "signoff/radlet.toml"):
        with open(config, "rb") as handle:
            spec.update({row["name"]: row for row in tomllib.load(handle).get("spec", [])})
    print("| Row | Limit | " + " | ".join(CORNERS) + " | Verdict |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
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
            folder = out / "spec" / bench / corner
            value = figures(folder).get(figure) if folder.exists() else None
            cells.append(f"{value:.4g}" if value is not None else ("not run" if not folder.exists() else f"none ({failure(folder)})"))
        verdict = rows.get(name, {}).get("status", "not judged")
        text = rows.get(name, {}).get("text", "")
        if "samples" in row:
            cells[0] = text.split(";")[0]
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {name}{stretch} | {limit} {unit} | " + " | ".join(cells) + f" | {verdict} |")

if __name__ == "__main__":
    main(sys.argv)
