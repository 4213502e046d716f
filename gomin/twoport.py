# ==============================================================================
# twoport.py    Rollett K and mu of the macro two-port
# ==============================================================================

import argparse
import sys

import numpy as np
import skrf

from gomin.wrdata import (PostError, failure_message, non_negative, positive,
                          read_wrdata)

REFERENCE_OHM = 50.0
CONDITION_LIMIT = 1e12
FEEDBACK_FLOOR = 1e-12     # |S12 S21| below this is round-off, not feedback
COLUMNS = ["frequency",
           "re_z11", "im_z11", "re_z21", "im_z21",
           "re_z12", "im_z12", "re_z22", "im_z22"]


# ==============================================================================
# Bench terminations out, S at 50 ohm
# ==============================================================================

def impedance_matrix(data):
    impedance = np.empty((len(data["frequency"]), 2, 2), dtype=complex)
    for row, column in [(1, 1), (2, 1), (1, 2), (2, 2)]:
        name = f"z{row}{column}"
        impedance[:, row - 1, column - 1] = data[f"re_{name}"] + 1j * data[f"im_{name}"]
    return impedance


def macro_admittance(frequency, impedance, source_ohm, load_farad):
    singular = ~(np.linalg.cond(impedance) < CONDITION_LIMIT)
    if singular.any():
        raise PostError(f"Z matrix is singular at "
                        f"{frequency[singular][0]:.6g} Hz")
    admittance = np.linalg.inv(impedance)
    admittance[:, 0, 0] -= 1 / source_ohm
    admittance[:, 1, 1] -= 2j * np.pi * frequency * load_farad
    return admittance


def scattering(admittance):
    return skrf.network.y2s(admittance, z0=REFERENCE_OHM)


# ==============================================================================
# Stability factors
# ==============================================================================

def loop_product(s):
    """|S12 S21|, with round-off of the Z inversion read as zero.

    A unilateral network inverts to an S12 near 1e-20 rather than 0, which
    would give a finite K near 1e17; a product under FEEDBACK_FLOOR is none.
    """
    product = abs(s[:, 0, 1] * s[:, 1, 0])
    return np.where(product < FEEDBACK_FLOOR, 0.0, product)


def rollett_k(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return ((1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2)
                / (2 * loop_product(s)))


def edwards_sinsky_mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return ((1 - abs(s11) ** 2)
                / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21)))


def stability_figures(data, source_ohm, load_farad):
    frequency = data["frequency"]
    admittance = macro_admittance(frequency, impedance_matrix(data),
                                  source_ohm, load_farad)
    s = scattering(admittance)
    k = rollett_k(s)
    mu = edwards_sinsky_mu(s)
    for name, values in [("S", s.reshape(len(frequency), 4)),
                         ("K", k[:, None]), ("mu", mu[:, None])]:
        bad = ~np.isfinite(values).all(axis=1)
        if bad.any():
            raise PostError(f"{name} is not finite at "
                            f"{frequency[bad][0]:.6g} Hz")
    least = int(np.argmin(k))
    return {
        "k_min": k[least],
        "mu_min": mu.min(),
        "k_min_ghz": frequency[least] / 1e9,
    }


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gomin.twoport",
                                     description="Rollett K of the sp bench")
    parser.add_argument("file")
    parser.add_argument("--source-ohm", type=positive, default=50.0)
    parser.add_argument("--load-farad", type=non_negative, default=200e-15)
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.file, COLUMNS)
        figures = stability_figures(data, args.source_ohm, args.load_farad)
    except PostError as error:
        print(failure_message("gomin.twoport", args.file, error), file=sys.stderr)
        return 1

    print(f"k_min = {figures['k_min']:.6g}")
    print(f"mu_min = {figures['mu_min']:.6g}")
    print(f"k_min_ghz = {figures['k_min_ghz']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
