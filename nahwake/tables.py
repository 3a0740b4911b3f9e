# ===========================================================================
#  tables.py              gm/ID tables of the SG13G2 core devices
# ===========================================================================

import argparse
import json
import math
import os
import resource
import sys
import time
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from nahwake import kit, spice

# ---------------------------------------------------------------------------
#  Grid and quantities
# ---------------------------------------------------------------------------

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
POLARITY = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}


class TableError(ValueError):
    pass


class OutsideGrid(ValueError):
    pass


def axis(*segments, end=None):
    """Axis values from (start, stop, step) segments, each stop included."""
    values = []
    for start, stop, step in segments:
        count = (stop - start) / step
        if step <= 0 or abs(count - round(count)) > 1e-9:
            raise TableError(f"step {step} V does not divide {start} V to {stop} V")
        values += [round(start + index * step, 9) for index in range(round(count) + 1)]
    if end is not None:
        values.append(end)
    return tuple(values)


# The kit's current per um depends on the finger width W/ng. Finger width and
# length are interpolated with cubic splines in their logarithm, which keeps
# both within 3% on id and gm between these points.
FINGER_WIDTHS = (0.5, 1.0, 2.0, 5.0, 10.0)                 # um
LENGTHS       = (0.13, 0.15, 0.2, 0.3, 0.5, 1.0, 2.0, 4.0)  # um

# Widest finger the tool draws. Past 10 um the PMOS model's current per um
# collapses (0.49 to 0.79 of the 5 um value at 20 um, 0.006 to 0.031 at
# 50 um), while the NMOS keeps rising, so no table reaches beyond it.
MAX_FINGER_W = FINGER_WIDTHS[-1]

VOLTAGE_MAX = 1.32                                          # V, VGS and VDS
VSB_VALUES  = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6)           # V

# Fine steps where the device leaves weak inversion and where VDS is below
# saturation, coarse steps where log(id) is nearly linear in the voltage.
VGS_VALUES = axis((0.0, 0.08, 0.04), (0.1, 0.9, 0.02), (0.95, 1.3, 0.05), end=VOLTAGE_MAX)
VDS_VALUES = axis((0.0, 0.2, 0.02), (0.25, 0.4, 0.05), (0.5, 1.3, 0.1), end=VOLTAGE_MAX)

# Model names of the PSP operating-point values. The capacitances cgg, cgs,
# cgd and cdd are intrinsic, so the overlap (cgsol, cgdol) and junction (cjs,
# cjd) capacitances are kept beside them.
MODEL_NAMES = {
    "id":    "ids",
    "gm":    "gm",
    "gds":   "gds",
    "gmb":   "gmb",
    "cgg":   "cgg",
    "cgs":   "cgs",
    "cgd":   "cgd",
    "cdd":   "cdd",
    "cgsol": "cgsol",
    "cgdol": "cgdol",
    "cjs":   "cjs",
    "cjd":   "cjd",
    "vth":   "vth",
    "vdss":  "vdss",
}
QUANTITIES = tuple(MODEL_NAMES)

# Threshold and drain saturation voltages belong to the finger, not to a um
# of width, so they are stored as they are.
VOLTAGES = frozenset({"vth", "vdss"})
UNITS = {name: ("V" if name in VOLTAGES else "A/um" if name == "id" else
                "S/um" if name.startswith("g") else "F/um")
         for name in QUANTITIES}

# Quantities that grow exponentially in weak inversion are interpolated in log.
LOG_QUANTITIES = frozenset({"id", "gm", "gds", "gmb"})

AXES = ("w", "l", "vsb", "vds", "vgs")
SPLINE_AXES = frozenset({"w", "l"})
AXIS_UNITS = {"w": "um", "l": "um", "vsb": "V", "vds": "V", "vgs": "V"}
PMOS_BIAS = {"vgs": "vsg", "vds": "vsd", "vsb": "vbs"}

GENERATOR = "nahwake.tables"
FORMAT = 2
EDGE_TOLERANCE = 1e-9
SWEEP_FILE = "sweep.txt"


@dataclass(frozen=True)
class Grid:
    widths:  tuple = FINGER_WIDTHS
    lengths: tuple = LENGTHS
    vgs:     tuple = VGS_VALUES
    vds:     tuple = VDS_VALUES
    vsb:     tuple = VSB_VALUES

    @property
    def points(self):
        return len(self.vgs) * len(self.vds)

    @property
    def instances(self):
        return [(width, length) for width in self.widths for length in self.lengths]


FULL_GRID = Grid()


# ---------------------------------------------------------------------------
#  Sweep decks
# ---------------------------------------------------------------------------

def instance_vector(index, device, quantity):
    return f"@n.xm{index}.n{device}[{MODEL_NAMES[quantity]}]"


def sweep_vectors(device, grid):
    return [instance_vector(index, device, quantity)
            for index in range(1, len(grid.instances) + 1) for quantity in QUANTITIES]


def _pwl(node, values, sign):
    points = ", ".join(f"{index}, {sign * value:g}" for index, value in enumerate(values))
    return f"b{node} {node} 0 v = pwl(v(i{node}), {points})"


def sweep_deck(device, corner, grid, vsb):
    if device not in POLARITY:
        raise TableError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    sign = POLARITY[device]
    vectors = " ".join(["v(g)", "v(d)", *sweep_vectors(device, grid)])

    # Every finger width and length sits on the same nodes, so one sweep
    # serves all of them. The gate and drain follow index sources through
    # piecewise-linear tables, which gives the uneven voltage axes.
    lines = [
        f"gm/ID sweep of {device} at {corner.name}, VSB {vsb:g} V, generated by {GENERATOR}",
        *kit.model_lines(corner),
        f".temp {corner.temp:g}",
        "vig ig 0 0",
        "vid id 0 0",
        _pwl("g", grid.vgs, sign),
        _pwl("d", grid.vds, sign),
        f"vb b 0 {-sign * vsb:g}",
    ]
    lines += [f"XM{index} d g 0 b {device} w={width:g}u l={length:g}u ng=1"
              for index, (width, length) in enumerate(grid.instances, start=1)]
    lines += [
        ".control",
        f"save {vectors}",
        f"dc vig 0 {len(grid.vgs) - 1} 1 vid 0 {len(grid.vds) - 1} 1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"wrdata {SWEEP_FILE} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path, device, grid):
    """Quantities of one sweep as arrays of shape (widths, lengths, vds, vgs),
    per um of width."""
    vectors = ["v(g)", "v(d)", *sweep_vectors(device, grid)]
    header, rows = spice.read_columns(path, "sweep output", TableError)
    if header != ["v-sweep", *vectors]:
        raise TableError(f"sweep output {path} has unexpected columns")
    if rows.shape != (grid.points, len(vectors) + 1):
        raise TableError(f"sweep output {path} has shape {rows.shape}, "
                         f"expected {(grid.points, len(vectors) + 1)}")

    # Rows run over VGS inside VDS, in the device's own polarity.
    sign = POLARITY[device]
    shape = (len(grid.vds), len(grid.vgs))
    gate = sign * rows[:, 1].reshape(shape)
    drain = sign * rows[:, 2].reshape(shape)
    if (np.max(np.abs(gate - np.array(grid.vgs)[None, :])) > 1e-6
            or np.max(np.abs(drain - np.array(grid.vds)[:, None])) > 1e-6):
        raise TableError(f"sweep output {path} does not follow the VGS and VDS grid")

    widths = np.array([width for width, _ in grid.instances])
    values = {}
    for quantity_index, quantity in enumerate(QUANTITIES):
        columns = [3 + instance * len(QUANTITIES) + quantity_index for instance in range(len(widths))]
        stacked = np.stack([rows[:, column].reshape(shape) for column in columns])
        if quantity not in VOLTAGES:
            stacked = stacked / widths[:, None, None]
        values[quantity] = stacked.reshape(len(grid.widths), len(grid.lengths), *shape)
    return values


# ---------------------------------------------------------------------------
#  Table
# ---------------------------------------------------------------------------

class Table:
    def __init__(self, device, corner, axes, data, temp=None):
        self.device = device
        self.corner = corner
        self.temp = temp
        self.axes = {name: np.asarray(axes[name], dtype=float) for name in AXES}
        self.data = {name: np.asarray(data[name], dtype=float) for name in QUANTITIES}
        self._check()
        self._splines = {name: self._basis(self.axes[name]) for name in SPLINE_AXES}

    @staticmethod
    def _basis(values):
        """Spline through each unit vector, so that a row of weights comes out."""
        if len(values) == 1:
            return None
        return CubicSpline(np.log(values), np.eye(len(values)), axis=0)

    def _check(self):
        shape = tuple(len(self.axes[name]) for name in AXES)
        for name in AXES:
            axis = self.axes[name]
            if axis.ndim != 1 or len(axis) == 0 or not np.all(np.isfinite(axis)):
                raise TableError(f"table axis {name} is empty or not finite")
            if np.any(np.diff(axis) <= 0):
                raise TableError(f"table axis {name} is not increasing")
        if np.any(self.axes["l"] <= 0) or np.any(self.axes["w"] <= 0):
            raise TableError("table finger widths and lengths must be positive")
        for name in QUANTITIES:
            if self.data[name].shape != shape:
                raise TableError(f"table quantity {name} has shape {self.data[name].shape}, expected {shape}")
            if not np.all(np.isfinite(self.data[name])):
                raise TableError(f"table quantity {name} holds non-finite values")

    # -----------------------------------------------------------------------
    #  Files
    # -----------------------------------------------------------------------

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        arrays = {name: self.axes[name] for name in AXES}
        arrays.update(self.data)
        arrays.update(
            generator=np.array(f"generated by {GENERATOR}, do not edit"),
            format=np.array(FORMAT),
            device=np.array(self.device),
            corner=np.array(self.corner),
            temp=np.array(np.nan if self.temp is None else self.temp),
            units=np.array(json.dumps({**AXIS_UNITS, **UNITS})),
        )

        # Write beside the target and rename, so an interrupted build never
        # leaves a partial file under the table's name.
        partial = path.with_name(path.name + ".partial")
        with open(partial, "wb") as handle:
            np.savez(handle, **arrays)
        os.replace(partial, path)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"table file {path} does not exist, build it with "
                             f"python3 -m {GENERATOR} --out {path.parent}")
        try:
            with np.load(path, allow_pickle=False) as archive:
                contents = {name: archive[name] for name in archive.files}
        except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
            raise TableError(f"table file {path} is truncated or corrupt: {error}") from error

        missing = [name for name in (*AXES, *QUANTITIES, "format", "device", "corner")
                   if name not in contents]
        if missing:
            raise TableError(f"table file {path} lacks {', '.join(missing)}")
        if int(contents["format"]) != FORMAT:
            raise TableError(f"table file {path} has format {int(contents['format'])}, expected {FORMAT}")
        temp = float(contents["temp"]) if "temp" in contents else math.nan
        try:
            return cls(str(contents["device"]), str(contents["corner"]),
                       {name: contents[name] for name in AXES},
                       {name: contents[name] for name in QUANTITIES},
                       temp=None if math.isnan(temp) else temp)
        except TableError as error:
            raise TableError(f"table file {path}: {error}") from error

    # -----------------------------------------------------------------------
    #  Lookup
    # -----------------------------------------------------------------------

    def _check_inside(self, name, value):
        axis = self.axes[name]
        label = PMOS_BIAS.get(name, name) if POLARITY.get(self.device) == -1 else name
        if not math.isfinite(value):
            raise OutsideGrid(f"{self.device} {self.corner}: {label} = {value} is not a number")
        if value < axis[0] - EDGE_TOLERANCE or value > axis[-1] + EDGE_TOLERANCE:
            raise OutsideGrid(f"{self.device} {self.corner}: {label} = {value:g} {AXIS_UNITS[name]} "
                              f"is outside the grid [{axis[0]:g}, {axis[-1]:g}]")

    def _bracket(self, name, value):
        """Indices and weights of one axis at value."""
        self._check_inside(name, value)
        axis = self.axes[name]
        if len(axis) == 1:
            return np.array([0]), np.array([1.0])
        if name in SPLINE_AXES:
            value = min(max(value, axis[0]), axis[-1])
            return np.arange(len(axis)), np.asarray(self._splines[name](math.log(value)), dtype=float)
        index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
        fraction = float(np.clip((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0))
        return np.array([index, index + 1]), np.array([1.0 - fraction, fraction])

    def lookup(self, quantity, w, l, vgs, vds, vsb):
        """Value per um of width of one finger of width w, or the finger's
        own voltage for vth and vdss."""
        if quantity not in self.data:
            raise TableError(f"unknown quantity {quantity!r}, expected one of {', '.join(QUANTITIES)}")
        brackets = [self._bracket(name, value)
                    for name, value in zip(AXES, (w, l, vsb, vds, vgs))]
        block = self.data[quantity][np.ix_(*(indices for indices, _ in brackets))]
        weights = np.einsum("a,b,c,d,e->abcde", *(weight for _, weight in brackets))
        used = weights != 0
        if quantity in LOG_QUANTITIES and np.all(block[used] > 0):
            return float(np.exp(np.sum(weights[used] * np.log(block[used]))))
        return float(np.sum(weights * block))

    def total(self, quantity, w, ng, l, vgs, vds, vsb):
        """Value of a whole device of ng fingers, each of width w."""
        if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
            raise TableError(f"ng must be a whole number of fingers, not {ng!r}")
        if quantity in VOLTAGES:
            raise TableError(f"{quantity} is a voltage of the finger, so a device total has no meaning")
        return ng * w * self.lookup(quantity, w, l, vgs, vds, vsb)

    def id_per_width(self, w, l, vgs, vds, vsb):
        return self.lookup("id", w, l, vgs, vds, vsb)

    def gm_id(self, w, l, vgs, vds, vsb):
        current = self.lookup("id", w, l, vgs, vds, vsb)
        if current <= 0:
            raise TableError(f"{self.device} {self.corner}: id is {current:g} A/um at w={w:g}, "
                             f"l={l:g}, vgs={vgs:g}, vds={vds:g}, vsb={vsb:g}, so gm/ID is undefined")
        return self.lookup("gm", w, l, vgs, vds, vsb) / current

    def vgs_at_gm_id(self, target, w, l, vds, vsb):
        """VGS at which gm/ID equals target; vds=None takes a diode (VDS = VGS)."""
        grid = self.axes["vgs"]

        def ratio(vgs):
            return self.gm_id(w, l, vgs, vgs if vds is None else vds, vsb) - target

        ratios = []
        for vgs in grid:
            try:
                ratios.append(ratio(vgs))
            except TableError:
                ratios.append(math.nan)

        # gm/ID falls with VGS above weak inversion, so the last sign change
        # from positive to negative is the strong-side solution.
        for index in range(len(grid) - 2, -1, -1):
            low, high = ratios[index], ratios[index + 1]
            if math.isfinite(low) and math.isfinite(high) and low >= 0 > high:
                return brentq(ratio, grid[index], grid[index + 1], xtol=1e-7)
        drain = "diode" if vds is None else f"{vds:g}"
        raise OutsideGrid(f"{self.device} {self.corner}: gm/ID = {target:g} /V is not reached "
                          f"for VGS in [{grid[0]:g}, {grid[-1]:g}] at w={w:g}, l={l:g}, vds={drain}, vsb={vsb:g}")


def table_path(folder, device, corner):
    return Path(folder) / f"{device}_{corner}.npz"


def load(device, corner, folder=None):
    folder = kit.PROJECT_ROOT / "build" / "tables" if folder is None else folder
    return Table.load(table_path(folder, device, corner))


# ---------------------------------------------------------------------------
#  Build
# ---------------------------------------------------------------------------

def run_folder(work, device, corner, index):
    return Path(work) / f"{device}_{corner}_vsb{index}"


def build(out, jobs, devices=DEVICES, corners=None, grid=FULL_GRID, work=None):
    out = Path(out)
    work = Path(work) if work is not None else out / "runs"
    table = kit.corners()
    names = tuple(table) if corners is None else tuple(corners)
    for name in names:
        if name not in table:
            raise kit.KitError(f"unknown corner {name!r}, expected one of {', '.join(table)}")
    for device in devices:
        if device not in POLARITY:
            raise TableError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")

    plan = [(device, table[name]) for device in devices for name in names]
    job_list = [spice.Job(sweep_deck(device, corner, grid, vsb),
                          run_folder(work, device, corner.name, index), (), grid.points)
                for device, corner in plan for index, vsb in enumerate(grid.vsb)]
    spice.run_many(job_list, jobs)

    def assemble(device, corner):
        sweeps = []
        for index in range(len(grid.vsb)):
            sweep = run_folder(work, device, corner.name, index) / SWEEP_FILE
            sweeps.append(read_sweep(sweep, device, grid))
            sweep.unlink()
        data = {quantity: np.stack([values[quantity] for values in sweeps], axis=2)
                for quantity in QUANTITIES}
        axes = {"w": grid.widths, "l": grid.lengths, "vsb": grid.vsb, "vds": grid.vds, "vgs": grid.vgs}
        path = table_path(out, device, corner.name)
        Table(device, corner.name, axes, data, temp=corner.temp).save(path)
        return path

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda entry: assemble(*entry), plan))


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {GENERATOR}",
                                     description="Build the gm/ID tables of the SG13G2 core devices.")
    parser.add_argument("--out", default="build/tables", help="table folder")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--corners", nargs="+", help="corner names, all five by default")
    parser.add_argument("--devices", nargs="+", default=list(DEVICES), help="device names")
    arguments = parser.parse_args(argv)

    wall = time.monotonic()
    cpu = children_cpu_seconds()
    try:
        paths = build(arguments.out, arguments.jobs, arguments.devices, arguments.corners)
    except (spice.SpiceError, TableError, kit.KitError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    for path in paths:
        print(f"wrote {path}")
    print(f"tables = {len(paths)}")
    print(f"jobs = {arguments.jobs}")
    print(f"wall_s = {time.monotonic() - wall:.1f}")
    print(f"ngspice_cpu_s = {children_cpu_seconds() - cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
