"""Electrical characteristics table of the datasheet from a run's spec/table.md and spec/values.csv."""

import argparse
import csv
import os
import re
import sys
import tomllib

from measure import MeasureError, worst
from runs import RecordError, read_table

BEGIN = "<!-- characteristics begin -->"
END = "<!-- characteristics end -->"
WHERE = re.compile(r"^(\S+)((?: \S+=\S+)*)(?: sample (\d+))?$")


class SheetError(Exception):
    pass


SOURCES = {
    "model": "model",
    "logic": "model and RTL",
    "flow": "routed logic",
}
TRANSISTORS = "extracted core, other blocks schematic"


def spec_rows(config, key="about"):
    """Name to description (or another key) of every [[spec]] row of a configuration and its includes."""
    rows = {}
    pending = [config]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SheetError(f"{path}: {error}") from None
        includes = data.get("include", [])
        pending += [includes] if isinstance(includes, str) else includes
        for row in data.get("spec", []):
            rows[row["name"]] = row.get(key, row["name"])
    return rows


def sources(config):
    """Description to what a row's figure is simulated on, from the bench that prints it."""
    about = spec_rows(config)
    return {about[name]: SOURCES.get(figure.split(".")[0], TRANSISTORS)
            for name, figure in spec_rows(config, "figure").items()}


def table_rows(path):
    """Description to (limit, status) of every row of spec/table.md."""
    try:
        header, body = read_table(path)
    except RecordError as error:
        raise SheetError(str(error)) from None
    names = [cell.strip() for cell in re.split(r"(?<!\\)\|", header)[1:-1]]
    if names[:2] != ["Row", "Limit"] or "Status" not in names:
        raise SheetError(f"{path}: columns {names} are not those of a specification table")
    rows = {}
    for line in body:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != len(names):
            raise SheetError(f"{path}: a row has {len(cells)} cells for {len(names)} columns")
        rows[cells[0]] = (cells[1], cells[names.index("Status")])
    return rows


def read_values(path):
    """Rows of spec/values.csv as (row, corner, condition, sample or None, value, unit, netlist)."""
    if not os.path.isfile(path):
        raise SheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise SheetError(f"{path}: columns {reader.fieldnames} are not those of values.csv")
        values = []
        for entry in reader:
            match = WHERE.match(entry["where"] or "")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise SheetError(f"{path}: {entry['row']} at {entry['where']} is not a number") from None
            if match is None or value != value:
                raise SheetError(f"{path}: unreadable entry {entry}")
            sample = int(match.group(3)) if match.group(3) else None
            values.append((entry["row"], match.group(1), match.group(2).strip(), sample, value, entry["unit"],
                           entry["netlist"]))
    if not values:
        raise SheetError(f"{path}: no values")
    return values


def sense(limit):
    if limit.startswith("at least"):
        return "min"
    if limit.startswith("at most"):
        return "max"
    raise SheetError(f"limit {limit!r} is neither 'at least' nor 'at most'")


def natural(text):
    return [float(part) if index % 2 else part for index, part in enumerate(re.split(r"(\d+(?:\.\d+)?)", text))]


def number(value):
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def characteristics(values, table, about, source=None):
    """Markdown lines: one row a figure, one column a corner, in the order of table.md."""
    corners = list(dict.fromkeys(corner for _, corner, _, _, _, _, _ in values))
    measured = {}
    for name, corner, condition, sample, value, unit, netlist in values:
        if name not in about:
            raise SheetError(f"values.csv has row {name}, which no configuration defines")
        if about[name] not in table:
            raise SheetError(f"table.md has no row '{about[name]}' for {name}")
        entry = measured.setdefault(about[name], {"unit": unit, "netlist": set(), "corners": {}})
        if entry["unit"] != unit:
            raise SheetError(f"{name} is given in {entry['unit']} and in {unit}")
        entry["netlist"].add(netlist)
        entry["corners"].setdefault(corner, []).append((condition, sample, value))

    lines = ["| figure | limit | unit | " + " | ".join(corners) + " | per corner | netlist |"
             + (" figure from |" if source else ""),
             "|---" * (len(corners) + 5 + bool(source)) + "|"]
    for description, (limit, status) in table.items():
        if description not in measured:
            continue
        entry = measured[description]
        cells, counts, conditions = [], set(), {}
        for corner in corners:
            found = entry["corners"].get(corner, [])
            samples = [value for _, sample, value in found if sample is not None]
            if samples and len(samples) != len(found):
                raise SheetError(f"{description} at {corner} mixes samples and a nominal run")
            nominal = [condition for condition, sample, _ in found if sample is None]
            if len(nominal) != len(set(nominal)):
                raise SheetError(f"{description} has {len(nominal)} nominal values at {corner}")
            try:
                cells.append(number(worst([value for _, _, value in found], sense(limit))) if found else "")
            except MeasureError as error:
                raise SheetError(f"{description} at {corner}: {error}") from None
            if found:
                counts.add(len(samples) // max(len({condition for condition, _, _ in found}), 1))
                conditions.update(dict.fromkeys(condition for condition, _, _ in found if condition))
        basis = ", ".join("nominal" if count == 0 else f"worst of {count} samples" for count in sorted(counts))
        if len(conditions) == 1:
            basis += f", at {next(iter(conditions))}"
        elif conditions:
            basis += ", worst of " + " and ".join(sorted(conditions, key=natural))
        shown_limit = f"{limit} (stretch)" if status.endswith("(stretch)") else limit
        lines.append(f"| {description.replace('|', chr(92) + '|')} | {shown_limit} | {entry['unit']} | "
                     + " | ".join(cells) + f" | {basis} | {', '.join(sorted(entry['netlist']))} |"
                     + (f" {source.get(description, TRANSISTORS)} |" if source else ""))
    missing = [description for description in table if description not in measured]
    if missing:
        lines += ["", "The run left these rows of the specification without a figure: "
                  + "; ".join(missing) + "."]
    return lines


def splice(document, block, begin=BEGIN, end=END):
    if document.count(begin) != 1 or document.count(end) != 1 or document.index(begin) > document.index(end):
        raise SheetError(f"the datasheet needs exactly one '{begin}' and one '{end}', in that order")
    head, rest = document.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(block) + "\n" + end + tail


def write_section(path, block, begin=BEGIN, end=END):
    """Replace the datasheet's text between the markers by block."""
    with open(path) as handle:
        document = splice(handle.read(), block, begin, end)
    with open(path, "w") as handle:
        handle.write(document)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the characteristics table into the datasheet")
    parser.add_argument("run", help="the spec folder that holds table.md and values.csv")
    parser.add_argument("datasheet")
    parser.add_argument("--config", required=True, help="the sign-off configuration of the run")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--by", default="tools/characteristics.py", help="the command that writes the table")
    args = parser.parse_args(argv)
    try:
        about = spec_rows(args.config)
        table = table_rows(os.path.join(args.run, "table.md"))
        values = read_values(os.path.join(args.run, "values.csv"))
        block = [f"Generated by `{args.by}` from `table.md` and `values.csv` in "
                 f"`{os.path.normpath(args.run)}`, written by `{args.command}`.", ""]
        block += characteristics(values, table, about, sources(args.config))
        write_section(args.datasheet, block)
    except (OSError, SheetError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
