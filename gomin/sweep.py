# ==============================================================================
# sweep.py    Inversion coefficient of least noise factor
# ==============================================================================

import csv
import math
from dataclasses import dataclass

import numpy as np

from gomin.noise import effective_noise_factor

REQUIRED_COLUMNS = ("ic", "id", "gm", "cgs", "rg")
OPTIONAL_COLUMNS = ("gamma",)


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class SweepResult:
    ic: float
    fingers: float
    fingers_integer: int
    noise_factor: float
    index: int
    noise_factors: np.ndarray
    refined: bool


def _fail(path, row, column, problem):
    raise TableError(f"{path}: row {row}, column {column}: {problem}")


def _parse_value(path, row, column, text):
    if text is None or text.strip() == "":
        _fail(path, row, column, "value is missing")
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is None:
        _fail(path, row, column, f"'{text.strip()}' is not a number")
    if not math.isfinite(value):
        _fail(path, row, column, f"'{text.strip()}' is not finite")
    if value <= 0.0:
        _fail(path, row, column, f"{value!r} must be positive")
    return value


def read_table(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"{path}: row -, column -: cannot be read ({error.strerror})") from None

    lines = [line for line in lines if any(field.strip() for field in line)]
    if not lines:
        _fail(path, "0 (header)", REQUIRED_COLUMNS[0], "file is empty")

    header = [name.strip().lower() for name in lines[0]]
    for name in REQUIRED_COLUMNS:
        if name not in header:
            _fail(path, "0 (header)", name, "required column is missing")
    columns = [name for name in REQUIRED_COLUMNS + OPTIONAL_COLUMNS if name in header]
    positions = {name: header.index(name) for name in columns}

    rows = lines[1:]
    if not rows:
        _fail(path, 1, REQUIRED_COLUMNS[0], "table has a header but no data rows")

    values = {name: [] for name in columns}
    for number, line in enumerate(rows, start=1):
        for name in columns:
            position = positions[name]
            text = line[position] if position < len(line) else None
            values[name].append(_parse_value(path, number, name, text))

    table = {name: np.array(values[name]) for name in columns}

    # duplicate ic check
    order = np.argsort(table["ic"], kind="stable")
    repeated = np.nonzero(np.diff(table["ic"][order]) == 0.0)[0]
    if repeated.size:
        _fail(path, int(order[repeated[0] + 1]) + 1, "ic", "value repeats an earlier row")

    return table


def write_table(path, columns):
    names = list(columns)
    length = len(columns[names[0]])
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in range(length):
            writer.writerow([f"{float(columns[name][row]):.6e}" for name in names])


def row_noise_factors(table, drain_current, source_resistance, frequency, alpha=None):
    for name, value in (("drain_current", drain_current),
                        ("source_resistance", source_resistance),
                        ("frequency", frequency)):
        if not math.isfinite(value) or value <= 0.0:
            raise ValueError(f"{name} must be positive and finite, got {value!r}")

    if alpha is not None:
        gamma = 1.0 + alpha * table["ic"]
    elif "gamma" in table:
        gamma = table["gamma"]
    else:
        raise ValueError("the table has no gamma column and no alpha was given")

    fingers = drain_current / table["id"]
    factors = np.array([
        effective_noise_factor(table["gm"][row] * fingers[row],
                               table["cgs"][row] * fingers[row],
                               table["rg"][row] / fingers[row],
                               gamma[row], source_resistance, frequency)
        for row in range(len(fingers))
    ])
    return factors, fingers


def best_ic(table, drain_current, source_resistance, frequency, alpha=None):
    factors, fingers = row_noise_factors(table, drain_current, source_resistance,
                                         frequency, alpha)
    order = np.argsort(table["ic"], kind="stable")
    log_ic = np.log(table["ic"][order])
    ordered_factors = factors[order]
    lowest = int(np.argmin(ordered_factors))
    index = int(order[lowest])

    # lowest row
    ic = float(table["ic"][index])
    noise_factor = float(factors[index])
    finger_count = float(fingers[index])
    refined = False

    # parabola refinement
    if 0 < lowest < len(order) - 1:
        x = log_ic[lowest - 1:lowest + 2]
        y = ordered_factors[lowest - 1:lowest + 2]
        curvature, slope, offset = np.polyfit(x - x[1], y, 2)
        if curvature > 0.0:
            shift = -slope / (2.0 * curvature)
            log_best = x[1] + shift
            ic = float(math.exp(log_best))
            noise_factor = float(offset + slope * shift + curvature * shift * shift)
            log_id = np.log(table["id"][order])
            finger_count = float(drain_current / math.exp(np.interp(log_best, log_ic, log_id)))
            refined = True

    return SweepResult(ic=ic, fingers=finger_count,
                       fingers_integer=max(1, int(round(finger_count))),
                       noise_factor=noise_factor, index=index,
                       noise_factors=factors, refined=refined)
