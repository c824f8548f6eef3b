"""Decks for ngspice and the parsing of what they print."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from .errors import ModelError

FIGURE = re.compile(r"^([a-z][a-z_0-9]*) = (\S+)((?: \S+)*)$")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: unreadable number {text!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {text} is not finite")
    return value


def read_figures(text, where="ngspice output"):
    """Lines "name = value" (or "name = value value ...") in order, each as a tuple of numbers.

    A name printed more than once keeps every printing, so a loop's rows come back as a list.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name = match.group(1)
        fields = [match.group(2)] + match.group(3).split()
        values = tuple(number(field, f"{where}: {name}") for field in fields)
        figures.setdefault(name, []).append(values)
    return figures


def scalar(figures, name, where="ngspice output"):
    """A figure printed exactly once, with one value."""
    if name not in figures:
        raise ModelError(f"{where}: no line '{name} = number'")
    rows = figures[name]
    if len(rows) != 1 or len(rows[0]) != 1:
        raise ModelError(f"{where}: {name} printed {len(rows)} times, expected once with one value")
    return rows[0][0]


def table(figures, name, count, where="ngspice output"):
    """Rows "name = index value" for the indices 0 to count - 1, as an array of values."""
    rows = figures.get(name, [])
    values = [None] * count
    for row in rows:
        if len(row) != 2:
            raise ModelError(f"{where}: {name} rows need an index and a value")
        index = int(round(row[0]))
        if index != row[0] or not 0 <= index < count:
            raise ModelError(f"{where}: {name} has index {row[0]}")
        if values[index] is not None:
            raise ModelError(f"{where}: {name} index {index} printed twice")
        values[index] = row[1]
    missing = [index for index, value in enumerate(values) if value is None]
    if missing:
        raise ModelError(f"{where}: {name} lacks indices {missing[:5]}")
    return np.array(values)


def read_columns(path, kind, columns, least_rows, header, header_text):
    """The rows of a wrdata file whose header line passes header(names), frequency first and rising."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no {kind} file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < least_rows:
        raise ModelError(f"{path}: too few rows")
    if not header(lines[0].split()):
        raise ModelError(f"{path}: header is not '{header_text}'")
    rows = []
    for number_line, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise ModelError(f"{path}:{number_line}: expected {'two' if columns == 2 else 'three'} columns")
        rows.append([number(field, f"{path}:{number_line}") for field in fields])
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: frequencies do not rise")
    return data


def read_spectrum(path):
    """A two-column wrdata file (frequency and density) with its header line."""
    data = read_columns(path, "spectrum", 2, 3, lambda names: len(names) == 2 and names[0] == "frequency",
                        "frequency NAME")
    if np.any(data[:, 1] < 0):
        raise ModelError(f"{path}: negative density")
    return data[:, 0], data[:, 1]


def read_response(path):
    """A complex wrdata file: frequency and the real and imaginary parts of one vector, with its header line."""
    data = read_columns(path, "response", 3, 5,
                        lambda names: len(names) == 3 and names[0] == "frequency" and names[1] == names[2],
                        "frequency NAME NAME, one complex vector")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def check_log(stderr_text, where):
    """ngspice reports failed analyses and measures on stderr without a failing exit status."""
    for line in stderr_text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "error:" in lowered or "failed" in lowered and "gmin stepping" not in lowered:
            raise ModelError(f"{where}: {line.strip()}")


def subcircuits(path, names):
    """The text of the named subcircuits of a library file."""
    text = Path(path).read_text()
    found = {}
    for name in names:
        match = re.search(rf"^\.subckt {re.escape(name)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise ModelError(f"{path}: no subcircuit {name}")
        found[name] = match.group(0)
    return "\n".join(found[name] for name in names) + "\n"


def run(deck, folder, timeout):
    """Run one deck in batch mode in folder; returns its standard output."""
    folder = Path(folder)
    (folder / deck.name).write_text(deck.text)
    stem = Path(deck.name).stem
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise ModelError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{deck.name}: no result within {timeout} s") from None
    (folder / f"{stem}.log").write_text(result.stdout)
    (folder / f"{stem}.err").write_text(result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{deck.name}: ngspice exit status {result.returncode}, see {folder / stem}.err")
    check_log(result.stderr, deck.name)
    return result.stdout


class Deck:
    def __init__(self, name, text):
        self.name = name
        self.text = text
