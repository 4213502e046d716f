# ==============================================================================
# wrdata.py    ngspice wrdata reader and argument types
# ==============================================================================

import argparse
import math
import os
from pathlib import Path

import numpy as np


class PostError(Exception):
    pass


def input_path(name):
    path = Path(name)
    if not path.is_absolute():
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / path
    return path


def failure_message(program, name, error):
    message = str(error)
    if not message.startswith(str(input_path(name))):
        message = f"{input_path(name)}: {message}"
    return f"{program}: {message}"


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def parse_rows(path, lines, header):
    # The slow loop runs only to name a bad field.
    width = len(header)
    for number, line in enumerate(lines, start=2):
        count = len(line.split())
        if count == 0:
            raise PostError(f"{path}: line {number} is blank inside the data")
        if count != width:
            raise PostError(f"{path}: line {number} has {count} fields, "
                            f"the header has {width}")
    try:
        table = np.array(" ".join(lines).split(), dtype=float)
    except ValueError:
        table = None
    if table is not None and np.isfinite(table).all():
        return table.reshape(len(lines), width)

    for number, line in enumerate(lines, start=2):
        for column, field in enumerate(line.split(), start=1):
            place = f"{path}: line {number}, column {column} ({header[column - 1]})"
            try:
                value = float(field)
            except ValueError:
                raise PostError(f"{place}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise PostError(f"{place}: '{field}' is not finite")
    raise PostError(f"{path}: unreadable data")


def read_wrdata(name, columns):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    path = input_path(name)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise PostError(f"{path}: cannot be read ({reason})") from None

    lines = text.rstrip().splitlines()
    if not lines:
        raise PostError(f"{path}: empty file")
    header = lines[0].split()
    if any(is_number(field) for field in header):
        raise PostError(f"{path}: line 1 is not a header of vector names "
                        f"(wr_vecnames not set?)")
    for wanted in columns:
        if wanted not in header:
            raise PostError(f"{path}: no column '{wanted}' in the header "
                            f"({' '.join(header)})")
        if header.count(wanted) > 1:
            raise PostError(f"{path}: column '{wanted}' appears twice "
                            f"(a complex vector? write its real and "
                            f"imaginary parts)")
    if len(lines) < 2:
        raise PostError(f"{path}: header line but no data")

    table = parse_rows(path, lines[1:], header)
    return {wanted: table[:, header.index(wanted)] for wanted in columns}


def non_negative(text):
    value = float(text)
    if not value >= 0 or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a number >= 0")
    return value


def positive(text):
    value = float(text)
    if not value > 0 or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive number")
    return value
