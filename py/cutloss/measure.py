import math
import re

import numpy as np

from .records import RecordError, crossings, half_level, integral, read_record, value_at

# WINDOWS AND BINS
FIRST_CYCLE = 33
LAST_CYCLE = 288

THD_SAMPLES = 64
THD_BIN = 3
THD_HARMONICS = range(2, 11)

PSRR_SAMPLES = 80
RIPPLE_BIN = 4
CAL_BIN = 7

LOSS_SKIP = 2

# Integrating common-mode target as a fraction of VDD
VICM_RATIO = 0.15
LOSS_MIN_SAMPLES = 4
LOSS_MIM_MATCH = 0.01      # the MIM reference must hold the MOSCAP's phi1 capacitance within 1 %


# ENVIRONMENT

def environment_number(env, name, default=None):
    text = env.get(name, "").strip()
    if not text:
        if default is None:
            raise RecordError(f"{name} is not set")
        return default
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{name} = '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{name} = '{text}' is not finite")
    return value


def supply_voltage(env, record):
    if env.get("SIGNOFF_VDD", "").strip():
        vdd = environment_number(env, "SIGNOFF_VDD")
    elif record.has("v(vdd)"):
        vdd = float(np.mean(record.column("v(vdd)")))
    else:
        raise RecordError(f"SIGNOFF_VDD is not set and {record.path.name} has no v(vdd) column")
    if vdd <= 0:
        raise RecordError(f"supply voltage {vdd:g} V is not positive")
    return vdd


# MODULATOR

def modulator_dc(folder, env):
    record = read_record(folder / "mod.txt")
    common = read_record(folder / "vicm.txt")
    time = record.scale
    clock = record.column("v(clk)")
    bits = record.column("v(bs)")
    current = record.column("i(vdd)")
    vicm = 0.5 * (common.column("v(cip)") + common.column("v(cin)"))
    vdd = supply_voltage(env, record)
    xin = environment_number(env, "SIGNOFF_XIN")

    # CLOCK EDGES
    level = half_level(clock, "v(clk)")
    rises = crossings(time, clock, level, rising=True)
    falls = crossings(time, clock, level, rising=False)
    if len(rises) < LAST_CYCLE + 1:
        raise RecordError(f"mod.txt: {len(rises)} rising CLK edges, at least {LAST_CYCLE + 1} are needed")

    # BITS AT FALLING EDGES
    starts = rises[FIRST_CYCLE - 1:LAST_CYCLE]
    ends = rises[FIRST_CYCLE:LAST_CYCLE + 1]
    first = np.searchsorted(falls, starts, side="right")
    count = np.searchsorted(falls, ends, side="left") - first
    if (count != 1).any():
        cycle = FIRST_CYCLE + int(np.argmax(count != 1))
        raise RecordError(f"mod.txt: cycle {cycle} holds {count[cycle - FIRST_CYCLE]} falling CLK edges")
    samples = value_at(time, bits, falls[first], "v(bs)")
    ones = int(np.count_nonzero(samples > 0.5 * vdd))
    cycles = LAST_CYCLE - FIRST_CYCLE + 1
    density = 2.0 * ones / cycles - 1.0

    # SUPPLY POWER
    start, stop = rises[FIRST_CYCLE - 1], rises[LAST_CYCLE]
    mean_current = integral(time, current, start, stop)[0] / (stop - start)
    power_uw = -mean_current * vdd * 1e6

    # INTEGRATOR COMMON MODE
    edges = rises[[FIRST_CYCLE - 1, LAST_CYCLE - 1]]
    vicm_first, vicm_last = value_at(common.scale, vicm, edges, "vicm.txt")

    figures = [
        ("density", density),
        ("density_error", abs(density - xin)),
        ("offset", density - xin),
    ]
    if xin != 0:
        figures.append(("full_scale_error", (density - xin) / xin))
    figures += [
        ("power_uw", power_uw),
        ("cycles", len(rises) - 1),
        (f"vicm_{FIRST_CYCLE}", vicm_first),
        (f"vicm_{LAST_CYCLE}", vicm_last),
        (f"vicm_error_{FIRST_CYCLE}_mv", 1e3 * (vicm_first - VICM_RATIO * vdd)),
    ]
    return figures


# INTEGRATE-AND-HOLD CHARGE

def transfer_charges(record):
    """Differential charge of every complete transfer, PH2 rising to the next PH1 rising."""
    time = record.scale
    phase1 = record.column("v(ph1)")
    phase2 = record.column("v(ph2)")
    probe_p = record.column("i(vprobep)")
    probe_n = record.column("i(vproben)")
    starts = crossings(time, phase2, half_level(phase2, "v(ph2)"), rising=True)
    phase1_rises = crossings(time, phase1, half_level(phase1, "v(ph1)"), rising=True)
    following = np.searchsorted(phase1_rises, starts, side="right")
    complete = following < len(phase1_rises)
    starts = starts[complete]
    stops = phase1_rises[following[complete]]
    return integral(time, probe_p, starts, stops) - integral(time, probe_n, starts, stops)


def last_samples(charges, count, name):
    if len(charges) < count:
        raise RecordError(f"{name}: {len(charges)} complete transfers, at least {count} are needed")
    return charges[-count:]


def tone_power(spectrum, size):
    """One-sided tone power of each rfft bin."""
    power = 2.0 * np.abs(spectrum) ** 2 / size**2
    power[0] /= 2.0
    if size % 2 == 0:
        power[-1] /= 2.0
    return power


def folded_bin(frequency_bin, size):
    frequency_bin %= size
    return min(frequency_bin, size - frequency_bin)


def ih_thd(folder, env):
    charges = transfer_charges(read_record(folder / "charge.txt"))
    q = last_samples(charges, THD_SAMPLES, "charge.txt")
    spectrum = np.fft.rfft(q)
    power = tone_power(spectrum, THD_SAMPLES)

    largest = 1 + int(np.argmax(power[1:]))
    if largest != THD_BIN:
        raise RecordError(f"charge.txt: the largest non-DC bin is {largest}, not the fundamental bin {THD_BIN}")
    harmonic_bins = {folded_bin(order * THD_BIN, THD_SAMPLES) for order in THD_HARMONICS} - {0, THD_BIN}
    distortion = sum(power[b] for b in harmonic_bins)
    if distortion <= 0:
        raise RecordError("charge.txt: no power in the harmonic bins")

    return [
        ("thd_dbc", 10 * math.log10(distortion / power[THD_BIN])),
        ("q_fs_fc", 2 * abs(spectrum[THD_BIN]) / THD_SAMPLES * 1e15),
        ("q_dc_fc", float(np.mean(q)) * 1e15),
        ("samples", len(charges)),
    ]


def psrr_tones(env):
    ripple_mv = environment_number(env, "CUTLOSS_RIPPLE_MV", 10.0)
    cal_mv = environment_number(env, "CUTLOSS_CAL_MV", 10.0)
    if ripple_mv <= 0 or cal_mv <= 0:
        raise RecordError("CUTLOSS_RIPPLE_MV and CUTLOSS_CAL_MV must be positive")
    return ripple_mv, cal_mv


def psrr_figures(ripple, calibration, ripple_mv, cal_mv, name):
    """Supply rejection, calibration gain and ripple charge from two charge sequences."""
    ripple_fc = (2 * np.abs(np.fft.rfft(ripple)) / PSRR_SAMPLES * 1e15)[RIPPLE_BIN]
    gain = (2 * np.abs(np.fft.rfft(calibration)) / PSRR_SAMPLES * 1e15)[CAL_BIN] / cal_mv
    if gain <= 0 or ripple_fc <= 0:
        raise RecordError(f"{name}: the calibration or ripple bin is empty")
    referred_mv = ripple_fc / gain
    return 20 * math.log10(ripple_mv / referred_mv), gain, ripple_fc


def psrr_of_record(path, ripple_mv, cal_mv):
    """Supply rejection, calibration gain and ripple charge of one psrr record."""
    q = last_samples(transfer_charges(read_record(path)), PSRR_SAMPLES, path.name)
    return psrr_figures(q, q, ripple_mv, cal_mv, path.name)


def psrr_of_pair(folder, steering, ripple_mv, cal_mv):
    """Supply rejection of one steering from its runs with the ripple at 0 and 180 degrees.

    Half the difference of the two charge sequences is what the ripple causes, half the sum
    holds the calibration tone and whatever does not follow the ripple's sign."""
    names = [f"psrr_{steering}_{sign}.txt" for sign in ("pos", "neg")]
    pos, neg = (last_samples(transfer_charges(read_record(folder / name)), PSRR_SAMPLES, name) for name in names)
    return psrr_figures(0.5 * (pos - neg), 0.5 * (pos + neg), ripple_mv, cal_mv, " and ".join(names))


def ih_psrr(folder, env):
    """The worse of the two held steerings, and each of them."""
    ripple_mv, cal_mv = psrr_tones(env)
    direct = psrr_of_pair(folder, "direct", ripple_mv, cal_mv)
    crossed = psrr_of_pair(folder, "crossed", ripple_mv, cal_mv)
    worse = min(direct, crossed, key=lambda figures: figures[0])
    return [
        ("psrr_db", worse[0]),
        ("gain_fc_per_mv", worse[1]),
        ("ripple_fc", worse[2]),
        ("psrr_direct_db", direct[0]),
        ("psrr_crossed_db", crossed[0]),
        ("ripple_direct_fc", direct[2]),
        ("ripple_crossed_fc", crossed[2]),
    ]


def ih_psrr_decided(folder, env):
    """Steering taken from the comparator's decisions."""
    ripple_mv, cal_mv = psrr_tones(env)
    psrr_db, gain, ripple_fc = psrr_of_record(folder / "psrr.txt", ripple_mv, cal_mv)
    return [
        ("psrr_db", psrr_db),
        ("gain_fc_per_mv", gain),
        ("ripple_fc", ripple_fc),
    ]


# COMMON-MODE LOOP

def loop_margin(record):
    """Unity-gain frequency and phase margin of one return-ratio sweep."""
    name = record.path.name
    if record.names[0] != "frequency" or len(record.names) != 3:
        raise RecordError(f"{name}: expected frequency, then the real and imaginary part of L")
    frequency = record.scale
    if frequency[0] <= 0:
        raise RecordError(f"{name}: frequencies must be positive")
    ratio = record.values[:, 1] + 1j * record.values[:, 2]
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))

    if magnitude[0] <= 1:
        raise RecordError(f"{name}: |L| starts at {magnitude[0]:.3g}, not above 1")

    # A negative-feedback loop starts near 0 deg, so a start near 180 deg is a sign error, not a margin near 360 deg.
    if abs(phase[0]) > 90:
        raise RecordError(f"{name}: L starts at {phase[0]:.1f} deg, not near 0 deg")
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(falling):
        raise RecordError(f"{name}: |L| never falls through 1")
    i = falling[0]

    log_frequency = np.log(frequency[i:i + 2])
    log_magnitude = np.log(magnitude[i:i + 2])
    fraction = -log_magnitude[0] / (log_magnitude[1] - log_magnitude[0])
    unity = math.exp(log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    angle = phase[i] + fraction * (phase[i + 1] - phase[i])
    return unity, 180.0 + angle


def gm_cm_loop(folder, env):
    paths = sorted(folder.glob("loop_*.txt"))
    if not paths:
        raise RecordError(f"{folder}: no loop_*.txt file")

    figures = []
    margins = []
    for path in paths:
        condition = path.stem[len("loop_"):].lower()
        if not re.fullmatch(r"[a-z0-9_]+", condition):
            raise RecordError(f"{path.name}: '{condition}' cannot name a figure")
        unity, margin = loop_margin(read_record(path))
        figures += [(f"pm_{condition}_deg", margin), (f"ugf_{condition}_mhz", unity / 1e6)]
        margins.append(margin)
    figures.append(("phase_margin_deg", min(margins)))
    return figures


# INTEGRATOR LOSS

def loss_per_cycle(record):
    """Fitted fractional loss of CIP - CIN per cycle, sampled after each transfer."""
    name = record.path.name
    time = record.scale
    phase2 = record.column("v(ph2)")
    differential = record.column("v(cip)") - record.column("v(cin)")
    falls = crossings(time, phase2, half_level(phase2, f"{name} v(ph2)"), rising=False)
    samples = value_at(time, differential, falls, name)[LOSS_SKIP:]
    if len(samples) < LOSS_MIN_SAMPLES:
        raise RecordError(f"{name}: {len(samples) + LOSS_SKIP} PH2 falling edges, at least {LOSS_MIN_SAMPLES + LOSS_SKIP} are needed")
    if not ((samples > 0).all() or (samples < 0).all()):
        raise RecordError(f"{name}: CIP - CIN changes sign or reaches zero, so it is not a decay")
    slope = np.polyfit(np.arange(len(samples)), np.log(np.abs(samples)), 1)[0]
    return 1.0 - math.exp(slope)


def reference_capacitances(record):
    """phi1 capacitance of one sampling MOSCAP and of the MIM unit that stands for it, in fF."""
    name = record.path.name
    moscap, mim = (float(record.column(column)[-1]) for column in ("c_moscap_phi1", "c_mim"))
    if moscap <= 0 or mim <= 0:
        raise RecordError(f"{name}: capacitances {moscap:.3g} F and {mim:.3g} F must be positive")
    if abs(mim / moscap - 1) > LOSS_MIM_MATCH:
        raise RecordError(f"{name}: the MIM unit is {mim * 1e15:.2f} fF against {moscap * 1e15:.2f} fF "
                          f"of the MOSCAP in phi1, so the ratio would compare unequal capacitors")
    return moscap * 1e15, mim * 1e15


def ih_loss(folder, env):
    c_moscap, c_mim = reference_capacitances(read_record(folder / "loss_caps.txt"))
    records = [read_record(folder / name) for name in ("loss_moscap.txt", "loss_mim.txt")]
    moscap, mim = (loss_per_cycle(record) for record in records)
    if mim <= 0:
        raise RecordError(f"loss_mim.txt: loss {mim:.3g} is not positive, so no ratio can be formed")
    return [("loss_moscap", moscap), ("loss_mim", mim), ("loss_ratio", moscap / mim),
            ("c_moscap_phi1_ff", c_moscap), ("c_mim_ff", c_mim)]


BENCHES = {
    "modulator_dc": modulator_dc,
    "ih_thd": ih_thd,
    "ih_psrr": ih_psrr,
    "ih_psrr_decided": ih_psrr_decided,
    "gm_cm_loop": gm_cm_loop,
    "ih_loss": ih_loss,
}
