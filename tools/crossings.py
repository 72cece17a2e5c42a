"""Run the blocks' short benches at the crossings of the specification's ranges (outside CI).

The locked corners pair slow transistors with a low supply, high passives and both temperatures,
and fast transistors with a high supply, low passives and heat. The crossings are the other
combinations that the specification's ranges allow (Radlet architecture, Corners; specification,
The check): slow and cold at the high supply, fast and hot at the low supply, passives at the other
extreme from the transistors, the skewed processes, and the stress rows with the feed coil's DC
resistance at zero. Each is one `signoff sim` of each bench at one corner:

    python3 tools/crossings.py [--out docs/crossings.md] [--jobs 4] [BENCH ...]

Crossings that change only supply or temperature use a locked corner with `--at`; those that move
the passives or the process use the corners of signoff/crossings/radlet_crossings.toml. The zero-DC
feed coil runs in a copy of the project under build/crossings/rdc0, whose top level gives the feed
coil a DC path with no resistance (radlet_coil_acr below); the product is not changed.

Every run's figures and row verdicts are written to the output file (a generated file, which says
so), a run that could not run among them: nothing is skipped. The exit status is 0 when every run
ran (missed rows are recorded, not errors) and 1 when any run could not run.
"""

import argparse
import datetime
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MAIN = "signoff/radlet.toml"
EXTRA = "signoff/crossings/radlet_crossings.toml"

# name, configuration, corner, --at, what it is
CROSSINGS = [
    ("ss_cold_hi_vdd", MAIN, "ss_cold", "vdd=1.98", "ss, -40 C, 1.98 V, res and cap high"),
    ("ff_hot_lo_vdd", MAIN, "ff_hot", "vdd=1.62", "ff, 85 C, 1.62 V, res and cap low"),
    ("ss_rc_low", EXTRA, "ss_rc_low", None, "ss, -40 C, 1.62 V, res and cap low"),
    ("ff_rc_high", EXTRA, "ff_rc_high", None, "ff, 85 C, 1.98 V, res and cap high"),
    ("sf_cold", EXTRA, "sf_cold", None, "sf, -40 C, 1.62 V, res and cap high"),
    ("fs_hot", EXTRA, "fs_hot", None, "fs, 85 C, 1.98 V, res and cap low"),
    ("sf_hot", EXTRA, "sf_hot", None, "sf, 85 C, 1.62 V, res and cap high"),
    ("fs_cold", EXTRA, "fs_cold", None, "fs, -40 C, 1.98 V, res and cap low"),
]
# The stress rows with the feed coil's DC resistance at zero, at every locked corner
RDC0_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
RDC0_BENCHES = ["range"]

# Each block's shortest bench (the buffer, the drivers, the bias, the switch, the bank, the whole PA)
BENCHES = ["ibuf_start", "ibuf_loop", "drive", "idle", "sw_stack", "drv_last_edge", "bank_rc",
           "pa", "range", "range_change", "cgbias_lo"]

# The feed coil with no DC resistance: its series R sits in parallel with a coil of ten times its
# reactance at 2.4 GHz, which shorts it at DC and leaves 0.99 R and 1.01 L at 2.4 GHz.
ACR_COIL = """
* radlet_coil_acr: the feed coil with its DC resistance at zero, for the crossing only.
.subckt radlet_coil_acr a b l=1n
lcoil a m {l}
rcoil m b {2*3.14159265*2.4e9*l/10}
lshunt m b {l}
.ends radlet_coil_acr
"""

FIGURES = re.compile(r"^(\S+) (\S+)(?: (\S+))?: (.*)$")
ROW = re.compile(r"^row (\S+), (met|missed)\b.*?: (.*)$")
# A figures line is nothing but NAME=NUMBER (or NAME=LOW..HIGH over samples) items; an error line
# that happens to hold an '=' (ngspice's "timestep = 2.5e-24") is not one.
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_ITEM = re.compile(rf"^[A-Za-z_]\w*={NUMBER}(?:\.\.{NUMBER})?$")
# signoff shortens a long figures line: "..., drive_lo_mw=18.801 and 2 more"
SHORTENED = re.compile(r"^(.*\S) and (\d+) more$")


def figures_text(text):
    """The figures of a figures line as recorded, or None when the line is not one.

    A line that signoff shortened keeps its shown figures and says how many more its run printed
    (they stand in the run's log and are not recorded here)."""
    shortened = SHORTENED.match(text)
    shown = shortened[1] if shortened else text
    if not is_figures(shown):
        return None
    return f"{shown} ({shortened[2]} more in the run's log)" if shortened else shown


def is_figures(text):
    """True when text is a comma-separated list of NAME=NUMBER figures."""
    items = [item.strip() for item in text.split(",")]
    return bool(items) and all(FIGURE_ITEM.match(item) for item in items)


def rdc0_copy():
    """A copy of the project under build/crossings/rdc0 whose feed coil has no DC resistance."""
    dest = ROOT / "build" / "crossings" / "rdc0"
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    for item in ("cells", "benches", "radlet", "signoff", "layout", "Makefile"):
        src = ROOT / item
        if src.is_dir():
            shutil.copytree(src, dest / item, ignore=shutil.ignore_patterns("__pycache__"))
        elif src.exists():
            shutil.copy2(src, dest / item)
    # the drawn blocks' GDS and the merged extractions that the models configuration simulates
    for built in ("layout", "merged"):
        if (ROOT / "build" / built).is_dir():
            shutil.copytree(ROOT / "build" / built, dest / "build" / built)
    top = dest / "cells" / "radlet_pa.spice"
    text = top.read_text()
    feed = re.compile(r"^(xlfeed\s+\S+\s+\S+\s+)radlet_coil(\s)", re.M)
    if len(feed.findall(text)) != 1:
        raise SystemExit("crossings: the top level has no single xlfeed radlet_coil line")
    top.write_text(feed.sub(r"\1radlet_coil_acr\2", text))
    coil = dest / "cells" / "coil.spice"
    coil.write_text(coil.read_text() + ACR_COIL)
    return dest


def run(cwd, config, bench, corner, at):
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0"]
    if at:
        cmd += ["--at", at]
    proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    figures, rows = "", []
    for line in proc.stdout.splitlines():
        match = FIGURES.match(line)
        if match and match[1] == bench and figures_text(match[4]) is not None:
            figures = figures_text(match[4])
        row = ROW.match(line)
        if row:
            rows.append((row[1], row[2], row[3]))
    if proc.returncode == 2 or not figures:
        # the first line that says why (signoff prints the cause before its closing line)
        lines = (proc.stdout + "\n" + proc.stderr).splitlines()
        why = [l for l in lines if "error" in l or "exited" in l or "no file" in l
               or "not finished" in l]
        tail = why[:1] or [l for l in lines if l.strip()][-1:] or ["no output"]
        return "could not run", f"status {proc.returncode}: {tail[0][:200]}", rows
    return ("ran", figures, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("benches", nargs="*", default=BENCHES)
    parser.add_argument("--out", default="docs/crossings.md")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    rdc0 = rdc0_copy()
    # one worker a bench (each bench has its own run folder per configuration), corners in turn
    plan = {}
    for bench in args.benches:
        plan[bench] = [(name, ROOT, cfg, corner, at, what) for name, cfg, corner, at, what in CROSSINGS]
        if bench in RDC0_BENCHES:
            plan[bench] += [(f"rdc0_{c}", rdc0, MAIN, c, None, f"{c} with the feed coil's DC resistance at zero")
                            for c in RDC0_CORNERS]

    def work(bench):
        return bench, [(name, what) + run(cwd, cfg, bench, corner, at)
                       for name, cwd, cfg, corner, at, what in plan[bench]]

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(pool.map(work, args.benches))
    today = datetime.date.today().isoformat()
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    lines = [
        "# Radlet at the crossings",
        "",
        f"Generated by `python3 tools/crossings.py` (`make crossings`) on {today}, at commit {head} with",
        "the working tree as it stood; do not edit. Each line is one `signoff sim` of one bench at one",
        "crossing, on the configuration's netlists (extracted where a block is drawn, else schematic).",
        "'missed' names each row that the run missed; 'could not run' is a run that printed no figure.",
        "",
    ]
    failed = 0
    for bench in args.benches:
        lines += [f"## {bench}", "", "| Crossing | What | Figures | Rows missed |", "|---|---|---|---|"]
        for name, what, state, figures, rows in results[bench]:
            missed = ", ".join(f"{r} ({v})" for r, status, v in rows if status == "missed") or "none"
            if state != "ran":
                failed += 1
                figures, missed = f"could not run: {figures}", "not judged"
            lines.append(f"| {name} | {what} | {figures} | {missed} |")
        lines.append("")
    Path(ROOT / args.out).write_text("\n".join(lines))
    print(f"crossings: {sum(len(v) for v in results.values())} runs, {failed} could not run; written to {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
