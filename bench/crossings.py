#!/usr/bin/env python3
"""Block benches at process, supply and passive crossings that the locked corners leave out."""

import argparse
import itertools
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thermo import measures, spice  # noqa: E402

CONFIG = ROOT / "signoff/ondie_thermo.toml"
OUT = ROOT / "build/crossings"
DOC = ROOT / "doc/crossings.md"
STDCELLS = spice.kit() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# powerdown is a command bench now (it synthesises the controller), which this
# script cannot inline, so it is left out
ALL = ["bias_startup", "bias_loop", "core", "ota1_loop", "ota1_cm_loop", "ota2_loop", "integ", "comparator", "drivers",
       "frontend"]
SKEWED = ["drivers", "comparator"]


def crossing(name, process, temp, vdd, vddd, passives="typ", benches=ALL):
    return {"name": name, "process": process, "res": passives, "cap": passives, "hbt": passives, "temp": temp,
            "vdd": vdd, "vddd": vddd, "benches": benches}


# Supply crossings keep the passives of the locked corner they start from. The
# passive crossings keep the temperature and supplies of the MOS corner, so each
# differs from ss_cold or ff_hot in its passives alone.
CROSSINGS = [
    crossing("ss_cold_3v6", "ss", -40, 3.6, 1.08, "wcs"),
    crossing("ff_hot_3v0", "ff", 125, 3.0, 1.32, "bcs"),
    crossing("sf_cold", "sf", -40, 3.0, 1.08, benches=SKEWED),
    crossing("sf_typ", "sf", 27, 3.3, 1.2, benches=SKEWED),
    crossing("sf_hot", "sf", 125, 3.6, 1.32, benches=SKEWED),
    crossing("fs_cold", "fs", -40, 3.0, 1.08, benches=SKEWED),
    crossing("fs_typ", "fs", 27, 3.3, 1.2, benches=SKEWED),
    crossing("fs_hot", "fs", 125, 3.6, 1.32, benches=SKEWED),
    crossing("ff_hot_wcs", "ff", 125, 3.6, 1.32, "wcs"),
    crossing("ss_cold_bcs", "ss", -40, 3.0, 1.08, "bcs"),
]


def load(path):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    includes = table.pop("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        for key, value in load(ROOT / included).items():
            if isinstance(value, list):
                table[key] = value + table.get(key, [])
            else:
                table.setdefault(key, value)
    return table


def describe(where):
    passives = [where["res"], where["cap"], where["hbt"]]
    passives = passives[0] if len(set(passives)) == 1 else "/".join(passives)
    return f"{where['process']}, {passives}, {where['temp']} °C, {where['vdd']}/{where['vddd']} V"


class Setup:
    def __init__(self):
        self.config = load(CONFIG)
        self.benches = {bench["name"]: bench for bench in self.config["bench"]}
        library = self.config["library"]
        layouts = {cell["name"] for cell in self.config.get("cell", []) if cell.get("layout")}
        self.cells = []
        for name in library["cells"]:
            if name in layouts:
                self.cells.append((name, ROOT / f"build/extracted/{name}.spice", "extracted"))
            else:
                self.cells.append((name, ROOT / library["schematic"].format(cell=name), "schematic"))
        missing = [str(path.relative_to(ROOT)) for _, path, _ in self.cells if not path.exists()]
        if missing:
            raise SystemExit(f"crossings: build {', '.join(missing)} first (make netlists layout, signoff extract)")

    def rows(self, bench):
        return [row for row in self.config["spec"] if row["figure"].split(".")[0] == bench]

    def points(self, bench, where):
        """Supply and temperature points of one crossing: a row's `at` replaces the crossing's values."""
        sweep = {}
        for row in self.rows(bench):
            for key, values in row.get("at", {}).items():
                sweep.setdefault(key, values if isinstance(values, list) else [values])
        keys = sorted(sweep)
        return [dict(zip(keys, values)) for values in itertools.product(*(sweep[key] for key in keys))]


def inline(path, seen=()):
    """The deck with its hand SPICE included in place, as signoff hands it to ngspice."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            child = (path.parent / match[1].strip("'\"")).resolve()
            if child not in seen:
                lines += inline(child, (*seen, child))
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def subcircuits(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def stdcells(names):
    """Kit standard cells, by name, from the kit's SPICE netlist."""
    found, keep = [], False
    for line in STDCELLS.read_text().splitlines():
        match = re.match(r"^\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match:
            keep = match[1].lower() in names
        if keep:
            found.append(line)
        if keep and re.match(r"^\s*\.ends", line, re.IGNORECASE):
            keep = False
            found.append("")
    return found


def expected(deck, rows):
    names = {name.lower() for name in re.findall(r'^\s*echo\s+"(\w+)\s*=\s*\$&', deck, re.MULTILINE)}
    return sorted(names | {row["figure"].split(".", 1)[1] for row in rows})


def stopped(log):
    """Where ngspice gave up, if it says so."""
    match = re.search(r"doAnalyses:\s*(.*?);.*?trouble with ([^:\s]+)", log)
    if match:
        return f"ngspice: {' '.join(match[1].split())} at {match[2]}"
    match = re.search(r"^\s*(Error:.*)$", log, re.MULTILINE)
    return f"ngspice: {match[1].strip()}" if match else None


def values(log):
    found = {}
    for line in log.splitlines():
        match = measures.LINE.match(line)
        if match:
            found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found


def run(setup, bench, where, point):
    label = "_".join(f"{key}_{value}" for key, value in point.items())
    folder = OUT / where["name"] / bench / label if label else OUT / where["name"] / bench
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("run.log", "run.sp"):
        (folder / stale).unlink(missing_ok=True)
    settings = {**where, **point}

    # cells, as signoff hands them
    deck = inline(ROOT / setup.benches[bench]["deck"])
    body = "\n".join(deck[1:])
    cells = []
    for name, path, _ in setup.cells:
        cells += [f"* {name}", path.read_text(), ""]
    instanced = {match.lower() for match in re.findall(r"\b(sg13g2_\w+)\b", body)}
    cells += stdcells(instanced - subcircuits("\n".join(cells)))
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")

    header = spice.header(settings["process"], settings["res"], settings["cap"], settings["hbt"], settings["temp"],
                          settings["vdd"], settings["vddd"])
    text = "\n".join([f"* {bench} at {where['name']}: {describe(settings)}", header.rstrip(), ".option seed=1",
                      ".include cells.spice", body, ""])

    failure = None
    try:
        log = spice.run(text, folder, "run", minutes=setup.benches[bench].get("minutes", 4))
    except (RuntimeError, subprocess.TimeoutExpired) as problem:
        log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
        failure = stopped(log) or str(problem).replace(f"{ROOT}/", "").splitlines()[0]
    found = values(log)
    missing = [name for name in expected(body, setup.rows(bench)) if name not in found]
    if failure is None and missing:
        failure = f"no figure printed for {', '.join(missing)}"
    garbled = [name for name, numbers in found.items() if not all(map(math.isfinite, numbers))]
    if failure is None and garbled:
        failure = f"a value is not finite: {', '.join(garbled)}"
    print(f"{where['name']:12} {bench:13} {label or '-':22} {'ran' if failure is None else 'FAILED: ' + failure}",
          flush=True)
    return {"folder": folder, "found": found, "failure": failure, "point": point}


def judge(row, numbers):
    worst = None
    for number in numbers:
        if "min" in row and number < row["min"]:
            worst = number if worst is None else min(worst, number)
        if "max" in row and number > row["max"]:
            worst = number if worst is None else max(worst, number)
    return worst


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    return f"≥ {row['min']}{unit}" if "min" in row else f"≤ {row['max']}{unit}"


def summarise(setup, bench, where, results):
    """One table row for a bench at one crossing, over all its supply points."""
    folder = OUT / where["name"] / bench
    failures = [f"{'_'.join(f'{k} {v}' for k, v in result['point'].items()) or 'run'}: {result['failure']}"
                for result in results if result["failure"]]
    deck = "\n".join(inline(ROOT / setup.benches[bench]["deck"]))
    figures, limits, verdict = [], [], "pass"
    rows = setup.rows(bench)
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        numbers = [number for result in results for number in result["found"].get(name, [])]
        if not numbers:
            figures.append(f"{name}: none")
            limits.append(f"{row['name']} {limit(row)}")
            verdict = "fail"
            continue
        outside = judge(row, numbers)
        shown = outside if outside is not None else (min(numbers) if "min" in row else max(numbers))
        if f"{name} = {shown:.4g}" not in figures:
            figures.append(f"{name} = {shown:.4g}")
        stretch = " (stretch)" if row.get("stretch") else ""
        limits.append(f"{row['name']} {limit(row)}{stretch}")
        if outside is not None and not row.get("stretch"):
            verdict = "fail"
    if not rows:
        found = results[0]["found"]
        figures = [f"{name} = {numbers[-1]:.4g}" for name, numbers in found.items() if name in expected(deck, [])]
        limits = ["no row"]
    if failures:
        verdict = "fail"
        figures.append("; ".join(failures))
    drawn = [name for name, _, kind in setup.cells
             if kind == "extracted" and re.search(rf"\b{name}\s*$", deck, re.MULTILINE)]
    netlist = ", ".join(["schematic", *(f"{name} extracted" for name in drawn)])
    return {"bench": bench, "crossing": f"{where['name']} ({describe(where)})", "figure": "<br>".join(figures),
            "limit": "<br>".join(limits), "verdict": verdict, "netlist": netlist,
            "folder": str(folder.relative_to(ROOT))}


def write(rows, command):
    failed = sum(row["verdict"] == "fail" for row in rows)
    lines = [
        "# Block benches at the crossed corners",
        "",
        f"Generated by `{command}` (bench/crossings.py). Do not edit by hand.",
        "",
        "Each block bench is run once at every crossing of process, passives, temperature and supply that the locked "
        "corners (tt, ss_cold, ff_hot) leave out, on the netlists that signoff simulates, with one ngspice thread and "
        "seed 1. Figures are judged against the rows of signoff/ondie_thermo.toml and its locked limits. A bench with "
        "no row passes when it simulates and prints every figure it echoes. Where a row sweeps the supplies (`at`), "
        "every point runs and the worst figure is shown. The choice of crossings and the causes of the failures are in "
        "doc/notes/crossings.md.",
        "",
        f"{len(rows) - failed} of {len(rows)} pass, {failed} fail.",
        "",
        "| Bench | Crossing (process, passives, temperature, VDDA/VDDD) | Figure | Limit | Result | Netlist | Run |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['bench']} | {row['crossing']} | {row['figure']} | {row['limit']} | {row['verdict']} | "
                     f"{row['netlist']} | {row['folder']} |")
    DOC.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", help="only these benches (no document is written)")
    parser.add_argument("--crossing", action="append", help="only these crossings (no document is written)")
    arguments = parser.parse_args()
    setup = Setup()
    os.environ.pop("SPICE_USERINIT_DIR", None)

    work = []
    for where in CROSSINGS:
        if arguments.crossing and where["name"] not in arguments.crossing:
            continue
        for bench in where["benches"]:
            if arguments.bench and bench not in arguments.bench:
                continue
            work.append((bench, where, setup.points(bench, where) or [{}]))

    with ThreadPoolExecutor(max_workers=max(1, min(arguments.jobs, 2))) as pool:
        futures = [[pool.submit(run, setup, bench, where, point) for point in points] for bench, where, points in work]
        rows = [summarise(setup, bench, where, [future.result() for future in group])
                for (bench, where, _), group in zip(work, futures)]

    for row in rows:
        print(f"{row['verdict']:4} {row['bench']:13} {row['crossing']}: {row['figure'].replace('<br>', ', ')}")
    if not arguments.bench and not arguments.crossing:
        write(rows, "make crossings")
    return 1 if any(row["verdict"] == "fail" for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
