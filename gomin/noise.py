# ==============================================================================
# noise.py    Two-port noise parameters of a common-source stage
# ==============================================================================
#
# Equation numbers are those of "Low-power radio design for the IoT,
# Exercise 6" (C. Enz), solution sections 1.2 and 1.3.

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class NoiseParameters:
    rv: float
    gi: float
    gc: float
    bc: float
    gopt: float
    bopt: float
    fmin: float


def _check_device(gm, cgs, rg, gamma, frequency):
    for name, value in (("gm", gm), ("cgs", cgs), ("gamma", gamma),
                        ("frequency", frequency)):
        if not math.isfinite(value) or value <= 0.0:
            raise ValueError(f"{name} must be positive and finite, got {value!r}")
    if not math.isfinite(rg) or rg < 0.0:
        raise ValueError(f"rg must be zero or positive and finite, got {rg!r}")


def two_port(gm, cgs, rg, gamma, frequency):
    _check_device(gm, cgs, rg, gamma, frequency)
    omega = 2.0 * math.pi * frequency
    x = omega * rg * cgs

    # Rv and Gi
    rv = rg + gamma / gm * (1.0 + x * x)                      # eq. 16a
    gi = gamma * (omega * cgs) ** 2 / gm                       # eq. 16b

    # Gc and Bc
    # Both are split from eq. 14 with G_nD = gamma G_m, which gives the
    # denominator 1 + G_m R_G / gamma + (omega R_G C_GS)^2 and a real B_c. The
    # printed eqs. 15b, 16c and 16d disagree with eq. 14 in these two points.
    denominator = 1.0 + gm * rg / gamma + x * x
    gc = omega ** 2 * rg * cgs ** 2 / denominator              # eq. 16c
    bc = omega * cgs / denominator                             # eq. 16d

    # Gopt, Bopt and Fmin
    gopt = omega * cgs * math.sqrt(gm * rg / gamma + x * x) / denominator  # eq. 20b
    bopt = -bc                                                 # eq. 19b
    fmin = 1.0 + 2.0 * rv * (gopt + gc)                        # eq. 19c

    return NoiseParameters(rv, gi, gc, bc, gopt, bopt, fmin)


def noise_factor(parameters, gs, bs):
    if not math.isfinite(gs) or gs <= 0.0:
        raise ValueError(f"gs must be positive and finite, got {gs!r}")
    if not math.isfinite(bs):
        raise ValueError(f"bs must be finite, got {bs!r}")
    p = parameters
    return p.fmin + p.rv / gs * ((gs - p.gopt) ** 2 + (bs - p.bopt) ** 2)  # eq. 24


def effective_noise_factor(gm, cgs, rg, gamma, rs, frequency):
    _check_device(gm, cgs, rg, gamma, frequency)
    if not math.isfinite(rs) or rs <= 0.0:
        raise ValueError(f"rs must be positive and finite, got {rs!r}")
    omega = 2.0 * math.pi * frequency
    omega_t = gm / cgs
    return (1.0 + rg / rs + gamma / (gm * rs)
            + gamma * gm * rs * (1.0 + rg / rs) ** 2 * (omega / omega_t) ** 2)  # eq. 32
