#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# record_doc.py  records of signoff sim runs as documents
# ---------------------------------------------------------------------------
"""Write a record of one or more `signoff sim` runs of a project configuration.

    python3 tools/record_doc.py --config records/crossings.toml --title "Corner crossings"
        --command "make crossings" --out doc/crossings.md RUN [RUN ...]

Each RUN is `FOLDER:STATUS:LOG`: the --out folder of one signoff sim, its exit status and
its printed output. The figures come from FOLDER/spec/values.csv and the verdicts from
FOLDER/spec/table.md, both written by signoff sim; nothing is judged here.
"""
import argparse
import csv
import datetime
import pathlib
import subprocess
import sys
import tomllib


class RecordError(Exception):
    pass


def read_values(folder):
    path = pathlib.Path(folder) / "spec" / "values.csv"
    if not path.exists():
        raise RecordError(f"{path}: missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    need = {"row", "where", "value", "unit", "netlist"}
    if not rows or not need <= set(rows[0]):
        raise RecordError(f"{path}: no rows, or columns other than {sorted(need)}")
    for row in rows:
        try:
            float(row["value"])
        except ValueError as exc:
            raise RecordError(f"{path}: value {row['value']!r} of {row['row']}") from exc
    return rows


def read_verdicts(folder):
    path = pathlib.Path(folder) / "spec" / "table.md"
    if not path.exists():
        raise RecordError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise RecordError(f"{path}: no table")
    return lines


def problems(log_path):
    """Lines of a run's printed output that name a failure."""
    path = pathlib.Path(log_path)
    if not path.exists():
        raise RecordError(f"{path}: missing")
    keys = ("error", "failed", "missed", "time-out", "timed out")
    return [line.strip() for line in path.read_text(errors="replace").splitlines()
            if any(key in line.lower() for key in keys)]


def parse_run(text):
    parts = text.split(":")
    if len(parts) != 3 or not parts[1].lstrip("-").isdigit():
        raise RecordError(f"run {text!r}: expected FOLDER:STATUS:LOG")
    return parts[0], int(parts[1]), parts[2]


def number(value):
    return f"{float(value):.4g}"


def limits(config):
    text = {}
    for spec in config.get("spec", []):
        bounds = []
        if "min" in spec:
            bounds.append(f"at least {spec['min']}")
        if "max" in spec:
            bounds.append(f"at most {spec['max']}")
        text[spec["name"]] = " and ".join(bounds)
    return text


def corner_table(config, used):
    lines = ["| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |",
             "|---|---|---|---|---|---|"]
    for corner in config.get("corner", []):
        if corner["name"] in used:
            lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | "
                         f"{corner['temp']} | {corner.get('res', 'typical')} | "
                         f"{corner.get('cap', 'typical')} |")
    return lines


def figure_table(config, values):
    bounds = limits(config)
    places = list(dict.fromkeys(row["where"] for row in values))
    names = list(dict.fromkeys(row["row"] for row in values))
    cells = {(row["row"], row["where"]): number(row["value"]) for row in values}
    units = {row["row"]: row["unit"] for row in values}
    netlists = {}
    for row in values:
        netlists.setdefault(row["row"], set()).add(row["netlist"])
    lines = ["| Row | Limit | Unit | Netlist | " + " | ".join(places) + " |",
             "|---|---|---|---|" + "---|" * len(places)]
    for name in names:
        lines.append(f"| {name} | {bounds.get(name, '')} | {units[name]} | "
                     f"{', '.join(sorted(netlists[name]))} | "
                     + " | ".join(cells.get((name, place), "not run") for place in places) + " |")
    return lines


def commit():
    root = pathlib.Path(__file__).resolve().parent.parent
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                          capture_output=True, text=True)
    if head.returncode != 0:
        raise RecordError("not in a git checkout")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           cwd=root, capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def build(args):
    config = tomllib.loads(pathlib.Path(args.config).read_text())
    runs = [parse_run(text) for text in args.runs]
    values, sections = [], []
    for folder, status, log in runs:
        rows = read_values(folder)
        values += rows
        verdict = "every row met" if status == 0 else f"exit status {status}"
        sections += ["", f"Run into `{folder}` ({verdict}):", ""] + read_verdicts(folder)
        failures = problems(log)
        if failures:
            sections += ["", "Failures printed by that run:", ""]
            sections += [f"    {line}" for line in failures]
    used = {row["where"].split(" sample ")[0] for row in values}
    date = args.date or datetime.date.today().isoformat()
    lines = [f"# {args.title}", "",
             f"Generated by `tools/record_doc.py` from `{args.command}` on commit {commit()}, "
             f"{date}. Do not edit: run the command again.", ""]
    if args.intro:
        lines += [args.intro, ""]
    lines += ["## 1. Corners", "", "The runs below used these corners.", ""]
    lines += corner_table(config, used)
    lines += ["", "## 2. Figures", "",
              "Each row's figure at each corner (or mismatch sample), as signoff sim printed it. "
              "The netlist column is signoff's own: \"configured\" where every block of the "
              "bench is simulated as the configuration gives it (a drawn block from its "
              "extracted layout), \"schematic\" where the bench also holds blocks that "
              "have only a schematic.", ""]
    lines += figure_table(config, values)
    lines += ["", "## 3. Verdicts", "",
              "The verdict of signoff sim on each row, worst over the run's corners."]
    lines += sections
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--intro", default="")
    parser.add_argument("--date", default="")
    parser.add_argument("--out", required=True)
    parser.add_argument("runs", nargs="+")
    args = parser.parse_args(argv)
    try:
        text = build(args)
    except (RecordError, OSError, tomllib.TOMLDecodeError, KeyError) as exc:
        print(f"record_doc: {exc}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
