import argparse
import re
import sys
from pathlib import Path

# Run as a script, the folder above the package must be put on the path by hand.
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from cutloss import model, sndr
from cutloss.measure import THD_SAMPLES, last_samples, transfer_charges
from cutloss.model_bench import AMPLITUDE, CYCLES, SETTLE, SIGNAL_BIN
from cutloss.records import RecordError, read_record

CORNERS = ["tt", "ss_cold", "ff_hot"]
INPUTS = [-0.5, -0.25, 0.0, 0.25, 0.5]
CLOCK_HZ = 20e6
FIGURE = {"figsize": (6.4, 4.0), "dpi": 100}
NOTE = "PNG written by py/cutloss/plots.py from the signoff run folder named in the datasheet"


def printed(log, name):
    match = re.search(rf"^{name} = (\S+)$", Path(log).read_text(), re.MULTILINE)
    if not match:
        raise RecordError(f"{log}: no line '{name} = number'")
    return float(match.group(1))


def dc_transfer(spec, out):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, **FIGURE)
    for corner in CORNERS:
        logs = [spec / "modulator_dc" / f"{corner}_xin_{x}" / "command.log" for x in INPUTS]
        density = np.array([printed(log, "density") for log in logs])
        upper.plot(INPUTS, density, marker="o", label=corner)
        lower.plot(INPUTS, density - np.array(INPUTS), marker="o", label=corner)
    upper.plot(INPUTS, INPUTS, color="grey", linewidth=0.5)
    upper.set_ylabel("density")
    lower.set_ylabel("density - x (FS)")
    lower.set_xlabel("input x (FS)")
    lower.axhline(0.02, color="red", linewidth=0.5)
    lower.axhline(-0.02, color="red", linewidth=0.5)
    upper.legend()
    upper.set_title("DC transfer, 256 counted cycles, extracted core")
    figure.tight_layout()
    figure.savefig(out, metadata={"Description": NOTE})


def model_spectrum(spec, out):
    stimulus = model.Sine(AMPLITUDE, SIGNAL_BIN, CYCLES, skip=SETTLE)
    bits = model.read_bits(spec / "model" / "tt" / "model" / "bits.txt", stimulus)
    stream = 2.0 * bits - 1.0
    window = sndr.hann(CYCLES)
    spectrum = np.abs(np.fft.rfft(stream * window)) / (np.sum(window) / 2)
    frequency = np.arange(len(spectrum)) * CLOCK_HZ / CYCLES
    figure, axes = plt.subplots(**FIGURE)
    axes.semilogx(frequency[1:], 20 * np.log10(spectrum[1:] + 1e-12), linewidth=0.5)
    axes.axvline(CLOCK_HZ / 256, color="red", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"Model at tt, -6 dBFS at {SIGNAL_BIN * CLOCK_HZ / CYCLES / 1e3:.2f} kHz, 65536 cycles, Hann")
    figure.tight_layout()
    figure.savefig(out, metadata={"Description": NOTE})


def thd_spectrum(spec, out):
    figure, axes = plt.subplots(**FIGURE)
    for offset, corner in enumerate(CORNERS):
        charges = transfer_charges(read_record(spec / "ih_thd" / corner / "charge.txt"))
        q = last_samples(charges, THD_SAMPLES, "charge.txt")
        power = np.abs(np.fft.rfft(q)) ** 2
        bins = np.arange(len(power))
        axes.bar(bins[1:] + 0.25 * (offset - 1), 10 * np.log10(power[1:] / power[3]) + 120, width=0.25,
                 bottom=-120, label=corner)
    axes.set_xlabel("bin of the 64-point DFT (fundamental at bin 3)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-120, 5)
    axes.legend()
    axes.set_title("Charge-transfer spectrum of the integrate-and-hold, extracted core")
    figure.tight_layout()
    figure.savefig(out, metadata={"Description": NOTE})


PLOTS = {"dc_transfer": dc_transfer, "model_spectrum": model_spectrum, "thd_spectrum": thd_spectrum}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run folder")
    parser.add_argument("spec", type=Path, help="build/signoff/cutloss/spec of a finished run")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    try:
        for name, plot in PLOTS.items():
            plot(arguments.spec, arguments.out / f"{name}.png")
    except (RecordError, OSError) as error:
        print(f"cutloss.plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
