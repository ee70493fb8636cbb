#!/usr/bin/env python3
"""The datasheet's table of specification rows, from finished sign-off runs."""
import argparse
import csv
import fnmatch
import itertools
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
SOURCES = {"schematic": "schematic", "layout": "extracted", "configured": "configured"}
MODEL_BENCHES = {"model", "agreement"}
KIT_CELL_PREFIX = "sky130_fd_sc_"


class RowsError(ValueError):
    pass


@dataclass
class Config:
    name: str
    path: Path
    corners: list
    specs: list
    drawn: list


@dataclass
class Line:
    row: str
    figure: str
    where: str
    value: str
    limit: str
    margin: str
    source: str
    result: str


# configuration and its included limits
def read_config(path):
    path = Path(path)
    with open(path, "rb") as file:
        data = tomllib.load(file)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]

    corners, specs, drawn = [], [], []
    for part in [Path(include) for include in includes] + [path]:
        with open(part, "rb") as file:
            part_data = data if part == path else tomllib.load(file)
        corners += part_data.get("corner", [])
        specs += part_data.get("spec", [])
        drawn += [cell["name"] for cell in part_data.get("cell", [])
                  if cell.get("layout") and not cell["name"].startswith(KIT_CELL_PREFIX)]
    if not corners:
        raise RowsError(f"{path}: no corner is defined")
    return Config(data.get("name", path.stem), path, corners, specs, drawn)


def read_values(path):
    """values.csv as {(row, where): [(value, unit, netlist)]}; any malformed line is an error."""
    values = {}
    with open(path, newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != HEADER:
        raise RowsError(f"{path}:1: header is not {','.join(HEADER)}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise RowsError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, text, unit, netlist = fields
        if not row or not where:
            raise RowsError(f"{path}:{number}: empty row or where")
        try:
            value = float(text)
        except ValueError:
            raise RowsError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RowsError(f"{path}:{number}: value {text!r} is not finite")
        if netlist not in SOURCES:
            raise RowsError(f"{path}:{number}: unknown netlist {netlist!r}")
        values.setdefault((row, where), []).append((value, unit, netlist))
    return values


def read_pending(path):
    pending = []
    for text in Path(path).read_text().splitlines():
        text = text.strip()
        if not text or text.startswith("#"):
            continue
        key, _, reason = text.partition(" ")
        pending.append((key, reason.strip()))
    return pending


def pending_reason(pending, config_name, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" \
                and fnmatch.fnmatchcase(config_name, parts[0]) and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


# margin and worst value
def margin(value, low, high):
    """Distance to the nearer limit, negative when the value is outside."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    if not distances:
        raise RowsError("a row without min or max has no margin")
    return min(distances)


def worst(items, low, high, value=lambda item: item):
    """The item whose value has the least margin; the first of equals."""
    if not items:
        raise RowsError("no value to choose from")
    return min(items, key=lambda item: margin(value(item), low, high))


def number(value):
    if value == 0 or abs(value) >= 0.01:
        text = f"{value:.3f}".rstrip("0").rstrip(".")
    else:
        text = f"{value:.3g}"
    return "0" if text == "-0" else text


def limit_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}{unit}"
    if low is not None:
        return f"at least {number(low)}{unit}"
    return f"at most {number(high)}{unit}"


def typical_corner(config):
    for corner in config.corners:
        if corner.get("process") == "tt":
            return corner["name"]
    raise RowsError(f"{config.path}: no typical corner for the mismatch samples")


def places(spec, config):
    """(label, [where]) for each corner of the row; a sampled row's samples share one label."""
    samples = spec.get("samples")
    corners = spec.get("corners")
    if corners is None:
        corners = [typical_corner(config)] if samples else [corner["name"] for corner in config.corners]
    if spec.get("at"):
        names = sorted(spec["at"])
        # a setting is one value or a list of them
        choices = [value if isinstance(value, list) else [value] for value in (spec["at"][name] for name in names)]
        combos = itertools.product(*choices)
        settings = [" ".join(f"{name}={value:g}" for name, value in zip(names, combo)) for combo in combos]
        return [(corner, [f"{corner} {setting}" for setting in settings]) for corner in corners]
    if not samples:
        return [(corner, [corner]) for corner in corners]
    return [(corner, [f"{corner} sample {index}" for index in range(1, samples + 1)])
            for corner in corners]


def source_of(figure, netlists):
    if figure.split(".")[0] in MODEL_BENCHES:
        return "model"
    labels = sorted({SOURCES[netlist] for netlist in netlists})
    return ", ".join(labels)


# one row of the specification
def row_lines(spec, config, values, pending, report_text):
    name, figure = spec["name"], spec["figure"]
    low, high = spec.get("min"), spec.get("max")
    unit = spec.get("unit", "")
    stretch = " (stretch)" if spec.get("stretch") else ""
    limit = limit_text(low, high, unit)
    row = f"{name} (stretch)" if stretch else name

    lines = []
    for label, wheres in places(spec, config):
        found = [(where, entry) for where in wheres for entry in values.pop((name, where), [])]
        if not found:
            reason = pending_reason(pending, config.name, name) or report_text.get(name) \
                or "no value in this run"
            source = "model" if figure.split(".")[0] in MODEL_BENCHES else ""
            lines.append(Line(row, figure, label, "not run", limit, "", source, f"not run: {reason}"))
            continue

        for _, (_, value_unit, _) in found:
            if value_unit and value_unit != unit:
                raise RowsError(f"{config.name}: {name} is printed in {value_unit!r}, not {unit!r}")
        where, (value, _, _) = worst(found, low, high, value=lambda item: item[1][0])
        if len(wheres) > 1:
            sampled = len({sample for sample, _ in found})
            kind = "runs" if spec.get("at") else "samples"
            shown = f"{where}, worst of {sampled} {kind}"
            if sampled < len(wheres):
                shown += f", {len(wheres) - sampled} without a value"
        else:
            shown = where if len(found) == 1 else f"{where}, worst"
        distance = margin(value, low, high)
        result = ("met" if distance >= 0 else "missed") + stretch
        source = source_of(figure, [netlist for _, (_, _, netlist) in found])
        lines.append(Line(row, figure, shown, f"{value:g} {unit}".strip(), limit,
                          f"{number(distance)} {unit}".strip(), source, result))
    return lines


def report_of(run):
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RowsError(f"{path}: {error}") from None
    items = report.get("checks", {}).get("spec", {}).get("items", [])
    return report.get("verdict", "unknown"), {item["name"]: item.get("text", "") for item in items}


def table(runs, pending):
    """runs: [(Config, run folder)]; returns the table's lines and the caption's facts."""
    lines, verdicts, drawn = [], [], []
    for config, run in runs:
        values = read_values(Path(run) / "spec" / "values.csv")
        verdict, report_text = report_of(run)
        verdicts.append((config.name, Path(run).name, verdict))
        drawn += [cell for cell in config.drawn if cell not in drawn]
        for spec in config.specs:
            lines += row_lines(spec, config, values, pending, report_text)
        if values:
            (row, where), _ = next(iter(values.items()))
            raise RowsError(f"{run}: values.csv holds {row} at {where}, which no row of "
                            f"{config.path} expects")
    return lines, verdicts, drawn


# reStructuredText
def cell(text):
    return text.replace("*", "\\*") if text else ""


def render(lines, verdicts, drawn, runs):
    named = " and ".join(f"{Path(run).name} ({run})" for _, run in runs)
    out = [f".. Generated by scripts/datasheet_rows.py from the signoff runs {named}. "
           "Do not edit by hand.", ""]

    verdict_text = " and ".join(f"SIGNOFF {verdict} for {name}" for name, _, verdict in verdicts)
    caption = [
        f"The figures are those that signoff judged in these runs, and its verdicts on them stand "
        f"({verdict_text}). This table restates each figure against its limit and does not "
        "replace that verdict.",
        "Each line gives the worst value at its corner, the one nearest a limit or furthest outside it, "
        "and the margin is its distance to the nearer limit in the row's unit, negative when missed.",
        "A sampled row gives its worst mismatch sample and the number of samples that printed a value.",
        "The source is the netlist that signoff names for the figure. Rows of the model and agreement "
        "benches come from the Verilog-A model, and configured marks a command bench that names no cell.",
    ]
    if drawn:
        caption.append(f"In the runs labelled schematic, {', '.join(drawn)} is simulated from its "
                       "extracted layout.")
    out += [" ".join(caption), ""]

    out += [".. list-table:: Specification rows by corner",
            "   :header-rows: 1",
            "   :widths: 16 18 16 11 11 9 9 10",
            ""]
    header = Line("Row", "Figure", "Corner or sample", "Value", "Limit", "Margin", "Source", "Result")
    for line in [header] + lines:
        fields = [line.row, line.figure, line.where, line.value, line.limit, line.margin,
                  line.source, line.result]
        out.append(f"   * - {cell(fields[0])}".rstrip())
        out += [f"     - {cell(field)}".rstrip() for field in fields[1:]]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("CONFIG", "RUN"),
                        help="a configuration and the folder of its finished signoff run")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    try:
        runs = [(read_config(config), run) for config, run in args.run]
        pending = read_pending(args.pending)
        lines, verdicts, drawn = table(runs, pending)
    except (OSError, RowsError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet_rows: {error}")
    Path(args.output).write_text(render(lines, verdicts, drawn, args.run))


if __name__ == "__main__":
    main()
