import math

import pytest

from cutloss.measure import psrr_of_record
from conftest import CASES
from cutloss.records import RecordError


def test_thd_of_known_harmonics(figures, generator):
    result = figures("ih_thd", "ih_thd/sine")
    assert result["thd_dbc"] == pytest.approx(generator.thd_expected(), abs=0.05)
    assert result["q_fs_fc"] == pytest.approx(generator.THD_AMPLITUDE * 1e15, rel=1e-3)
    assert result["q_dc_fc"] == pytest.approx(generator.THD_OFFSET * 1e15, rel=1e-3)
    assert result["samples"] == generator.THD_LEAD + 64


def test_thd_window_starts_at_ph2_rise(figures, generator, swapped_edges):
    try:
        result = figures("ih_thd", "ih_thd/sine")
    except RecordError:
        return
    assert result["q_fs_fc"] != pytest.approx(generator.THD_AMPLITUDE * 1e15, rel=0.1)


@pytest.mark.parametrize("case, message", [
    ("ih_thd/spur", "largest non-DC bin is 5"),
    ("ih_thd/short", "60 complete transfers"),
    ("ih_thd/missing_column", "no column i\\(vproben\\)"),
    ("ih_thd/garbled", "non-numeric"),
    ("ih_thd/absent", "charge.txt: file not found"),
])
def test_thd_failures(figures, case, message):
    with pytest.raises(RecordError, match=message):
        figures("ih_thd", case)


def test_psrr_of_known_tones(figures, generator):
    result = figures("ih_psrr_decided", "ih_psrr/tones")
    assert result["psrr_db"] == pytest.approx(generator.PSRR_DB, abs=0.01)
    assert result["gain_fc_per_mv"] == pytest.approx(generator.PSRR_GAIN * 1e15, rel=1e-3)
    assert result["ripple_fc"] == pytest.approx(generator.psrr_ripple_charge() * 1e15, rel=1e-3)


@pytest.mark.parametrize("env, psrr", [
    ({"CUTLOSS_CAL_MV": 20}, 35.0 - 20 * 0.30103),
    ({"CUTLOSS_RIPPLE_MV": 5}, 35.0 - 20 * 0.30103),
    ({"CUTLOSS_RIPPLE_MV": 20, "CUTLOSS_CAL_MV": 20}, 35.0),
])
def test_psrr_tone_levels(figures, env, psrr):
    assert figures("ih_psrr_decided", "ih_psrr/tones", **env)["psrr_db"] == pytest.approx(psrr, abs=0.01)


def test_psrr_window_starts_at_ph2_rise(figures, generator, swapped_edges):
    result = figures("ih_psrr_decided", "ih_psrr/tones")
    assert result["gain_fc_per_mv"] != pytest.approx(generator.PSRR_GAIN * 1e15, rel=0.1)


@pytest.mark.parametrize("case, env, message", [
    ("ih_psrr/missing_column", {}, "no column v\\(ph1\\)"),
    ("ih_psrr/garbled", {}, "non-numeric"),
    ("ih_psrr/absent", {}, "psrr.txt: file not found"),
    ("ih_thd/sine", {}, "psrr.txt: file not found"),
    ("ih_psrr/tones", {"CUTLOSS_CAL_MV": "ten"}, "not a number"),
    ("ih_psrr/tones", {"CUTLOSS_RIPPLE_MV": -10}, "must be positive"),
])
def test_psrr_failures(figures, case, env, message):
    with pytest.raises(RecordError, match=message):
        figures("ih_psrr_decided", case, **env)


@pytest.mark.parametrize("case, worse", [("crossed_worse", "crossed"), ("direct_worse", "direct")])
def test_held_psrr_is_the_worse_steering(figures, generator, case, worse):
    """Each steering's records carry a spur in the ripple bin that keeps its sign when the
    ripple is turned round; only the part that follows the ripple counts."""
    result = figures("ih_psrr", f"ih_psrr/held/{case}")
    better = "direct" if worse == "crossed" else "crossed"
    assert result["psrr_db"] == pytest.approx(generator.PSRR_DB_WORSE, abs=0.01)
    assert result[f"psrr_{worse}_db"] == pytest.approx(generator.PSRR_DB_WORSE, abs=0.01)
    assert result[f"psrr_{better}_db"] == pytest.approx(generator.PSRR_DB, abs=0.01)
    assert result["ripple_fc"] == pytest.approx(generator.psrr_ripple_charge(generator.PSRR_DB_WORSE) * 1e15,
                                                rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("ih_psrr/held/crossed_missing", "psrr_crossed_neg.txt: file not found"),
    ("ih_psrr/held/missing_column", "no column v\\(ph1\\)"),
    ("ih_psrr/held/garbled", "non-numeric"),
    ("ih_psrr/tones", "psrr_direct_pos.txt: file not found"),
    ("ih_psrr/held/one_phase", "the calibration or ripple bin is empty"),
])
def test_held_psrr_failures(figures, case, message):
    with pytest.raises(RecordError, match=message):
        figures("ih_psrr", case)


def test_held_psrr_spur_would_move_a_one_phase_reading(generator):
    """The spur of the held cases moves a reading of one ripple phase by more than 1 dB."""
    one_phase = psrr_of_record(CASES / "ih_psrr/held/crossed_worse/psrr_crossed_pos.txt", 10.0, 10.0)[0]
    assert abs(one_phase - generator.PSRR_DB_WORSE) > 1.0
