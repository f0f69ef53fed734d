import subprocess
from pathlib import Path

import numpy as np
import pytest

from bilharm import measure

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "model" / "params" / "tt_r0.params"


def compile_bench(tmp_path, bench):
    image = tmp_path / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "model/bilharm_model.sv", f"model/{bench}.sv"],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    return image


def run_gain(image, parameters):
    return subprocess.run(["vvp", "-n", str(image), f"+model_params={parameters}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_model_loads_a_committed_parameter_file(tmp_path):
    run = run_gain(compile_bench(tmp_path, "tb_ifamp"), PARAMETERS)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.count("if_gain") == 3


@pytest.mark.parametrize("damage", ["missing file", "missing parameter", "garbled line", "unknown name"])
def test_model_refuses_a_bad_parameter_file(tmp_path, damage):
    lines = PARAMETERS.read_text().splitlines()
    path = tmp_path / "bad.params"
    if damage == "missing parameter":
        lines = [line for line in lines if not line.startswith("if_q ")]
    elif damage == "garbled line":
        lines.append("lowpass_mhz eight")
    elif damage == "unknown name":
        lines.append("lowpass_hz 8e6")
    if damage != "missing file":
        path.write_text("\n".join(lines) + "\n")
    run = run_gain(compile_bench(tmp_path, "tb_ifamp"), path)
    assert run.returncode != 0
    assert "FATAL" in run.stdout + run.stderr


def in_phase_if(tmp_path, sensors_ff, code=24):
    """The model's in-phase IF fundamental at 0.1 GHz for each sensor value, along the sweep."""
    image = compile_bench(tmp_path, "tb_model")
    schedule = tmp_path / "schedule.txt"
    schedule.write_text("".join(f"{400 * index} {value} 0 0 0\n" for index, value in enumerate(sensors_ff)))
    trace = tmp_path / "trace.txt"
    subprocess.run(["vvp", "-n", str(image), f"+model_params={PARAMETERS}", "+drive_period_ns=10",
                    f"+lo_period_ns={1e3 / 105}", "+lo_delay_ns=0.1", f"+code={code}", "+round=1", "+range=0",
                    f"+schedule={schedule}", f"+trace={trace}", f"+stop_ns={400 * len(sensors_ff)}"],
                   cwd=ROOT, check=True, capture_output=True, text=True, timeout=60)
    rows = np.loadtxt(trace)
    phasors = [measure.phasor(rows[:, 0] * 1e-9, rows[:, 1], 5e6, (400 * index + 100) * 1e-9, 200e-9)
               for index in range(len(sensors_ff))]
    return [measure.projection(one, phasors[-1] - phasors[0]) for one in phasors]


def test_model_if_rises_with_the_sensor_and_crosses_at_balance(tmp_path):
    low, middle, high = in_phase_if(tmp_path, [30.0, 55.0, 80.0])
    assert low < 0 < high
    # the arm's divider bends the response a little, as the transistors' does
    assert 1.0 < (middle - low) / (high - middle) < 1.2


def test_decision_noise_draws_are_normal_and_independent(tmp_path):
    image = tmp_path / "noise.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "model/bilharm_model.sv",
                    "tests/cases/tb_model_noise.sv"], cwd=ROOT, check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    draws = np.array([float(line.split()[1]) for line in run.stdout.splitlines() if line.startswith("draw ")])
    assert len(draws) == 4000
    assert abs(draws.mean()) < 0.06 and 0.95 < draws.std() < 1.05
    assert abs(np.corrcoef(draws[:-1], draws[1:])[0, 1]) < 0.06
    # $dist_normal from seed 17 gives 0.16 between successive draws over the first 200
    first = draws[:200]
    assert abs(np.corrcoef(first[:-1], first[1:])[0, 1]) < 0.1
