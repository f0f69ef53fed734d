#!/usr/bin/env python3
"""Debye parameters of an ethanol-like material recovered through the model.

The model, characterised at this corner in range 0, reads three non-dispersive
standards (air, eps 40 and full scale) and the Debye sensor at five drive
frequencies, at the first, third and fifth harmonics (0.1 to 10 GHz). Each
harmonic and frequency is calibrated by the three standards, the sensor's
permittivity follows from its reading, and a Debye fit over all fifteen points
gives eps_s, eps_inf and tau.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bilharm import dielectric, measure  # noqa: E402
from bilharm.measure import MeasurementError  # noqa: E402
from model import characterise  # noqa: E402
from model.agreement import BEAT, CODE, GAP, ROUNDING, SENSOR, WINDOW, read_trace, run_model  # noqa: E402
from model.characterise import SimulationError, environment  # noqa: E402

# Ethanol-like material, implied by the estimates and errors of Table 4.1 and
# equation (4.7) of the dissertation "Miniaturized CMOS Circuits and Measurement
# Techniques for Broadband Dielectric Spectroscopy"; tau is lambda / (2 pi c)
# with its lambda of 0.2702 m.
EPS_S = 25.07
EPS_INF = 4.26
TAU = 143.3e-12

SENSOR_RANGE = 0
DRIVE_HZ = [1e8, 2e8, 5e8, 1e9, 2e9]
HARMONICS = [1, 3, 5]
STANDARD_EPS = [1.0, 40.0, 80.0]
# Each slot is a whole number of drive periods at every frequency, so the model's
# samples fall alike in every window.
SETTLE = 20e-9


def readings(folder, parameters, fdrive):
    """IF phasors of each harmonic for the standards and the Debye sensor, in that order."""
    c0, k = SENSOR[SENSOR_RANGE]
    sensors = [(c0 + k * eps, 0.0, 0.0) for eps in STANDARD_EPS]
    sensors.append((c0 + k * EPS_INF, k * (EPS_S - EPS_INF), TAU * 1e12))
    starts = [index * (SETTLE + WINDOW + GAP) for index in range(len(sensors))]
    schedule = [f"{start * 1e9:.6f} {capacitance:.6f} 0 {branch:.6f} {tau:.6f}"
                for start, (capacitance, branch, tau) in zip(starts, sensors)]
    folder = Path(folder) / f"debye_{fdrive:g}"
    folder.mkdir(exist_ok=True)
    (folder / "model_schedule.txt").write_text("\n".join(schedule) + "\n")
    run_model(folder, parameters, {
        "drive_period_ns": 1e9 / fdrive, "lo_period_ns": 1e9 / (fdrive + BEAT), "lo_delay_ns": 0.1,
        "code": CODE[SENSOR_RANGE], "round": ROUNDING, "range": SENSOR_RANGE,
        "schedule": folder / "model_schedule.txt", "trace": folder / "model_trace.txt",
        "stop_ns": (starts[-1] + SETTLE + WINDOW) * 1e9 + 10})
    time, intermediate, _ = read_trace(folder / "model_trace.txt")
    return {n: [measure.phasor(time, intermediate, n * BEAT, start + SETTLE, WINDOW) for start in starts]
            for n in HARMONICS}


def recovered_permittivity(fdrive, phasors):
    c0, k = SENSOR[SENSOR_RANGE]
    omegas, permittivities = [], []
    for n, values in phasors.items():
        # The LO runs above the drive, so the IF carries each harmonic's conjugate.
        values = np.conj(values)
        omega = 2 * math.pi * n * fdrive
        standards = [1j * omega * (c0 + k * eps) * 1e-15 for eps in STANDARD_EPS]
        terms = dielectric.three_standard_terms(standards, values[:3])
        admittance = dielectric.admittance_from_reading(terms, values[3])
        omegas.append(omega)
        permittivities.append((admittance / (1j * omega) * 1e15 - c0) / k)
    return omegas, permittivities


def main():
    folder = Path(environment("dir"))
    try:
        parameters, fits = characterise.characterise(folder, SENSOR_RANGE)
        path = folder / "model.params"
        characterise.write_parameters(path, parameters, fits)
        omegas, permittivities = [], []
        for fdrive in DRIVE_HZ:
            found = recovered_permittivity(fdrive, readings(folder, path, fdrive))
            omegas += found[0]
            permittivities += found[1]
        eps_s, eps_inf, tau = dielectric.fit_debye(np.array(omegas), np.array(permittivities))
    except (SimulationError, MeasurementError) as failure:
        print(f"debye bench failed: {failure}", file=sys.stderr)
        return 1
    errors = [abs(eps_s / EPS_S - 1), abs(eps_inf / EPS_INF - 1), abs(tau / TAU - 1)]
    print(f"# recovered eps_s {eps_s:.4f}, eps_inf {eps_inf:.4f}, tau {tau * 1e12:.3f} ps (model)")
    print(f"param_error_pct = {100 * max(errors):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
