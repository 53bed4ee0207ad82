import argparse
import csv
import re
import sys
from pathlib import Path

from vga import measure, sheet

CORNERS = ("tt", "ss_cold", "ff_hot", "fs_hot", "sf_cold")
MODEL_FIGURES = {"gain_range": "model_range_db", "gain_range_stretch": "model_range_db", "max_gain": "model_max_gain_db"}


def read_values(path):
    """Figures of a sign-off run by row: a list of (where, value, netlist)."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise measure.MeasureError(f"{path}: columns {reader.fieldnames}")
            for record in reader:
                if record["value"] == "":
                    continue
                try:
                    value = float(record["value"])
                except ValueError as error:
                    raise measure.MeasureError(f"{path}: unparsed value {record['value']!r}") from error
                values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from error
    if not values:
        raise measure.MeasureError(f"{path} holds no figures")
    return values


def worst(row, entries):
    """The entry furthest toward the row's limit: lowest for a minimum, highest for a maximum."""
    if not entries:
        raise measure.MeasureError(f"no figures for {row['name']}")
    if "min" in row:
        return min(entries, key=lambda entry: entry[1])
    if "max" in row:
        return max(entries, key=lambda entry: entry[1])
    raise measure.MeasureError(f"row {row['name']} has no limit")


def corner_of(where):
    return where.split()[0]


def limit_text(row):
    if "min" in row:
        return f">= {row['min']:g} {row.get('unit', '')}".strip()
    return f"<= {row['max']:g} {row.get('unit', '')}".strip()


def read_model(folder):
    """Model figures by corner from the model bench's logs in a whole run."""
    figures = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "command.log"
        if not path.exists():
            continue
        found = dict(re.findall(r"^(model_\w+) = (\S+)$", path.read_text(), re.M))
        figures[corner] = {name: float(value) for name, value in found.items()}
    return figures


def model_cell(name, row, model):
    """The model's worst figure over the corners, with its corner, for a row that the model reports."""
    figure = MODEL_FIGURES.get(name)
    if figure is None or not model:
        return ""
    missing = [corner for corner, figures in model.items() if figure not in figures]
    if missing:
        raise measure.MeasureError(f"model bench log of {', '.join(missing)} has no {figure}")
    entries = [(corner, figures[figure], "model") for corner, figures in model.items()]
    corner, value, _ = worst(row, entries)
    return f"{value:.4g} ({corner})"


def table(rows, values, model=None):
    model = model or {}
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Worst | Where | Model |",
             "|---" * (len(CORNERS) + 5) + "|"]
    for name, row in rows.items():
        entries = values.get(name, [])
        if not entries:
            lines.append(f"| {row['about']} | {limit_text(row)} | " + " | " * len(CORNERS) + "not measured | | |")
            continue
        cells = []
        for corner in CORNERS:
            here = [entry for entry in entries if corner_of(entry[0]) == corner]
            cells.append(f"{worst(row, here)[1]:.4g}" if here else "")
        where, value, _ = worst(row, entries)
        lines.append(f"| {row['about']} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {value:.4g} | {where} | {model_cell(name, row, model)} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m vga.electrical")
    parser.add_argument("run", nargs="?", default="build/signoff/vga", help="folder of a whole sign-off run")
    options = parser.parse_args(arguments)
    run = Path(options.run)
    try:
        rows = sheet.spec_rows()
        values = read_values(run / "spec" / "values.csv")
        model = read_model(run / "spec" / "model")
        print(table(rows, values, model))
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
