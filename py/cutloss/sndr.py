import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

# Run as a script, the folder above the package must be put on the path by hand.
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from cutloss.model import Sine, read_bits
from cutloss.records import RecordError

# TEST SIGNAL
CYCLES = 65536
SIGNAL_BIN = 67            # 20.45 kHz at 20 MHz, prime so every sample phase is distinct
BAND_DIVISOR = 256         # band edge fs/256, OSR 128
DC_BINS = 2                # the Hann window spreads DC into bin 1
SIGNAL_SPREAD = 1          # and a coherent tone into one bin either side


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    gain: float            # signed amplitude of the output tone over the declared amplitude
    phase_deg: float       # phase of the output tone against the declared sine
    signal_dbfs: float
    noise_dbfs: float
    cycles: int
    band_bins: int

    def figures(self):
        return [("sndr_db", self.sndr_db), ("gain", self.gain), ("phase_deg", self.phase_deg),
                ("signal_dbfs", self.signal_dbfs), ("noise_dbfs", self.noise_dbfs),
                ("cycles", self.cycles), ("band_bins", self.band_bins)]


def hann(cycles):
    """Periodic Hann window, whose spectrum is exactly three bins wide for a coherent tone."""
    return 0.5 - 0.5 * np.cos(2.0 * math.pi * np.arange(cycles) / cycles)


def band_bins(cycles):
    if cycles <= 0 or cycles % BAND_DIVISOR:
        raise RecordError(f"{cycles} cycles is not a multiple of {BAND_DIVISOR}, so the band edge is not a bin")
    return cycles // BAND_DIVISOR


def spectrum(stream, amplitude, bin):
    """SNDR and gain of a +/-1 (or real) stream for a coherent input amplitude sin(2 pi bin n / N)."""
    stream = np.asarray(stream, dtype=float)
    cycles = len(stream)
    band = band_bins(cycles)
    if not np.isfinite(stream).all():
        raise RecordError("the stream holds NaN or infinity")
    if amplitude <= 0:
        raise RecordError(f"declared amplitude {amplitude:g} is not positive")
    if bin - SIGNAL_SPREAD < DC_BINS or bin + SIGNAL_SPREAD > band:
        raise RecordError(f"signal bin {bin} must lie within bins {DC_BINS + SIGNAL_SPREAD} to "
                          f"{band - SIGNAL_SPREAD} for {cycles} cycles")
    if np.ptp(stream) == 0:
        raise RecordError(f"the stream is stuck at {stream[0]:g}")

    # WINDOWED SPECTRUM
    window = hann(cycles)
    transform = np.fft.rfft(stream * window)
    power = np.abs(transform) ** 2

    # SIGNAL AND NOISE BINS
    signal_bins = np.arange(bin - SIGNAL_SPREAD, bin + SIGNAL_SPREAD + 1)
    noise_mask = np.zeros(len(power), dtype=bool)
    noise_mask[DC_BINS:band + 1] = True
    noise_mask[signal_bins] = False
    signal = float(power[signal_bins].sum())
    noise = float(power[noise_mask].sum())
    if signal == 0.0:
        raise RecordError(f"no signal at bin {bin}")
    if noise == 0.0:
        raise RecordError("no in-band noise, so SNDR is unbounded")

    # A coherent sine A sin(2 pi k n / N) gives -j A sum(w) / 2 at bin k, so this ratio is the
    # complex gain from the declared input to the output tone.
    response = transform[bin] / (-0.5j * amplitude * window.sum())
    phase = math.degrees(float(np.angle(response)))
    magnitude = float(abs(response))
    gain = magnitude if abs(phase) <= 90.0 else -magnitude

    # Full scale is a sine of amplitude 1, whose three bins hold sum(w^2) / 4 in total.
    full_scale = float((window ** 2).sum()) * cycles / 4.0
    return Spectrum(sndr_db=10.0 * math.log10(signal / noise), gain=gain, phase_deg=phase,
                    signal_dbfs=10.0 * math.log10(signal / full_scale),
                    noise_dbfs=10.0 * math.log10(noise / full_scale), cycles=cycles, band_bins=band)


def measure_record(path, stimulus):
    """Spectrum of a model_tb record, which must hold this sine, with the loop sign checked."""
    if not isinstance(stimulus, Sine):
        raise RecordError(f"SNDR needs a sine input, not {stimulus.fields()['input']}")
    bits = read_bits(path, stimulus)
    result = spectrum(2.0 * bits - 1.0, stimulus.amplitude, stimulus.bin)

    # Below the noise the phase of the tone is noise too, so its sign cannot be judged.
    if result.sndr_db < 0:
        raise RecordError(f"{path}: the tone at bin {stimulus.bin} is below the in-band noise "
                          f"(SNDR {result.sndr_db:.1f} dB), so its gain and sign cannot be measured")

    # A tone more than 90 degrees from the input means the decision or the feedback is inverted.
    if result.gain < 0:
        raise RecordError(f"{path}: output tone at bin {stimulus.bin} is inverted (gain {result.gain:.3g}, "
                          f"phase {result.phase_deg:.1f} deg), so the loop sign is wrong")
    return result


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cutloss.sndr", description="SNDR of a model_tb record")
    parser.add_argument("record")
    parser.add_argument("--amplitude", type=float, required=True, help="sine amplitude in FS")
    parser.add_argument("--bin", type=int, default=SIGNAL_BIN)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--skip", type=int, default=0, help="cycles run before the record starts")
    arguments = parser.parse_args(argv)
    stimulus = Sine(arguments.amplitude, arguments.bin, arguments.cycles, arguments.skip)
    try:
        result = measure_record(arguments.record, stimulus)
    except RecordError as error:
        print(f"cutloss.sndr: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.figures():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value + 0.0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
