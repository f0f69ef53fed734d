import json

import pytest

from bilharm import datasheet
from bilharm.measure import MeasurementError

CONFIG = """
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -20

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -20

[[bench]]
name = "conv"
deck = "benches/conv.sp"

[[spec]]
name = "gain"
figure = "conv.cg1_db"
min = 12
unit = "dB"
about = "Gain"
at = {range = [0, 1]}

[[spec]]
name = "ratio"
figure = "conv.h3_ratio_db"
min = -13
max = -9
unit = "dB"
about = "Ratio"

[[spec]]
name = "tone"
figure = "conv.stray_tone_mv"
max = 1
unit = "mV"
about = "Tone"

[[spec]]
name = "zero"
figure = "conv.zero_ff"
max = 0.1
unit = "fF"
about = "Zero"

[[spec]]
name = "model_agreement"
figure = "model.if_error_pct"
max = 5
unit = "%"
about = "Model"

[[spec]]
name = "fifth"
figure = "conv.h5_ratio_db"
min = -19
max = -14
unit = "dB"
about = "Fifth"
stretch = true
"""

VALUES = """row,where,value,unit,netlist
gain,tt range=0,18.5,dB,schematic
gain,tt range=1,17.25,dB,schematic
gain,ss_cold range=0,16.5,dB,schematic
gain,ff_cold range=1,19.75,dB,schematic
ratio,tt,-9.25,dB,schematic
ratio,tt,-12,dB,schematic
ratio,ss_cold,-9.5,dB,schematic
tone,tt,0.5,mV,schematic
tone,tt,0.25,mV,schematic
tone,ff_cold,1.5,mV,schematic
zero,ss_cold range=1,0.8,fF,schematic
zero,tt range=1,0.3,fF,schematic
fifth,tt,-15,dB,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain | at least 12 | 16.5 | dB | ss_cold range=0 | 16.5 | 19.75 | met on the schematic |
| Ratio | at least -13, at most -9 | -9.25 | dB | tt | -12 | -9.25 | met on the schematic |
| Tone | at most 1 | 1.5 | mV | ff_cold | 0.25 | 1.5 | missed on the schematic |
| Zero | at most 0.1 | 0.8 | fF | ss_cold range=1 | 0.3 | 0.8 | missed on the schematic |
| Model | at most 5 |  | % |  |  |  | not measured |
| Fifth | at least -19, at most -14 | -15 | dB | tt | -15 | -15 | met on the schematic (stretch) |
"""

PENDING = """# open items
demo:spec:zero  the harmonic bias at balance, decision path not built
demo:spec:model_agreement  the model is not built yet
"""


def project(tmp_path, values=VALUES, table=TABLE):
    (tmp_path / "signoff").mkdir(parents=True)
    (tmp_path / "signoff" / "demo.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "pending").write_text(PENDING)
    run = tmp_path / "run" / "demo"
    (run / "spec").mkdir(parents=True)
    if values is not None:
        (run / "spec" / "values.csv").write_text(values)
    (run / "spec" / "table.md").write_text(table)
    return run


def rows(tmp_path, **files):
    run = project(tmp_path, **files)
    pending = datasheet.read_pending(tmp_path / "signoff" / "pending")
    entries, _, _, _ = datasheet.read_run(run, tmp_path / "signoff" / "demo.toml", pending, "demo")
    return {entry["row"].name: entry for entry in entries}


def test_min_typ_max_and_marks(tmp_path):
    found = rows(tmp_path)
    # typ is the tt value nearest its bound: 17.25 of 18.5 and 17.25
    assert (found["gain"]["min"], found["gain"]["typ"], found["gain"]["max"]) == (16.5, 17.25, 19.75)
    # two-sided: -9.25 lies 0.25 inside -9, -12 lies 1 inside -13
    assert (found["ratio"]["min"], found["ratio"]["typ"], found["ratio"]["max"]) == (-12, -9.25, -9.25)
    assert (found["tone"]["min"], found["tone"]["typ"], found["tone"]["max"]) == (0.25, 0.5, 1.5)
    assert (found["zero"]["min"], found["zero"]["typ"], found["zero"]["max"]) == (0.3, 0.3, 0.8)
    assert found["model_agreement"]["min"] is None and found["model_agreement"]["typ"] is None

    assert found["gain"]["mark"] == "pass"
    assert found["ratio"]["mark"] == "pass"
    assert found["tone"]["mark"] == "fail"
    assert found["zero"]["mark"] == "open, pending"
    assert found["model_agreement"]["mark"] == "not run, pending"
    assert found["fifth"]["mark"] == "pass (stretch)"
    assert found["gain"]["conditions"] == "every corner, range 0 and 1"
    assert found["zero"]["conditions"] == "tt, ss_cold, range 1"


def test_typ_and_extremes_do_not_follow_the_file_order(tmp_path):
    lines = VALUES.splitlines()
    reordered = "\n".join([lines[0]] + lines[:0:-1]) + "\n"
    found = rows(tmp_path, values=reordered)
    assert (found["gain"]["min"], found["gain"]["typ"], found["gain"]["max"]) == (16.5, 17.25, 19.75)
    assert (found["ratio"]["min"], found["ratio"]["typ"], found["ratio"]["max"]) == (-12, -9.25, -9.25)
    assert (found["tone"]["min"], found["tone"]["typ"], found["tone"]["max"]) == (0.25, 0.5, 1.5)


def test_unmet_rows_are_listed_with_their_figure(tmp_path):
    lines = datasheet.unmet_lines(list(rows(tmp_path).values()))
    assert "- ``tone``: 1.5 mV against at most 1 mV (ff_cold), not pending." in lines
    assert ("- ``zero``: 0.8 fF against at most 0.1 fF (ss_cold range 1), "
            "reason in signoff/pending under ``demo:spec:zero``.") in lines
    assert "- ``model_agreement``: not run, signoff/pending ``demo:spec:model_agreement``." in lines
    assert not any("``fifth``" in line or "``gain``" in line for line in lines)


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(MeasurementError, match="values.csv: no such file"):
        rows(tmp_path / "missing", values=None)
    with pytest.raises(MeasurementError, match="header"):
        rows(tmp_path / "header", values="name,where,value\n")
    with pytest.raises(MeasurementError, match="'high' is not a number"):
        rows(tmp_path / "word", values="row,where,value,unit,netlist\ngain,tt range=0,high,dB,schematic\n")
    with pytest.raises(MeasurementError, match="4 fields"):
        rows(tmp_path / "short", values="row,where,value,unit,netlist\ngain,tt range=0,18.5,dB\n")
    with pytest.raises(MeasurementError, match="not a parameter"):
        rows(tmp_path / "where", values="row,where,value,unit,netlist\ngain,tt range 0,18.5,dB,schematic\n")
    with pytest.raises(MeasurementError, match="no values"):
        rows(tmp_path / "empty", values="row,where,value,unit,netlist\n")


def test_a_row_that_the_table_does_not_know_fails(tmp_path):
    table = TABLE.replace("| Gain |", "| Gain, renamed |")
    with pytest.raises(MeasurementError, match="gain: values.csv holds values but the run's table has no such row"):
        rows(tmp_path, table=table)
    with pytest.raises(MeasurementError, match="not the configuration's"):
        rows(tmp_path / "limit", table=TABLE.replace("| at least 12 |", "| at least 10 |"))


def test_report_that_disagrees_with_the_table_fails(tmp_path):
    run = project(tmp_path)
    report = {"verdict": "OPEN", "checks": {"spec": {"status": "open", "items": [
        {"name": "gain", "status": "fail"}, {"name": "corners", "status": "pass"}]}}}
    (run / "report.json").write_text(json.dumps(report))
    pending = datasheet.read_pending(tmp_path / "signoff" / "pending")
    with pytest.raises(MeasurementError, match="gain is 'fail'"):
        datasheet.read_run(run, tmp_path / "signoff" / "demo.toml", pending, "demo")
    report["checks"]["spec"]["items"][0]["status"] = "pass"
    (run / "report.json").write_text(json.dumps(report))
    _, verdict, _, checks = datasheet.read_run(run, tmp_path / "signoff" / "demo.toml", pending, "demo")
    assert verdict == "OPEN" and checks == {"spec": "open"}


def test_where_and_run_folder_names():
    assert datasheet.parse_where("ss_cold range=1, sigma of 30 samples") == ("ss_cold", {"range": 1.0},
                                                                             "sigma of 30 samples")
    assert datasheet.parse_where("tt fdrive=2000000000.0 range=0.0") == ("tt", {"fdrive": 2e9, "range": 0.0}, "")
    corners = ["ss", "ss_cold", "tt"]
    assert datasheet.point_of("ss_cold_range_1_sample_7", corners) == ("ss_cold", {"range": 1.0, "sample": 7.0})
    assert datasheet.point_of("tt_fdrive_100000000.0_range_0", corners) == ("tt", {"fdrive": 1e8, "range": 0.0})
    assert datasheet.point_of("ss", corners) == ("ss", {})
    with pytest.raises(MeasurementError, match="names no corner"):
        datasheet.point_of("ff_cold_range_0", corners)
    with pytest.raises(MeasurementError, match="do not pair"):
        datasheet.point_of("tt_range", corners)


def test_trial_codes_of_a_search():
    assert datasheet.trial_codes(21) == [32, 16, 24, 20, 22, 21]
    assert datasheet.trial_codes(0) == [32, 16, 8, 4, 2, 1]
    assert datasheet.trial_codes(63) == [32, 48, 56, 60, 62, 63]
    with pytest.raises(MeasurementError, match="outside"):
        datasheet.trial_codes(64)


def test_sampled_runs_give_mean_and_sigma(tmp_path):
    for sample, value in enumerate((1.0, 3.0, 2.0), start=1):
        folder = tmp_path / "spec" / "offset" / f"ss_cold_range_1_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"offset_mv = 9\noffset_ff = {value}\n")
    assert datasheet.samples_by_range(tmp_path, "offset", "offset_ff", ["ss_cold"]) == {1.0: [1.0, 3.0, 2.0]}
    lines = datasheet.sample_lines(tmp_path, ["ss_cold"])
    assert lines[lines.index("   * - Decision offset (comparator and IF amplifier), range 1") + 1:][:3] == [
        "     - 3", "     - 2", "     - 1"]
    (tmp_path / "spec" / "offset" / "ss_cold_range_1_sample_2" / "post.log").write_text("offset_ff = x\n")
    with pytest.raises(MeasurementError, match="not a number"):
        datasheet.samples_by_range(tmp_path, "offset", "offset_ff", ["ss_cold"])


def test_model_plot_is_left_out_without_its_bench(tmp_path):
    assert datasheet.plot_model(tmp_path, ["tt"], tmp_path / "model.png") is None
    (tmp_path / "spec" / "model" / "tt_range_0").mkdir(parents=True)
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.plot_model(tmp_path, ["tt"], tmp_path / "model.png")


def test_a_run_commit_needs_a_report_or_a_name(tmp_path):
    assert datasheet.run_commit(tmp_path, "2356f34") == "2356f34"
    with pytest.raises(MeasurementError, match="give the run's commit"):
        datasheet.run_commit(tmp_path, None)


def test_a_missed_stretch_row_gates_nothing(tmp_path):
    table = TABLE.replace("met on the schematic (stretch)", "missed on the schematic (stretch)")
    found = rows(tmp_path, table=table)
    assert found["fifth"]["mark"] == "missed (stretch)"
    assert "- ``fifth``: -15 dB against at least -19, at most -14 dB (tt), not pending." in datasheet.unmet_lines(
        list(found.values()))


def test_source_names_the_extracted_cells_of_the_design(tmp_path):
    run = tmp_path / "spec" / "conv" / "tt_range_0"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench conv\n* sg13g2_buf_2, extracted by Magic\n"
                                     "* bridge, extracted by Magic\n.subckt bridge a b\n* if_amp\n")
    benches = {"conv": {"deck": "benches/conv.sp"}, "sar_reset": {"command": "vvp"}}
    assert datasheet.bench_source(tmp_path, "conv", benches, ["bridge", "if_amp"]) == "extracted bridge"
    assert datasheet.bench_source(tmp_path, "conv", benches, ["if_amp"]) == "schematic"
    assert datasheet.bench_source(tmp_path, "sar_reset", benches, []) == "RTL in Icarus"
    assert datasheet.bench_source(tmp_path, "step", benches, []) == "not run"
