"""Where one modulator run spends its time points, Newton iterations and CPU."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .records import RecordError, crossings, read_record

PERIOD = 50e-9
CLOCK_DELAY = 1e-9
RESET_CYCLES = 5

# An edge window runs from EDGE_BEFORE ahead of a phase crossing to EDGE_AFTER behind it.
EDGE_BEFORE = 0.5e-9
EDGE_AFTER = 1.5e-9
PHASES = ("ph1", "ph2", "phr")
WINDOWS = ("pacer", "edges", "rest")

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends", re.IGNORECASE)
USAGE = re.compile(r"^\s*Transient (iterations|timepoints|analysis time)\s*=\s*(\S+)")


# DEVICE COUNT

def read_subcircuits(text):
    """Each subcircuit's instance lines, with continuation lines joined."""
    cells, name, lines = {}, None, []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
            continue
        match = SUBCKT.match(raw)
        if match:
            name, lines = match.group(1).lower(), []
        elif ENDS.match(raw) and name:
            cells[name], name = lines, None
        elif name and raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    return cells


def instance_cell(line, cells):
    """The subcircuit or kit device that an X line calls, or None."""
    words = [word for word in line.split() if "=" not in word]
    return words[-1].lower() if len(words) > 1 else None


def count_mosfets(cell, cells, memo):
    """MOSFETs inside a subcircuit, all of them and those inside kit standard cells."""
    if cell in memo:
        return memo[cell]
    total = standard = 0
    for line in cells.get(cell, []):
        if not line[0] in "xX":
            if line[0] in "mM":
                total += 1
            continue
        child = instance_cell(line, cells)
        if child is None:
            continue
        if child.startswith("sky130_fd_pr__") and ("fet" in child):
            total += 1
        elif child in cells:
            below, below_standard = count_mosfets(child, cells, memo)
            total += below
            standard += below if child.startswith("sky130_fd_sc_") else below_standard
    memo[cell] = (total, standard)
    return memo[cell]


def device_table(paths, top="cutloss_mod"):
    """MOSFETs of each block below the top cell, with those of the kit standard cells."""
    cells = {}
    for path in paths:
        cells.update(read_subcircuits(Path(path).read_text()))
    if top not in cells:
        raise RecordError(f"no subcircuit {top} in {' '.join(map(str, paths))}")
    memo, rows = {}, []

    def walk(cell, path):
        for line in cells[cell]:
            if line[0] not in "xX":
                continue
            child = instance_cell(line, cells)
            if child not in cells or child.startswith("sky130_"):
                continue
            name = f"{path}.{line.split()[0].lower()}"
            total, standard = count_mosfets(child, cells, memo)
            if child == "cutloss_ih":
                walk(child, name)
            else:
                rows.append((name, child, total, standard))

    walk(top, "xdut")
    return rows


# RUNS

def control_section(body):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      *body, ".endc", ".end"]) + "\n"


def strip_control(deck):
    """The deck up to its control section."""
    lines = []
    for line in deck.splitlines():
        if line.strip().lower() == ".control":
            break
        lines.append(line)
    return "\n".join(lines) + "\n"


def stop_time(deck):
    match = re.search(r"^\s*\.param\s+cycles\s*=\s*(\S+)", deck, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise RecordError("the deck sets no cycles parameter")
    return (float(match.group(1)) + 1.4) * PERIOD


def run_ngspice(folder, name, text, seconds):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=seconds).returncode
    if status != 0:
        raise RecordError(f"{path}: ngspice exit status {status}; see {log}")
    return log.read_text(errors="replace")


def read_usage(log):
    """The cumulative counters of each rusage call, in the order printed."""
    rows, row = [], {}
    for line in log.splitlines():
        match = USAGE.match(line)
        if not match:
            continue
        key = {"iterations": "iterations", "timepoints": "points", "analysis time": "seconds"}[match.group(1)]
        row[key] = float(match.group(2))
        if len(row) == 3:
            rows.append(row)
            row = {}
    return rows


def window_bounds(record, vdd, cycles):
    """Sorted boundaries of the windows and the window of each interval between them."""
    time = record.scale
    level = 0.5 * vdd
    spans = []
    for phase in PHASES:
        values = record.column(f"v(xdut.{phase})")
        for edge in np.concatenate([crossings(time, values, level, rising=True),
                                    crossings(time, values, level, rising=False)]):
            spans.append((edge - EDGE_BEFORE, edge + EDGE_AFTER, "edges"))
    # The pacer control is 1 in the evaluations and 0.5 at the end of phi2, and starts high at
    # time zero, so each rise is paired with the first fall after it.
    pace = record.column("v(pacewindow)")
    falls = crossings(time, pace, 0.25, rising=False)
    for start in crossings(time, pace, 0.25, rising=True):
        later = falls[falls > start]
        spans.append((start, later[0] if len(later) else time[-1], "pacer"))

    end = (cycles + 1.4) * PERIOD
    cuts = sorted({0.0, end, *[t for span in spans for t in span[:2] if 0 < t < end]})
    cuts += [CLOCK_DELAY + k * PERIOD for k in range(int(cycles) + 2) if CLOCK_DELAY + k * PERIOD < end]
    cuts = np.unique(np.array(cuts))
    labels = []
    for left, right in zip(cuts[:-1], cuts[1:]):
        middle = 0.5 * (left + right)
        inside = {label for start, stop, label in spans if start <= middle < stop}
        labels.append(next((window for window in WINDOWS if window in inside), "rest"))
    return cuts, labels


def profile(folder, vdd, seconds):
    """Run the composed modulator deck in folder twice and account its cost by window."""
    folder = Path(folder)
    deck = (folder / "run.sp").read_text()
    circuit = strip_control(deck)
    stop = stop_time(deck)
    cycles = round(stop / PERIOD - 1.4)

    # PLAIN RUN WITH THE PHASES SAVED
    log = run_ngspice(folder, "profile_phases", circuit + control_section([
        "save clk xdut.ph1 xdut.ph2 xdut.phr pacewindow",
        f"tran 2n {stop:.6g} 0 uic",
        "wrdata phases.txt v(clk) v(xdut.ph1) v(xdut.ph2) v(xdut.phr) v(pacewindow)",
        "rusage all"]), seconds)
    plain = read_usage(log)
    if not plain:
        raise RecordError(f"{folder}/profile_phases.log: no rusage figures")
    cuts, labels = window_bounds(read_record(folder / "phases.txt"), vdd, cycles)

    # THE SAME RUN STOPPED AT EVERY WINDOW BOUNDARY
    body = [f"stop when time > {cuts[1]:.9g}", f"tran 2n {stop:.6g} 0 uic", "rusage traniter tranpoints trantime"]
    for cut in cuts[2:-1]:
        body += ["delete all", f"stop when time > {cut:.9g}", "resume", "rusage traniter tranpoints trantime"]
    body += ["delete all", "resume", "rusage traniter tranpoints trantime"]
    log = run_ngspice(folder, "profile_windows", circuit + control_section(body), seconds)
    usage = read_usage(log)
    if len(usage) != len(labels):
        raise RecordError(f"{folder}/profile_windows.log: {len(usage)} rusage rows for {len(labels)} windows")

    first = CLOCK_DELAY + RESET_CYCLES * PERIOD
    totals = {window: {"points": 0.0, "iterations": 0.0, "seconds": 0.0, "ns": 0.0} for window in WINDOWS}
    previous = {"points": 0.0, "iterations": 0.0, "seconds": 0.0}
    for left, right, label, row in zip(cuts[:-1], cuts[1:], labels, usage):
        if left >= first:
            for key in previous:
                totals[label][key] += row[key] - previous[key]
            totals[label]["ns"] += (right - left) * 1e9
        previous = row
    counted = cycles + 1.4 - RESET_CYCLES
    return plain[-1], usage[-1], totals, counted


def format_table(name, plain, stopped, totals, counted, devices):
    lines = [f"{name}: plain run {plain['points']:.0f} points, {plain['iterations']:.0f} iterations, "
             f"{plain['seconds']:.1f} s; stopped run {stopped['points']:.0f} points, "
             f"{stopped['iterations']:.0f} iterations, {stopped['seconds']:.1f} s",
             f"per cycle over {counted:.1f} cycles after reset:",
             f"{'window':8s} {'ns':>7s} {'points':>8s} {'iterations':>11s} {'seconds':>8s} {'ms/iter':>8s}"]
    for window, row in totals.items():
        per_iteration = 1e3 * row["seconds"] / row["iterations"] if row["iterations"] else float("nan")
        lines.append(f"{window:8s} {row['ns'] / counted:7.2f} {row['points'] / counted:8.1f} "
                     f"{row['iterations'] / counted:11.1f} {row['seconds'] / counted:8.3f} {per_iteration:8.2f}")
    lines.append(f"{'block':28s} {'cell':18s} {'MOSFETs':>8s} {'in kit cells':>13s}")
    for path, cell, total, standard in devices:
        lines.append(f"{path:28s} {cell:18s} {total:8d} {standard:13d}")
    lines.append(f"{'all':28s} {'':18s} {sum(row[2] for row in devices):8d} {sum(row[3] for row in devices):13d}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a run folder of modulator_cut made by signoff sim")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--seconds", type=float, default=3600)
    args = parser.parse_args(argv)
    try:
        folder = Path(args.folder)
        devices = device_table([folder / "cells.spice", folder / "run.sp"])
        plain, stopped, totals, counted = profile(folder, args.vdd, args.seconds)
    except (RecordError, subprocess.TimeoutExpired) as error:
        print(f"cutloss.cpu_profile: error: {error}", file=sys.stderr)
        return 1
    table = format_table(folder.name, plain, stopped, totals, counted, devices)
    (folder / "profile.txt").write_text(table + "\n")
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
