import math

import numpy as np
import pytest

from cutloss import model
from cutloss.model import Dc, Sine, read_bits, run_model, simulate
from cutloss.records import RecordError
from cutloss.sndr import CYCLES, SIGNAL_BIN, measure_record

from conftest import ideal_loop_bits

# c1 = 1, no noise, no offset, q_in linear and q_dac = q1
IDEAL = {"q0": 0.0, "q1": 15.0, "q2": 0.0, "q3": 0.0, "q_dac": 15.0, "c_i": 6000.0, "c1": 1.0,
         "v_os": 0.0, "q_noise": 0.0, "v_noise": 0.0, "v_start": 0.0, "s_start": 1}
SHORT_CYCLES = 4096
SHORT_BIN = 7              # within the 16 bins of the band at 4096 cycles


@pytest.mark.parametrize("skip", [0, 10])
def test_ideal_model_matches_numpy_loop(tmp_path, skip):
    stimulus = Sine(0.5, SIGNAL_BIN, SHORT_CYCLES, skip=skip)
    bits = run_model(tmp_path, IDEAL, stimulus)

    # The skipped cycles carry the same sine at negative n, so phase zero falls on the first recorded bit.
    n = np.arange(-skip, SHORT_CYCLES)
    expected = ideal_loop_bits(0.5 * np.sin(2.0 * math.pi * SIGNAL_BIN * n / SHORT_CYCLES))[skip:]
    assert bits.shape == (SHORT_CYCLES,)
    mismatch = np.nonzero(bits != expected)[0]
    assert mismatch.size == 0, f"first differing cycle {mismatch[:1]}"


@pytest.mark.parametrize("xin", [-0.5, 0.0, 0.3])
def test_dc_density(tmp_path, xin):
    bits = run_model(tmp_path, IDEAL, Dc(xin, SHORT_CYCLES))

    # The integrator of an ideal loop stays within about 2 FS, so the density is off by at most 4 / N.
    assert np.mean(2.0 * bits - 1.0) == pytest.approx(xin, abs=4.0 / SHORT_CYCLES)


def test_full_length_sndr(tmp_path):
    stimulus = Sine(0.5, SIGNAL_BIN, CYCLES)
    run = simulate(tmp_path, IDEAL, stimulus)
    assert np.array_equal(run.bits, ideal_loop_bits(stimulus.values()))
    result = measure_record(tmp_path / "bits.txt", stimulus)
    assert result.sndr_db == pytest.approx(57.33, abs=0.01)


def test_default_model_runs(tmp_path):
    stimulus = Sine(0.5, SHORT_BIN, SHORT_CYCLES)
    run_model(tmp_path, {"q_noise": 0.05, "v_noise": 1e-4, "seed": 3}, stimulus)
    result = measure_record(tmp_path / "bits.txt", stimulus)

    # The integrator keeps 0.98 of its charge a cycle, so the tone comes out about 2 % low.
    assert result.gain == pytest.approx(0.98, abs=0.01)


def test_seed_sets_the_noise(tmp_path):
    stimulus = Sine(0.5, SHORT_BIN, SHORT_CYCLES)
    noisy = {"q_noise": 0.5, "seed": 5}
    first = run_model(tmp_path / "a", noisy, stimulus)
    again = run_model(tmp_path / "b", noisy, stimulus)
    other = run_model(tmp_path / "c", dict(noisy, seed=6), stimulus)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_inverted_input_fails(tmp_path):
    stimulus = Sine(0.5, SHORT_BIN, SHORT_CYCLES)
    run_model(tmp_path, dict(IDEAL, q1=-15.0), stimulus)
    with pytest.raises(RecordError, match="loop sign is wrong"):
        measure_record(tmp_path / "bits.txt", stimulus)


def test_positive_feedback_fails(tmp_path):
    stimulus = Sine(0.5, SHORT_BIN, SHORT_CYCLES)
    run_model(tmp_path, dict(IDEAL, q_dac=-15.0), stimulus)
    with pytest.raises(RecordError, match="stuck"):
        measure_record(tmp_path / "bits.txt", stimulus)


def test_record_header_names_input(tmp_path):
    stimulus = Dc(0.25, 16, skip=3)
    run_model(tmp_path, IDEAL, stimulus)
    header = (tmp_path / "bits.txt").read_text().splitlines()[0]
    assert header == "cutloss_mod_model bits input=dc xin=0.25 cycles=16 skip=3"
    with pytest.raises(RecordError, match="xin=0.25"):
        read_bits(tmp_path / "bits.txt", Dc(0.5, 16, skip=3))


def test_bench_failure_raises(tmp_path):
    with pytest.raises(RecordError, match="vvp model_tb failed with status 1: .*cycles=0"):
        run_model(tmp_path, IDEAL, Sine(0.5, SHORT_BIN, 0))


def test_compile_failure_raises(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n  initial undefined_task;\nendmodule\n")
    monkeypatch.setattr(model, "SOURCES", [broken])
    with pytest.raises(RecordError, match="iverilog failed with status 1: .*error"):
        run_model(tmp_path, IDEAL, Dc(0.0, 16))


def test_unknown_parameter_raises(tmp_path):
    with pytest.raises(RecordError, match="unknown model parameter 'q4'"):
        run_model(tmp_path, {"q4": 1.0}, Dc(0.0, 16))


def test_missing_simulator_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RecordError, match="iverilog is not on the PATH"):
        run_model(tmp_path, IDEAL, Dc(0.0, 16))
