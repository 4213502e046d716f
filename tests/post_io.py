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


def bench_zparams(frequency, macro_y, source_ohm=50.0, load_farad=200e-15):
    """Z columns as the sp bench writes them, with 50 ohm and 200 fF in place."""
    frequency = np.asarray(frequency, dtype=float)
    network = np.array(macro_y, dtype=complex)
    network[:, 0, 0] += 1 / source_ohm
    network[:, 1, 1] += 2j * np.pi * frequency * load_farad
    z = np.linalg.inv(network)
    columns = {"frequency": frequency}
    for row in (1, 2):
        for column in (1, 2):
            columns[f"re_z{row}{column}"] = z[:, row - 1, column - 1].real
            columns[f"im_z{row}{column}"] = z[:, row - 1, column - 1].imag
    return columns


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures
