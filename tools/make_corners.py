#!/usr/bin/env python3
"""Runs the benches at the specified and crossing corners, then writes doc/corners.md."""

import argparse
import csv
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

SPECIFIED = "signoff/azul.toml"
CROSSINGS = "corners/crossings.toml"
OUT = Path("build/corners")
DOC = Path("doc/corners.md")

# Each block's shortest bench, run once at every crossing corner. A name that
# is not a bench of the configuration fails its runs, so add new benches here.
CROSSING_BENCHES = [
    "gain",
    "loop",
    "linearity",
    "leakage",
    "recovery",
    "channel",
    "typical",
    "opposite",
    "trimdac",
]

HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"(met|missed|measured)( on the schematic)?( \(stretch\))?")

# Kind models calls every netlist but the schematic "configured", and the only
# such netlist this project will configure is the extracted layout.
NETLISTS = {"schematic": "schematic", "layout": "extracted", "configured": "extracted"}


class CornersError(Exception):
    pass


def load_config(path):
    data = tomllib.loads(Path(path).read_text())
    merged = {}
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        merge(merged, load_config(name))
    merge(merged, data)
    return merged


def merge(into, data):
    for key, value in data.items():
        if isinstance(value, list):
            into.setdefault(key, []).extend(value)
        elif isinstance(value, dict):
            into.setdefault(key, {}).update(value)
        else:
            into[key] = value


@dataclass
class Run:
    config: str
    abouts: dict
    bench: str
    corner: str
    out: Path
    returncode: int = None
    values: list = field(default_factory=list)
    table: dict = field(default_factory=dict)
    failure: str = ""
    seconds: float = 0.0

    @property
    def command(self):
        words = ["signoff", "sim", self.config, self.bench]
        if self.corner:
            words += ["--corner", self.corner]
        return words + ["--out", str(self.out), "-j", "1"]

    @property
    def log(self):
        return self.out.parent / f"{self.out.name}.log"

    @property
    def label(self):
        return f"{self.bench} at {self.corner}" if self.corner else self.bench


def execute(run):
    run.out.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        with open(run.log, "w") as log:
            run.returncode = subprocess.run(run.command, stdout=log, stderr=subprocess.STDOUT).returncode
        read_run(run)
    except OSError as error:
        run.failure = f"could not run: {error}"
    except CornersError as error:
        run.failure = str(error)
    run.seconds = time.monotonic() - start
    print(f"{run.label}: {run.failure or 'done'} ({run.seconds:.0f} s)", flush=True)
    return run


def last_line(path):
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def read_run(run):
    if run.returncode not in (0, 1):
        raise CornersError(f"signoff exited {run.returncode}: {last_line(run.log)}")

    run.values = read_values(run.out / "spec" / "values.csv")
    run.table = read_table(run.out / "spec" / "table.md", run.abouts)

    # Exit 1 also means a missed row, so only a status other than met or
    # missed, or no value at all, marks the run itself as failed.
    broken = [f"{name} {status}" for name, (_, status, _) in run.table.items() if not STATUS.fullmatch(status)]
    if broken:
        raise CornersError(f"{'; '.join(broken)}: {failed_line(run)}")
    if not run.values:
        raise CornersError(f"no values: {last_line(run.log)}")
    if run.returncode == 1 and not any(status.startswith("missed") for _, status, _ in run.table.values()):
        raise CornersError(f"signoff exited 1 with no missed row: {last_line(run.log)}")


def failed_line(run):
    for line in run.log.read_text(errors="replace").splitlines():
        if line.startswith("row ") and "not measured" in line:
            return line
    return last_line(run.log)


def read_values(path):
    if not path.is_file():
        raise CornersError(f"no {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise CornersError(f"{path}: the header is not {','.join(HEADER)}")

    values = []
    for index, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER) or line[4] not in NETLISTS:
            raise CornersError(f"{path}, line {index}: {','.join(line)} is not understood")
        try:
            value = float(line[2])
        except ValueError:
            raise CornersError(f"{path}, line {index}: {line[2]} is not a number") from None
        values.append({"row": line[0], "where": line[1], "value": value, "unit": line[3], "netlist": NETLISTS[line[4]]})
    return values


def read_table(path, abouts):
    """Limit, status and worst figure of each row, which the table names by its about text."""
    if not path.is_file():
        raise CornersError(f"no {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or split_cells(lines[0]) != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]:
        raise CornersError(f"{path}: the header is not understood")

    table = {}
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != 8:
            raise CornersError(f"{path}: {line} is not understood")
        about = cells[0].replace(r"\|", "|")
        if about not in abouts:
            raise CornersError(f"{path}: a row that is not in the configuration, {about}")
        table[abouts[about]] = (cells[1], cells[7], f"{cells[2]} {cells[3]} at {cells[4]}")
    return table


def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def split_where(where):
    """Corner, point and statistic of a place in values.csv (`typical csens=50f`, `typical, sigma of 30 samples`)."""
    corner, _, rest = where.partition(" ")
    if corner.endswith(","):
        return corner[:-1], "", rest
    return corner, rest, ""


def number(value):
    return f"{value:.4g}"


def figures(values):
    """Values of one row at one corner, a group for each point in the order printed."""
    points = {}
    for entry in values:
        points.setdefault(split_where(entry["where"])[1], []).append(entry["value"])
    texts = []
    for found in points.values():
        least, greatest = min(found), max(found)
        texts.append(number(least) if least == greatest else f"{number(least)} to {number(greatest)}")
    return " / ".join(texts), " / ".join(point for point in points if point)


def tagged(values, text):
    netlists = sorted({entry["netlist"] for entry in values})
    return f"{text} ({', '.join(netlists)})" if text else ""


def git(*words):
    result = subprocess.run(["git", *words], capture_output=True, text=True)
    if result.returncode:
        raise CornersError(f"git {' '.join(words)}: {result.stderr.strip()}")
    return result.stdout.strip()


def source_state():
    head = git("rev-parse", "--short=12", "HEAD")
    netlist = git("log", "-1", "--format=%h", "--abbrev=12", "--", "analog")
    changed = git("status", "--porcelain", "--", "analog", "benches", "azul", "signoff", "corners", "tools")
    return head, netlist, sorted({line[3:] for line in changed.splitlines()})


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |" for line in lines]
    return "\n".join(text)


def specified_section(config, runs, corners, misses):
    header = ["Row", "Points", "Limit", "Unit", *[corner.capitalize() for corner in corners], "Mismatch", "Status", "Run"]
    lines = []
    for row in config.get("spec", []):
        name, bench = row["name"], row["figure"].split(".")[0]
        run = runs.get(bench)
        if run is None:
            lines.append([f"`{name}`", "", "", row.get("unit", ""), *[""] * len(corners), "", f"not run, no bench {bench}", ""])
            continue

        found = [entry for entry in run.values if entry["row"] == name]
        limit, status, worst = run.table.get(name, ("", "failed run" if run.failure else "not in the run's table", ""))
        cells, points = [], ""
        for corner in corners:
            plain = [entry for entry in found if split_where(entry["where"])[0] == corner and not split_where(entry["where"])[2]]
            text, plain_points = figures(plain)
            points = points or plain_points
            cells.append(tagged(plain, text))
        sampled = []
        for entry in found:
            corner, _, statistic = split_where(entry["where"])
            if statistic:
                sampled.append(tagged([entry], f"{number(entry['value'])}, {statistic} at {corner}"))

        if status.startswith("missed"):
            misses.append(f"`{name}`, {worst} ({limit}), in `{run.out}`.")
        unit = found[0]["unit"] if found else row.get("unit", "")
        lines.append([f"`{name}`", points, limit, unit, *cells, "; ".join(sampled), status, f"`{run.out}`"])
    return table(header, lines)


def crossing_section(config, runs, corners, misses):
    header = ["Corner", "Row", "Points", "Limit", "Figure", "Unit", "Status", "Run"]
    lines = []
    for corner in corners:
        for bench in CROSSING_BENCHES:
            run = runs[(bench, corner)]
            rows = [row for row in config.get("spec", []) if row["figure"].split(".")[0] == bench]
            if not rows:
                lines.append([corner, f"bench `{bench}`", "", "", "", "", "failed run", f"`{run.out}`"])
                continue
            for row in rows:
                name = row["name"]
                found = [entry for entry in run.values if entry["row"] == name]
                limit, status, worst = run.table.get(name, ("", "failed run" if run.failure else "not in the run's table", ""))
                text, points = figures(found)
                # a row that the specification sets at fewer corners is shown, and is no miss here
                if "corners" in row and corner not in row["corners"]:
                    status = f"{status}; the row binds at {', '.join(row['corners'])} alone"
                elif status.startswith("missed"):
                    misses.append(f"`{name}`, {worst} ({limit}), in `{run.out}`.")
                lines.append([corner, f"`{name}`", points, limit, tagged(found, text),
                              found[0]["unit"] if found else "", status, f"`{run.out}`"])
    return table(header, lines)


def corner_section(corners):
    lines = [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} °C",
              corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners]
    return table(["Corner", "Process", "Supply", "Temperature", "Resistors", "Capacitors"], lines)


def runs_section(runs):
    lines = [[f"`{' '.join(run.command)}`", f"{run.returncode}", f"{run.seconds / 60:.1f}",
              f"failed: {run.failure}" if run.failure else "values"] for run in runs]
    return table(["Command", "Exit", "Minutes", "Result"], lines)


def write_doc(command, state, minutes, specified, crossing_corners, crossed):
    head, netlist, changed = state
    locked = load_config(SPECIFIED)
    crossing = load_config(CROSSINGS)
    corners = [corner["name"] for corner in locked.get("corner", [])]
    misses = []

    specified_table = specified_section(locked, {run.bench: run for run in specified}, corners, misses)
    crossing_table = crossing_section(crossing, {(run.bench, run.corner): run for run in crossed},
                                      [corner["name"] for corner in crossing_corners], misses)
    failed = [f"`{run.label}` ({run.config}): {run.failure}" for run in specified + crossed if run.failure]
    source = f"commit {head}, whose `analog/` was last changed in {netlist}"
    if changed:
        source += ", with uncommitted changes in " + ", ".join(f"`{path}`" for path in changed)

    text = f"""<!-- Generated by make corners (tools/make_corners.py) from the runs in build/corners; do not edit. -->
# Corners and crossings

The channel is held to its specification at three corners, typical, slow and fast, and the threshold dispersion is a statistic over mismatch samples at typical. This page gathers those figures in one place, and adds the crossing corners, where the process, supply, temperature and passives are combined in ways the specification's corners leave out. Every figure here is from `signoff sim` on the netlist named in its table, at {source}. The page was made by `{command}`, whose runs took {minutes:.0f} minutes.

## Specified corners

Every bench of `{SPECIFIED}` that a row uses is run once, and each row is simulated at the corners it names. A cell holds the row's figures at that corner, one for each point (for example `csens=50f / csens=150f`), with a range where a bench prints several values at one point, and the netlist that made them in parentheses. The status is signoff's, over every corner of the row.

{corner_section(locked.get("corner", []))}

{specified_table}

## Crossing corners

The crossing runs use `{CROSSINGS}`, which includes `{SPECIFIED}` and adds only the corners below. The rows, benches, cells and limits are therefore the locked ones, because signoff refuses a second row of the same name. Each block's shortest bench is run at one crossing corner at a time, so each status below belongs to one corner. Rows that the specification sets at typical alone, such as the trim steps, which follow the charge gain, are run here too and shown with their status, but are not counted as misses.

{corner_section(crossing_corners)}

{crossing_table}

## Misses and failed runs

A missed row is listed with its worst figure, as signoff gives it.

{chr(10).join(f"- {line}" for line in misses) if misses else "No row missed its limit."}

{chr(10).join(f"- {line}" for line in failed) if failed else "Every run left values."}

## Runs

Each run has its own folder under `{OUT}`, with signoff's output in a `.log` file of the same name beside it.

{runs_section(specified + crossed)}
"""
    DOC.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="signoff runs at once, one ngspice thread each")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    os.environ["OMP_NUM_THREADS"] = "1"

    state = source_state()
    specified_config = load_config(SPECIFIED)
    crossing_corners = tomllib.loads(Path(CROSSINGS).read_text()).get("corner", [])
    if not crossing_corners:
        raise CornersError(f"{CROSSINGS} has no corner of its own")

    # Sampled rows take longest, so their benches go first.
    sampled = {row["figure"].split(".")[0] for row in specified_config.get("spec", []) if row.get("samples")}
    # A bench that no row uses leaves no values (signoff run skips it too).
    used = {row["figure"].split(".")[0] for row in specified_config.get("spec", [])}
    benches = sorted((bench["name"] for bench in specified_config.get("bench", []) if bench["name"] in used),
                     key=lambda name: name not in sampled)
    abouts = {row.get("about", row["name"]): row["name"] for row in specified_config.get("spec", [])}
    specified = [Run(SPECIFIED, abouts, bench, "", OUT / "specified" / bench) for bench in benches]
    crossed = [Run(CROSSINGS, abouts, bench, corner["name"], OUT / "crossed" / corner["name"] / bench)
               for corner in crossing_corners for bench in CROSSING_BENCHES]

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(execute, specified + crossed))
    minutes = (time.monotonic() - start) / 60

    command = f"make corners JOBS={args.jobs}" if "MAKELEVEL" in os.environ else f"tools/make_corners.py --jobs {args.jobs}"
    write_doc(command, state, minutes, specified, crossing_corners, crossed)
    failed = [run for run in specified + crossed if run.failure]
    print(f"{DOC}: {len(specified) + len(crossed)} runs in {minutes:.1f} min, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CornersError as error:
        sys.exit(f"make_corners: {error}")
