import re
from pathlib import Path

import numpy as np
import pytest

from cutloss import reference
from cutloss.records import RecordError

from conftest import CASES

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# Cards in which the reference may differ from the bench: cycle count, tolerances and step pacer
STEP_CONTROL = re.compile(r"^(\.options?\s|\.param\s+cycles\s*=|[abr]pace|\.model\s+pace)", re.I)


def compare(case, corner="tt"):
    return reference.compare(CASES / "reference" / case, corner)


def test_agreeing_runs(generator):
    result = compare("agree")
    assert result.agrees and not result.ties
    assert result.cycles == result.compared == generator.REFERENCE_CYCLES
    assert result.differential == pytest.approx(generator.SMALL_DIFFERENTIAL * 1e3, abs=1e-6)
    assert result.common_mode == pytest.approx(generator.SMALL_COMMON * 1e3, abs=1e-6)
    assert result.line("tt").endswith(": agree")


def test_smallest_input(generator):
    expected = 1e3 * np.min(np.abs(generator.reference_differential()))
    assert expected == pytest.approx(1e3 * generator.STATE_OFFSET)
    assert compare("agree").smallest_input == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("case, cycle, message", [
    ("bit_flip", "FLIP_CYCLE", "BS differs in cycle {}"),
    ("drift", "DRIFT_CYCLE", "CIP - CIN off by +0.2500 mV in cycle {}"),
    ("common_mode", "COMMON_ERROR_CYCLE", "common mode off by +3.000 mV in cycle {}"),
    ("missing_evaluation", "DROPPED_CYCLE", "cycle {} is evaluated in one run only"),
])
def test_mismatches(generator, case, cycle, message):
    number = getattr(generator, cycle)
    result = compare(case)
    assert not result.agrees
    assert result.mismatch == message.format(number)
    assert result.compared == number - 1
    assert result.line("tt").endswith(": MISMATCH")


def test_decision_tie(generator):
    result = compare("tie")
    assert result.agrees
    assert result.compared == generator.TIE_CYCLE
    assert result.ties == [f"BS parts in cycle {generator.TIE_CYCLE + 1} after a decision on +0.0300 mV"]
    assert result.smallest_input == pytest.approx(generator.TIE_INPUT * 1e3, abs=1e-6)


def test_common_mode_tie(generator):
    result = compare("common_tie")
    assert result.agrees
    assert result.compared == generator.REFERENCE_CYCLES
    assert result.ties == [f"common mode parts in cycle {generator.COMMON_TIE_CYCLE + 1} after a decision +0.500 mV from VICM"]
    assert result.common_mode == pytest.approx(0.0, abs=1e-6)


def test_common_mode_stays_apart(generator):
    result = compare("common_apart")
    assert not result.agrees
    assert result.mismatch == f"common mode off by -15.000 mV in cycle {generator.COMMON_TIE_CYCLE + 2}"


def test_exit_status(capsys):
    assert reference.main([str(CASES / "reference/agree"), "tt,ss_cold"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == ["tt", "ss_cold"]
    assert all(line.endswith(": agree") for line in lines)

    assert reference.main([str(CASES / "reference/bit_flip"), "tt"]) == 1
    assert capsys.readouterr().out.rstrip().endswith(": MISMATCH")


def test_no_corner_fails():
    assert reference.main([str(CASES / "reference/agree"), ","]) == 2


def test_missing_corner_fails(capsys):
    assert reference.main([str(CASES / "reference/agree"), "tt,ff_hot"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith(": agree")
    assert lines[1].startswith("ff_hot: error: ") and "0 run folders for corner ff_hot" in lines[1]


@pytest.mark.parametrize("case, message", [
    ("short", "30 falling CLK edges, at least 34"),
    ("missing_file", "vicm.txt: file not found"),
    ("missing_column", "no column v\\(ckc\\)"),
    ("garbled", "non-numeric"),
])
def test_unreadable_runs(case, message):
    with pytest.raises(RecordError, match=message):
        compare(case)


def circuit(path):
    """Cards of a deck outside its title, comments, control block and step control."""
    cards, control = [], False
    for line in path.read_text().splitlines()[1:]:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".control":
            control = True
        if not control:
            cards.append(" ".join(words))
        if words[0].lower() == ".endc":
            control = False
    return [card for card in cards if not STEP_CONTROL.match(card)]


def test_reference_deck_holds_the_same_circuit():
    bench = circuit(BENCHES / "modulator_dc.sp")
    assert any(card.startswith("Xdut ") for card in bench)
    assert circuit(BENCHES / "modulator_ref.sp") == bench


def test_step_control_stays_out_of_the_reference():
    cards = " ".join(circuit(BENCHES / "modulator_dc.sp"))
    assert "pace" not in cards.lower() and "trtol" not in cards.lower()
