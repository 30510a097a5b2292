import os
import resource
import sys
from pathlib import Path

# Run as a script, the folder above the package must be put on the path by hand.
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from cutloss import model, spicedeck
from cutloss.measure import FIRST_CYCLE, LAST_CYCLE, environment_number, modulator_dc
from cutloss.model_bench import fit_blocks, print_figures, run_blocks, signoff_paths
from cutloss.records import RecordError, crossings, half_level, read_record, value_at

ROOT = spicedeck.ROOT

# The model's speed is taken over a long DC record, so that starting Icarus does not count.
SPEED_CYCLES = 65536


def integrator_state(folder, vdd):
    """CIP - CIN at the start of the first counted cycle, and the bit that steers it."""
    record = read_record(folder / "mod.txt")
    common = read_record(folder / "vicm.txt")
    time, clock = record.scale, record.column("v(clk)")
    level = half_level(clock, "v(clk)")
    rises = crossings(time, clock, level, rising=True)
    falls = crossings(time, clock, level, rising=False)
    start = rises[FIRST_CYCLE - 1]
    differential = common.column("v(cip)") - common.column("v(cin)")
    v_start = float(value_at(common.scale, differential, start, "vicm.txt"))
    fall = falls[np.searchsorted(falls, start, side="right")]
    bit = float(value_at(time, record.column("v(bs)"), fall, "v(bs)"))
    return v_start, 1 if bit > 0.5 * vdd else -1


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def model_figures(folder, env, xin, vdd, density, transistor_cpu):
    """Model density from the transistor state at the first counted cycle, and its speed."""
    parameters, _ = fit_blocks(env, noise=False)
    v_start, s_start = integrator_state(folder, vdd)

    # The bit at the start steers the first transfer, so it is the first of the 256 counted.
    counted = LAST_CYCLE - FIRST_CYCLE + 1
    started = dict(parameters, v_start=v_start, s_start=s_start)
    bits = model.run_model(folder / "model", started, model.Dc(xin, counted - 1))
    ones = int(s_start > 0) + int(np.count_nonzero(bits))
    model_density = 2.0 * ones / counted - 1.0

    before = children_cpu()
    model.simulate(folder / "speed", parameters, model.Dc(xin, SPEED_CYCLES))
    model_cpu = (children_cpu() - before) / SPEED_CYCLES

    figures = [("model_density", model_density), ("model_agreement", abs(model_density - density)),
               ("model_v_start_mv", v_start * 1e3)]
    figures += [(f"model_{name}", value) for name, value in parameters.items()]
    figures.append(("model_speedup", transistor_cpu / model_cpu))
    return figures


def main():
    env = os.environ
    try:
        folder, header, netlist = signoff_paths(env)
        vdd = environment_number(env, "SIGNOFF_VDD")
        xin = environment_number(env, "SIGNOFF_XIN")
        cpu = run_blocks(env, noise=False)
        cpu["modulator"] = spicedeck.run(ROOT / "benches" / "modulator_dc.sp", folder, "modulator_dc", header,
                                         netlist, {"xin": env["SIGNOFF_XIN"].strip()}, seconds=3600)
        figures = modulator_dc(folder, env)
    except RecordError as error:
        print(f"cutloss.modulator_bench: error: {error}", file=sys.stderr)
        return 1
    figures += [(f"cpu_{name}_s", seconds) for name, seconds in cpu.items()]

    # A model that cannot be fitted leaves model_agreement unprinted, so that row fails while the
    # transistor rows keep their figures.
    try:
        figures += model_figures(folder, env, xin, vdd, dict(figures)["density"],
                                 cpu["modulator"] / (LAST_CYCLE + 1))
    except RecordError as error:
        print(f"cutloss.modulator_bench: model: error: {error}", file=sys.stderr)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
