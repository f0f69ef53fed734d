"""Plot of the demo's runs: the IF across the sensor step, and the conversion of each harmonic."""

import sys
from pathlib import Path

import numpy as np

from bilharm import measure, post
from bilharm.measure import MeasurementError


def newest(pattern):
    found = sorted(Path("build/signoff").glob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        raise MeasurementError(f"no run folder matches build/signoff/{pattern}; run the demo's benches first")
    return found[-1]


def main(output):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    step_folder = newest("bilharm.sim*/spec/step/tt_range_0*")
    conv_folder = newest("bilharm.sim*/spec/conv/tt_fdrive_2000000000*_range_0*")
    step = measure.read_table(step_folder / "step.txt")
    (first, second), = post.tagged_rows((step_folder / "run.log").read_text(), "step_windows", 2)
    conv = measure.read_table(conv_folder / "conv_0.txt")
    text = (conv_folder / "run.log").read_text()
    (_, start), = post.tagged_rows(text, "conv_window", 2)[:1]
    fdrive = float(conv_folder.name.split("fdrive_")[1].split("_")[0])
    gains = measure.conversion_gains(measure.column(conv, "time"), measure.column(conv, "bridge"),
                                     measure.column(conv, "ifout"), fdrive, fdrive + post.BEAT_HZ, start, post.WINDOW_S)

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9, 3.4), dpi=100)
    time = measure.column(step, "time")
    left.plot(time * 1e9, measure.column(step, "ifout") * 1e3, linewidth=0.6)
    for edge in (first, first + post.WINDOW_S, second, second + post.WINDOW_S):
        left.axvline(edge * 1e9, color="grey", linewidth=0.5, linestyle=":")
    left.set_xlabel("time (ns)")
    left.set_ylabel("IF, ifp - ifn (mV)")
    left.set_title("Air to full scale at 1 GHz, tt, range 0", fontsize=9)
    harmonics = sorted(gains)
    right.bar([str(n) for n in harmonics], [20 * np.log10(gains[n]) for n in harmonics])
    right.set_xlabel("harmonic of the drive")
    right.set_ylabel("conversion gain (dB)")
    right.set_title(f"Bridge to IF at {fdrive / 1e9:g} GHz, tt", fontsize=9)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"demo: plot written to {output} (tt; bridge and mixer extracted, the other cells schematic)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/demo/demo.png"))
    except MeasurementError as error:
        print(f"demo: {error}", file=sys.stderr)
        sys.exit(1)
