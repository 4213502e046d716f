# ==============================================================================
# post_io.py    Test records in wrdata form, printed figures read back
# ==============================================================================

import numpy as np


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write("".join(f" {name:<15}" for name in names) + "\n")
        np.savetxt(stream, table, fmt="% .8e ", delimiter="")


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures
