import math

import numpy as np
import pytest

from bilharm import dielectric
from bilharm.measure import MeasurementError

OMEGA = 2 * math.pi * np.array([1e8, 3e8, 5e8, 1e9, 1.5e9, 3e9, 6e9, 1e10])


def bilinear(admittance, a=0.02 - 0.01j, b=-300 + 40j, c=900 - 200j):
    return (a + b * admittance) / (1 + c * admittance)


def test_three_standards_recover_an_unknown_admittance():
    standards = 1j * 2 * math.pi * 1e9 * np.array([30e-15, 55e-15, 80e-15])
    terms = dielectric.three_standard_terms(standards, bilinear(standards))
    unknown = 2e-6 + 1j * 2 * math.pi * 1e9 * 43e-15
    found = dielectric.admittance_from_reading(terms, bilinear(unknown))
    assert found == pytest.approx(unknown, rel=1e-9)


def test_three_standards_refuse_a_missing_or_garbled_standard():
    with pytest.raises(MeasurementError):
        dielectric.three_standard_terms([1j, 2j], [1, 2])
    with pytest.raises(MeasurementError):
        dielectric.three_standard_terms([1j, 2j, float("nan")], [1, 2, 3])
    with pytest.raises(MeasurementError):
        dielectric.three_standard_terms([1j, 1j, 1j], [1, 1, 1])


def test_debye_fit_recovers_known_parameters():
    permittivity = dielectric.debye(OMEGA, 25.07, 4.26, 143.3e-12)
    eps_s, eps_inf, tau = dielectric.fit_debye(OMEGA, permittivity)
    assert eps_s == pytest.approx(25.07, rel=1e-6)
    assert eps_inf == pytest.approx(4.26, rel=1e-6)
    assert tau == pytest.approx(143.3e-12, rel=1e-6)


def test_debye_fit_sees_a_doubled_tau_and_swapped_limits():
    doubled = dielectric.fit_debye(OMEGA, dielectric.debye(OMEGA, 25.07, 4.26, 286.6e-12))
    assert doubled[2] == pytest.approx(286.6e-12, rel=1e-6)
    swapped = dielectric.fit_debye(OMEGA, dielectric.debye(OMEGA, 4.26, 25.07, 143.3e-12))
    assert swapped[0] == pytest.approx(4.26, rel=1e-6)
    assert swapped[1] == pytest.approx(25.07, rel=1e-6)


def test_debye_fit_refuses_missing_and_garbled_input():
    with pytest.raises(MeasurementError):
        dielectric.fit_debye(OMEGA[:2], dielectric.debye(OMEGA[:2], 25, 4, 1e-10))
    with pytest.raises(MeasurementError):
        dielectric.fit_debye(OMEGA, dielectric.debye(OMEGA[:-1], 25, 4, 1e-10))
    garbled = dielectric.debye(OMEGA, 25, 4, 1e-10)
    garbled[3] = np.nan
    with pytest.raises(MeasurementError):
        dielectric.fit_debye(OMEGA, garbled)
