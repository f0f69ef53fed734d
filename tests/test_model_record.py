import pytest

from bilharm import model_record
from bilharm.measure import MeasurementError

SWEEP = """record tt 0 air 30.0030 13 1 1 0 0.4391 0.878 pass
record tt 0 below_air 25.0023 11 1 1 0 -0.4702 -0.940 FAIL

record ss_cold 1 full 239.97 63 1 0 0 0.0 0.0 FAIL
"""


def test_sweep_rows_and_table():
    rows = model_record.parse(SWEEP)
    assert [row["case"] for row in rows] == ["air", "below_air", "full"]
    assert rows[1]["residual_pct"] == -0.94 and rows[1]["code"] == 11
    text = model_record.sweep_table(rows)
    assert "+0.88" in text and "-0.94" in text and "no done" in text
    assert "2 of 3 cases failed" in text


def test_noise_summary_counts_and_worst_in_either_order():
    lines = [f"record tt 0 value_{i} 40 20 1 1 0 0 {residual} x" for i, residual in enumerate([1.0, -5.0, 3.0, 0.5])]
    text = "\n".join(line.replace(" x", " pass") for line in lines)
    forward = model_record.noise_summary(model_record.parse(text))
    backward = model_record.noise_summary(model_record.parse("\n".join(reversed(text.splitlines()))))
    for summary in (forward, backward):
        (item,) = summary
        assert item["count"] == 4 and item["within"] == 3 and item["worst_pct"] == 5.0
        assert item["median_pct"] == 3.0


def test_refuses_garbled_and_missing(tmp_path):
    with pytest.raises(MeasurementError, match="not a record line"):
        model_record.parse("record tt 0 air 30 13 1 1 0 0.4 0.8\n")
    with pytest.raises(MeasurementError, match="invalid literal"):
        model_record.parse("record tt 0 air 30 x 1 1 0 0.4 0.8 pass\n")
    with pytest.raises(MeasurementError, match="no record lines"):
        model_record.parse("\n")
    with pytest.raises(MeasurementError, match="no such file"):
        model_record.read([tmp_path / "missing.txt"])


def test_noise_inputs_from_a_values_table(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\n"
                     'offset_r0,"ss_cold range=0, 3sigma of 30 samples",75.0,fF,schematic\n'
                     "decision_noise_r0,tt range=0,1.02,fF,schematic\n"
                     "decision_noise_r0,ss_cold range=0,1.09,fF,schematic\n")
    sigma, noise = model_record.noise_inputs(table, 0)
    assert sigma == pytest.approx(25.0) and noise == pytest.approx(1.02)
    with pytest.raises(MeasurementError, match="no offset_r1"):
        model_record.noise_inputs(table, 1)
    table.write_text("garbage\n")
    with pytest.raises(MeasurementError, match="not a values table"):
        model_record.noise_inputs(table, 0)
