import numpy as np
import pytest

from cutloss.records import RecordError, crossings, integral, read_record

from conftest import CASES


def test_header_and_columns():
    record = read_record(CASES / "modulator/x025/mod.txt")
    assert record.names == ["time", "v(clk)", "v(bs)", "i(vdd)", "v(vdd)"]
    assert record.column("V(CLK)").shape == record.scale.shape


def test_missing_file():
    with pytest.raises(RecordError, match="file not found"):
        read_record(CASES / "modulator/x025/absent.txt")


@pytest.mark.parametrize("case, message", [
    ("garbled", "line 102 holds non-numeric field"),
    ("nan", "line 102 holds NaN"),
    ("truncated", "line 102 has 2 fields"),
])
def test_damaged_lines(case, message):
    with pytest.raises(RecordError, match=message):
        read_record(CASES / f"modulator/{case}/mod.txt")


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.8, 1.8, 0.0])
    assert crossings(time, values, 0.9, rising=True) == pytest.approx([0.5])
    assert crossings(time, values, 0.9, rising=False) == pytest.approx([2.5])


def test_integral_of_partial_segments():
    time = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 2.0, 2.0])
    assert integral(time, values, 0.5, 2.0) == pytest.approx([0.75 + 2.0])
    with pytest.raises(RecordError):
        integral(time, values, 0.5, 4.0)


def test_ngspice_name_spellings():
    assert read_record(CASES / "ih_loss/decay/loss_mim.txt").column("v(cip)").size > 0
    assert read_record(CASES / "ih_psrr/tones/psrr.txt").column("i(vprobep)").size > 0
    with pytest.raises(RecordError, match="no column i\\(vdd\\)"):
        read_record(CASES / "ih_loss/decay/loss_mim.txt").column("i(vdd)")


def test_equal_printed_times_keep_the_last_row(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text(" time v(a)\n 1.0e-09 0.1\n 2.0e-09 0.2\n 2.0e-09 0.3\n 3.0e-09 0.4\n")
    record = read_record(path)
    assert list(record.scale) == [1e-9, 2e-9, 3e-9]
    assert list(record.column("v(a)")) == [0.1, 0.3, 0.4]


def test_scale_going_back(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text(" time v(a)\n 1.0e-09 0.1\n 3.0e-09 0.2\n 2.0e-09 0.3\n")
    with pytest.raises(RecordError, match="goes back at line 4"):
        read_record(path)
