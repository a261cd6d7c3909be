#!/usr/bin/env python3
"""Table of the dfe_delay bench's runs over the crossings of process, poly, both supplies and temperature,
from the folders of make loop-crossings."""
import argparse
import csv
import itertools
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop_delay  # noqa: E402
import ngspice as spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = [loop_delay.name(decision, case, code) for code in ("code16", "model") for decision in (True, False)
         for case in ("isolated", "running")]
PARTS = ["first_entry_ps", "slicer_ps", "latch_ps", "summer_ps", "precharge_ps"]
FIGURES = ["model_code", "delay_ps", "running_delay_ps"] + CASES + PARTS
COLUMNS = ["corner", "process", "poly", "vdda", "vddd", "temp"] + FIGURES + ["reason"]
FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>[-+0-9.e]+)_vdda_(?P<vdda>[0-9.]+)_vddd_(?P<vddd>[0-9.]+)$")


def corners(config):
    """{name: (process, poly)} of a configuration and the files that it includes."""
    settings = tomllib.loads(config.read_text())
    found = {}
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found.update(corners(ROOT / name))
    for corner in settings.get("corner", []):
        found[corner["name"]] = (corner["process"], corner.get("res", "typical"))
    return found


def reason(text):
    """Why a run printed no delay_ps, from its log."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    failed = [line for line in lines if line.startswith("loop delay bench failed")]
    left_out = [line for line in lines if " left out: " in line]
    if failed or left_out:
        return "; ".join(failed + left_out)
    return "no delay_ps; the log ends with: %s" % (lines[-1] if lines else "nothing")


def run_row(folder, corner, known):
    """One run's row, the figures of a run without delay_ps left blank beside its reason."""
    place = [corner, *known[corner]]
    log = folder / "command.log"
    if not log.is_file():
        return place + [""] * len(FIGURES) + ["no command.log"]
    text = log.read_text(errors="replace")
    found = spice.figures(text)
    if "delay_ps" not in found:
        return place + ["%g" % found[name] if name in found else "" for name in FIGURES] + [reason(text)]
    return place + ["%g" % value for value in spice.need(found, *FIGURES)] + [""]


def rows(build, runs, supplies, temps):
    """A row for every crossing of the sweep, in the order of process, poly and temperature.

    runs maps each configuration to the corners that the sweep took from it, and its runs are in the
    folder of build named after it. A crossing with no run folder is a row that says so.
    """
    table = []
    for config, names in runs.items():
        known = corners(config)
        unknown = [name for name in names if name not in known]
        if unknown:
            raise spice.SimulationError("%s has no corner %s" % (config, ", ".join(unknown)))
        found = {}
        for folder in sorted((build / config.stem / "spec" / "dfe_delay").glob("*")):
            match = FOLDER.match(folder.name)
            if not match or match["corner"] not in names:
                raise spice.SimulationError("not a run of the sweep: %s" % folder)
            found[match["corner"], *(float(match[key]) for key in ("vdda", "vddd", "temp"))] = folder
        if not found:
            raise spice.SimulationError("no dfe_delay runs of %s under %s" % (config, build))
        for corner, vdda, vddd, temp in itertools.product(names, supplies, supplies, temps):
            folder = found.pop((corner, vdda, vddd, temp), None)
            row = run_row(folder, corner, known) if folder else [corner, *known[corner]] + [""] * len(FIGURES) + ["no run"]
            table.append(row[:3] + ["%g" % vdda, "%g" % vddd, "%g" % temp] + row[3:])
        if found:
            raise spice.SimulationError("runs outside the sweep: %s" % ", ".join(str(path) for path in found.values()))
    return sorted(table, key=lambda row: (row[1], row[2], float(row[5]), float(row[3]), float(row[4])))


def numbers(text):
    return [float(word) for word in text.split(",")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=Path, help="the folder of the runs, one signoff --out folder a configuration")
    parser.add_argument("csv", type=Path)
    parser.add_argument("--runs", nargs="+", required=True, metavar="CONFIG:CORNERS",
                        help="a configuration and its corners of the sweep, with commas between them")
    parser.add_argument("--supplies", type=numbers, required=True, help="vdda and vddd levels, V")
    parser.add_argument("--temps", type=numbers, required=True, help="temperatures, C")
    parser.add_argument("--name", required=True, help="how the table names the runs")
    args = parser.parse_args()
    if not args.name.strip():
        raise spice.SimulationError("name the runs, as in RUN_NAME='make loop-crossings on commit ...'")
    runs = {}
    for word in args.runs:
        config, _, names = word.partition(":")
        runs[ROOT / config] = names.split(",")
    table = rows(args.build, runs, args.supplies, args.temps)
    with open(args.csv, "w", newline="") as handle:
        handle.write("# generated by doc/loop_crossings.py from %s\n" % args.name)
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(table)
    delay = COLUMNS.index("delay_ps")
    timed = sorted((row for row in table if row[delay]), key=lambda row: -float(row[delay]))
    for row in timed[:3]:
        print("%s, %s poly, vdda %s V, vddd %s V, %s C: delay_ps = %s, running_delay_ps = %s"
              % (*row[1:6], row[delay], row[delay + 1]))
    failed = len(table) - len(timed)
    if failed:
        print("%d of %d crossings printed no delay_ps" % (failed, len(table)))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print("loop_crossings: %s" % error, file=sys.stderr)
        sys.exit(1)
