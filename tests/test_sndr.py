import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cutloss.model import Dc, Sine, write_bits
from cutloss.records import RecordError
from cutloss.sndr import CYCLES, SIGNAL_BIN, measure_record, spectrum

from conftest import ideal_loop_bits

ROOT = Path(__file__).resolve().parent.parent
HALF_SCALE = Sine(0.5, SIGNAL_BIN, CYCLES)


def phase_of(bin, cycles=CYCLES):
    return 2.0 * math.pi * bin * np.arange(cycles) / cycles


@pytest.fixture(scope="module")
def ideal_bits():
    return ideal_loop_bits(HALF_SCALE.values())


@pytest.fixture
def record(tmp_path):
    """Write bits under a header for a stimulus, and return the path."""

    def write(bits, stimulus=HALF_SCALE, name="bits.txt"):
        path = tmp_path / name
        write_bits(path, bits, stimulus)
        return path

    return write


# KNOWN ANSWERS

def test_tones_give_exact_sndr():
    amplitude = 0.5
    in_band = {3: 1e-3, 7: 2e-3, 70: 1.5e-3, 200: 1e-3, 255: 0.5e-3}  # three bins each, none shared
    stream = 0.3 + amplitude * np.sin(phase_of(SIGNAL_BIN))
    for bin, level in in_band.items():
        stream += level * np.cos(phase_of(bin) + 0.1 * bin)

    # Out of band, their windowed bins start at 257
    stream += 0.9 * np.sin(phase_of(1000)) + 0.2 * np.sin(phase_of(258))

    result = spectrum(stream, amplitude, SIGNAL_BIN)
    expected = 10.0 * math.log10(amplitude ** 2 / sum(level ** 2 for level in in_band.values()))
    assert result.sndr_db == pytest.approx(expected, abs=1e-9)
    assert result.gain == pytest.approx(1.0, abs=1e-12)
    assert result.phase_deg == pytest.approx(0.0, abs=1e-9)
    assert result.signal_dbfs == pytest.approx(20.0 * math.log10(amplitude), abs=1e-9)
    assert result.band_bins == 256


def test_delayed_tone_gives_gain_and_phase():
    stream = 0.8 * 0.5 * np.sin(phase_of(SIGNAL_BIN) - 2.0 * math.pi * SIGNAL_BIN / CYCLES)
    stream[::7] += 1e-4
    result = spectrum(stream, 0.5, SIGNAL_BIN)
    assert result.gain == pytest.approx(0.8, abs=1e-9)
    assert result.phase_deg == pytest.approx(-360.0 * SIGNAL_BIN / CYCLES, abs=1e-9)


def test_white_noise_gives_expected_sndr():
    amplitude, sigma = 0.5, 1e-3
    noise = np.random.default_rng(1).normal(0.0, sigma, CYCLES)
    result = spectrum(amplitude * np.sin(phase_of(SIGNAL_BIN)) + noise, amplitude, SIGNAL_BIN)

    # 252 noise bins (2 to 256 less 66 to 68), each with sigma^2 sum(w^2) on average.
    # The sum of 252 Hann bins spreads by about 0.34 dB, so 1 dB is three spreads.
    expected = 10.0 * math.log10(amplitude ** 2 * CYCLES / (4.0 * sigma ** 2 * 252))
    assert result.sndr_db == pytest.approx(expected, abs=1.0)


def test_square_wave_record(record):
    # A +/-1 square wave of period M holds odd harmonics h of amplitude 4 / (M sin(pi h / M)),
    # each lagging a sine by pi / M. At M = 1024 only harmonics 1 and 3 are in band.
    period = 1024
    bin = CYCLES // period
    fundamental = 4.0 / (period * math.sin(math.pi / period))
    bits = (np.arange(CYCLES) % period < period // 2).astype(int)
    stimulus = Sine(fundamental, bin, CYCLES)

    result = measure_record(record(bits, stimulus), stimulus)
    assert result.sndr_db == pytest.approx(
        20.0 * math.log10(math.sin(3 * math.pi / period) / math.sin(math.pi / period)), abs=1e-9)
    assert result.gain == pytest.approx(1.0, abs=1e-12)
    assert result.phase_deg == pytest.approx(180.0 / period, abs=1e-9)


# IDEAL FIRST-ORDER LOOP

def test_ideal_loop_near_theory(record, ideal_bits):
    # Linear theory gives 53.8 dB at -6 dBFS with a full scale of the feedback level (+/-1). The loop
    # is tonal, so its SNDR depends on the bin and amplitude. Over the primes 41 to 139 at amplitudes
    # 0.45 to 0.55 it spans 52.8 dB to 63.2 dB (mean 56.7 dB), so the window is 50 dB to 64 dB.
    # Bin 67 gives 57.3 dB.
    result = measure_record(record(ideal_bits), HALF_SCALE)
    assert 50.0 <= result.sndr_db <= 64.0
    assert result.gain == pytest.approx(1.0, abs=1e-3)
    assert abs(result.phase_deg) < 0.1


def test_half_amplitude_is_seen(record, ideal_bits):
    full = measure_record(record(ideal_bits, name="full.txt"), HALF_SCALE)
    half = measure_record(record(ideal_loop_bits(0.5 * HALF_SCALE.values()), name="half.txt"), HALF_SCALE)
    assert half.gain == pytest.approx(0.5, abs=1e-3)
    assert full.signal_dbfs - half.signal_dbfs == pytest.approx(6.02, abs=0.01)

    # The tonal noise of the loop moves by a few dB with the input level, so the drop is 6 dB +/- 3 dB.
    assert 3.0 <= full.sndr_db - half.sndr_db <= 9.0


def test_double_amplitude_is_seen(record):
    stimulus = Sine(0.25, SIGNAL_BIN, CYCLES)
    result = measure_record(record(ideal_loop_bits(2.0 * stimulus.values()), stimulus), stimulus)
    assert result.gain == pytest.approx(2.0, abs=2e-3)


def test_inverted_stream_fails(record, ideal_bits):
    assert spectrum(1.0 - 2.0 * ideal_bits, 0.5, SIGNAL_BIN).gain == pytest.approx(-1.0, abs=1e-3)
    with pytest.raises(RecordError, match="inverted .* loop sign is wrong"):
        measure_record(record(1 - ideal_bits), HALF_SCALE)


def test_stuck_stream_fails(record):
    with pytest.raises(RecordError, match="stuck at 1"):
        measure_record(record(np.ones(CYCLES, dtype=int)), HALF_SCALE)


def test_tone_below_noise_fails(record):
    bits = np.random.default_rng(2).integers(0, 2, CYCLES)
    with pytest.raises(RecordError, match="below the in-band noise"):
        measure_record(record(bits), HALF_SCALE)


# DAMAGED OR FOREIGN RECORDS

def test_missing_record(tmp_path):
    with pytest.raises(RecordError, match="file not found"):
        measure_record(tmp_path / "absent.txt", HALF_SCALE)


def test_short_record(record, ideal_bits):
    with pytest.raises(RecordError, match="65535 bits, the header declares 65536"):
        measure_record(record(ideal_bits[:-1]), HALF_SCALE)


@pytest.mark.parametrize("line", ["2", "x", "0 1", "-1"])
def test_garbled_record(record, ideal_bits, line):
    path = record(ideal_bits)
    lines = path.read_text().splitlines()
    lines[100] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match=f"line 101 holds '{line}'"):
        measure_record(path, HALF_SCALE)


def test_headerless_record(record, ideal_bits):
    path = record(ideal_bits)
    path.write_text("".join(f"{bit}\n" for bit in ideal_bits))
    with pytest.raises(RecordError, match="not a 'cutloss_mod_model bits' header"):
        measure_record(path, HALF_SCALE)


@pytest.mark.parametrize("written, field", [
    (Sine(0.25, SIGNAL_BIN, CYCLES), "amplitude=0.25"),
    (Sine(0.5, 71, CYCLES), "bin=71"),
    (Sine(0.5, SIGNAL_BIN, CYCLES, skip=16), "skip=16"),
    (Dc(0.5, CYCLES), "header fields"),
])
def test_record_for_another_input(record, ideal_bits, written, field):
    with pytest.raises(RecordError, match=field):
        measure_record(record(ideal_bits, written), HALF_SCALE)


def test_signal_bin_outside_band(record):
    stimulus = Sine(0.5, 256, CYCLES)
    bits = ideal_loop_bits(stimulus.values())
    with pytest.raises(RecordError, match="signal bin 256 must lie within bins 3 to 255"):
        measure_record(record(bits, stimulus), stimulus)


# COMMAND LINE

def sndr_command(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "py"))
    return subprocess.run([sys.executable, "-m", "cutloss.sndr", *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_command_prints_figures(record, ideal_bits):
    run = sndr_command(record(ideal_bits), "--amplitude", 0.5)
    assert run.returncode == 0, run.stderr
    lines = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(lines) == ["sndr_db", "gain", "phase_deg", "signal_dbfs", "noise_dbfs", "cycles", "band_bins"]
    assert 50.0 <= float(lines["sndr_db"]) <= 64.0
    assert lines["cycles"] == "65536"


@pytest.mark.parametrize("damage", ["missing", "garbled", "inverted", "other_input"])
def test_command_fails(record, ideal_bits, tmp_path, damage):
    if damage == "missing":
        path = tmp_path / "absent.txt"
    elif damage == "garbled":
        path = record(ideal_bits)
        path.write_text(path.read_text().replace("\n1\n", "\n1.0\n", 1))
    elif damage == "inverted":
        path = record(1 - ideal_bits)
    else:
        path = record(ideal_bits, Sine(0.5, 71, CYCLES))
    run = sndr_command(path, "--amplitude", 0.5)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "cutloss.sndr: error:" in run.stderr
