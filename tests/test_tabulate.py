import math

import pytest

from cutloss import tabulate
from cutloss.records import RecordError

from conftest import CASES

FOLDER = CASES / "tabulate"
ROWS = ["delay", "margin", "power"]


@pytest.fixture
def rows(monkeypatch):
    monkeypatch.chdir(FOLDER / "crossings")
    return tabulate.read_rows("config.toml")


def table(rows, case="crossings"):
    return tabulate.crossings(tabulate.read_values(FOLDER / case / "values.csv"), rows, ROWS, ["tt", "hot"])


def line_of(text, figure):
    return next(line.split("  ") for line in text.splitlines() if f" {figure} " in line)


def cells(line):
    return [cell.strip() for cell in line if cell.strip()]


def test_rows_through_include(rows):
    assert set(rows) == set(ROWS)
    assert rows["power"]["corners"] == ["tt"]


def test_crossings_table(rows):
    text = table(rows)
    assert cells(line_of(text, "decision_ns")) == ["comparator", "decision_ns", "at most 10 ns", "0.57", "**12.5**"]
    assert cells(line_of(text, "phase_margin_deg"))[-2:] == ["78", "**55.25**"]

    # the power limit holds at tt alone, so 250 uW at hot is no miss
    assert cells(line_of(text, "power_uw")) == ["modulator_dc", "power_uw", "at most 200 uW at tt", "108.4", "250"]


def test_table_is_rst(rows):
    lines = table(rows).splitlines()
    assert lines[0] == lines[2] == lines[-1]
    assert set(lines[0]) == {"=", " "}
    assert len(lines) == 4 + len(ROWS)


@pytest.mark.parametrize("case, message", [
    ("missing", "no value for 1: delay at hot"),
    ("repeated", "more than one value for delay at tt"),
    ("garbled", "'1.2.3' is not a number"),
    ("nan", "delay is nan"),
    ("no_header", "the header is not"),
    ("absent", "no such file"),
])
def test_crossings_refuse(rows, case, message):
    with pytest.raises(RecordError, match=message):
        table(rows, case)


def test_unknown_row(rows):
    values = tabulate.read_values(FOLDER / "crossings/values.csv")
    with pytest.raises(RecordError, match="no row 'gain'"):
        tabulate.crossings(values, rows, ["gain"], ["tt"])


def test_offset(generator):
    result = tabulate.Offset(tabulate.read_values(FOLDER / "offset/values.csv"), "offset_samples", 10)
    assert result.corner == "tt"
    assert result.offsets == pytest.approx([generator.OFFSET_STEP * step for step in generator.OFFSET_STEPS])
    assert result.mean == pytest.approx(0.0, abs=1e-12)

    # squares of the steps add up to 12 over 9 degrees of freedom
    assert result.sigma == pytest.approx(generator.OFFSET_STEP * 2 / math.sqrt(3))


def test_offset_seeds(generator):
    seeds = tabulate.seeds(FOLDER / "offset", "modulator_dc", 10)
    assert [seeds[sample] for sample in range(1, 11)] == generator.OFFSET_SEEDS


def test_offset_short():
    values = tabulate.read_values(FOLDER / "offset_short/values.csv")
    with pytest.raises(RecordError, match=r"9 samples, 10 expected \(absent: \[10\]"):
        tabulate.Offset(values, "offset_samples", 10)


def test_offset_without_samples():
    values = tabulate.read_values(FOLDER / "crossings/values.csv")
    with pytest.raises(RecordError, match="offset_samples: no sample has a value"):
        tabulate.Offset(values, "offset_samples", 10)


@pytest.mark.parametrize("budget, status", [("0.01", 0), ("0.009", 1)])
def test_offset_command(capsys, budget, status):
    argv = ["offset", str(FOLDER / "offset/values.csv"), "--row", "offset_samples", "--samples", "10",
            "--nominal", "offset_nominal", "--budget", budget, "--runs", str(FOLDER / "offset")]
    assert tabulate.main(argv) == status
    out = capsys.readouterr().out
    assert "| 4 | 44 | 0.015625 |" in out
    assert "nominal = 0.0078125" in out
    assert "sigma = 0.0090211\n" in out


def test_offset_unit(capsys):
    argv = ["offset", str(FOLDER / "offset/values.csv"), "--row", "offset_samples", "--samples", "10",
            "--budget", "0.01", "--unit", "mV"]
    assert tabulate.main(argv) == 0
    out = capsys.readouterr().out
    assert out.startswith("| Sample | Offset (mV) |\n")
    assert "meets the budget of 0.01 mV over 10 samples at tt" in out


def test_crossings_command(rows, capsys):
    argv = ["crossings", "config.toml", str(FOLDER / "missing/values.csv"), "--rows", ",".join(ROWS),
            "--corners", "tt,hot"]
    assert tabulate.main(argv) == 1
    assert "no value for 1: delay at hot" in capsys.readouterr().err
