"""Tests of the wrdata reader."""

import pytest

from measure import wrdata


def test_reads_named_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(out)\n 0.0 1.0\n 1e-9 2.5\n")
    columns = wrdata.read(str(path), ["time", "V(OUT)"])
    assert list(columns["v(out)"]) == [1.0, 2.5]


def test_missing_file_fails(tmp_path):
    with pytest.raises(wrdata.MeasureError):
        wrdata.read(str(tmp_path / "none.txt"))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(out)\n 0.0 1.0\n 1e-9 nan(x)\n")
    with pytest.raises(wrdata.MeasureError):
        wrdata.read(str(path))


def test_ragged_row_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(out)\n 0.0 1.0\n 1e-9\n")
    with pytest.raises(wrdata.MeasureError):
        wrdata.read(str(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(out)\n 0.0 1.0\n")
    with pytest.raises(wrdata.MeasureError):
        wrdata.read(str(path), ["i(vdd)"])


def test_empty_file_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("")
    with pytest.raises(wrdata.MeasureError):
        wrdata.read(str(path))
