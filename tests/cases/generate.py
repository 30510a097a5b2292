#!/usr/bin/env python3
import csv
import math
import shutil
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent
PERIOD = 50e-9
START = 5e-9
VDD = 1.8

# MODULATOR
MOD_XIN = 0.25
MOD_CYCLES = 300
SHORT_CYCLES = 40
BASE_CURRENT = 50e-6       # drawn outside phi1
PHASE1_CURRENT = 250e-6    # drawn in phi1
WINDOW_SUPPLY = 142e-6     # exact mean of one cycle at these currents
VICM_START = 0.20
VICM_SLOPE = 5e3           # V/s

# INTEGRATE-AND-HOLD
Q_COMMON = 70e-15
THD_AMPLITUDE = 200e-15
THD_OFFSET = 5e-15
THD_HARMONICS = {2: -56.0, 3: -46.0}
THD_OUTSIDE = {13: -40.0}  # beyond the 10th harmonic, so it is never counted
THD_LEAD = 6
PSRR_GAIN = 2e-15          # C/mV
PSRR_CAL_MV = 10.0
PSRR_DB = 35.0
PSRR_DB_WORSE = 29.0       # the other steering of a held-steering case
PSRR_SPUR = 5e-16          # C in the ripple bin that does not follow the ripple's sign
PSRR_LEAD = 10
TAIL_SHARE = 0.2           # charge arriving after PH2 falls

# COMMON-MODE LOOP
LOOP_GAIN = 1000.0
LOOP_POLE = 1e4
LOOP_SECOND_POLES = {"hold": 8e6, "reset_signal": 2e7}

# INTEGRATOR LOSS
LOSS = {"moscap": 0.012, "mim": 0.028}
LOSS_START = 0.1
LOSS_KICK = 0.02           # added between transfers, seen only at PH2 rising edges
LOSS_CYCLES = 40
LOSS_CAPS = {"moscap": 111.1e-15, "mim": 111.3e-15}   # phi1 capacitance of the MOSCAP unit and its MIM reference
LOSS_CAPS_UNEQUAL = 93.7e-15                          # a MIM reference 16 % below the MOSCAP

# REFERENCE COMPARISON
REFERENCE_CYCLES = 40
REFERENCE_RUN = "tt_cycles_40.0_xin_0.25"
STATE_STEP = 2.5e-3        # V of CIP - CIN per unit of loop state
STATE_OFFSET = 0.3e-3      # keeps every comparator input off zero
COMMON_LEVEL = 0.27
COMMON_PATTERN = [-4e-3, 3e-3, 5e-3]
FINE_STEP = 5e-9
SMALL_DIFFERENTIAL = 0.04e-3
SMALL_COMMON = 0.5e-3
DIFFERENTIAL_CYCLE = 12
COMMON_CYCLE = 20
FLIP_CYCLE = 21
DRIFT = 0.25e-3
DRIFT_CYCLE = 30
COMMON_ERROR = 3e-3
COMMON_ERROR_CYCLE = 15
DROPPED_CYCLE = 18
TIE_CYCLE = 25
TIE_INPUT = 0.03e-3
COMMON_TIE_CYCLE = 22
COMMON_TIE = 0.5e-3
COMMON_STEP = 15e-3        # one extra sink cycle

# TABLES OF SIGNOFF VALUES
TABLE_CORNERS = ["tt", "hot"]
TABLE_VALUES = {
    ("delay", "tt"): 0.57, ("delay", "hot"): 12.5,
    ("margin", "tt"): 78.0, ("margin", "hot"): 55.25,
    ("power", "tt"): 108.4, ("power", "hot"): 250.0,
}
TABLE_POINTS = {"power": " xin=0.5"}
OFFSET_STEP = 0.0078125    # one bit in 256 cycles, in FS
OFFSET_STEPS = [0, 1, -1, 2, 0, -1, 1, 0, -2, 0]
OFFSET_SEEDS = [11 * sample for sample in range(1, 11)]


def write_record(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack(columns)
    with path.open("w") as handle:
        handle.write(" ".join(f"{name:<15}" for name in names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")


def first_order_bits(xin, cycles):
    """Bits of an ideal first-order loop, cycle 1 first."""
    state, feedback, bits = 0.0, -1.0, []
    for _ in range(cycles):
        state += xin - feedback
        feedback = 1.0 if state >= 0 else -1.0
        bits.append(feedback > 0)
    return bits


def supply_scale(cycle):
    """Phi1 current multiplier outside the measured window, so a wrong window shows."""
    if cycle < 33:
        return 2.0
    if cycle > 288:
        return 3.0
    return 1.0


def modulator_record(bits, with_vdd=True):
    time, clock, stream, current = [0.0], [0.0], [0.0], [-BASE_CURRENT]
    offsets = np.array([0.0, 1.0, 2.0, 24.0, 25.0]) * 1e-9

    # BS is high only around the falling CLK edge of a one, so a rising-edge sample always reads zero.
    # The supply current is flat at every rising CLK edge, so the window mean is exact.
    for cycle, bit in enumerate(bits, start=1):
        start = START + (cycle - 1) * PERIOD
        draw = -supply_scale(cycle) * PHASE1_CURRENT
        time += list(start + offsets)
        clock += [0.0, VDD, VDD, VDD, 0.0]
        stream += [0.0, 0.0, 0.0, VDD * bit, VDD * bit]
        current += [-BASE_CURRENT, -BASE_CURRENT, draw, draw, -BASE_CURRENT]
    time.append(START + len(bits) * PERIOD)
    clock.append(0.0)
    stream.append(0.0)
    current.append(-BASE_CURRENT)
    columns = [time, clock, stream, current]
    names = ["time", "v(clk)", "v(bs)", "i(vdd)"]
    if with_vdd:
        columns.append(np.full(len(time), VDD))
        names.append("v(vdd)")
    return names, columns


def vicm_record(cycles):
    time = np.arange(0.0, START + (cycles + 1) * PERIOD, 500e-9)
    common = VICM_START + VICM_SLOPE * time
    return ["time", "v(cip)", "v(cin)"], [time, common + 0.05, common - 0.05]


def charge_record(charges):
    """PH1, PH2 and probe currents for one differential charge per cycle."""
    time, phase1, phase2, probe_p, probe_n = [0.0], [0.0], [0.0], [0.0], [0.0]
    offsets = np.array([0, 1, 24, 25, 26, 27, 28, 30, 31, 32, 34, 40]) * 1e-9
    main_shape = np.array([0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0]) / 3e-9
    tail_shape = np.array([0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0]) / 4e-9
    for cycle, charge in enumerate(charges):
        start = START + cycle * PERIOD
        time += list(start + offsets)
        phase1 += [0, VDD, VDD, 0, 0, 0, 0, 0, 0, 0, 0, 0]
        phase2 += [0, 0, 0, 0, 0, VDD, VDD, VDD, VDD, 0, 0, 0]
        for probe, side in ((probe_p, Q_COMMON + charge / 2), (probe_n, Q_COMMON - charge / 2)):
            probe += list(side * ((1 - TAIL_SHARE) * main_shape + TAIL_SHARE * tail_shape))

    # closing PH1 edge completes the last transfer
    end = START + len(charges) * PERIOD
    time += [end, end + 1e-9, end + 2e-9]
    phase1 += [0, VDD, VDD]
    phase2 += [0, 0, 0]
    probe_p += [0, 0, 0]
    probe_n += [0, 0, 0]
    names = ["time", "v(ph1)", "v(ph2)", "i(vprobep)", "i(vproben)"]
    return names, [time, phase1, phase2, probe_p, probe_n]


def thd_charges():
    index = np.arange(THD_LEAD + 64)
    phase = 2 * np.pi * 3 * index / 64
    q = np.sin(phase)
    for order, level in {**THD_HARMONICS, **THD_OUTSIDE}.items():
        q += 10 ** (level / 20) * np.sin(order * phase + 0.3 * order)
    q = THD_OFFSET + THD_AMPLITUDE * q
    q[:THD_LEAD] = 3e-12 * (-1.0) ** index[:THD_LEAD]
    return q


def thd_expected():
    return 10 * math.log10(sum(10 ** (level / 10) for level in THD_HARMONICS.values()))


def spur_charges():
    index = np.arange(64)
    return THD_AMPLITUDE * (np.sin(2 * np.pi * 3 * index / 64) + 1.5 * np.sin(2 * np.pi * 5 * index / 64))


def psrr_ripple_charge(psrr_db=PSRR_DB):
    return PSRR_GAIN * PSRR_CAL_MV * 10 ** (-psrr_db / 20)


def psrr_charges(psrr_db=PSRR_DB, sign=1, spur=0.0):
    index = np.arange(PSRR_LEAD + 80)
    q = PSRR_GAIN * PSRR_CAL_MV * np.sin(2 * np.pi * 7 * index / 80 + 0.4)
    q += sign * psrr_ripple_charge(psrr_db) * np.sin(2 * np.pi * 4 * index / 80 + 1.1)
    q += spur * np.sin(2 * np.pi * 4 * index / 80 + 2.0)
    q[:PSRR_LEAD] = 1e-12
    return q - 2e-15


def loop_frequencies(stop=1e9):
    return np.logspace(3, math.log10(stop), int(round(40 * (math.log10(stop) - 3))) + 1)


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def loop_record(ratio, frequency):
    return ["frequency", "l", "l"], [frequency, ratio.real, ratio.imag]


def caps_record(moscap, mim):
    """The one-point AC record in which ih_loss writes the phi1 capacitances and the MIM side."""
    return ["frequency", "c_moscap_phi1", "c_mim", "mim_side"], [[1e6], [moscap], [mim], [7.85]]


def loss_record(loss, cycles=LOSS_CYCLES, offset=0.0):
    """CIP and CIN around a decay that settles inside each PH2 pulse."""
    after = LOSS_START * (1 - loss) ** np.arange(cycles - 2) - offset
    after = np.concatenate(([1.5 * LOSS_START, 1.3 * LOSS_START], after))
    time, phase2, differential = [0.0], [0.0], [after[0] + LOSS_KICK]
    offsets = np.array([26, 27, 31, 32, 33]) * 1e-9
    previous = after[0]
    for cycle, value in enumerate(after):
        start = START + cycle * PERIOD
        time += list(start + offsets)
        phase2 += [0, VDD, VDD, 0, 0]
        before = previous + LOSS_KICK if cycle else after[0] + LOSS_KICK
        differential += [before, before, value, value, value + LOSS_KICK]
        previous = value
    time.append(START + cycles * PERIOD)
    phase2.append(0.0)
    differential.append(after[-1] + LOSS_KICK)
    differential = np.array(differential)
    return ["time", "v(ph2)", "v(cip)", "v(cin)"], [time, phase2, 0.27 + differential / 2, 0.27 - differential / 2]


def loop_states(xin, cycles):
    """Bits and integrator states of an ideal first-order loop, cycle 1 first."""
    state, feedback, bits, states = 0.0, -1.0, [], []
    for _ in range(cycles):
        state += xin - feedback
        feedback = 1.0 if state >= 0 else -1.0
        bits.append(feedback > 0)
        states.append(state)
    return bits, states


def reference_differential():
    _, states = loop_states(MOD_XIN, REFERENCE_CYCLES)
    return STATE_STEP * np.array(states) + STATE_OFFSET


def comparison_records(bits, differential, common, fine=False, skip=()):
    """mod.txt and vicm.txt of one run, with CIP and CIN still from the end of PH2 to the next PH2."""
    corners = {"clk": [(0.0, 0.0)], "bs": [(0.0, 0.0)], "ckc": [(0.0, 0.0)],
               "cip": [(0.0, COMMON_LEVEL)], "cin": [(0.0, COMMON_LEVEL)]}
    previous_bit, previous = 0.0, (COMMON_LEVEL, COMMON_LEVEL)
    for cycle, (bit, step, level) in enumerate(zip(bits, differential, common), start=1):
        start = START + (cycle - 1) * PERIOD
        corners["clk"] += [(start, 0.0), (start + 0.2e-9, VDD), (start + 25e-9, VDD), (start + 25.2e-9, 0.0)]
        corners["bs"] += [(start + 2e-9, previous_bit), (start + 2.2e-9, VDD * bit)]
        if cycle not in skip:
            corners["ckc"] += [(start + 31e-9, 0.0), (start + 31.2e-9, VDD), (start + 48e-9, VDD), (start + 48.2e-9, 0.0)]
        present = (level + step / 2, level - step / 2)
        for name, old, new in zip(("cip", "cin"), previous, present):
            corners[name] += [(start + 26e-9, old), (start + 30e-9, new)]
        previous_bit, previous = VDD * bit, present
    end = START + len(bits) * PERIOD

    # Every corner of every waveform is a point of the record, so interpolation is exact.
    points = [time for waveform in corners.values() for time, _ in waveform] + [end]
    if fine:
        points += list(np.arange(0.0, end, FINE_STEP))
    time = np.unique(np.round(np.array(points), 13))
    values = {name: np.interp(time, *zip(*waveform)) for name, waveform in corners.items()}
    mod = (["time", "v(clk)", "v(bs)", "i(vdd)"], [time, values["clk"], values["bs"], np.full(len(time), -BASE_CURRENT)])
    vicm = (["time", "cip", "cin", "ckc", "vicm"],
            [time, values["cip"], values["cin"], values["ckc"], np.full(len(time), COMMON_LEVEL)])
    return mod, vicm


def write_comparison(folder, bench, run, records):
    write_record(folder / bench / run / "mod.txt", *records[0])
    write_record(folder / bench / run / "vicm.txt", *records[1])


def reference_cases(folder):
    bits, _ = loop_states(MOD_XIN, REFERENCE_CYCLES)
    differential = reference_differential()
    common = COMMON_LEVEL + np.resize(COMMON_PATTERN, REFERENCE_CYCLES)

    standard = comparison_records(bits, differential, common, fine=True)

    def case(name, run=REFERENCE_RUN, bits=bits, differential=differential, common=common, reference=standard, **options):
        write_comparison(folder / name, "modulator_ref", run, reference)
        write_comparison(folder / name, "modulator_cut", run, comparison_records(bits, differential, common, **options))

    # Both corners of the agreeing case are off by known amounts below the limits.
    close = differential.copy()
    close[DIFFERENTIAL_CYCLE - 1] += SMALL_DIFFERENTIAL
    shifted = common.copy()
    shifted[COMMON_CYCLE - 1] -= SMALL_COMMON
    for run in (REFERENCE_RUN, REFERENCE_RUN.replace("tt", "ss_cold")):
        case("agree", run=run, differential=close, common=shifted)

    # WRONG DECISIONS AND DRIFT
    flipped = list(bits)
    flipped[FLIP_CYCLE - 1] = not flipped[FLIP_CYCLE - 1]
    case("bit_flip", bits=flipped)
    drifted = differential.copy()
    drifted[DRIFT_CYCLE - 1:] += DRIFT
    case("drift", differential=drifted)
    moved = common.copy()
    moved[COMMON_ERROR_CYCLE - 1] += COMMON_ERROR
    case("common_mode", common=moved)
    case("missing_evaluation", skip=(DROPPED_CYCLE,))

    # TIES
    # The reference decides on an input within the limits, and the cut run goes the other way.
    tied = differential.copy()
    tied[TIE_CYCLE - 1] = TIE_INPUT
    parted = tied.copy()
    parted[TIE_CYCLE:] += 5e-3
    parted_bits = bits[:TIE_CYCLE] + [not bit for bit in bits[TIE_CYCLE:]]
    case("tie", bits=parted_bits, differential=parted,
         reference=comparison_records(bits, tied, common, fine=True))

    # The cut run sinks one cycle early and meets the reference again, or stays apart.
    near = common.copy()
    near[COMMON_TIE_CYCLE - 1] = COMMON_LEVEL + COMMON_TIE
    early = near.copy()
    early[COMMON_TIE_CYCLE] -= COMMON_STEP
    case("common_tie", common=early, reference=comparison_records(bits, differential, near, fine=True))
    apart = near.copy()
    apart[COMMON_TIE_CYCLE:] -= COMMON_STEP
    case("common_apart", common=apart, reference=comparison_records(bits, differential, near, fine=True))

    short = comparison_records(bits[:30], differential[:30], common[:30])
    for bench in ("modulator_ref", "modulator_cut"):
        write_comparison(folder / "short", bench, REFERENCE_RUN, short)

    # damaged copies of the agreeing case
    source = folder / "agree"
    for kind in ("missing_file", "missing_column", "garbled"):
        for bench in ("modulator_ref", "modulator_cut"):
            shutil.copytree(source / bench / REFERENCE_RUN, folder / kind / bench / REFERENCE_RUN)
    (folder / "missing_file/modulator_cut" / REFERENCE_RUN / "vicm.txt").unlink()
    drop_column(folder / "missing_column/modulator_cut" / REFERENCE_RUN / "vicm.txt", "ckc")
    garble(folder / "garbled/modulator_cut" / REFERENCE_RUN / "vicm.txt", "garbled")


def write_values(path, lines, header=("row", "where", "value", "unit", "netlist")):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        if header:
            writer.writerow(header)
        writer.writerows(lines)


def tabulate_cases(folder):
    """values.csv files as signoff sim writes them, with the rows that they belong to."""
    limits = """kind = "models"

[[spec]]
name = "delay"
figure = "comparator.decision_ns"
max = 10
unit = "ns"

[[spec]]
name = "margin"
figure = "gm_cm_loop.phase_margin_deg"
min = 60
unit = "deg"

[[spec]]
name = "power"
figure = "modulator_dc.power_uw"
max = 200
unit = "uW"
corners = ["tt"]
reason = "typical only"
"""
    (folder / "crossings").mkdir(parents=True, exist_ok=True)
    (folder / "crossings/limits.toml").write_text(limits)
    (folder / "crossings/config.toml").write_text('include = "limits.toml"\n')

    good = [[row, f"{corner}{TABLE_POINTS.get(row, '')}", f"{value:g}", "", "schematic"]
            for (row, corner), value in TABLE_VALUES.items()]
    ignored = [["margin", "tt sample 1", "70", "deg", "schematic"],
               ["margin", "tt, sigma of 2 samples", "1.5", "deg", "schematic"]]
    write_values(folder / "crossings/values.csv", good + ignored)
    write_values(folder / "missing/values.csv", [line for line in good if line[:2] != ["delay", "hot"]])
    write_values(folder / "repeated/values.csv", good + [good[0]])
    write_values(folder / "garbled/values.csv", [line[:2] + ["1.2.3"] + line[3:] if line[:2] == ["delay", "hot"]
                                                 else line for line in good])
    write_values(folder / "nan/values.csv", [line[:2] + ["nan"] + line[3:] if line[:2] == ["delay", "hot"]
                                             else line for line in good])
    write_values(folder / "no_header/values.csv", good, header=None)

    samples = [["offset_samples", f"tt xin=0.0 sample {sample}", f"{OFFSET_STEP * step:g}", "FS", "extracted"]
               for sample, step in enumerate(OFFSET_STEPS, start=1)]
    nominal = [["offset_nominal", "tt xin=0.0", f"{OFFSET_STEP:g}", "FS", "extracted"]]
    write_values(folder / "offset/values.csv", nominal + samples)
    for sample, seed in enumerate(OFFSET_SEEDS, start=1):
        deck = folder / f"offset/modulator_dc/tt_xin_0.0_sample_{sample}/run.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(f"* sample {sample}\n.option seed={seed} klu reltol=2e-3\n.end\n")
    write_values(folder / "offset_short/values.csv", nominal + samples[:-1])


# CORRUPTIONS

def drop_column(path, name):
    lines = path.read_text().splitlines()
    position = lines[0].split().index(name)
    kept = [" ".join(field for i, field in enumerate(line.split()) if i != position) for line in lines]
    path.write_text("\n".join(kept) + "\n")


def garble(path, kind):
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    fields = lines[middle].split()
    if kind == "garbled":
        fields[1] = fields[1][:-1] + "x"
    elif kind == "nan":
        fields[-1] = "nan"
    elif kind == "truncated":
        lines = lines[:middle]
        fields = fields[: len(fields) // 2]
    lines[middle:middle + 1] = [" ".join(fields)]
    path.write_text("\n".join(lines) + "\n")


def broken_set(folder, source, files, column, kinds=("missing_column", "garbled")):
    """Copies of a good case with one defect each."""
    for kind in kinds:
        target = folder / kind
        target.mkdir(parents=True, exist_ok=True)
        for name in files:
            shutil.copy(source / name, target / name)
        if kind == "missing_column":
            drop_column(target / files[-1], column)
        else:
            garble(target / files[-1], kind)


def route_log(counts):
    lines = ["[INFO DRT-0180] Post-processing."]
    for iteration, count in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {iteration}th optimization iteration.",
                  f"[INFO DRT-0199]   Number of violations = {count}."]
    return "\n".join(lines + ["[INFO DRT-0198] Complete detail routing."]) + "\n"


def logic_cases(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "route.log").write_text(route_log([41, 5, 0]))
    (folder / "route_open.log").write_text(route_log([41, 5, 2]))
    (folder / "route_none.log").write_text(route_log([]))
    figures = ["setup_slack_slow_ns = 33.045", "hold_slack_slow_ns = 0.517", "setup_slack_fast_ns = 37.775",
               "hold_slack_fast_ns = 0.137", "route_violations = 0"]
    (folder / "figures.txt").write_text("\n".join(figures) + "\n")
    (folder / "figures_short.txt").write_text("\n".join(figures[:-1]) + "\n")
    (folder / "figures_garbled.txt").write_text("\n".join(figures[:-1] + ["route_violations = none"]) + "\n")


def main():
    for folder in ("modulator", "ih_thd", "ih_psrr", "gm_cm_loop", "ih_loss", "reference", "tabulate", "logic"):
        shutil.rmtree(CASES / folder, ignore_errors=True)

    # MODULATOR
    bits = first_order_bits(MOD_XIN, MOD_CYCLES)
    write_record(CASES / "modulator/x025/mod.txt", *modulator_record(bits))
    write_record(CASES / "modulator/x025/vicm.txt", *vicm_record(MOD_CYCLES))
    short = first_order_bits(MOD_XIN, SHORT_CYCLES)
    write_record(CASES / "modulator/short/mod.txt", *modulator_record(short, with_vdd=False))
    write_record(CASES / "modulator/short/vicm.txt", *vicm_record(SHORT_CYCLES))
    write_record(CASES / "modulator/missing_file/mod.txt", *modulator_record(short, with_vdd=False))
    broken_set(CASES / "modulator", CASES / "modulator/short", ["vicm.txt", "mod.txt"], "v(bs)",
               ("missing_column", "garbled", "nan", "truncated"))

    # INTEGRATE-AND-HOLD
    write_record(CASES / "ih_thd/sine/charge.txt", *charge_record(thd_charges()))
    write_record(CASES / "ih_thd/spur/charge.txt", *charge_record(spur_charges()))
    write_record(CASES / "ih_thd/short/charge.txt", *charge_record(thd_charges()[:60]))
    broken_set(CASES / "ih_thd", CASES / "ih_thd/sine", ["charge.txt"], "i(vproben)")
    names, columns = charge_record(psrr_charges())
    names[3:] = ["vprobep#branch", "vproben#branch"]
    write_record(CASES / "ih_psrr/tones/psrr.txt", names, columns)
    broken_set(CASES / "ih_psrr", CASES / "ih_psrr/tones", ["psrr.txt"], "v(ph1)")

    # held steering: each steering with the ripple at 0 and 180 degrees, and a spur in the
    # ripple bin that keeps its sign
    def held(psrr_db, sign):
        return charge_record(psrr_charges(psrr_db, sign, PSRR_SPUR))[1]

    for case, direct, crossed in (("crossed_worse", PSRR_DB, PSRR_DB_WORSE), ("direct_worse", PSRR_DB_WORSE, PSRR_DB)):
        for steering, level in (("direct", direct), ("crossed", crossed)):
            for sign, name in ((1, "pos"), (-1, "neg")):
                write_record(CASES / f"ih_psrr/held/{case}/psrr_{steering}_{name}.txt", names, held(level, sign))
    for name, sign in (("direct_pos", 1), ("direct_neg", -1), ("crossed_pos", 1)):
        write_record(CASES / f"ih_psrr/held/crossed_missing/psrr_{name}.txt", names, held(PSRR_DB, sign))
    # both runs of each steering with the ripple at the same phase: nothing follows its sign
    for name in ("direct_pos", "direct_neg", "crossed_pos", "crossed_neg"):
        write_record(CASES / f"ih_psrr/held/one_phase/psrr_{name}.txt", names, held(PSRR_DB, 1))
    broken_set(CASES / "ih_psrr/held", CASES / "ih_psrr/held/crossed_worse",
               ["psrr_direct_pos.txt", "psrr_direct_neg.txt", "psrr_crossed_pos.txt", "psrr_crossed_neg.txt"], "v(ph1)")

    # COMMON-MODE LOOP
    frequency = loop_frequencies()
    for case, order in (("ordered", ("hold", "reset_signal")), ("swapped", ("reset_signal", "hold"))):
        for condition, poles in zip(("hold", "reset_signal"), order):
            ratio = two_pole(frequency, LOOP_GAIN, LOOP_POLE, LOOP_SECOND_POLES[poles])
            write_record(CASES / f"gm_cm_loop/{case}/loop_{condition}.txt", *loop_record(ratio, frequency))
    second = LOOP_SECOND_POLES["reset_signal"]
    write_record(CASES / "gm_cm_loop/below_one/loop_signal.txt",
                 *loop_record(two_pole(frequency, 0.5, LOOP_POLE, second), frequency))
    narrow = loop_frequencies(1e6)
    write_record(CASES / "gm_cm_loop/never_falls/loop_signal.txt",
                 *loop_record(two_pole(narrow, LOOP_GAIN, LOOP_POLE, second), narrow))
    write_record(CASES / "gm_cm_loop/inverted/loop_signal.txt",
                 *loop_record(-two_pole(frequency, LOOP_GAIN, LOOP_POLE, second), frequency))
    broken_set(CASES / "gm_cm_loop", CASES / "gm_cm_loop/ordered", ["loop_hold.txt", "loop_reset_signal.txt"], "l")

    # INTEGRATOR LOSS
    for name, loss in LOSS.items():
        names, columns = loss_record(loss)

        # bare node names, as ngspice writes vectors made by let
        if name == "mim":
            names = ["time", "ph2", "cip", "cin"]
        write_record(CASES / f"ih_loss/decay/loss_{name}.txt", names, columns)
        write_record(CASES / f"ih_loss/short/loss_{name}.txt", *loss_record(loss, cycles=5))
        write_record(CASES / f"ih_loss/sign_change/loss_{name}.txt", *loss_record(loss, offset=0.08))
    write_record(CASES / "ih_loss/missing_file/loss_moscap.txt", *loss_record(LOSS["moscap"]))
    for case in ("decay", "short", "sign_change", "missing_file", "missing_caps", "unequal_caps"):
        mim = LOSS_CAPS_UNEQUAL if case == "unequal_caps" else LOSS_CAPS["mim"]
        if case != "missing_caps":
            write_record(CASES / f"ih_loss/{case}/loss_caps.txt", *caps_record(LOSS_CAPS["moscap"], mim))
        if case in ("missing_caps", "unequal_caps"):
            for name, loss in LOSS.items():
                write_record(CASES / f"ih_loss/{case}/loss_{name}.txt", *loss_record(loss))
    broken_set(CASES / "ih_loss", CASES / "ih_loss/decay", ["loss_caps.txt", "loss_moscap.txt", "loss_mim.txt"], "cin",
               ("missing_column", "garbled", "nan", "truncated"))

    # REFERENCE COMPARISON
    reference_cases(CASES / "reference")

    # TABLES OF SIGNOFF VALUES
    tabulate_cases(CASES / "tabulate")

    # DECIMATOR FLOW
    logic_cases(CASES / "logic")


if __name__ == "__main__":
    main()
