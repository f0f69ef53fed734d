import pytest

from bilharm import record
from bilharm.measure import MeasurementError


def sample(folder, name, code, residual):
    place = folder / name
    place.mkdir()
    (place / "run.log").write_text(f"noise\nsearch_run 1 {code} 1 1 0\n")
    if residual is not None:
        (place / "post.log").write_text(f"residual_pct = {abs(residual)}\nresidual_signed_pct = {residual}\n")


def test_rows_in_range_and_sample_order(tmp_path):
    sample(tmp_path, "ss_cold_range_1.0_sample_2", 40, -1.5)
    sample(tmp_path, "ss_cold_range_0.0_sample_1", 13, 2.25)
    sample(tmp_path, "ss_cold_range_0.0_sample_2", 14, None)
    rows = record.sample_rows(tmp_path)
    assert rows == [(0, 1, 13, 1, 1, 0, 2.25), (0, 2, 14, 1, 1, 0, None), (1, 2, 40, 1, 1, 0, -1.5)]
    text = record.table(rows)
    assert "+2.25" in text and "-1.50" in text and "no figure" in text


def test_refuses_missing_and_garbled_folders(tmp_path):
    with pytest.raises(MeasurementError, match="no sample folders"):
        record.sample_rows(tmp_path)
    (tmp_path / "ss_cold_range_0.0_sample_1").mkdir()
    with pytest.raises(MeasurementError, match="no such file"):
        record.sample_rows(tmp_path)
    (tmp_path / "ss_cold_range_0.0_sample_1" / "run.log").write_text("search_run 1 13 1\n")
    with pytest.raises(MeasurementError, match="has 3 values"):
        record.sample_rows(tmp_path)
