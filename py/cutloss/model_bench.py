import os
import sys
from pathlib import Path

# Run as a script, the folder above the package must be put on the path by hand.
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cutloss import characterise, model, sndr, spicedeck
from cutloss.measure import environment_number
from cutloss.post import format_value
from cutloss.records import RecordError, read_record

ROOT = spicedeck.ROOT

# SNDR RECORD
# -6 dBFS at bin 67 of 65536 (20.45 kHz). The first 4096 cycles settle the loop and are not
# recorded, so the record starts well after the integrator has left its reset state.
AMPLITUDE = 0.5
SIGNAL_BIN = 67
CYCLES = 65536
SETTLE = 4096
SEED = 1


def signoff_paths(env):
    paths = []
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        text = env.get(name, "").strip()
        if not text:
            raise RecordError(f"{name} is not set, so this must run as a signoff command bench")
        paths.append(Path(text))
    return paths


def run_blocks(env, noise=True):
    """Simulate the block decks of the model at this corner, and return their CPU seconds."""
    folder, header, netlist = signoff_paths(env)
    decks = ["model_blocks", "model_loss"] + (["model_noise"] if noise else [])
    return {name: spicedeck.run(ROOT / "benches" / f"{name}.sp", folder, name, header, netlist)
            for name in decks}


def fit_blocks(env, noise=True):
    """Model parameters from the block records, with the diagnostic figures of the fit."""
    folder = signoff_paths(env)[0]
    vdd = environment_number(env, "SIGNOFF_VDD")
    fit = characterise.fit_transfers(read_record(folder / "transfers.txt"), vdd)
    parameters = {name: fit[name] for name in ("q0", "q1", "q2", "q3", "q_dac", "c_i")}
    parameters["c1"] = characterise.retention(folder)
    # Without mismatch the comparator has no offset, and its noise is shaped by the loop.
    parameters["v_os"] = 0.0
    parameters["v_noise"] = 0.0
    figures = [(f"fit_{name}", value) for name, value in fit.items() if name not in parameters]
    if noise:
        estimate = characterise.charge_noise(folder, environment_number(env, "SIGNOFF_TEMP"))
        parameters["q_noise"] = estimate["q_noise"]
        figures += [(f"noise_{name}", value) for name, value in estimate.items() if name != "q_noise"]
    return parameters, figures


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {format_value(value)}")


def main():
    env = os.environ
    try:
        cpu = run_blocks(env)
        parameters, figures = fit_blocks(env)
        folder = signoff_paths(env)[0]
        stimulus = model.Sine(AMPLITUDE, SIGNAL_BIN, CYCLES, skip=SETTLE)
        run = model.simulate(folder / "model", dict(parameters, seed=SEED), stimulus)
        result = sndr.measure_record(folder / "model" / "bits.txt", stimulus)
    except RecordError as error:
        print(f"cutloss.model_bench: error: {error}", file=sys.stderr)
        return 1

    figures = list(parameters.items()) + figures + result.figures()
    figures += [(f"cpu_{name}_s", seconds) for name, seconds in cpu.items()]
    figures.append(("model_us_per_cycle", run.seconds_per_cycle * 1e6))
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
