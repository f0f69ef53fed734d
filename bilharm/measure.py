"""Coherent spectra, conversion gains and bridge balance for the BILHARM benches."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """An input that cannot give a trustworthy figure."""


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: a row is not numbers ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: a value is not finite")
    return {name.lower(): rows[:, column] for column, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasurementError(f"no column {name} among {', '.join(table)}") from None


def window(time, values, start, length):
    """The simulator's points inside [start, start + length], with both ends interpolated in."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values differ in length or hold under two points")
    if np.any(np.diff(time) < 0) or time[-1] == time[0]:
        raise MeasurementError("time does not rise")
    stop = start + length
    if time[0] > start or time[-1] < stop - length * 1e-9:
        raise MeasurementError(f"the window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")

    # wrdata prints time to ten digits, so simulator steps shorter than that can
    # share one stamp. The points are kept, each repeat as a vertical step, and
    # the window's ends are read from the last value at each stamp.
    last = np.append(np.diff(time) > 0, True)
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time[last], values[last])
    return np.concatenate([[start], time[inside], [stop]]), np.concatenate([[ends[0]], values[inside], [ends[1]]])


def phasor(time, values, frequency, start, length):
    """Complex peak amplitude of the tone at frequency over the window, which must hold whole periods.

    The waveform is taken as straight between the simulator's points and its Fourier
    integral is summed exactly, so sharp edges alias nothing. The phase is referred to
    time zero, so windows that start at different times compare directly.
    """
    cycles = frequency * length
    if frequency <= 0 or abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
        raise MeasurementError(f"{frequency:g} Hz does not fit whole periods in {length:g} s")
    time, values = window(time, values, start, length)
    omega = 2 * np.pi * frequency
    step = np.diff(time)
    rise = np.diff(values)

    # segment by segment, with x = -j omega h over a segment of length h:
    # integral of (v0 + rise (t - t0) / h) exp(-j omega t) from t0 to t0 + h
    #   = exp(-j omega t0) h (v0 (e^x - 1) / x + rise ((x - 1) e^x + 1) / x^2)
    # Both fractions are taken from their series where x is small, because
    # the closed forms cancel there; a stamp that the simulator's print
    # repeats is a segment of zero length and adds nothing.
    x = -1j * omega * step
    small = np.abs(x) < 1e-3
    safe = np.where(small, 1.0, x)
    held = np.where(small, 1 + x / 2 + x**2 / 6, np.expm1(safe) / safe)
    ramped = np.where(small, 0.5 + x / 3 + x**2 / 8, ((safe - 1) * np.exp(safe) + 1) / safe**2)
    segments = np.exp(-1j * omega * time[:-1]) * step * (values[:-1] * held + rise * ramped)
    return 2 / length * np.sum(segments)


def conversion_gains(time, bridge, intermediate, fdrive, flo, start, length, harmonics=(1, 3, 5)):
    """Gain from harmonic n of the bridge output to its IF, n times (flo - fdrive), for each n."""
    if flo <= fdrive:
        raise MeasurementError("the LO must lie above the drive")
    gains = {}
    for n in harmonics:
        source = abs(phasor(time, bridge, n * fdrive, start, length))
        if source == 0:
            raise MeasurementError(f"the bridge output has no harmonic {n}")
        gains[n] = abs(phasor(time, intermediate, n * (flo - fdrive), start, length)) / source
    return gains


def conversion_figures(gains):
    """cg1_db, and the third and fifth harmonics' conversion relative to the fundamental, in dB."""
    figures = {"cg1_db": 20 * math.log10(gains[1])}
    for n in (3, 5):
        if n in gains:
            figures[f"h{n}_ratio_db"] = 20 * math.log10(gains[n] / gains[1])
    return figures


def stray_tone(time, values, period, start, band=(50e6, 300e6)):
    """Estimated amplitude of what does not repeat with the beat period, within band.

    Every mixing product of the drive and the LO repeats each beat period, so the
    difference of two adjacent windows holds only what does not (an oscillation,
    or an unfinished settling). A tone of amplitude A at f leaves 2 A |sin(pi f T)|
    in that difference, and the estimate is half the difference's amplitude over the band.
    """
    low, high = band
    bins = range(math.ceil(low * period), math.floor(high * period) + 1)
    square = 0.0
    for k in bins:
        first = phasor(time, values, k / period, start, period)
        second = phasor(time, values, k / period, start + period, period)
        square += abs(second - first) ** 2
    return math.sqrt(square) / 2


def projection(value, direction):
    """The component of a phasor along another, as a real number with sign."""
    if direction == 0:
        raise MeasurementError("projection on a zero phasor")
    return (value * np.conj(direction)).real / abs(direction)


def step_change(time, values, frequency, before, after, length):
    """The change of the tone's phasor between two windows, and the two phasors."""
    first = phasor(time, values, frequency, before, length)
    second = phasor(time, values, frequency, after, length)
    return second - first, first, second


def residual_ff(imbalance, change, step_ff):
    """Imbalance left in a window, in fF, given the phasor change that a known step of step_ff makes."""
    if change == 0:
        raise MeasurementError("the known step changed nothing")
    return step_ff * projection(imbalance, change) / abs(change)


def balance_point(capacitance, phasors):
    """Sensor capacitance at which the bridge output crosses zero, along the way it moves with capacitance.

    The output phasors are projected on the change across the sweep to find the two points
    that bracket the zero, or the nearest pair where the sweep does not reach it. With a
    third point beside them, the output is fitted exactly by (a + b C)/(1 + c C), which is
    the form of any linear network's response to one capacitance, and the balance is the
    real part of its root. Straight lines between points 20 fF apart were up to 0.2 fF off.
    With two points only, the zero is interpolated on a straight line.
    """
    capacitance = np.asarray(capacitance, float)
    phasors = np.asarray(phasors, complex)
    if capacitance.size < 2 or capacitance.shape != phasors.shape:
        raise MeasurementError("a balance needs two or more points of equal count")
    order = np.argsort(capacitance)
    capacitance, phasors = capacitance[order], phasors[order]
    if np.any(np.diff(capacitance) <= 0):
        raise MeasurementError("two points share a capacitance")
    values = np.array([projection(one, phasors[-1] - phasors[0]) for one in phasors])
    zeros = np.nonzero(values == 0)[0]
    if zeros.size == 1:
        return capacitance[zeros[0]]
    signs = np.sign(values)
    crossings = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    if crossings.size > 1 or zeros.size > 1:
        raise MeasurementError("the output crosses zero more than once")
    if crossings.size:
        index = crossings[0]
    else:
        index = 0 if abs(values[0]) < abs(values[-1]) else capacitance.size - 2
    low, high = values[index], values[index + 1]
    if high == low:
        raise MeasurementError("the output does not move with capacitance")
    straight = capacitance[index] - low * (capacitance[index + 1] - capacitance[index]) / (high - low)
    if capacitance.size < 3:
        return straight
    neighbours = [one for one in (index - 1, index + 2) if 0 <= one < capacitance.size]
    third = min(neighbours, key=lambda one: abs(capacitance[one] - straight))
    chosen = sorted([index, index + 1, third])
    points, outputs = capacitance[chosen], phasors[chosen]
    system = np.column_stack([np.ones(3), points, -points * outputs])
    try:
        a, b, _ = np.linalg.solve(system, outputs)
    except np.linalg.LinAlgError:
        raise MeasurementError("the output does not move with capacitance") from None
    if b == 0:
        raise MeasurementError("the output does not move with capacitance")
    return float((-a / b).real)


def in_phase_error(reference, candidate):
    """Largest difference of two sweeps of phasors along the reference's own change.

    Both sweeps are projected on the change of the reference from its first point to
    its last, and each point's difference is divided by the largest in-phase amplitude
    of the reference. Returns that worst share and the two in-phase sweeps.
    """
    reference = np.asarray(reference, complex)
    candidate = np.asarray(candidate, complex)
    if reference.ndim != 1 or reference.size < 2 or reference.shape != candidate.shape:
        raise MeasurementError("two sweeps of two or more points and of equal count are needed")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(candidate))):
        raise MeasurementError("a phasor is not finite")
    direction = reference[-1] - reference[0]
    reference_in_phase = np.array([projection(one, direction) for one in reference])
    candidate_in_phase = np.array([projection(one, direction) for one in candidate])
    largest = np.max(np.abs(reference_in_phase))
    if largest == 0:
        raise MeasurementError("the reference has no in-phase amplitude")
    return float(np.max(np.abs(candidate_in_phase - reference_in_phase)) / largest), \
        reference_in_phase, candidate_in_phase
