import csv
import json
import math
import re
import tomllib
from collections import namedtuple
from pathlib import Path

WHERE = re.compile(r"^(?P<corner>\w+)(?P<conditions>(?: [a-z_]+=[-0-9.e+]+)*)$")
HASH = re.compile(r"[0-9a-f]{64}")
UNITS = {"V": ("V", 1.0), "mV": ("V", 1e-3), "uV": ("V", 1e-6),
         "A": ("A", 1.0), "mA": ("A", 1e-3), "uA": ("A", 1e-6), "nA": ("A", 1e-9)}

Point = namedtuple("Point", "corner conditions value unit netlist line")


class FiguresError(RuntimeError):
    pass


def _finite(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def read_corners(path):
    """The supply of each corner of a signoff configuration and the files it includes, and its name."""
    path = Path(path)
    corners = {}

    def visit(source, parents):
        if source.resolve() in parents:
            raise FiguresError(f"{source} includes itself")
        try:
            config = tomllib.loads(source.read_text())
        except (OSError, ValueError) as error:
            raise FiguresError(f"configuration {source} cannot be read: {error}") from None
        included = config.get("include", [])
        included = [included] if isinstance(included, str) else included
        if not isinstance(included, list) or not all(isinstance(other, str) for other in included):
            raise FiguresError(f"{source}: include is neither a file nor a list of files")
        # signoff reads an include from the folder it runs in, so it is taken as given here too
        for other in included:
            visit(Path(other), parents | {source.resolve()})
        for entry in config.get("corner", []):
            name = entry.get("name") if isinstance(entry, dict) else None
            if not isinstance(name, str):
                raise FiguresError(f"{source}: a [[corner]] has no name")
            corners.setdefault(name, entry.get("vdd"))
        return config

    config = visit(path, frozenset())
    if not corners:
        raise FiguresError(f"{path} names no corner")
    return corners, config.get("name", path.stem)


def read_values(path, corners):
    """Rows of signoff's spec/values.csv as {row: [Point]}, each at a corner that corners holds."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"{path} does not exist; run signoff first")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise FiguresError(f"{path}: unexpected columns {reader.fieldnames}")
        for number, record in enumerate(reader, start=2):
            if None in record or None in record.values():
                raise FiguresError(f"{path}:{number}: the line does not hold five columns")
            match = WHERE.match(record["where"])
            if not match:
                raise FiguresError(f"{path}:{number}: cannot read the condition {record['where']!r}")
            if match["corner"] not in corners:
                raise FiguresError(f"{path}:{number}: corner {match['corner']} is not in the configuration "
                                   f"({', '.join(corners)})")
            value = _finite(record["value"])
            if value is None:
                raise FiguresError(f"{path}:{number}: value {record['value']!r} is not a finite number")
            conditions = {}
            for pair in match["conditions"].split():
                key, text = pair.split("=")
                if key in conditions:
                    raise FiguresError(f"{path}:{number}: a condition is given twice in {record['where']!r}")
                conditions[key] = _finite(text)
                if conditions[key] is None:
                    raise FiguresError(f"{path}:{number}: {pair} is not a finite number")
            rows.setdefault(record["row"], []).append(
                Point(match["corner"], conditions, value, record["unit"], record["netlist"], f"{path}:{number}"))
    if not rows:
        raise FiguresError(f"{path} holds no figures")
    return rows


def convert(rows, row, unit):
    """Points of row with their values in unit, each from the unit that its own line gives."""
    points = rows.get(row, [])
    if not points:
        raise FiguresError(f"row {row} has no values")
    converted = []
    for point in points:
        given, wanted = UNITS.get(point.unit), UNITS[unit]
        if given is None or given[0] != wanted[0]:
            raise FiguresError(f"{point.line}: row {row} is given in {point.unit!r}, "
                               f"which cannot be read as {unit}")
        converted.append(point._replace(value=point.value * given[1] / wanted[1], unit=unit))
    return converted


def pick(points, row, corner, **conditions):
    """The one value of row at corner under conditions; a missing or repeated point is an error."""
    found = [point.value for point in points
             if point.corner == corner
             and all(key in point.conditions and abs(point.conditions[key] - value) < 1e-9
                     for key, value in conditions.items())]
    if len(found) != 1:
        text = " ".join(f"{key}={value:g}" for key, value in conditions.items())
        raise FiguresError(f"row {row} has {len(found)} values at {corner} {text}, not one")
    return found[0]


def span(points):
    values = [point.value for point in points]
    return min(values), max(values)


def conditions(points, key):
    values = set()
    for point in points:
        if key not in point.conditions:
            raise FiguresError(f"{point.line}: the figure is given at no {key}")
        values.add(point.conditions[key])
    return sorted(values)


def netlist_of(points, names):
    kinds = {point.netlist for point in points}
    if len(kinds) != 1:
        raise FiguresError(f"rows {', '.join(names)} mix netlists: {sorted(kinds)}")
    kind = kinds.pop()
    if kind not in ("layout", "schematic"):
        raise FiguresError(f"rows {', '.join(names)} were run on netlist {kind!r}, neither layout nor schematic")
    return kind


def listing(values, unit):
    words = [f"{value:g}" for value in values]
    text = words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"
    return f"{text} {unit}"


def _digest(path, inputs, name):
    digest = inputs.get(name)
    if digest is not None and not (isinstance(digest, str) and HASH.fullmatch(digest)):
        raise FiguresError(f"{path}: the hash of {name} is {digest!r}, not a SHA-256 digest")
    return digest


def read_report(path, name, layout, schematic):
    """Version of a signoff report.json and the hashes of its layout and, if it read one, its schematic."""
    if not path.is_file():
        raise FiguresError(f"{path} does not exist; run signoff first")
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FiguresError(f"{path} cannot be read: {error}") from None
    if not isinstance(report, dict):
        raise FiguresError(f"{path} holds no report")
    for section in ("version", "name", "inputs"):
        if section not in report:
            raise FiguresError(f"{path} has no {section!r}")
    if report["name"] != name:
        raise FiguresError(f"{path} is a run of {report['name']!r}, not of {name!r}")

    inputs = report["inputs"]
    if not isinstance(inputs, dict):
        raise FiguresError(f"{path}: inputs is a {type(inputs).__name__}, not a table of files and hashes")
    layout_digest = _digest(path, inputs, layout)
    if layout_digest is None:
        raise FiguresError(f"{path} names no bias_ref layout among its inputs")
    return str(report["version"]), layout_digest, _digest(path, inputs, schematic)


def _table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for record in [header] + body:
        lines.append(f"   * - {record[0]}")
        lines.extend(f"     - {cell}" for cell in record[1:])
    return lines


REF_COLUMNS = (("ref_vref", "VREF", "mV", "{:.1f}"), ("ref_v1", "V1", "V", "{:.3f}"),
               ("ref_veb_q2", "VEB(Q2)", "mV", "{:.1f}"), ("ref_ibias", "IBIAS", "uA", "{:.2f}"))


def bias_ref(folder="build/signoff/bias_ldo", config="signoff/bias_ldo.toml"):
    folder = Path(folder)
    corners, name = read_corners(config)
    given = set(corners.values())
    supply = _finite(next(iter(given))) if len(given) == 1 else None
    if supply is None:
        shown = ", ".join(sorted(map(str, given)))
        raise FiguresError(f"{config}: the corners do not share one supply (vdd {shown})")
    version, layout, schematic = read_report(folder / "report.json", name, "build/gds/bias_ref.gds",
                                             "cells/bias_ref.spice")
    rows = read_values(folder / "spec" / "values.csv", corners)

    columns = {row: convert(rows, row, unit) for row, _, unit, _ in REF_COLUMNS}
    every = [point for points in columns.values() for point in points]
    netlist = netlist_of(every, list(columns))
    temperatures, supplies = conditions(every, "temp"), conditions(every, "vdd")

    # report.json holds no time of the run, and today's date would misdate a page rewritten from an old run
    source = "the netlist extracted from the layout" if netlist == "layout" else "the schematic"
    inputs = f"the layout with SHA-256 ``{layout}``"
    if schematic:
        inputs += f" and the schematic with SHA-256 ``{schematic}``"
    lines = [f".. generated by dhora figures ref from {folder}; edits are lost on the next run", "",
             "Reference core figures", "======================", "",
             f"Each figure was printed by ``signoff run {config}`` (signoff {version}, configuration {name}) "
             f"on {source}. The run read {inputs}. "
             f"The supply is {supply:g} V and IBIAS flows into 0.6 V.", ""]
    header = ["Corner", "Temperature (C)"] + [f"{title} ({unit})" for _, title, unit, _ in REF_COLUMNS]
    body = []
    for corner in corners:
        for temperature in temperatures:
            cells = [form.format(pick(columns[row], row, corner, temp=temperature, vdd=supply))
                     for row, _, _, form in REF_COLUMNS]
            body.append([corner, f"{temperature:g}"] + cells)
    lines += _table(header, body)

    supply_words = "a supply" if len(supplies) == 1 else "supplies"
    over = f"at {listing(temperatures, 'C')} and {supply_words} of {listing(supplies, 'V')}"
    lines += ["", f"Over every corner, {over}:", ""]
    body = []
    for row, title, unit, form in REF_COLUMNS:
        low, high = span(columns[row])
        body.append([f"{title} ({unit})", form.format(low), form.format(high)])
    lines += _table(["Figure", "Least", "Greatest"], body)
    return "\n".join(lines) + "\n"


WRITERS = {"ref": (bias_ref, "doc/bias_ref_figures.rst")}


def write(name, folder=None, out=None):
    if name not in WRITERS:
        raise FiguresError(f"no figures page for {name!r}; known: {', '.join(sorted(WRITERS))}")
    writer, default = WRITERS[name]
    text = writer(folder) if folder else writer()
    path = Path(out or default)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
