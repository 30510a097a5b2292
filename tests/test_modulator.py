import pytest

from cutloss.records import RecordError

CASE = "modulator/x025"


def bits_density(generator):
    bits = generator.first_order_bits(generator.MOD_XIN, generator.MOD_CYCLES)[32:288]
    return 2 * sum(bits) / 256 - 1


def test_density_of_first_order_loop(figures, generator):
    result = figures("modulator_dc", CASE, SIGNOFF_VDD=1.8, SIGNOFF_XIN=0.25)
    assert result["density"] == pytest.approx(bits_density(generator), abs=1e-12)
    assert abs(result["density"] - 0.25) <= 1 / 128
    assert result["cycles"] == generator.MOD_CYCLES - 1


@pytest.mark.parametrize("xin, offset", [(0.2, 0.05), (0.3, -0.05), (-0.25, 0.5)])
def test_offset_sign_and_error(figures, xin, offset):
    result = figures("modulator_dc", CASE, SIGNOFF_VDD=1.8, SIGNOFF_XIN=xin)
    assert result["offset"] == pytest.approx(offset, abs=1e-12)
    assert result["density_error"] == pytest.approx(abs(offset), abs=1e-12)
    assert result["full_scale_error"] == pytest.approx(offset / xin, abs=1e-12)


def test_no_full_scale_error_at_zero_input(figures):
    result = figures("modulator_dc", CASE, SIGNOFF_VDD=1.8, SIGNOFF_XIN=0)
    assert "full_scale_error" not in result
    assert result["density_error"] == pytest.approx(0.25)


def test_falling_edge_sampling(figures, swapped_edges):
    result = figures("modulator_dc", CASE, SIGNOFF_VDD=1.8, SIGNOFF_XIN=0.25)
    assert result["density"] == pytest.approx(-1.0)


def test_power_over_window(figures, generator):
    result = figures("modulator_dc", CASE, SIGNOFF_VDD=1.8, SIGNOFF_XIN=0.25)
    assert result["power_uw"] == pytest.approx(generator.WINDOW_SUPPLY * 1.8 * 1e6, rel=1e-6)


def test_power_takes_supply_from_column(figures, generator):
    result = figures("modulator_dc", CASE, SIGNOFF_XIN=0.25)
    assert result["power_uw"] == pytest.approx(generator.WINDOW_SUPPLY * 1.8 * 1e6, rel=1e-6)


def test_power_follows_signoff_vdd(figures, generator):
    result = figures("modulator_dc", CASE, SIGNOFF_VDD=1.62, SIGNOFF_XIN=0.25)
    assert result["power_uw"] == pytest.approx(generator.WINDOW_SUPPLY * 1.62 * 1e6, rel=1e-6)


def test_vicm_at_cycle_edges(figures, generator):
    result = figures("modulator_dc", CASE, SIGNOFF_VDD=1.8, SIGNOFF_XIN=0.25)
    for cycle in (33, 288):
        edge = generator.START + (cycle - 1) * generator.PERIOD + 0.5e-9
        expected = generator.VICM_START + generator.VICM_SLOPE * edge
        assert result[f"vicm_{cycle}"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_vicm_error_against_target(figures, generator, vdd):
    result = figures("modulator_dc", CASE, SIGNOFF_VDD=vdd, SIGNOFF_XIN=0.25)
    edge = generator.START + 32 * generator.PERIOD + 0.5e-9
    expected = 1e3 * (generator.VICM_START + generator.VICM_SLOPE * edge - 0.15 * vdd)
    assert result["vicm_error_33_mv"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("case, env, message", [
    ("modulator/short", {"SIGNOFF_VDD": 1.8}, "40 rising CLK edges"),
    ("modulator/missing_file", {"SIGNOFF_VDD": 1.8}, "vicm.txt: file not found"),
    ("modulator/missing_column", {"SIGNOFF_VDD": 1.8}, "no column v\\(bs\\)"),
    ("modulator/garbled", {"SIGNOFF_VDD": 1.8}, "non-numeric"),
    ("modulator/nan", {"SIGNOFF_VDD": 1.8}, "NaN"),
    ("modulator/truncated", {"SIGNOFF_VDD": 1.8}, "truncated"),
    ("modulator/short", {}, "SIGNOFF_VDD is not set"),
])
def test_failures(figures, case, env, message):
    with pytest.raises(RecordError, match=message):
        figures("modulator_dc", case, SIGNOFF_XIN=0.25, **env)


def test_missing_input_level(figures):
    with pytest.raises(RecordError, match="SIGNOFF_XIN is not set"):
        figures("modulator_dc", CASE, SIGNOFF_VDD=1.8)
