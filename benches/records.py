#!/usr/bin/env python3
"""Mean, sigma and worst seed of bench figures over the mismatch runs that signoff sim leaves in a folder."""

import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
RUN = re.compile(r"^(.+)_sample_(\d+)$")


class RecordError(ValueError):
    """Runs that cannot give the record."""


def read_figures(folder):
    """Every 'name = number' line of a run's deck and post logs."""
    figures = {}
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise RecordError(f"{folder}: no run.log")
    for path in logs:
        for line in path.read_text(errors="replace").splitlines():
            found = FIGURE.match(line.strip())
            if not found:
                continue
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise RecordError(f"{path}: unreadable value in '{line.strip()}'") from None
    return figures


def collect(bench_folder):
    """{corner: {seed: figures}} from the folders CORNER_sample_SEED."""
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise RecordError(f"no run folder {bench_folder}")
    runs = {}
    for folder in sorted(bench_folder.iterdir()):
        found = RUN.match(folder.name)
        if folder.is_dir() and found:
            runs.setdefault(found.group(1), {})[int(found.group(2))] = read_figures(folder)
    if not runs:
        raise RecordError(f"{bench_folder}: no mismatch runs")
    return runs


def worst_seed(values, mode):
    """The seed of the worst value: 'max', 'min', or 'from=V' for the largest distance from V."""
    if not values:
        raise RecordError("no values")
    if mode == "max":
        key = lambda seed: values[seed]
    elif mode == "min":
        key = lambda seed: -values[seed]
    elif mode.startswith("from="):
        try:
            centre = float(mode[5:])
        except ValueError:
            raise RecordError(f"unreadable worst mode {mode}") from None
        key = lambda seed: abs(values[seed] - centre)
    else:
        raise RecordError(f"unknown worst mode {mode}")
    return max(sorted(values), key=key)


def summary(values, mode):
    if len(values) < 2:
        raise RecordError("a sigma needs two seeds at least")
    numbers = list(values.values())
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in numbers) / (len(numbers) - 1))
    seed = worst_seed(values, mode)
    return mean, sigma, values[seed], seed


def record(bench_folder, requests):
    lines = []
    for corner, seeds in sorted(collect(bench_folder).items()):
        for request in requests:
            name, _, mode = request.partition(":")
            missing = [seed for seed, figures in seeds.items() if name not in figures]
            if missing:
                raise RecordError(f"{corner}: no {name} in the runs of seeds {missing}")
            mean, sigma, worst, seed = summary({seed: figures[name] for seed, figures in seeds.items()}, mode or "max")
            lines.append(f"{corner} {name}: seeds {len(seeds)}, mean {mean:.4g}, sigma {sigma:.4g}, "
                         f"worst {worst:.4g} at seed {seed}")
            values = " ".join(f"{seeds[number][name]:.4g}" for number in sorted(seeds))
            lines.append(f"{corner} {name} by seed: {values}")
    return lines


BY_SEED = re.compile(r"^(\S+) ([a-z_0-9]+) by seed: (.+)$")


def values_by_seed(path, name, bench=None):
    """{corner: [values in seed order]} of one figure from a record written by record(), under the commands
    of one bench when bench is given, because two benches can print a figure of the same name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record {path}")
    found = {}
    current = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("$ "):
            fields = line.split()
            current = fields[4] if len(fields) > 4 else None
            continue
        match = BY_SEED.match(line)
        if not match or match.group(2) != name or (bench is not None and current != bench):
            continue
        try:
            values = [float(field) for field in match.group(3).split()]
        except ValueError:
            raise RecordError(f"{path}:{number}: unreadable value") from None
        if match.group(1) in found:
            raise RecordError(f"{path}:{number}: {name} at {match.group(1)} recorded twice")
        found[match.group(1)] = values
    if not found:
        raise RecordError(f"{path}: no values of {name} by seed")
    return found


def main(argv):
    if len(argv) < 3:
        print("usage: records.py BENCH_RUN_FOLDER FIGURE[:max|min|from=V] ...", file=sys.stderr)
        return 2
    try:
        lines = record(Path(argv[1]), argv[2:])
    except RecordError as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
