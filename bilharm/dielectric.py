"""Sensor admittance from calibrated readings, and the Debye fit of a permittivity."""

import math

import numpy as np
from scipy.optimize import least_squares

from bilharm.measure import MeasurementError


def three_standard_terms(admittances, readings):
    """Terms a, b, c of reading = (a + b Y) / (1 + c Y) from three known standards.

    Any linear network read through one admittance Y follows this form, so three
    standards of known Y fix it at one frequency, as a one-port calibration does.
    """
    admittances = np.asarray(admittances, complex)
    readings = np.asarray(readings, complex)
    if admittances.shape != (3,) or readings.shape != (3,):
        raise MeasurementError("three standards and three readings are needed")
    if not (np.all(np.isfinite(admittances)) and np.all(np.isfinite(readings))):
        raise MeasurementError("a standard or reading is not finite")
    system = np.column_stack([np.ones(3), admittances, -admittances * readings])
    try:
        terms = np.linalg.solve(system, readings)
    except np.linalg.LinAlgError:
        raise MeasurementError("the standards do not fix the terms") from None
    return terms


def admittance_from_reading(terms, reading):
    a, b, c = terms
    denominator = b - c * reading
    if denominator == 0 or not np.isfinite(reading):
        raise MeasurementError("the reading cannot be turned into an admittance")
    return (reading - a) / denominator


def debye(omega, eps_s, eps_inf, tau):
    return eps_inf + (eps_s - eps_inf) / (1 + 1j * np.asarray(omega) * tau)


def fit_debye(omega, permittivity):
    """eps_s, eps_inf and tau (s) of a single Debye relaxation through complex permittivities."""
    omega = np.asarray(omega, float)
    permittivity = np.asarray(permittivity, complex)
    if omega.ndim != 1 or omega.size < 3 or omega.shape != permittivity.shape:
        raise MeasurementError("three or more points of equal count are needed")
    if not (np.all(np.isfinite(omega)) and np.all(np.isfinite(permittivity))) or np.any(omega <= 0):
        raise MeasurementError("a frequency or permittivity is not finite and positive")
    scale = np.max(np.abs(permittivity))

    def residual(values):
        eps_s, eps_inf, log_tau = values
        error = (debye(omega, eps_s, eps_inf, math.exp(log_tau)) - permittivity) / scale
        return np.concatenate([error.real, error.imag])

    start_tau = 1 / np.median(omega)
    start = [permittivity[np.argmin(omega)].real, permittivity[np.argmax(omega)].real, math.log(start_tau)]
    result = least_squares(residual, start)
    if not result.success:
        raise MeasurementError("the Debye fit did not converge")
    eps_s, eps_inf, log_tau = result.x
    return eps_s, eps_inf, math.exp(log_tau)
