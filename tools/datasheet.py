#!/usr/bin/env python3
"""Datasheet from the last sign-off run"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff"]


class DatasheetError(RuntimeError):
    pass


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what} is missing: {path}")
    return path.read_text()


def diagram():
    """The block diagram of the README, the first fenced block after its title."""
    found = re.search(r"```\n(.*?)```", read(ROOT / "README.md", "the README"), re.S)
    if not found:
        raise DatasheetError("the README has no block diagram")
    return found.group(1).rstrip("\n")


def limits(path):
    """{row: (min, max)} of a sign-off configuration and the files it includes."""
    found = {}
    try:
        config = tomllib.loads(read(path, "the sign-off configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"unreadable configuration {path}: {error}") from None
    if "include" in config:
        found.update(limits(ROOT / config["include"]))
    for row in config.get("spec", []):
        found[row["name"]] = (row.get("min"), row.get("max"))
    return found


def margin(value, bounds):
    low, high = bounds
    gaps = [value - low] if low is not None else []
    gaps += [high - value] if high is not None else []
    return min(gaps)


def values(path, bounds):
    """{row: {corner: (value, unit)}} of the sign-off run's values.csv, the worst value where a row has several."""
    rows = {}
    for entry in csv.DictReader(read(path, "the sign-off values").splitlines()):
        try:
            row, corner, value, unit = entry["row"], entry["where"], float(entry["value"]), entry["unit"]
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"unreadable line in {path}: {entry} ({error})") from None
        if row not in bounds or bounds[row] == (None, None):
            raise DatasheetError(f"row {row} of {path} has no limit in the configuration")

        # keep the value with the least margin
        kept = rows.setdefault(row, {}).get(corner)
        if kept is None or margin(value, bounds[row]) < margin(kept[0], bounds[row]):
            rows[row][corner] = (value, unit)
    if not rows:
        raise DatasheetError(f"{path} holds no values")
    return rows


def corner_table(rows):
    lines = ["| Row | tt | ss | ff | Unit |", "|---|---|---|---|---|"]
    for row, found in rows.items():
        cells = [f"{found[corner][0]:.4g}" if corner in found else "" for corner in CORNERS]
        unit = next(iter(found.values()))[1]
        lines.append(f"| {row} | " + " | ".join(cells) + f" | {unit} |")
    return "\n".join(lines)


def figure(rows, row, unit_text):
    if row not in rows:
        raise DatasheetError(f"the sign-off run has no row {row}")
    return ", ".join(f"{rows[row][corner][0]:.3g} {unit_text} at {corner}" for corner in CORNERS
                     if corner in rows[row])


def wireload(path):
    text = read(path, "the wire-load table (make wireload)")
    start = text.find("| Figure |")
    if start < 0:
        raise DatasheetError(f"{path} has no table")
    return text[start:].rstrip("\n")


def pending(path):
    """The rows and parts of the pending list, one bullet each, with its key."""
    lines = []
    for line in read(path, "the pending list").splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        lines.append(f"- `{key}`: {reason.strip()}")
    return "\n".join(lines) or "Every row is met."


def plot_source(path):
    """The run that a plot names in its PNG's Source text, as tools/plots.py writes it."""
    from PIL import Image, UnidentifiedImageError

    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"the plot is missing: {path}")
    try:
        with Image.open(path) as image:
            source = image.text.get("Source", "").strip()
    except (OSError, UnidentifiedImageError) as error:
        raise DatasheetError(f"unreadable plot {path}: {error}") from None
    if not source:
        raise DatasheetError(f"{path} names no run; draw it again with tools/plots.py")
    return source


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "almeye" / "spec"),
                        help="the sign-off run's spec folder, with table.md and values.csv")
    parser.add_argument("--run-name", default="the last sign-off run (`signoff run signoff/almeye.toml`)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    arguments = parser.parse_args()
    run = Path(arguments.run)

    try:
        rows = values(run / "values.csv", limits(ROOT / "signoff" / "almeye.toml"))
        fields = {
            "diagram": diagram(),
            "run": arguments.run_name,
            "spec_table": read(run / "table.md", "the sign-off table").strip(),
            "corner_table": corner_table(rows),
            "training": figure(rows, "training_time", "us"),
            "energy": figure(rows, "rx_energy", "pJ/bit"),
            "wireload": wireload(ROOT / "doc" / "wireload.md"),
            "trace_run": plot_source(ROOT / "doc" / "training_trace.png"),
            "layout_run": plot_source(ROOT / "doc" / "flow_layout.png"),
            "pending": pending(ROOT / "signoff" / "pending"),
        }
        text = read(ROOT / "doc" / "datasheet.in.md", "the datasheet source")
        for name, value in fields.items():
            marker = "{{" + name + "}}"
            if marker not in text:
                raise DatasheetError(f"the datasheet source has no {marker}")
            text = text.replace(marker, value)
        left = re.findall(r"\{\{\w+\}\}", text)
        if left:
            raise DatasheetError(f"the datasheet source has fields with no value: {', '.join(left)}")
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")

    note = (f"<!-- Generated by make datasheet (python3 tools/datasheet.py) from doc/datasheet.in.md and "
            f"{arguments.run_name}; do not edit. -->\n")
    Path(arguments.out).write_text(note + text)
    print(f"datasheet: wrote {arguments.out} from {run}", flush=True)


if __name__ == "__main__":
    main()
