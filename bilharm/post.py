"""Figures of the BILHARM benches, from what each deck leaves in its run folder.

Run as `python3 -m bilharm.post BENCH` after the deck, in the project's root. The
folder and the row's parameters come from signoff's SIGNOFF_* variables.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from bilharm import measure
from bilharm.measure import MeasurementError

# Air and full scale of the bench sensor, in fF, by range
SENSOR_ENDS_FF = {0: (30.0, 80.0), 1: (80.0, 240.0)}
BEAT_HZ = 5e6
WINDOW_S = 200e-9


def environment(name, kind=float):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasurementError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return kind(float(value)) if kind is int else kind(value)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_{name.upper()} = {value!r} is not a number") from None


def run_folder():
    return Path(environment("dir", str))


def tagged_rows(text, tag, width):
    """Numbers of the log lines that begin with tag, each row of exactly width numbers."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != width + 1:
            raise MeasurementError(f"'{line.strip()}' has {len(words) - 1} values, not {width}")
        try:
            rows.append([float(word) for word in words[1:]])
        except ValueError:
            raise MeasurementError(f"'{line.strip()}' holds a value that is not a number") from None
    if not rows:
        raise MeasurementError(f"no line begins with {tag}")
    return rows


def say(name, value, digits=4):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")


# coverage

def coverage(text, sensor_range):
    """Balance points of codes 0 and 63 with round off and on, and what they imply."""
    rows = tagged_rows(text, "balance_point", 5)
    points = {}
    for code, rounding, sensor, real, imaginary in rows:
        points.setdefault((int(code), int(rounding)), []).append((sensor, complex(real, imaginary)))
    wanted = [(0, 0), (0, 1), (63, 0), (63, 1)]
    if missing := [key for key in wanted if key not in points]:
        raise MeasurementError(f"no sweep for code and round {missing}")
    balance = {key: measure.balance_point(*zip(*points[key])) for key in wanted}
    air, full = SENSOR_ENDS_FF[sensor_range]
    span = full - air
    step = (balance[63, 0] - balance[0, 0]) / 63
    if step <= 0:
        raise MeasurementError(f"code 63 balances below code 0 ({balance[63, 0]:.4g} against {balance[0, 0]:.4g} fF)")
    return {
        "code0_balance_ff": balance[0, 0],
        "code63_balance_ff": balance[63, 0],
        "step_ff": step,
        "air_margin_ff": air - balance[0, 0],
        "full_margin_ff": balance[63, 0] - full,
        "air_margin_pct": 100 * (air - balance[0, 0]) / span,
        "full_margin_pct": 100 * (balance[63, 0] - full) / span,
        "half_step_ratio": [(balance[code, 1] - balance[code, 0]) / step for code in (0, 63)],
    }


# bank

BANK_CODES = (0, 15, 16, 31, 32, 47, 48, 63)
BANK_CARRIES = ((15, 16), (31, 32), (47, 48))
BANK_TABLE_CODES = (0, 32, 63)
BANK_FREQUENCIES = {1e8: "0p1ghz", 1e9: "1ghz", 2e9: "2ghz", 6e9: "6ghz", 1e10: "10ghz"}
BANK_DNL_HZ = 1e8


def bank(text):
    """The bank's admittance at ref and at floor as capacitance and loss tangent, its step and its DNL at the carries.

    The step and the DNL come from the capacitance at 100 MHz, the search's drive frequency,
    with round low. The DNL is the magnitude, in steps, of each carry's change less one step.
    """
    admittance, floor = {}, {}
    for code, rounding, frequency, real, imaginary, floor_real, floor_imaginary in tagged_rows(text, "bank_admittance", 7):
        admittance[int(code), int(rounding), frequency] = complex(real, imaginary)
        if code == 0 and rounding == 0:
            floor[frequency] = complex(floor_real, floor_imaginary)
    wanted = [(code, 0, BANK_DNL_HZ) for code in BANK_CODES]
    wanted += [(code, 0, frequency) for code in BANK_TABLE_CODES for frequency in BANK_FREQUENCIES]
    if missing := [key for key in wanted if key not in admittance]:
        raise MeasurementError(f"no admittance for code, round and frequency {missing}")

    def capacitance_ff(code, frequency):
        value = admittance[code, 0, frequency].imag / (2 * math.pi * frequency) * 1e15
        if value <= 0:
            raise MeasurementError(f"the bank is not capacitive at code {code} and {frequency:g} Hz")
        return value

    found = {}
    for code in BANK_TABLE_CODES:
        for frequency, label in BANK_FREQUENCIES.items():
            found[f"cap_ff_code{code}_{label}"] = capacitance_ff(code, frequency)
            value = admittance[code, 0, frequency]
            found[f"loss_tangent_code{code}_{label}"] = value.real / value.imag
    for frequency, label in BANK_FREQUENCIES.items():
        value = floor[frequency]
        found[f"floor_cap_ff_{label}"] = value.imag / (2 * math.pi * frequency) * 1e15
        found[f"floor_loss_tangent_{label}"] = value.real / value.imag
    step = (capacitance_ff(63, BANK_DNL_HZ) - capacitance_ff(0, BANK_DNL_HZ)) / 63
    if step <= 0:
        raise MeasurementError("code 63 is below code 0")
    found["step_ff"] = step
    found["dnl_step"] = [abs((capacitance_ff(high, BANK_DNL_HZ) - capacitance_ff(low, BANK_DNL_HZ)) / step - 1)
                         for low, high in BANK_CARRIES]
    return found


# conv

def waveforms(folder, index):
    table = measure.read_table(folder / f"conv_{index}.txt")
    return measure.column(table, "time"), measure.column(table, "bridge"), measure.column(table, "ifout")


def conversion(folder, fdrive, text):
    """cg1_db, h3_ratio_db and h5_ratio_db of each window that the deck names, and the stray tone in mV."""
    found = []
    for index, start in tagged_rows(text, "conv_window", 2):
        time, bridge, intermediate = waveforms(folder, int(index))
        gains = measure.conversion_gains(time, bridge, intermediate, fdrive, fdrive + BEAT_HZ, start, WINDOW_S)
        found.append(measure.conversion_figures(gains))
    if "stray_window" in text:
        for index, start in tagged_rows(text, "stray_window", 2):
            time, _, intermediate = waveforms(folder, int(index))
            found.append({"stray_tone_mv": 1e3 * measure.stray_tone(time, intermediate, WINDOW_S, start)})
    return found


# step

def step(folder, text):
    """The in-phase IF change, in mV, between the windows before and after the sensor step."""
    (first, second), = tagged_rows(text, "step_windows", 2)
    table = measure.read_table(folder / "step.txt")
    change, _, _ = measure.step_change(measure.column(table, "time"), measure.column(table, "ifout"),
                                       BEAT_HZ, first, second, WINDOW_S)
    return {"if_step_mv": 1e3 * abs(change)}


# mismatch

def mismatch(folder, text):
    """The bridge output's imbalance before the known step, in fF, signed along the step's change."""
    (first, second, length, step_ff, fdrive), = tagged_rows(text, "mismatch_windows", 5)
    table = measure.read_table(folder / "mismatch.txt")
    change, before, _ = measure.step_change(measure.column(table, "time"), measure.column(table, "bridge"),
                                            fdrive, first, second, length)
    return {"imbalance_ff": measure.residual_ff(before, change, step_ff)}


# noise

def noise(folder, text):
    """Input-referred IF noise and decision noise, referred through the conversion measured with the clocks running.

    The IF chain's output noise at 5 MHz is referred to the mixer input by the
    measured conversion from the bridge's output at the search's drive to the 5 MHz
    IF, and adds in power to the bridge's own noise there. The comparator's
    integrated input noise is referred to fF by the change that a known sensor step
    makes in the 5 MHz tone at the comparator's filtered inputs, which is the slope
    that a strobe at the tone's peak sees.
    """
    (bridge_nv, if_out_nv, gain_held, comp_noise_uv), = tagged_rows(text, "noise_figures", 4)
    (first, second, fsearch, step_ff), = tagged_rows(text, "noise_windows", 4)
    if min(if_out_nv, gain_held, comp_noise_uv, step_ff) <= 0 or bridge_nv < 0:
        raise MeasurementError("a noise figure, gain or step is not positive")
    table = measure.read_table(folder / "noise_conv.txt")
    time = measure.column(table, "time")
    tone = abs(measure.phasor(time, measure.column(table, "bridge"), fsearch, first, WINDOW_S))
    if tone == 0:
        raise MeasurementError("the bridge's output carries no tone")
    conversion = abs(measure.phasor(time, measure.column(table, "ifout"), BEAT_HZ, first, WINDOW_S)) / tone
    change, _, _ = measure.step_change(time, measure.column(table, "compin"), BEAT_HZ, first, second, WINDOW_S)
    if conversion == 0 or change == 0:
        raise MeasurementError("the tone or the step does not reach the IF")
    slope_uv = 1e6 * abs(change) / step_ff
    ifchain_nv = if_out_nv / conversion
    return {
        "conversion_db": 20 * math.log10(conversion),
        "conversion_to_ideal": conversion / (2 / math.pi * gain_held),
        "vn_bridge_nv": bridge_nv,
        "vn_ifchain_nv": ifchain_nv,
        "vn_in_nv": math.hypot(bridge_nv, ifchain_nv),
        "comp_noise_uv": comp_noise_uv,
        "decision_slope_uv_ff": slope_uv,
        "decision_noise_ff": comp_noise_uv / slope_uv,
    }


# offset

def offset(text):
    """The decision's offset, from the mixer-input voltage at which it flips, referred to fF at the strobe.

    A DC voltage at the mixer input reaches the comparator's filtered inputs with the
    held gain at DC. An imbalance of 1 fF makes the bridge's output tone, which reaches
    them as a 5 MHz IF with 2/pi of the held gain at 5 MHz (the noise bench measures
    that ratio with the LO running).
    """
    (ends, flip_uv, gain_dc, gain_if, bridge_per_ff), = tagged_rows(text, "offset_figures", 5)
    if ends != 0:
        raise MeasurementError("the decision does not flip within the bisection's range")
    if min(gain_dc, gain_if, bridge_per_ff) <= 0:
        raise MeasurementError("a gain or the bridge's output per fF is not positive")
    at_comparator = flip_uv * 1e-6 * gain_dc
    slope = 2 / math.pi * gain_if * bridge_per_ff
    return {"offset_mv": 1e3 * at_comparator, "offset_ff": at_comparator / slope}


# search

def rising_edges(time, values, level):
    """Times at which values rise through level, interpolated between points."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    below = values < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_error_deg(response, strobes, frequency):
    """Largest distance, in degrees of the beat, from each strobe to the nearest extreme of the response.

    response is the phasor, referred to time zero, of what a capacitive step changes
    at the comparator's input; its extremes lie where its phase is 0 or 180 deg.
    """
    if len(strobes) == 0:
        raise MeasurementError("no strobe in the run")
    angles = np.degrees(2 * np.pi * frequency * np.asarray(strobes) + np.angle(response))
    folded = np.mod(angles, 180.0)
    return float(np.max(np.minimum(folded, 180.0 - folded)))


def search(folder, text, sensor_range, vdd, conductance=True):
    """Residual, strobe phase error, comparator slope and zero-imbalance input of each run with windows,
    and, where the bench runs one, the code that a conductance moves."""
    air, full = SENSOR_ENDS_FF[sensor_range]
    span = full - air
    codes = {int(index): int(code) for index, code, *_ in tagged_rows(text, "search_run", 5)}
    found = {name: [] for name in ("residual_pct", "residual_signed_pct", "strobe_phase_error_deg",
                                   "comp_slope_mv_ff", "comp_zero_ff", "comp_zero_signed_ff")}
    for index, first, second, step_ff in tagged_rows(text, "search_window", 4):
        table = measure.read_table(folder / f"search_{int(index)}.txt")
        time = measure.column(table, "time")
        change, before, _ = measure.step_change(time, measure.column(table, "ifout"), BEAT_HZ, first, second, WINDOW_S)
        residual = measure.residual_ff(before, change, step_ff)
        found["residual_signed_pct"].append(100 * residual / span)
        found["residual_pct"].append(100 * abs(residual) / span)

        compin = measure.column(table, "compin")
        response, _, _ = measure.step_change(time, compin, BEAT_HZ, first, second, WINDOW_S)
        strobes = rising_edges(time, measure.column(table, "strobe"), vdd / 2)
        found["strobe_phase_error_deg"].append(phase_error_deg(response, strobes, BEAT_HZ))

        # the comparator's input at the strobe phase, in window A, per fF and at balance
        # The decision sees the whole waveform at the strobe, harmonics too, so its zero
        # is referred by the step's change at the same phase of the beat in window B.
        sample = first + np.mod(strobes[-1] - first, 1 / BEAT_HZ)
        slope = (response * np.exp(2j * np.pi * BEAT_HZ * sample)).real / step_ff
        if slope == 0:
            raise MeasurementError("the known step does not move the comparator's input at the strobe")
        value = float(np.interp(sample, time, compin))
        later = second + np.mod(strobes[-1] - second, 1 / BEAT_HZ)
        moved = (float(np.interp(later, time, compin)) - value) / step_ff
        if moved == 0:
            raise MeasurementError("the known step does not move the comparator's input at the strobe")
        found["comp_slope_mv_ff"].append(1e3 * abs(slope))
        found["comp_zero_signed_ff"].append(value / moved - residual)
        found["comp_zero_ff"].append(abs(value / moved - residual))
    if not conductance:
        if "search_conductance" in text:
            raise MeasurementError("this bench runs no conductance step, but its log names one")
        return found
    found["conductance_code_shift"] = []
    for leaky, plain in tagged_rows(text, "search_conductance", 2):
        if int(leaky) not in codes or int(plain) not in codes:
            raise MeasurementError(f"no final code for run {int(leaky)} or {int(plain)}")
        found["conductance_code_shift"].append(abs(codes[int(leaky)] - codes[int(plain)]))
    return found


def main(argv):
    if len(argv) != 2:
        raise MeasurementError("usage: python3 -m bilharm.post coverage|bank|conv|step|noise|offset|search|search_shifted|mismatch")
    bench, folder = argv[1], run_folder()
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    if bench == "coverage" or bench == "bank":
        figures = coverage(text, environment("range", int)) if bench == "coverage" else bank(text)
        for name, value in figures.items():
            for one in value if isinstance(value, list) else [value]:
                say(name, one)
    elif bench == "conv":
        for figures in conversion(folder, environment("fdrive"), text):
            for name, value in figures.items():
                say(name, value)
    elif bench == "step":
        for name, value in step(folder, text).items():
            say(name, value)
    elif bench == "noise":
        for name, value in noise(folder, text).items():
            say(name, value)
    elif bench == "offset":
        for name, value in offset(text).items():
            say(name, value)
    elif bench == "mismatch":
        for name, value in mismatch(folder, text).items():
            say(name, value)
    elif bench in ("search", "search_shifted"):
        found = search(folder, text, environment("range", int), environment("vdd"), conductance=bench == "search")
        for name, values in found.items():
            for value in values:
                say(name, value)
    else:
        raise MeasurementError(f"no bench {bench}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasurementError as error:
        print(f"post: {error}", file=sys.stderr)
        sys.exit(1)
