import math

import pytest
from scipy.optimize import brentq

from cutloss.records import RecordError


def exact_margin(generator, second_pole):
    """Unity-gain frequency and phase margin of the two-pole loop, solved directly."""
    def log_magnitude(frequency):
        return math.log(abs(generator.two_pole(frequency, generator.LOOP_GAIN, generator.LOOP_POLE, second_pole)))

    unity = brentq(log_magnitude, 1e3, 1e9, xtol=1e-3)
    margin = 180 - math.degrees(math.atan(unity / generator.LOOP_POLE) + math.atan(unity / second_pole))
    return unity, margin


@pytest.mark.parametrize("case, poles", [
    ("gm_cm_loop/ordered", {"hold": "hold", "reset_signal": "reset_signal"}),
    ("gm_cm_loop/swapped", {"hold": "reset_signal", "reset_signal": "hold"}),
])
def test_margin_per_condition(figures, generator, case, poles):
    result = figures("gm_cm_loop", case)
    for condition, pole in poles.items():
        unity, margin = exact_margin(generator, generator.LOOP_SECOND_POLES[pole])
        assert result[f"pm_{condition}_deg"] == pytest.approx(margin, abs=0.3)
        assert result[f"ugf_{condition}_mhz"] == pytest.approx(unity / 1e6, rel=0.01)


@pytest.mark.parametrize("case", ["gm_cm_loop/ordered", "gm_cm_loop/swapped"])
def test_lowest_margin_in_either_order(figures, generator, case):
    result = figures("gm_cm_loop", case)
    lowest = min(exact_margin(generator, pole)[1] for pole in generator.LOOP_SECOND_POLES.values())
    assert result["pm_hold_deg"] != pytest.approx(result["pm_reset_signal_deg"], abs=5)
    assert result["phase_margin_deg"] == pytest.approx(lowest, abs=0.3)


@pytest.mark.parametrize("case, message", [
    ("gm_cm_loop/below_one", "starts at 0.498, not above 1"),
    ("gm_cm_loop/never_falls", "never falls through 1"),
    ("gm_cm_loop/inverted", "not near 0 deg"),
    ("gm_cm_loop/missing_column", "expected frequency"),
    ("gm_cm_loop/garbled", "non-numeric"),
    ("gm_cm_loop/absent", "no loop_\\*.txt file"),
])
def test_loop_failures(figures, case, message):
    with pytest.raises(RecordError, match=message):
        figures("gm_cm_loop", case)
