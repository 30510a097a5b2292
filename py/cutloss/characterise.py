import math

import numpy as np

from .measure import loss_per_cycle
from .records import RecordError, crossings, half_level, integral, read_record, value_at

# Full scale is 0.125 VDD differential peak.
FULL_SCALE_RATIO = 0.125

# Transfers before this one still carry the start-up of the common mode.
FIRST_TRANSFER = 16
MIN_TRANSFERS = 40

# Largest fit residual, in parts of the DAC charge, that still counts as a fit.
MAX_RESIDUAL = 0.03

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 20e6
PHI1_S = 24e-9              # integration time of the Gm cells
SAMPLED_F = 4 * 110e-15     # Cs and Cdac on both sides
BAND_HZ = (610.0, 78125.0)  # in-band bins of a 65536-cycle record, DC bins left out


# CLOSED-LOOP TRANSFERS

def transfers(record, vdd):
    """Input, decision, charge and integrator voltage of every complete transfer."""
    name = record.path.name
    time = record.scale
    phase1 = record.column("v(ph1)")
    phase2 = record.column("v(ph2)")
    decision = record.column("v(y)")
    differential = record.column("v(cip)") - record.column("v(cin)")
    driven = (record.column("v(inp)") - record.column("v(inn)")) / (FULL_SCALE_RATIO * vdd)
    charge = record.column("i(vprobep)") - record.column("i(vproben)")

    # PHASE EDGES
    phase1_level = half_level(phase1, f"{name} v(ph1)")
    phase2_level = half_level(phase2, f"{name} v(ph2)")
    phase1_rises = crossings(time, phase1, phase1_level, rising=True)
    phase1_falls = crossings(time, phase1, phase1_level, rising=False)
    phase2_rises = crossings(time, phase2, phase2_level, rising=True)
    phase2_falls = crossings(time, phase2, phase2_level, rising=False)

    # Each transfer moves the charge sampled in the phi1 before it, and ends at the next phi1.
    before = np.searchsorted(phase1_rises, phase2_rises, side="left") - 1
    after = before + 1
    complete = (before >= 0) & (after < len(phase1_rises))
    starts, rises = phase2_rises[complete], phase1_rises[before[complete]]
    stops = phase1_rises[after[complete]]
    ends = phase1_falls[np.searchsorted(phase1_falls, rises, side="left")]
    middles = 0.5 * (starts + phase2_falls[np.searchsorted(phase2_falls, starts, side="left")])
    if len(starts) < FIRST_TRANSFER + MIN_TRANSFERS:
        raise RecordError(f"{name}: {len(starts)} complete transfers, at least "
                          f"{FIRST_TRANSFER + MIN_TRANSFERS} are needed")

    # The steering reads Y while PH2 is high, and the comparator decides again after it.
    x = integral(time, driven, rises, ends) / (ends - rises)
    sign = np.where(value_at(time, decision, middles, name) > 0.5 * vdd, 1.0, -1.0)
    q = integral(time, charge, starts, stops)
    v_before = value_at(time, differential, rises, name)
    v_after = value_at(time, differential, stops, name)
    keep = slice(FIRST_TRANSFER, None)
    return x[keep], sign[keep], q[keep], v_before[keep], v_after[keep]


def fit_transfers(record, vdd):
    """Charge polynomial, DAC charge and integrating capacitance from a closed-loop run.

    The charge of each transfer is fitted as q0 + q1 x + q2 x^2 + q3 x^3 - q_dac s, plus a
    term in the slope of x (the Gm lags its input by a fraction of a cycle, which a DC input
    never shows) and a term in the integrator voltage (the charge that Cs and Cdac take back).
    """
    name = record.path.name
    x, sign, q, v_before, v_after = transfers(record, vdd)
    if np.ptp(x) < 1.0:
        raise RecordError(f"{name}: the input spans {np.ptp(x):.3g} FS, at least 1 FS is needed for the fit")
    if len(np.unique(sign)) < 2:
        raise RecordError(f"{name}: the decisions never change sign, so the DAC charge cannot be fitted")

    # CHARGE
    slope = np.gradient(x)
    basis = np.column_stack([np.ones_like(x), x, x ** 2, x ** 3, -sign, slope, -v_before])
    solution, *_ = np.linalg.lstsq(basis, q, rcond=None)
    q0, q1, q2, q3, q_dac, lag, taken_back = solution
    spread = float(np.sqrt(np.mean((q - basis @ solution) ** 2)))
    if q_dac <= 0 or q1 <= 0:
        raise RecordError(f"{name}: fitted q1 = {q1 * 1e15:.3g} fC and q_dac = {q_dac * 1e15:.3g} fC, "
                          "so the loop sign is wrong")
    if spread > MAX_RESIDUAL * q_dac:
        raise RecordError(f"{name}: charge fit residual {spread * 1e15:.3g} fC rms against "
                          f"q_dac {q_dac * 1e15:.3g} fC")

    # CAPACITANCE
    # The step of CIP - CIN over a transfer is its charge over Ci, and the common-mode sinks
    # take a little of the difference.
    step = v_after - v_before
    (inverse_capacitance, leak), *_ = np.linalg.lstsq(np.column_stack([q, -v_before]), step, rcond=None)
    if inverse_capacitance <= 0:
        raise RecordError(f"{name}: the integrator steps against its charge, so Ci cannot be fitted")

    return {
        "q0": q0 * 1e15, "q1": q1 * 1e15, "q2": q2 * 1e15, "q3": q3 * 1e15,
        "q_dac": q_dac * 1e15,
        "c_i": 1e15 / inverse_capacitance,
        "lag_fc": lag * 1e15,
        "taken_back_ff": taken_back * 1e15,
        "sink_leak": float(leak),
        "residual_fc": spread * 1e15,
        "transfers": len(q),
    }


# LOSS

def retention(folder):
    """Integrator retention per cycle, c1, from the decay of the MOSCAP integrate-and-hold."""
    return 1.0 - loss_per_cycle(read_record(folder / "loss_moscap.txt"))


# NOISE ESTIMATE

def charge_noise(folder, temperature_c):
    """Input-referred charge noise per cycle in fC rms, an estimate.

    The Gm output current noise from .noise, averaged over the band, is taken as the noise of
    the sampled charge, so that a white sequence with this variance has the same in-band
    density. The kT/C noise of sampling and resetting Cs and Cdac on both sides is added.
    ngspice has no periodic noise analysis, so this is an estimate.
    """
    record = read_record(folder / "noise.txt")
    frequency = record.scale
    density = record.column("onoise_spectrum") ** 2
    low, high = BAND_HZ
    if frequency[0] > low or frequency[-1] < high:
        raise RecordError(f"noise.txt covers {frequency[0]:.3g} Hz to {frequency[-1]:.3g} Hz, "
                          f"not the band {low:.3g} Hz to {high:.3g} Hz")
    grid = np.geomspace(low, high, 400)
    in_band = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    mean_density = float(np.trapezoid(in_band, grid) / (high - low))
    gm_variance = mean_density * PHI1_S ** 2 * CLOCK_HZ / 2.0
    ktc_variance = 2.0 * BOLTZMANN * (temperature_c + 273.15) * SAMPLED_F
    if not math.isfinite(gm_variance) or gm_variance <= 0:
        raise RecordError(f"noise.txt: in-band current noise {mean_density:.3g} A^2/Hz is not a noise")
    return {
        "q_noise": math.sqrt(gm_variance + ktc_variance) * 1e15,
        "gm_noise_fc": math.sqrt(gm_variance) * 1e15,
        "ktc_noise_fc": math.sqrt(ktc_variance) * 1e15,
    }
