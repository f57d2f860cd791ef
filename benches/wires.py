#!/usr/bin/env python3
"""Wire-load margins at 1x and 2x"""
import argparse
import csv
import json
import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/iriedge.limits.toml"
PENDING = ROOT / "signoff/pending"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
VERDICTS = ("PASS", "OPEN", "FAIL")
WIRE_FILES = ("spice/wires_1x.sp", "spice/wires_2x.sp")


class WiresError(RuntimeError):
    pass


def log(message):
    print(f"[wires] {message}", file=sys.stderr, flush=True)


def read_values(path):
    """Figures of one run's spec/values.csv, keyed by (row, corner)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WiresError(f"{path}: unreadable: {error}") from None
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != COLUMNS:
        raise WiresError(f"{path}: header {header!r}, not {COLUMNS!r}")
    values = {}
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise WiresError(f"{path}: line {number}: {len(fields)} fields, not {len(COLUMNS)}")
        row, where, text_value, unit, _ = fields
        try:
            value = float(text_value)
        except ValueError:
            raise WiresError(f"{path}: line {number}: {row} at {where}: "
                             f"not a number: {text_value!r}") from None
        if not math.isfinite(value):
            raise WiresError(f"{path}: line {number}: {row} at {where}: not finite")
        if (row, where) in values:
            raise WiresError(f"{path}: line {number}: {row} at {where} appears twice")
        values[(row, where)] = (value, unit)
    if not values:
        raise WiresError(f"{path}: no figures")
    return values


def read_limits(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = [corner["name"] for corner in table["corner"]]
    rows = []
    for spec in table["spec"]:
        if "min" not in spec and "max" not in spec:
            raise WiresError(f"{path}: row {spec['name']} has no limit")
        rows.append({"name": spec["name"], "min": spec.get("min"), "max": spec.get("max"),
                     "unit": spec.get("unit", ""), "stretch": spec.get("stretch", False),
                     "corners": spec.get("corners", corners)})
    return rows


def pending_rows(path=PENDING):
    """Rows that signoff/pending holds open, by name."""
    names = set()
    for line in Path(path).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            names.add(parts[2])
    return names


def margin(row, value):
    """Distance to the limit, positive when met, in the row's unit."""
    margins = []
    if row["max"] is not None:
        margins.append(row["max"] - value)
    if row["min"] is not None:
        margins.append(value - row["min"])
    return min(margins)


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row["unit"] else "")


def compare(limits, single, double, pending):
    """One line for every row at every corner, with both margins and the move.

    A row that neither run measured must stand in pending or be a stretch row,
    which gates nothing; any other gap fails.
    """
    known = {(row["name"], corner) for row in limits for corner in row["corners"]}
    for name, values in (("1x", single), ("2x", double)):
        extra = sorted(set(values) - known)
        if extra:
            raise WiresError(f"the {name} run has figures for no row of the limits: {extra}")

    lines = []
    for row in limits:
        keys = [(row["name"], corner) for corner in row["corners"]]
        seen = [key in single or key in double for key in keys]
        if not any(seen):
            if row["name"] not in pending and not row["stretch"]:
                raise WiresError(f"row {row['name']} has no figure in either run and is not "
                                 "pending")
            lines.append({"row": row, "corner": "", "status": "not measured"})
            continue
        for key in keys:
            for name, values in (("1x", single), ("2x", double)):
                if key not in values:
                    raise WiresError(f"row {key[0]} at {key[1]} is missing from the {name} run")
                if values[key][1] != row["unit"]:
                    raise WiresError(f"row {key[0]} at {key[1]}: the {name} run gives "
                                     f"{values[key][1]!r}, the limits {row['unit']!r}")
            before = margin(row, single[key][0])
            after = margin(row, double[key][0])
            if before >= 0 and after < 0:
                status = "met at 1x, missed at 2x"
            elif before < 0 and after >= 0:
                status = "missed at 1x, met at 2x"
            else:
                status = "met" if after >= 0 else "missed"
            if row["stretch"]:
                status += " (stretch)"
            lines.append({"row": row, "corner": key[1], "single": single[key][0],
                          "double": double[key][0], "margin_single": before,
                          "margin_double": after, "move": after - before, "status": status})
    return lines


def number(value):
    return f"{value:.4g}"


def signed(value):
    return f"{value:+.4g}"


def rst_table(lines, origin):
    """The comparison as a reStructuredText list table."""
    out = [f".. Generated by benches/wires.py ({origin}). Do not edit.", "",
           ".. list-table::", "   :header-rows: 1", ""]
    header = ["row", "corner", "limit", "1x", "1x margin", "2x", "2x margin", "move", "status"]
    body = [header]
    for line in lines:
        row = line["row"]
        if line["status"] == "not measured":
            body.append([row["name"], "", limit_text(row), "", "", "", "", "", "not measured"])
            continue
        body.append([row["name"], line["corner"], limit_text(row), number(line["single"]),
                     number(line["margin_single"]), number(line["double"]),
                     number(line["margin_double"]), signed(line["move"]), line["status"]])
    for cells in body:
        out.append(f"   * - {cells[0]}")
        out.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    return "\n".join(out) + "\n"


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise WiresError(f"{path}: unreadable: {error}") from None
    for key in ("verdict", "inputs"):
        if key not in report:
            raise WiresError(f"{path}: no {key!r}")
    return report


def keep(run, destination, wires):
    """Copy a whole run's report and values where the next run will not empty them."""
    run, destination = Path(run), Path(destination)
    report = read_report(run)
    if report["verdict"] not in VERDICTS:
        raise WiresError(f"{run}: verdict {report['verdict']}, not a finished run")
    if report.get("not_run"):
        raise WiresError(f"{run}: checks not run: {report['not_run']}")
    used = [name for name in WIRE_FILES if name in report["inputs"]]
    if used != [wires]:
        raise WiresError(f"{run}: the run used {used or 'no wire file'}, not {wires}")
    read_values(run / "spec/values.csv")
    destination.mkdir(parents=True, exist_ok=True)
    shutil.copy(run / "report.json", destination / "report.json")
    shutil.copy(run / "spec/values.csv", destination / "values.csv")
    log(f"kept the {report['verdict']} run of {run} in {destination}")


def same_design(single, double):
    """Both runs must have read the same cells; only the wire file differs."""
    changed = sorted(name for name in set(single["inputs"]) | set(double["inputs"])
                     if name not in WIRE_FILES
                     and single["inputs"].get(name) != double["inputs"].get(name))
    if changed:
        raise WiresError(f"the 1x and 2x runs read different inputs: {', '.join(changed)}; "
                         "run the 1x configuration again on this design")


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "no commit"


def table(single_folder, double_folder, out):
    single_folder, double_folder = Path(single_folder), Path(double_folder)
    same_design(read_report(single_folder), read_report(double_folder))
    log("reading both runs")
    lines = compare(read_limits(), read_values(single_folder / "values.csv"),
                    read_values(double_folder / "values.csv"), pending_rows())
    text = rst_table(lines, f"signoff runs with spice/wires_1x.sp and spice/wires_2x.sp "
                            f"at {commit()}")
    Path(out).write_text(text)
    crossed = [f"{line['row']['name']} at {line['corner']}" for line in lines
               if line["status"].startswith("met at 1x")]
    log(f"wrote {out}: {len(lines)} lines, met at 1x and missed at 2x: "
        f"{', '.join(crossed) or 'none'}")


def main():
    parser = argparse.ArgumentParser(description="wire-load margins at 1x and 2x")
    commands = parser.add_subparsers(dest="command", required=True)
    keeping = commands.add_parser("keep", help="copy a run's report and values")
    keeping.add_argument("run", help="the run's folder (build/signoff/...)")
    keeping.add_argument("destination")
    keeping.add_argument("--wires", required=True, choices=WIRE_FILES)
    tabling = commands.add_parser("table", help="write the margin table")
    tabling.add_argument("single", help="kept 1x run")
    tabling.add_argument("double", help="kept 2x run")
    tabling.add_argument("out", help="reStructuredText include to write")
    args = parser.parse_args()
    if args.command == "keep":
        keep(args.run, args.destination, args.wires)
    else:
        table(args.single, args.double, args.out)


if __name__ == "__main__":
    try:
        main()
    except (WiresError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        log(f"FAIL {error}")
        sys.exit(1)
