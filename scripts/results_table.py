#!/usr/bin/env python3
"""Results table of the README from recorded signoff runs."""
import argparse
import json
import sys
import tomllib
from pathlib import Path

from datasheet import DatasheetError, bound_text, read_values

BEGIN = "<!-- results table, written by scripts/results_table.py -->"
END = "<!-- end of results table -->"


class TableError(Exception):
    pass


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None


def read_rows(config_path):
    """Rows of a configuration in order, locked rows first: (name, spec, own).

    The include path is taken from the project root, where the script runs.
    """
    config = read_toml(config_path)
    rows, corners = [], []
    if "include" in config:
        limits = read_toml(config["include"])
        corners = [corner["name"] for corner in limits.get("corner", [])]
        rows += [(spec["name"], spec, False) for spec in limits.get("spec", [])]
    corners = [corner["name"] for corner in config.get("corner", [])] or corners
    rows += [(spec["name"], spec, True) for spec in config.get("spec", [])]
    if not rows:
        raise TableError(f"{config_path}: no [[spec]] rows")
    return rows, corners


def read_run(folder):
    """Statuses from report.json and figures from spec/values.csv of one run folder."""
    folder = Path(folder)
    try:
        report = json.loads((folder / "report.json").read_text())
        items = report["checks"]["spec"]["items"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{folder}/report.json: no spec check ({error})") from None
    statuses = {item["name"]: item for item in items if "name" in item and "status" in item}
    try:
        figures = read_values(folder / "spec" / "values.csv")
    except DatasheetError as error:
        raise TableError(str(error)) from None
    return statuses, figures


def limit_text(spec, unit):
    return bound_text(spec) + (f" {unit}" if unit else "")


def result_text(figures):
    """Least and greatest of figures given as (where, value, unit, netlist)."""
    low = min(figures, key=lambda figure: figure[1])
    high = max(figures, key=lambda figure: figure[1])
    if len(figures) == 1 or low[1] == high[1]:
        return f"{low[1]:.4g} ({low[0]})"
    return f"{low[1]:.4g} ({low[0]}) to {high[1]:.4g} ({high[0]})"


def bench_text(spec, corners, context):
    bench = spec["figure"].split(".")[0]
    where = ", ".join(spec.get("corners", corners))
    text = f"`{bench}`{context}, {where}"
    if spec.get("samples"):
        text += f", {spec['samples']} seeds"
    return text


def status_text(spec, item, built_figure):
    if item is None and spec.get("stretch"):
        return "printed (stretch)" if built_figure else "not built (stretch)"
    if item is None:
        raise TableError(f"row {spec['name']} has no status in the run's report")
    if item["status"] == "pass":
        return "met"
    if "pending" in item:
        built = not item["text"].startswith("there is no [[bench]]")
        stretch = " (stretch)" if spec.get("stretch") else ""
        return ("open, pending" if built else "pending") + stretch
    if spec.get("stretch"):
        return "printed (stretch)"
    return "not met"


def table(runs):
    """Markdown lines for runs given as (config, folder, label, context)."""
    locked, own_lines, labelled = [], [], {}
    for config, folder, label, context in runs:
        rows, corners = read_rows(config)
        statuses, figures = read_run(folder)
        for name, spec, own in rows:
            if label and name not in figures:
                continue
            shown = f"{name}, {label}" if label else name
            found = figures.get(name)
            unit = found[0][2] if found else spec.get("unit", "")
            result = result_text(found) if found else "not built"
            line = (f"| {shown} | {limit_text(spec, unit)} | {result} | "
                    f"{bench_text(spec, corners, context)} | {status_text(spec, statuses.get(name), bool(found))} |")
            if label:
                labelled.setdefault(name, []).append(line)
            else:
                (own_lines if own else locked).append((name, line))

    # Place a labelled run's row under the row of the same name.
    lines = ["| row | limit | result | bench | status |", "| --- | --- | --- | --- | --- |"]
    for name, line in locked:
        lines += [line] + labelled.pop(name, [])
    if own_lines:
        lines.append("| | | | | |")
        for name, line in own_lines:
            lines += [line] + labelled.pop(name, [])
    if labelled:
        raise TableError(f"labelled rows with no row of their name: {', '.join(labelled)}")
    return lines


def replace_block(text, lines):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError("the README needs exactly one pair of results table markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail


def parse_run(argument):
    parts = argument.split(",")
    if len(parts) not in (2, 4):
        raise TableError(f"--run '{argument}': give CONFIG,FOLDER or CONFIG,FOLDER,LABEL,CONTEXT")
    config, folder = parts[:2]
    label, context = (parts[2], " " + parts[3]) if len(parts) == 4 else ("", "")
    return config, folder, label, context


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="append", required=True,
                        help="CONFIG,FOLDER of a signoff run; CONFIG,FOLDER,LABEL,CONTEXT adds only the rows it measured")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)
    try:
        runs = [parse_run(argument) for argument in args.run]
        lines = table(runs)
        readme = Path(args.readme)
        text = replace_block(readme.read_text(), lines)
    except (TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    readme.write_text(text)
    rows = sum(1 for line in lines[2:] if not line.startswith("| |"))
    print(f"results: wrote {rows} rows into {args.readme}")


if __name__ == "__main__":
    main(sys.argv[1:])
