import math

import numpy as np
import pytest

from bilharm import measure
from bilharm.measure import MeasurementError

WINDOW = 200e-9


def uneven_time(stop, step, seed=1):
    """Time points with uneven spacing, as a transient leaves them."""
    generator = np.random.default_rng(seed)
    steps = step * (0.3 + 1.4 * generator.random(int(stop / step) + 10))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop + step] if time[-1] > stop else np.append(time, stop + step)


def write_table(path, names, columns):
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


# phasor

def test_phasor_amplitude_and_phase():
    time = uneven_time(300e-9, 20e-12)
    values = 0.3 * np.cos(2 * np.pi * 15e6 * time - 0.7) + 0.1 * np.cos(2 * np.pi * 5e6 * time)
    found = measure.phasor(time, values, 15e6, 50e-9, WINDOW)
    expected = 0.3 * np.exp(-0.7j)
    assert abs(found - expected) < 1e-4


def test_phasor_sine_sign():
    time = uneven_time(WINDOW, 20e-12)
    rising = measure.phasor(time, np.sin(2 * np.pi * 5e6 * time), 5e6, 0, WINDOW)
    falling = measure.phasor(time, -np.sin(2 * np.pi * 5e6 * time), 5e6, 0, WINDOW)
    assert rising.imag == pytest.approx(-1, abs=1e-4)
    assert falling.imag == pytest.approx(1, abs=1e-4)


def test_phasor_refuses_incoherent_tone():
    time = np.linspace(0, WINDOW, 1000)
    with pytest.raises(MeasurementError, match="whole periods"):
        measure.phasor(time, np.zeros_like(time), 7.5e6, 0, WINDOW)


def test_phasor_refuses_window_outside_run():
    time = np.linspace(0, 150e-9, 1000)
    with pytest.raises(MeasurementError, match="outside the run"):
        measure.phasor(time, np.zeros_like(time), 5e6, 0, WINDOW)


def test_phasor_refuses_falling_time():
    with pytest.raises(MeasurementError, match="does not rise"):
        measure.phasor([0, 2e-7, 1e-7, 3e-7], [0, 0, 0, 0], 5e6, 0, WINDOW)
    with pytest.raises(MeasurementError, match="does not rise"):
        measure.phasor([1e-7, 1e-7, 1e-7], [0, 1, 2], 5e6, 0, WINDOW)


def test_phasor_takes_repeated_time_stamps():
    time = uneven_time(300e-9, 20e-12)
    values = 0.3 * np.cos(2 * np.pi * 15e6 * time - 0.7)
    clean = measure.phasor(time, values, 15e6, 50e-9, WINDOW)
    # three stamps of one printed instant inside the window, as wrdata leaves them
    where = np.searchsorted(time, 120.5e-9)
    repeated = np.insert(time, where, [time[where]] * 2)
    repeated_values = np.insert(values, where, [values[where]] * 2)
    found = measure.phasor(repeated, repeated_values, 15e6, 50e-9, WINDOW)
    assert np.isfinite(found)
    assert abs(found - clean) < 1e-9
    assert abs(found - 0.3 * np.exp(-0.7j)) < 1e-4


def step_phasor(edge, frequency, start, length, rising):
    """Exact phasor of a unit step at edge over the window, rising (0 to 1) or falling (1 to 0)."""
    omega = 2 * np.pi * frequency
    after = 2 / length * (np.exp(-1j * omega * (start + length)) - np.exp(-1j * omega * edge)) / (-1j * omega)
    return after if rising else -after


def test_phasor_takes_a_repeated_stamp_as_a_vertical_step():
    # a coarse 1 ns grid, so that a step drawn as a ramp over one point would show
    time = np.arange(0, 301) * 1e-9
    edge = 120e-9
    where = int(np.searchsorted(time, edge))
    stamped = np.insert(time, where, edge)
    for rising in (True, False):
        low, high = (0.0, 1.0) if rising else (1.0, 0.0)
        values = np.where(stamped < edge, low, high)
        values[where] = low
        found = measure.phasor(stamped, values, 5e6, 50e-9, WINDOW)
        assert abs(found - step_phasor(edge, 5e6, 50e-9, WINDOW, rising)) < 1e-9


# conversion

def square_mix(time, fdrive, flo, amplitudes):
    """A bridge signal with the given odd-harmonic amplitudes, and the ideal switching mixer's output."""
    bridge = sum(amplitude * np.cos(2 * np.pi * n * fdrive * time) for n, amplitude in amplitudes.items())
    lo = np.sign(np.cos(2 * np.pi * flo * time))
    return bridge, bridge * lo


def test_ideal_mixer_gives_two_over_pi_and_one_third():
    fdrive, flo = 100e6, 105e6
    time = np.arange(0, 260e-9, 2e-12)
    bridge, intermediate = square_mix(time, fdrive, flo, {1: 0.01, 3: 0.004, 5: 0.002})
    gains = measure.conversion_gains(time, bridge, intermediate, fdrive, flo, 50e-9, WINDOW)
    assert gains[1] == pytest.approx(2 / np.pi, rel=2e-3)
    figures = measure.conversion_figures(gains)
    assert figures["cg1_db"] == pytest.approx(20 * math.log10(2 / math.pi), abs=0.02)
    assert figures["h3_ratio_db"] == pytest.approx(-9.54, abs=0.05)
    assert figures["h5_ratio_db"] == pytest.approx(-13.98, abs=0.1)


def test_conversion_catches_doubled_gain():
    fdrive, flo = 100e6, 105e6
    time = np.arange(0, 260e-9, 2e-12)
    bridge, intermediate = square_mix(time, fdrive, flo, {1: 0.01, 3: 0.004})
    gains = measure.conversion_gains(time, bridge, 2 * intermediate, fdrive, flo, 50e-9, WINDOW, harmonics=(1, 3))
    assert measure.conversion_figures(gains)["cg1_db"] == pytest.approx(20 * math.log10(4 / math.pi), abs=0.02)


def test_conversion_refuses_lo_below_drive():
    time = np.arange(0, 260e-9, 1e-11)
    with pytest.raises(MeasurementError, match="above the drive"):
        measure.conversion_gains(time, time, time, 105e6, 100e6, 0, WINDOW)


# stray tone

def test_stray_tone_of_periodic_signal_is_small():
    time = np.arange(0, 420e-9, 5e-12)
    periodic = 0.05 * np.cos(2 * np.pi * 5e6 * time) + 0.02 * np.cos(2 * np.pi * 205e6 * time + 1)
    assert measure.stray_tone(time, periodic, WINDOW, 10e-9) < 1e-5


def test_stray_tone_finds_an_oscillation():
    time = np.arange(0, 420e-9, 5e-12)
    periodic = 0.05 * np.cos(2 * np.pi * 5e6 * time)
    tone = 0.01 * np.cos(2 * np.pi * 137.5e6 * time)
    assert measure.stray_tone(time, periodic + tone, WINDOW, 10e-9) == pytest.approx(0.01, rel=0.1)


# step and residual

def test_step_change_and_residual():
    time = np.arange(0, 500e-9, 50e-12)
    before = 0.004 * np.cos(2 * np.pi * 5e6 * time - 0.3)
    after = 0.024 * np.cos(2 * np.pi * 5e6 * time - 0.3)
    values = np.where(time < 250e-9, before, after)
    change, first, second = measure.step_change(time, values, 5e6, 20e-9, 280e-9, WINDOW)
    assert abs(change) == pytest.approx(0.02, rel=1e-3)
    # 4 mV left against 20 mV for a 2 fF step: 0.4 fF on the same side as the step
    assert measure.residual_ff(first, change, 2.0) == pytest.approx(0.4, rel=1e-3)


def test_residual_sign_follows_the_step():
    change = 0.02 * np.exp(0.5j)
    assert measure.residual_ff(-0.2 * change, change, 2.0) == pytest.approx(-0.4)
    assert measure.residual_ff(0.2 * change, change, 2.0) == pytest.approx(0.4)
    assert measure.residual_ff(0.2j * change, change, 2.0) == pytest.approx(0, abs=1e-12)


def test_residual_refuses_no_change():
    with pytest.raises(MeasurementError, match="changed nothing"):
        measure.residual_ff(1e-3, 0, 2.0)


# balance point

def bridge_output(capacitance, balance, rotation=0.4):
    return (np.asarray(capacitance) - balance) * 1e-3 * np.exp(1j * rotation)


def test_balance_point_between_points():
    sensors = [1, 20, 40, 60, 80]
    assert measure.balance_point(sensors, bridge_output(sensors, 47.3)) == pytest.approx(47.3, abs=1e-9)


def test_balance_point_order_and_sign_free():
    sensors = [80, 1, 60, 20, 40]
    assert measure.balance_point(sensors, -bridge_output(sensors, 12.5)) == pytest.approx(12.5, abs=1e-9)


def test_balance_point_beyond_the_sweep():
    sensors = [10, 20, 30]
    assert measure.balance_point(sensors, bridge_output(sensors, -1.5)) == pytest.approx(-1.5, abs=1e-9)
    assert measure.balance_point(sensors, bridge_output(sensors, 33.0)) == pytest.approx(33.0, abs=1e-9)


def lossy_bridge_output(capacitance, balance, loss_ff=4.0, arms=450.0):
    """A bridge whose output is bilinear in the sensor, against a reference with conductance G/w."""
    capacitance = np.asarray(capacitance, float)
    return 200.0 / (arms + capacitance) - 200.0 / (arms + balance - 1j * loss_ff)


def test_balance_point_follows_a_curved_output():
    sensors = [1, 20, 40, 60, 80, 100, 120]
    # straight lines between 40 and 60 read about 0.2 fF high here
    assert measure.balance_point(sensors, lossy_bridge_output(sensors, 49.7)) == pytest.approx(49.7, abs=1e-6)
    assert measure.balance_point(sensors[::-1], lossy_bridge_output(sensors[::-1], 57.63)) == pytest.approx(57.63, abs=1e-6)
    assert measure.balance_point(sensors, lossy_bridge_output(sensors, 131.0)) == pytest.approx(131.0, abs=1e-6)


def test_balance_point_refuses_flat_output():
    with pytest.raises(MeasurementError):
        measure.balance_point([1, 2, 3], [1e-3, 1e-3, 1e-3])


# tables

def test_read_table_by_name(tmp_path):
    path = tmp_path / "run.txt"
    write_table(path, ["time", "ifout"], [[0, 1e-9, 2e-9], [0.1, 0.2, 0.3]])
    table = measure.read_table(path)
    assert list(table["ifout"]) == [0.1, 0.2, 0.3]
    with pytest.raises(MeasurementError, match="no column bridge"):
        measure.column(table, "bridge")


def test_read_table_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        measure.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time ifout\n0 0.1\n1e-9 nan-ish\n")
    with pytest.raises(MeasurementError, match="not numbers"):
        measure.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time ifout\n0 0.1 7\n1e-9 0.2 8\n")
    with pytest.raises(MeasurementError, match="rows do not match"):
        measure.read_table(short)
    empty = tmp_path / "empty.txt"
    empty.write_text("time ifout\n")
    with pytest.raises(MeasurementError, match="fewer than two rows"):
        measure.read_table(empty)


def test_balance_point_on_a_sweep_point():
    sensors = [20, 40, 60]
    assert measure.balance_point(sensors, bridge_output(sensors, 40.0)) == pytest.approx(40.0)


def test_balance_point_refuses_two_crossings():
    with pytest.raises(MeasurementError, match="more than once"):
        measure.balance_point([10, 20, 30, 40], [1e-3, -1e-3, 1e-3, 2e-3])


# model against transistors

def test_in_phase_error_known_answer():
    turn = np.exp(0.6j)
    reference = turn * np.array([-2.0, -1.0, 0.5, 3.0])
    candidate = reference.copy()
    candidate[2] += 0.12 * turn
    error, reference_in_phase, _ = measure.in_phase_error(reference, candidate)
    assert error == pytest.approx(0.04, rel=1e-9)
    assert reference_in_phase == pytest.approx([-2.0, -1.0, 0.5, 3.0])


def test_in_phase_error_catches_double_gain_and_swapped_sign():
    reference = np.exp(-1.1j) * np.linspace(-1.0, 2.0, 5)
    assert measure.in_phase_error(reference, 2 * reference)[0] == pytest.approx(1.0)
    assert measure.in_phase_error(reference, -reference)[0] == pytest.approx(2.0)


def test_in_phase_error_picks_the_worst_in_both_orders():
    reference = np.array([-1.0, 0.0, 1.0]) + 0j
    early = reference + np.array([0.3, 0.1, 0.0])
    late = reference + np.array([0.0, 0.1, 0.3])
    assert measure.in_phase_error(reference, early)[0] == pytest.approx(0.3)
    assert measure.in_phase_error(reference, late)[0] == pytest.approx(0.3)


def test_in_phase_error_ignores_quadrature():
    reference = np.array([-1.0, 1.0]) + 0j
    assert measure.in_phase_error(reference, reference + 0.5j)[0] == pytest.approx(0.0)


def test_in_phase_error_refuses_missing_and_garbled():
    with pytest.raises(MeasurementError):
        measure.in_phase_error([1.0 + 0j], [1.0 + 0j])
    with pytest.raises(MeasurementError):
        measure.in_phase_error([1.0, 2.0], [1.0, 2.0, 3.0])
    with pytest.raises(MeasurementError):
        measure.in_phase_error([1.0, float("nan")], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        measure.in_phase_error([1.0, 1.0], [1.0, 2.0])
