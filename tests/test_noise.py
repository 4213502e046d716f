# ==============================================================================
# test_noise.py    Noise parameters and effective noise factor
# ==============================================================================
#
# Equation numbers are those of "Low-power radio design for the IoT,
# Exercise 6" (C. Enz), solution sections 1.2 and 1.3.

import math

import pytest

from gomin.noise import effective_noise_factor, noise_factor, two_port

FREQUENCY = 2.44e9


def test_fmin_is_one_without_gate_resistance():
    # eq. 23b and 23d
    parameters = two_port(gm=42e-3, cgs=0.9e-12, rg=0.0, gamma=1.3, frequency=FREQUENCY)
    assert parameters.fmin == pytest.approx(1.0, abs=1e-12)
    assert parameters.gopt == pytest.approx(0.0, abs=1e-15)
    assert parameters.bopt == pytest.approx(-2 * math.pi * FREQUENCY * 0.9e-12, rel=1e-12)


def test_fmin_rises_with_gate_resistance():
    low = two_port(42e-3, 0.9e-12, 1.0, 1.3, FREQUENCY).fmin
    high = two_port(42e-3, 0.9e-12, 4.0, 1.3, FREQUENCY).fmin
    assert 1.0 < low < high


def test_hand_worked_point():
    # omega = 1e10 rad/s, gm 40 mS, Cgs 1 pF, so omega_t = 4e10 and omega/omega_t = 0.25
    # R_G 5 ohm, R_S 50 ohm, gamma 1.5, eq. 32:
    #   R_G / R_S                                      = 0.1
    #   gamma / (gm R_S) = 1.5 / 2                     = 0.75
    #   gamma gm R_S (1 + R_G/R_S)^2 (omega/omega_t)^2
    #     = 1.5 * 2 * 1.21 * 0.0625                    = 0.226875
    #   F = 1 + 0.1 + 0.75 + 0.226875                  = 2.076875
    # With gamma 3 the same point gives 3.05375.
    frequency = 1e10 / (2 * math.pi)
    factor = effective_noise_factor(gm=40e-3, cgs=1e-12, rg=5.0, gamma=1.5,
                                    rs=50.0, frequency=frequency)
    assert factor == pytest.approx(2.076875, rel=1e-9)

    # Rv = R_G + gamma/gm (1 + (omega R_G Cgs)^2) = 5 + 37.5 * 1.0025 = 42.59375 (eq. 16a)
    # Gi = gamma omega^2 Cgs^2 / gm = 1.5 * 1e-4 / 0.04 = 3.75e-3 (eq. 16b)
    parameters = two_port(40e-3, 1e-12, 5.0, 1.5, frequency)
    assert parameters.rv == pytest.approx(42.59375, rel=1e-12)
    assert parameters.gi == pytest.approx(3.75e-3, rel=1e-12)


@pytest.mark.parametrize("rg, rs", [(3.0, 50.0), (50.0, 3.0)])
def test_two_forms_agree(rg, rs):
    parameters = two_port(42e-3, 0.9e-12, rg, 1.3, FREQUENCY)
    from_parameters = noise_factor(parameters, gs=1.0 / rs, bs=0.0)     # eq. 24
    direct = effective_noise_factor(42e-3, 0.9e-12, rg, 1.3, rs, FREQUENCY)  # eq. 32
    assert from_parameters == pytest.approx(direct, rel=1e-12)


def test_two_forms_differ_when_swapped():
    # Unequal R_G and R_S must not give the same F when exchanged.
    first = effective_noise_factor(42e-3, 0.9e-12, 3.0, 1.3, 50.0, FREQUENCY)
    second = effective_noise_factor(42e-3, 0.9e-12, 50.0, 1.3, 3.0, FREQUENCY)
    assert abs(first - second) > 1.0


def test_correlation_admittance_follows_eq_14():
    # Yc from its definition, eqs. 10a, 11 and 13, without the printed eqs. 15 and 16.
    gm, cgs, rg, gamma = 42e-3, 0.9e-12, 3.0, 1.3
    omega = 2 * math.pi * FREQUENCY
    noise_conductance = gamma * gm
    cross = 1j * omega * cgs * (1 - 1j * omega * rg * cgs) / gm ** 2 * noise_conductance
    rv = rg + (1 + (omega * rg * cgs) ** 2) / gm ** 2 * noise_conductance
    correlation = cross / rv

    parameters = two_port(gm, cgs, rg, gamma, FREQUENCY)
    assert parameters.gc == pytest.approx(correlation.real, rel=1e-12)
    assert parameters.bc == pytest.approx(correlation.imag, rel=1e-12)
    assert parameters.rv == pytest.approx(rv, rel=1e-12)


def test_optimum_follows_eq_19():
    parameters = two_port(42e-3, 0.9e-12, 3.0, 1.3, FREQUENCY)
    gopt = math.sqrt(parameters.gi / parameters.rv - parameters.bc ** 2)   # eq. 19a
    assert parameters.gopt == pytest.approx(gopt, rel=1e-9)

    # F at the optimum source is Fmin, and any other source is worse.
    at_optimum = noise_factor(parameters, parameters.gopt, parameters.bopt)
    assert at_optimum == pytest.approx(parameters.fmin, rel=1e-12)
    assert noise_factor(parameters, 1 / 50.0, 0.0) > parameters.fmin


@pytest.mark.parametrize("name, arguments", [
    ("gm", dict(gm=0.0, cgs=1e-12, rg=1.0, gamma=1.0, frequency=FREQUENCY)),
    ("cgs", dict(gm=1e-2, cgs=-1e-12, rg=1.0, gamma=1.0, frequency=FREQUENCY)),
    ("rg", dict(gm=1e-2, cgs=1e-12, rg=-1.0, gamma=1.0, frequency=FREQUENCY)),
    ("frequency", dict(gm=1e-2, cgs=1e-12, rg=1.0, gamma=1.0, frequency=0.0)),
    ("gm", dict(gm=math.nan, cgs=1e-12, rg=1.0, gamma=1.0, frequency=FREQUENCY)),
])
def test_bad_device_values_are_refused(name, arguments):
    with pytest.raises(ValueError, match=name):
        two_port(**arguments)
    with pytest.raises(ValueError, match=name):
        effective_noise_factor(rs=50.0, **arguments)


def test_bad_source_is_refused():
    with pytest.raises(ValueError, match="rs"):
        effective_noise_factor(1e-2, 1e-12, 1.0, 1.0, 0.0, FREQUENCY)
    parameters = two_port(1e-2, 1e-12, 1.0, 1.0, FREQUENCY)
    with pytest.raises(ValueError, match="gs"):
        noise_factor(parameters, 0.0, 0.0)
