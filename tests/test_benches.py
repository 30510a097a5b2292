import pytest

from cutloss import model_bench, modulator_bench

from conftest import CASES


@pytest.mark.parametrize("bench", [model_bench, modulator_bench])
def test_command_bench_fails_outside_signoff(bench, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_XIN", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "error" in capsys.readouterr().err


def test_integrator_state_at_the_first_counted_cycle():
    v_start, bit = modulator_bench.integrator_state(CASES / "modulator/x025", 1.8)
    assert bit in (-1, 1)
    assert v_start == pytest.approx(0.1)  # the case holds CIP - CIN at 0.1 V throughout
