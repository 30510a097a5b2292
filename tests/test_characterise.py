import math

import numpy as np
import pytest

from cutloss import characterise, spicedeck
from cutloss.records import RecordError, read_record

VDD = 1.8
PERIOD = 50e-9
Q = {"q0": 0.2, "q1": 22.0, "q2": 0.4, "q3": -0.6, "q_dac": 23.0}  # fC
CI_FF = 7500.0
TAKEN_BACK_FF = 80.0


def transfer_record(path, cycles=70, sign_flip=False, probes_swapped=False):
    """A closed-loop record whose transfers carry exactly the charges of Q."""
    rows = []
    v = 0.0
    decision = 1.0
    for n in range(cycles):
        start = n * PERIOD
        x = math.sin(2 * math.pi * 3 * n / 64)
        q = (Q["q0"] + Q["q1"] * x + Q["q2"] * x ** 2 + Q["q3"] * x ** 3 - Q["q_dac"] * decision
             - TAKEN_BACK_FF * v * 1e3 * 1e-3)
        if sign_flip:
            q = -q
        step = q * 1e-15 / (CI_FF * 1e-15)
        current = q * 1e-15 / 20e-9  # spread over the transfer window
        if probes_swapped:
            current = -current
        ph1 = [(0.0, 0), (1e-9, 0), (1.1e-9, 1), (24.9e-9, 1), (25e-9, 0)]
        for offset, level in ph1:
            rows.append((start + offset, level, 0, decision, v, x, 0.0))
        rows.append((start + 26e-9, 0, 0, decision, v, x, 0.0))
        rows.append((start + 26.1e-9, 0, 1, decision, v, x, current))
        rows.append((start + 31e-9, 0, 1, decision, v + step * 5 / 20, x, current))
        rows.append((start + 31.1e-9, 0, 0, decision, v + step * 5.1 / 20, x, current))
        rows.append((start + 46e-9, 0, 0, decision, v + step, x, current))
        rows.append((start + 46.1e-9, 0, 0, decision, v + step, x, 0.0))
        v += step
        rows.append((start + 49e-9, 0, 0, decision, v, x, 0.0))
        decision = 1.0 if v > 0 else -1.0
        rows.append((start + 49.1e-9, 0, 0, decision, v, x, 0.0))
    with path.open("w") as handle:
        handle.write(" time v(ph1) v(ph2) v(y) v(cip) v(cin) v(inp) v(inn) i(vprobep) i(vproben)\n")
        for time, ph1, ph2, y, vd, x, current in rows:
            inp = (0.45 + 0.0625 * x) * VDD
            inn = (0.45 - 0.0625 * x) * VDD
            handle.write(f" {time:.12e} {ph1 * VDD:.9e} {ph2 * VDD:.9e} {(y > 0) * VDD:.9e} "
                         f"{0.27 + vd / 2:.12e} {0.27 - vd / 2:.12e} {inp:.12e} {inn:.12e} {current:.12e} 0\n")
    return path


def test_fit_recovers_known_charges(tmp_path):
    fit = characterise.fit_transfers(read_record(transfer_record(tmp_path / "transfers.txt")), VDD)
    for name, value in Q.items():
        assert fit[name] == pytest.approx(value, abs=0.02), name
    assert fit["c_i"] == pytest.approx(CI_FF, rel=1e-3)
    assert fit["taken_back_ff"] == pytest.approx(TAKEN_BACK_FF, rel=1e-2)
    assert abs(fit["sink_leak"]) < 1e-4


def test_fit_refuses_swapped_probes(tmp_path):
    record = read_record(transfer_record(tmp_path / "transfers.txt", probes_swapped=True))
    with pytest.raises(RecordError, match="loop sign is wrong"):
        characterise.fit_transfers(record, VDD)


def test_fit_refuses_a_loop_that_runs_away(tmp_path):
    record = read_record(transfer_record(tmp_path / "transfers.txt", sign_flip=True))
    with pytest.raises(RecordError, match="never change sign"):
        characterise.fit_transfers(record, VDD)


def test_fit_refuses_a_short_record(tmp_path):
    record = read_record(transfer_record(tmp_path / "transfers.txt", cycles=30))
    with pytest.raises(RecordError, match="complete transfers"):
        characterise.fit_transfers(record, VDD)


def test_missing_transfer_record(tmp_path):
    with pytest.raises(RecordError, match="file not found"):
        read_record(tmp_path / "transfers.txt")


def test_white_noise_gives_known_charge(tmp_path):
    density = 1e-24  # A^2/Hz
    frequency = np.geomspace(10, 1e9, 81)
    with (tmp_path / "noise.txt").open("w") as handle:
        handle.write(" frequency onoise_spectrum\n")
        for f in frequency:
            handle.write(f" {f:.9e} {math.sqrt(density):.9e}\n")
    noise = characterise.charge_noise(tmp_path, 27.0)
    expected = math.sqrt(density * characterise.PHI1_S ** 2 * characterise.CLOCK_HZ / 2) * 1e15
    assert noise["gm_noise_fc"] == pytest.approx(expected, rel=1e-3)
    assert noise["q_noise"] > noise["gm_noise_fc"]


def test_noise_record_short_of_the_band(tmp_path):
    with (tmp_path / "noise.txt").open("w") as handle:
        handle.write(" frequency onoise_spectrum\n 1e3 1e-12\n 1e6 1e-12\n")
    with pytest.raises(RecordError, match="not the band"):
        characterise.charge_noise(tmp_path, 27.0)


def test_compose_drops_configured_cells_and_sets_parameters(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cutloss_ih_core a b\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.62\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param vdd=1.8\n.param xin=0.25\n.include cells/cutloss_ih_core.spice\n"
                    ".include cells/cutloss_ih.spice\nV1 a 0 {xin*vdd}\n.end\n")
    text = spicedeck.compose(deck, header, netlist, {"xin": "-0.5"})
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1] == f".include {header}" and lines[2] == f".include {netlist}"
    assert not any("cutloss_ih_core.spice" in line or "vdd=1.8" in line or "xin=0.25" in line for line in lines)
    assert f".include {spicedeck.ROOT / 'cells' / 'cutloss_ih.spice'}" in lines
    assert lines[-2:] == [".param xin=-0.5", ".end"]


def test_compose_refuses_a_missing_include(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include cells/nokit_cell.spice\n.end\n")
    with pytest.raises(RecordError, match="not found"):
        spicedeck.compose(deck, netlist, netlist)
