import sys
from pathlib import Path

import numpy as np

# Run as a script, the folder above the package must be put on the path by hand.
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cutloss.records import RecordError, crossings, half_level, read_record, value_at

# TOLERANCES
# 0.2 mV at the comparator is a fifth of the overdrive of the comparator bench, and a wrong
# common-mode decision moves the common mode by about 15 mV.
DIFFERENTIAL_MV = 0.2
COMMON_MV = 2.0
MIN_CYCLES = 34

# The supply ramps in the first cycle and RST holds both latches until the start of the
# sixth, so the integrator is compared from the evaluation in that cycle on.
FIRST_EVALUATION = 5

BENCH = "modulator_cut"
REFERENCE = "modulator_ref"


class Run:
    """Bits at the falling CLK edges, and the comparator inputs at the CKC rises, of one run."""

    def __init__(self, folder):
        folder = Path(folder)
        record = read_record(folder / "mod.txt")
        nodes = read_record(folder / "vicm.txt")
        time = record.scale
        clock = record.column("v(clk)")
        bits = record.column("v(bs)")
        cip, cin, ckc, vicm = (nodes.column(name) for name in ("v(cip)", "v(cin)", "v(ckc)", "v(vicm)"))

        # CLOCK EDGES
        level = half_level(clock, f"{folder.name} v(clk)")
        rises = crossings(time, clock, level, rising=True)
        falls = crossings(time, clock, level, rising=False)
        if len(rises) < FIRST_EVALUATION:
            raise RecordError(f"{folder / 'mod.txt'}: {len(rises)} rising CLK edges")
        falls = falls[falls > rises[0]]
        if len(falls) < MIN_CYCLES:
            raise RecordError(f"{folder / 'mod.txt'}: {len(falls)} falling CLK edges, at least {MIN_CYCLES} are needed")
        self.folder = folder
        self.cycles = len(falls)
        self.bits = value_at(time, bits, falls, "v(bs)") > half_level(bits, f"{folder.name} v(bs)")

        # COMPARATOR INPUTS
        # Every CKC rise is numbered by the CLK cycle that holds it, so a missing evaluation shows.
        rises_ckc = crossings(nodes.scale, ckc, half_level(ckc, f"{folder.name} v(ckc)"), rising=True)
        rises_ckc = rises_ckc[(rises_ckc > rises[FIRST_EVALUATION - 1]) & (rises_ckc < falls[-1])]
        cycles = np.searchsorted(rises, rises_ckc, side="right")
        if len(np.unique(cycles)) != len(cycles):
            raise RecordError(f"{folder / 'vicm.txt'}: more than one CKC rise in a CLK cycle")
        differential = 1e3 * value_at(nodes.scale, cip - cin, rises_ckc, "v(cip) - v(cin)")
        common = 1e3 * value_at(nodes.scale, 0.5 * (cip + cin) - vicm, rises_ckc, "common mode")
        self.evaluations = {int(cycle): pair for cycle, pair in zip(cycles, zip(differential, common))}


class Comparison:
    """Cycle by cycle comparison, to the end or to a decision tie that lets the bitstreams part."""

    def __init__(self, run, reference):
        if run.cycles != reference.cycles:
            raise RecordError(f"{run.folder} holds {run.cycles} cycles and {reference.folder} {reference.cycles}")
        self.cycles = run.cycles
        self.compared = 0
        self.mismatch = ""
        self.ties = []
        self.differential = 0.0
        self.common_mode = 0.0
        self.smallest_input = np.inf

        for cycle in range(1, self.cycles + 1):
            before, earlier = run.evaluations.get(cycle - 1), reference.evaluations.get(cycle - 1)

            # The bit of a cycle is the decision of the evaluation before it.
            if run.bits[cycle - 1] != reference.bits[cycle - 1]:
                if before and earlier and abs(earlier[0]) <= DIFFERENTIAL_MV:
                    self.ties.append(f"BS parts in cycle {cycle} after a decision on {earlier[0]:+.4f} mV")
                else:
                    self.mismatch = f"BS differs in cycle {cycle}"
                break

            mine, theirs = run.evaluations.get(cycle), reference.evaluations.get(cycle)
            if (mine is None) != (theirs is None):
                self.mismatch = f"cycle {cycle} is evaluated in one run only"
                break
            if mine is None:
                self.compared = cycle
                continue
            differential, common = abs(mine[0] - theirs[0]), abs(mine[1] - theirs[1])
            if differential > DIFFERENTIAL_MV:
                self.mismatch = f"CIP - CIN off by {mine[0] - theirs[0]:+.4f} mV in cycle {cycle}"
                break

            # One sink cycle earlier or later after a common-mode decision within the limit is
            # excused for that cycle only, because the loop brings the two runs together again.
            if common > COMMON_MV:
                if before and earlier and abs(earlier[1]) <= COMMON_MV and abs(before[1] - earlier[1]) <= COMMON_MV:
                    self.ties.append(f"common mode parts in cycle {cycle} after a decision {earlier[1]:+.3f} mV from VICM")
                else:
                    self.mismatch = f"common mode off by {mine[1] - theirs[1]:+.3f} mV in cycle {cycle}"
                    break
            else:
                self.common_mode = max(self.common_mode, common)
            self.differential = max(self.differential, differential)
            self.smallest_input = min(self.smallest_input, abs(theirs[0]))
            self.compared = cycle

    @property
    def agrees(self):
        return not self.mismatch

    def line(self, corner):
        text = f"{corner}: {self.compared} of {self.cycles} cycles compared"
        if np.isfinite(self.smallest_input):
            text += (f", CIP - CIN within {self.differential:.4f} mV (limit {DIFFERENTIAL_MV:g}), common mode within "
                     f"{self.common_mode:.3f} mV (limit {COMMON_MV:g}), smallest input {self.smallest_input:.4f} mV")
        for tie in self.ties:
            text += f", {tie}"
        if self.mismatch:
            return f"{text}, {self.mismatch}: MISMATCH"
        return f"{text}: agree"


def corner_folder(runs, bench, corner):
    folders = [path for path in sorted((Path(runs) / bench).glob(f"{corner}*"))
               if path.is_dir() and (path.name == corner or path.name.startswith(f"{corner}_"))]
    if len(folders) != 1:
        raise RecordError(f"{Path(runs) / bench}: {len(folders)} run folders for corner {corner}, one is needed")
    return folders[0]


def compare(runs, corner):
    return Comparison(Run(corner_folder(runs, BENCH, corner)), Run(corner_folder(runs, REFERENCE, corner)))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m cutloss.reference RUNS CORNER[,CORNER...]", file=sys.stderr)
        return 2
    runs, corners = argv[0], [name for name in argv[1].split(",") if name]
    if not corners:
        print("cutloss.reference: error: no corner named", file=sys.stderr)
        return 2
    status = 0
    for corner in corners:
        try:
            comparison = compare(runs, corner)
        except RecordError as error:
            print(f"{corner}: error: {error}")
            status = 1
            continue
        print(comparison.line(corner))
        if not comparison.agrees:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
