#!/usr/bin/env python3
"""Print the README's results table from the spec/table.md that signoff run writes for each configuration."""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/kelsense.toml", "signoff/lna.toml"]

# the stability bench splits each amplifier from its feedback, so it runs the LNA's schematic halves
LNA_SCHEMATIC_BENCHES = {"stability"}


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


def main(argv):
    report_root = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff"
    try:
        lines = [line for config in CONFIGS for line in table(config, report_root)]
    except (ResultsError, tomllib.TOMLDecodeError) as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    print("| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |")
    print("|---|---|---|---|---|---|---|---|---|")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
