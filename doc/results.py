#!/usr/bin/env python3
"""Print the README's results table, or the datasheet's table by corner, from the reports of signoff run."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/kelsense.toml", "signoff/lna.toml"]

# the stability bench splits each amplifier from its feedback, so it runs the LNA's schematic halves
LNA_SCHEMATIC_BENCHES = {"stability"}
SOURCES = {
    "model": "model, from block runs with the LNA extracted",
    "logic": "RTL (Verilator and Icarus)",
    "flow": "routed layout (OpenROAD, sky130_fd_sc_hd)",
}
CORNERS = ["tt_1v80_27c", "ss_1v70_0c", "ff_1v90_70c"]


class ResultsError(ValueError):
    """A report that cannot give the table."""


def rows_of(config):
    """{about: (row name, bench)} of a configuration and the files it includes."""
    path = ROOT / config
    if not path.is_file():
        raise ResultsError(f"no configuration {path}")
    data = tomllib.loads(path.read_text())
    rows = {}
    for included in [data["include"]] if "include" in data else []:
        rows.update(rows_of(included))
    for spec in data.get("spec", []):
        rows[spec["about"]] = (spec["name"], spec["figure"].split(".")[0])
    return rows


def netlist(config, bench):
    if Path(config).stem == "lna":
        return "extracted"
    if bench in SOURCES:
        return SOURCES[bench]
    if bench in LNA_SCHEMATIC_BENCHES:
        return "schematic"
    return "LNA extracted, other blocks schematic"


def table(config, report_root):
    name = Path(config).stem
    path = Path(report_root) / name / "spec" / "table.md"
    if not path.is_file():
        raise ResultsError(f"no report table {path}; run signoff run {config} first")
    rows = rows_of(config)
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if number <= 2:
            if number == 1 and cells[:2] != ["Row", "Limit"]:
                raise ResultsError(f"{path}: unexpected header")
            continue
        if len(cells) != 8:
            raise ResultsError(f"{path}:{number}: {len(cells)} cells, expected 8")
        if cells[0] not in rows:
            raise ResultsError(f"{path}:{number}: no row of {config} is about '{cells[0]}'")
        row, bench = rows[cells[0]]
        cells.insert(7, netlist(config, bench) if cells[2] else "")
        lines.append("| " + " | ".join([f"{cells[0]} ({row})"] + cells[1:]) + " |")
    return lines


def specs_of(config):
    """Every [[spec]] of a configuration and the files it includes, in order."""
    path = ROOT / config
    if not path.is_file():
        raise ResultsError(f"no configuration {path}")
    data = tomllib.loads(path.read_text())
    specs = []
    for included in [data["include"]] if "include" in data else []:
        specs.extend(specs_of(included))
    return specs + data.get("spec", [])


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        raise ResultsError(f"row {spec['name']} has no limit")
    return text + (" (stretch)" if spec.get("stretch") else "")


def spread(values):
    low, high = min(values), max(values)
    if f"{low:.4g}" == f"{high:.4g}":
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def corner_table(config, report_root):
    """One line a row: its limit, the spread of its values at each corner, and the netlist it ran on."""
    name = Path(config).stem
    path = Path(report_root) / name / "spec" / "values.csv"
    if not path.is_file():
        raise ResultsError(f"no report values {path}; run signoff run {config} first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: unexpected header")
        for number, entry in enumerate(reader, start=2):
            corner = (entry["where"] or "").split(" ")[0]
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}:{number}: unreadable value") from None
            values.setdefault(entry["row"], {}).setdefault(corner, []).append(value)
    lines = []
    for spec in specs_of(config):
        found = values.get(spec["name"], {})
        unknown = set(found) - set(CORNERS)
        if unknown:
            raise ResultsError(f"{path}: row {spec['name']} at unknown corner {sorted(unknown)[0]}")
        cells = [spread(found[corner]) if corner in found else "" for corner in CORNERS]
        source = netlist(config, spec["figure"].split(".")[0]) if found else "not measured"
        unit = f" ({spec['unit']})" if spec.get("unit") else ""
        lines.append("| " + " | ".join([f"{spec['about']}{unit}", limit_text(spec)] + cells + [source]) + " |")
    return lines


def main(argv):
    corners = len(argv) > 1 and argv[1] == "--corners"
    arguments = argv[2:] if corners else argv[1:]
    report_root = Path(arguments[0]) if arguments else ROOT / "build" / "signoff"
    try:
        make = corner_table if corners else table
        lines = [line for config in CONFIGS for line in make(config, report_root)]
    except (ResultsError, tomllib.TOMLDecodeError) as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    if corners:
        print("| Row | Limit | " + " | ".join(CORNERS) + " | Netlist |")
        print("|---|---|---|---|---|---|")
    else:
        print("| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |")
        print("|---|---|---|---|---|---|---|---|---|")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
