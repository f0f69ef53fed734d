#!/usr/bin/env python3
"""The model against the transistors: in-phase IF amplitude over a sensor staircase.

The whole chain runs at a 0.1 GHz drive, the search's frequency and the cheapest
transient, at the code that balances mid-scale. Bench switches add a third of the
air-to-full-scale step at a time, and each of the four sensor values gets its own
200 ns window. The model runs the same clocks and staircase in Icarus with the
parameters characterised in this run. The error is the largest difference of the
in-phase IF fundamentals (along the transistors' change over the sweep), divided by
the largest in-phase amplitude of the transistors over the sweep.
"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bilharm import measure  # noqa: E402
from bilharm.measure import MeasurementError  # noqa: E402
from model import characterise  # noqa: E402
from model.characterise import SimulationError, environment  # noqa: E402

# bench sensor, C0 and k in fF, from the architecture's sensor bench model
SENSOR = {0: (29.37, 0.633), 1: (77.97, 2.025)}
CODE = {0: 24, 1: 35}
ROUNDING = 1
# 0.1 GHz unless a record run asks for another drive (--at fdrive=...)
FDRIVE = float(os.environ.get("SIGNOFF_FDRIVE", 1e8))
BEAT = 5e6
LO_DELAY = 0.1e-9
WINDOW = 200e-9
SETTLE = 60e-9
GAP = 10e-9
PARTS = 3
STEP = min(0.1e-9, 1 / (25 * FDRIVE))


def staircase(sensor_range):
    """Switch times and the sensor capacitance in each window, in s and fF.

    Each window ends GAP before the next switch, so that no sample in it sees
    the next value, and every window starts on a whole drive period, so that the
    model's samples fall alike in each.
    """
    c0, k = SENSOR[sensor_range]
    part = 79 * k / PARTS
    period = SETTLE + WINDOW + GAP
    switches = [index * period for index in range(1, PARTS + 1)]
    windows = [SETTLE + index * period for index in range(PARTS + 1)]
    values = [c0 + k + index * part for index in range(PARTS + 1)]
    return switches, windows, values, part


def chain_deck(sensor_range):
    switches, windows, _, part = staircase(sensor_range)
    c0, k = SENSOR[sensor_range]
    parts = characterise.ROOT / "benches" / "parts"
    text = characterise.deck_head("* model agreement: whole chain at a fixed code over a sensor staircase",
                                  sensor_range)
    text += f""".include {parts / 'sensor.sp'}
.include {parts / 'stimulus.sp'}
.param fdrive={FDRIVE:g}
.param flo={{fdrive + {BEAT:g}}}
vddd vddd 0 {{vdd}}
xdrvclk drv_clk vdd 0 clock_source period={{1/fdrive}}
xloclk lo_clk vdd 0 clock_source period={{1/flo}} delay={LO_DELAY:g}
xcode t0 t1 t2 t3 t4 t5 round rng vddd 0 code_source code={CODE[sensor_range]} rounding={ROUNDING} sensor_range={{range}}
vstrobe strobe_in 0 0
xbstrobe strobe strobe_in vddd 0 sg13g2_buf_2
xsensor sense 0 sensor_plain c0={c0:g}f k={k:g}f eps=1
.model bench_switch sw vt=0.5 vh=0 ron=1 roff=1e12
"""
    for index, at in enumerate(switches):
        text += (f"cstep{index} sense plate{index} {part:.6g}f\n"
                 f"sstep{index} plate{index} 0 control{index} 0 bench_switch\n"
                 f"vstep{index} control{index} 0 pwl(0 0 {at:g} 0 {at + 20e-12:g} 1)\n")
    stop = windows[-1] + WINDOW + GAP
    text += f"""xdut drv_clk lo_clk sense rng t0 t1 t2 t3 t4 t5 round strobe ifp ifn comp vdd 0 bilharm
cadcp ifp 0 200f
cadcn ifn 0 200f
xbcomp comp_out comp vddd 0 sg13g2_buf_2
.tran {STEP:g} {stop:g} 0 {STEP:g}
.control
save v(ifp) v(ifn)
set wr_singlescale
set wr_vecnames
run
let ifout = v(ifp) - v(ifn)
wrdata chain.txt ifout
.endc
.end
"""
    return text


def transistor_phasors(folder, sensor_range):
    _, windows, _, _ = staircase(sensor_range)
    table = measure.read_table(Path(folder) / "chain.txt")
    time, intermediate = measure.column(table, "time"), measure.column(table, "ifout")
    return [measure.phasor(time, intermediate, BEAT, start, WINDOW) for start in windows]


def model_phasors(folder, sensor_range, parameters):
    switches, windows, values, _ = staircase(sensor_range)
    folder = Path(folder)
    schedule = [f"0 {values[0]:.6f} 0 0 0"]
    schedule += [f"{at * 1e9:.6f} {value:.6f} 0 0 0" for at, value in zip(switches, values[1:])]
    (folder / "model_schedule.txt").write_text("\n".join(schedule) + "\n")
    stop = windows[-1] + WINDOW + 10e-9
    run_model(folder, parameters, {
        "drive_period_ns": 1e9 / FDRIVE, "lo_period_ns": 1e9 / (FDRIVE + BEAT), "lo_delay_ns": LO_DELAY * 1e9,
        "code": CODE[sensor_range], "round": ROUNDING, "range": sensor_range,
        "schedule": folder / "model_schedule.txt", "trace": folder / "model_trace.txt", "stop_ns": stop * 1e9})
    table = read_trace(folder / "model_trace.txt")
    return [measure.phasor(table[0], table[1], BEAT, start, WINDOW) for start in windows]


def run_bench(folder, bench, plusargs):
    """Compile the model with one of its benches, run it in the folder and return what it printed;
    any failure stops the bench."""
    folder = Path(folder)
    binary = folder / f"{bench}.vvp"
    sources = [characterise.ROOT / "model" / "bilharm_model.sv", characterise.ROOT / "model" / f"{bench}.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder, capture_output=True, text=True)
    (folder / "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise SimulationError("the model's run failed, see model_run.log")
    return result.stdout


def run_model(folder, parameters, arguments):
    plusargs = [f"+model_params={parameters}"] + [f"+{name}={value}" for name, value in arguments.items()]
    run_bench(folder, "tb_model", plusargs)


def read_trace(path):
    import numpy as np
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != 3:
        raise MeasurementError(f"{path}: not a trace of time, if_diff and comp_in")
    return rows[:, 0] * 1e-9, rows[:, 1], rows[:, 2]


def main():
    folder = Path(environment("dir"))
    sensor_range = int(float(environment("range")))
    try:
        parameters, fits = characterise.characterise(folder, sensor_range)
        characterise.write_parameters(folder / "model.params", parameters, fits)
        characterise.run_deck("model_chain", chain_deck(sensor_range), folder)
        transistors = transistor_phasors(folder, sensor_range)
        model = model_phasors(folder, sensor_range, folder / "model.params")
        error, transistor_in_phase, model_in_phase = measure.in_phase_error(transistors, model)
    except (SimulationError, MeasurementError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1
    _, _, values, _ = staircase(sensor_range)
    sweep = ["sensor_ff if_model_mv if_transistor_mv"]
    for value, transistor, model_value in zip(values, transistor_in_phase, model_in_phase):
        print(f"# sensor {value:.2f} fF: in-phase IF {1e3 * transistor:.4f} mV (schematic), "
              f"{1e3 * model_value:.4f} mV (model)")
        sweep.append(f"{value:.6g} {1e3 * model_value:.6g} {1e3 * transistor:.6g}")

    # for the datasheet's plot
    (folder / "model_sweep.txt").write_text("\n".join(sweep) + "\n")
    print(f"if_error_pct = {100 * error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
