"""Lookup of W, L and VGS for a target gm/ID and drain current."""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "sky130A"
DEVICES = ("nfet_01v8", "pfet_01v8")
PROCESSES = ("tt", "ss", "ff")
CURVE_COLUMNS = ("l_um", "vgs", "gm_id", "id_w", "ft", "gm_ro")
COLUMNS = ("w_min_um", "w_max_um") + CURVE_COLUMNS
MIN_WIDTH_UM = 0.42
GRID_UM = 0.01
TABLE_DIR = Path(__file__).resolve().parent.parent / "build" / "gmid"


class TableError(ValueError):
    """A table that cannot serve the request."""


@dataclass
class Point:
    device: str
    process: str
    w_um: float
    l_um: float
    vgs: float
    gm_id: float
    id_a: float
    id_w: float
    ft_hz: float
    gm_ro: float

    @property
    def gm(self):
        return self.gm_id * self.id_a

    def comment(self):
        return (f"gm/ID {self.gm_id:.1f}, ID {self.id_a * 1e6:.3g} uA, "
                f"W/L {self.w_um:g}/{self.l_um:g}")


class Table:
    """The curves of one width bin."""

    def __init__(self, device, process, data, source="table"):
        if data.ndim != 2 or data.shape[1] != len(CURVE_COLUMNS):
            raise TableError(f"{source}: expected {len(CURVE_COLUMNS)} columns {CURVE_COLUMNS}")
        if not np.all(np.isfinite(data)):
            raise TableError(f"{source}: non-numeric or infinite entries")
        if np.any(data[:, 2] <= 0) or np.any(data[:, 3] <= 0):
            raise TableError(f"{source}: gm/ID and ID/W must be positive")
        self.device = device
        self.process = process
        self.source = source
        self.lengths = np.unique(data[:, 0])
        self.curves = {}
        for length in self.lengths:
            rows = data[data[:, 0] == length]
            rows = rows[np.argsort(rows[:, 1])]
            if len(rows) < 5:
                raise TableError(f"{source}: L={length:g} has only {len(rows)} points")
            peak = int(np.argmax(rows[:, 2]))
            branch = rows[peak:]
            # drop small bumps so that gm/ID falls strictly above its peak
            keep = branch[:, 2] < np.minimum.accumulate(np.concatenate([[np.inf], branch[:-1, 2]]))
            self.curves[float(length)] = branch[keep]

    def limits(self, length):
        curve = self._curve(length)
        return float(curve[-1, 2]), float(curve[0, 2])

    def _curve(self, length):
        for tabulated, curve in self.curves.items():
            if abs(tabulated - length) < 1e-9:
                return curve
        listed = ", ".join(f"{value:g}" for value in self.lengths)
        raise TableError(f"L={length:g} um is not tabulated for {self.device} {self.process}; use one of {listed}")

    def at(self, gm_id, length):
        curve = self._curve(length)
        low, high = float(curve[-1, 2]), float(curve[0, 2])
        if gm_id > high:
            raise TableError(f"gm/ID {gm_id:g} is beyond the weak-inversion limit {high:.2f} of "
                             f"{self.device} {self.process} at L={length:g} um")
        if gm_id < low:
            raise TableError(f"gm/ID {gm_id:g} is below the strong-inversion end {low:.2f} of "
                             f"{self.device} {self.process} at L={length:g} um")
        ascending = curve[::-1]
        values = [float(np.interp(gm_id, ascending[:, 2], ascending[:, column])) for column in (1, 3, 4, 5)]
        return dict(zip(("vgs", "id_w", "ft", "gm_ro"), values))

    def size(self, gm_id, id_a, l_um=None, min_gm_ro=None):
        if id_a <= 0:
            raise TableError(f"drain current must be positive, got {id_a:g}")
        if gm_id <= 0:
            raise TableError(f"gm/ID must be positive, got {gm_id:g}")
        if (l_um is None) == (min_gm_ro is None):
            raise TableError("give exactly one of l_um and min_gm_ro")
        if l_um is not None:
            length = l_um
        else:
            length = None
            for candidate in self.lengths:
                try:
                    point = self.at(gm_id, candidate)
                except TableError:
                    continue
                if point["gm_ro"] >= min_gm_ro:
                    length = float(candidate)
                    break
            if length is None:
                raise TableError(f"no tabulated L reaches gm*ro {min_gm_ro:g} at gm/ID {gm_id:g}")
        point = self.at(gm_id, length)
        width = id_a / point["id_w"]
        if width < MIN_WIDTH_UM:
            raise TableError(f"W={width:.3f} um is below the minimum {MIN_WIDTH_UM} um; "
                             "choose a longer L or a larger current")
        width = round(round(width / GRID_UM) * GRID_UM, 2)
        return Point(self.device, self.process, width, float(length), point["vgs"], gm_id, id_a,
                     point["id_w"], point["ft"], point["gm_ro"])


class BinnedTable:
    """The curves of every width bin of one device; a size is taken from the bin that holds its width."""

    def __init__(self, device, process, data, source="table"):
        if data.ndim != 2 or data.shape[1] != len(COLUMNS):
            raise TableError(f"{source}: expected {len(COLUMNS)} columns {COLUMNS}")
        self.device = device
        self.process = process
        self.source = source
        self.bins = []
        for least, greatest in sorted({(row[0], row[1]) for row in data}):
            if not least < greatest:
                raise TableError(f"{source}: width bin {least:g}..{greatest:g} um is empty")
            rows = data[(data[:, 0] == least) & (data[:, 1] == greatest)][:, 2:]
            self.bins.append((float(least), float(greatest), Table(device, process, rows, source)))
        for (_, upper, _), (lower, _, _) in zip(self.bins, self.bins[1:]):
            if lower < upper:
                raise TableError(f"{source}: width bins overlap at {lower:g} um")

    def size(self, gm_id, id_a, l_um=None, min_gm_ro=None):
        answers = []
        for least, greatest, table in self.bins:
            try:
                point = table.size(gm_id, id_a, l_um, min_gm_ro)
            except TableError as error:
                answers.append(str(error))
                continue
            if least <= point.w_um < greatest:
                return point
            answers.append(f"bin {least:g}..{greatest:g} um gives W={point.w_um:g} um, outside it")
        raise TableError(f"no width bin of {self.device} {self.process} holds its own answer for gm/ID "
                         f"{gm_id:g} at {id_a:g} A ({'; '.join(answers)}); change L or the current")


def table_path(device, process, table_dir=None):
    return Path(table_dir or os.environ.get("GMID_TABLES") or TABLE_DIR) / f"{device}_{process}.csv"


def load(device, process="tt", kit=KIT, table_dir=None):
    if kit != KIT:
        raise TableError(f"unknown kit {kit!r}; tables exist for {KIT} only")
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; expected one of {', '.join(DEVICES)}")
    if process not in PROCESSES:
        raise TableError(f"unknown process corner {process!r}; expected one of {', '.join(PROCESSES)}")
    path = table_path(device, process, table_dir)
    if not path.is_file():
        raise TableError(f"no table at {path}; build it with 'make gmid'")
    lines = path.read_text().splitlines()
    header = [line for line in lines if line and not line[0].isdigit() and not line.startswith("#")]
    if not header or header[0].split(",") != list(COLUMNS):
        raise TableError(f"{path}: missing or wrong column header, expected {','.join(COLUMNS)}")
    try:
        data = np.loadtxt(path, delimiter=",", comments="#", skiprows=lines.index(header[0]) + 1, ndmin=2)
    except ValueError as error:
        raise TableError(f"{path}: unreadable row ({error})") from None
    if data.size == 0:
        raise TableError(f"{path}: no rows")
    return BinnedTable(device, process, data, source=str(path))


def size(device, gm_id, id_a, l_um=None, min_gm_ro=None, process="tt", kit=KIT, table_dir=None):
    return load(device, process, kit, table_dir).size(gm_id, id_a, l_um, min_gm_ro)
