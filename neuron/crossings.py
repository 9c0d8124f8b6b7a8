import argparse
import csv
import sys
import tomllib
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]


class CrossingError(Exception):
    pass


def read_config(path, root):
    try:
        config = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from error
    rows, corners = [], []
    if "include" in config:
        rows, corners = read_config(config["include"], root)
    corners += [corner["name"] for corner in config.get("corner", [])]
    rows += [row for row in config.get("spec", []) if not row.get("stretch")]
    return rows, corners


def read_values(path):
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as error:
        raise CrossingError(f"{path}: {error}") from error
    if not records or records[0] != COLUMNS:
        raise CrossingError(f"{path}: the header is not {','.join(COLUMNS)}")
    values = {}
    for number, record in enumerate(records[1:], start=2):
        try:
            row, where, value, _, _ = record
            values.setdefault((row, where), []).append(float(value))
        except ValueError as error:
            raise CrossingError(f"{path}, line {number}: cannot read {record}") from error
    return values


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def missed(row, value):
    return value < row.get("min", value) or value > row.get("max", value)


def cell(row, values):
    if not values:
        return "no value"
    least, greatest = min(values), max(values)
    text = f"{least:.4g}" if least == greatest else f"{least:.4g} to {greatest:.4g}"
    if any(missed(row, value) for value in values):
        text += " (missed)"
    return text


# signoff sim judges every row at the corner that it is given, so a row of
# its own corners or points is left to its study copy
def shown(row):
    return "at" not in row and "corners" not in row


def table(rows, corners, folder):
    benches, points = {}, set()
    for path in sorted(Path(folder).glob("*/*/spec/values.csv")):
        benches.setdefault(path.parts[-4], []).append(path)
        points.add(path.parts[-3])
    if not benches:
        raise CrossingError(f"{folder}: no BENCH/POINT/spec/values.csv")
    unknown = points - set(corners)
    if unknown:
        raise CrossingError(f"{folder}: runs at {', '.join(sorted(unknown))}, which the configuration does not name")
    corners = [corner for corner in corners if corner in points]
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit"] + [f"     - {corner}" for corner in corners]
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in benches or not shown(row):
            continue
        values = {}
        for path in benches[bench]:
            values.update(read_values(path))
        found = [values.get((row["name"], corner), []) for corner in corners]
        lines += [f"   * - {row['name']}", f"     - {limit(row)}"] + [f"     - {cell(row, values)}" for values in found]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m neuron.crossings")
    parser.add_argument("config", help="the study configuration")
    parser.add_argument("folder", help="a folder BENCH/POINT for each run of signoff sim at one corner, each holding spec/values.csv")
    arguments = parser.parse_args(argv)
    try:
        rows, corners = read_config(arguments.config, Path.cwd())
        sys.stdout.write(table(rows, corners, arguments.folder))
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
