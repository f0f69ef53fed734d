#!/usr/bin/env python3
"""The model's IF gain at 5, 15 and 25 MHz, characterised at this corner, and its droop."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import characterise  # noqa: E402
from model.agreement import run_bench  # noqa: E402
from model.characterise import SimulationError, environment  # noqa: E402

FREQUENCIES_MHZ = [5, 15, 25]


def model_gains(folder, parameters):
    printed = run_bench(folder, "tb_ifamp", [f"+model_params={parameters}"])
    gains = {}
    for line in printed.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "if_gain":
            gains[int(words[1])] = float(words[2])
    if sorted(gains) != FREQUENCIES_MHZ:
        raise SimulationError("the model did not print the gain at 5, 15 and 25 MHz")
    return gains


def main():
    folder = Path(environment("dir"))
    try:
        parameters, fits = characterise.characterise(folder, 0)
        path = folder / "model.params"
        characterise.write_parameters(path, parameters, fits)
        gains = model_gains(folder, path)
    except SimulationError as failure:
        print(f"model_ifamp bench failed: {failure}", file=sys.stderr)
        return 1
    for megahertz in FREQUENCIES_MHZ:
        print(f"gain{megahertz}_db = {gains[megahertz]:.4f}")
    print(f"droop15_db = {gains[5] - gains[15]:.4f}")
    print(f"droop25_db = {gains[5] - gains[25]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
