import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

# Run as a script, the folder above the package must be put on the path by hand.
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cutloss.records import RecordError

COLUMNS = ["row", "where", "value", "unit", "netlist"]

# signoff writes "CORNER [NAME=VALUE ...] [sample K][, STATISTIC]" in the where column
WHERE = re.compile(r"^(?P<corner>[^\s,]+)(?P<points>(?: [^\s,=]+=[^\s,]+)*)"
                   r"(?: sample (?P<sample>\d+))?(?:, (?P<statistic>.+))?$")
SEED = re.compile(r"^\.options?\s.*\bseed=(\d+)", re.I | re.M)


class Value:
    """One line of values.csv."""

    def __init__(self, row, corner, points, sample, statistic, value, netlist):
        self.row = row
        self.corner = corner
        self.points = points
        self.sample = sample
        self.statistic = statistic
        self.value = value
        self.netlist = netlist


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file, so the run gave no values")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        raise RecordError(f"{path}: the header is not {','.join(COLUMNS)}")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise RecordError(f"{path}:{number}: {len(line)} fields, {len(COLUMNS)} expected")
        row, where, text, _, netlist = line
        match = WHERE.match(where)
        if not match:
            raise RecordError(f"{path}:{number}: cannot read the place '{where}'")
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {row} is {text}")
        points = tuple(match["points"].split())
        sample = int(match["sample"]) if match["sample"] else None
        values.append(Value(row, match["corner"], points, sample, match["statistic"], value, netlist))
    return values


def read_rows(config):
    """Every [[spec]] of a configuration and the files it includes, by name."""
    rows = {}

    def load(path, chain):
        if path in chain:
            raise RecordError(f"{path}: included in a loop")
        try:
            with open(path, "rb") as stream:
                data = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"{path}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(Path(name), chain + [path])
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec

    load(Path(config), [])
    return rows


def number(value):
    return f"{value + 0.0:.4g}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{number(spec['min'])} to {number(spec['max'])}{unit}"
    elif "min" in spec:
        text = f"at least {number(spec['min'])}{unit}"
    elif "max" in spec:
        text = f"at most {number(spec['max'])}{unit}"
    else:
        text = "none"
    if spec.get("corners"):
        text += f" at {', '.join(spec['corners'])}"
    return text


def misses(spec, corner, value):
    if spec.get("corners") and corner not in spec["corners"]:
        return False
    return value < spec.get("min", -math.inf) or value > spec.get("max", math.inf)


def simple_table(header, body):
    """A reStructuredText simple table."""
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    return "\n".join(text + [rule]) + "\n"


# CROSSINGS
def crossings(values, rows, names, corners):
    """Table of each named row at each corner. Every value must be there exactly once."""
    found = {}
    for value in values:
        if value.sample is None and value.statistic is None:
            found.setdefault((value.row, value.corner), []).append(value.value)

    missing, repeated, body = [], [], []
    for name in names:
        if name not in rows:
            raise RecordError(f"no row '{name}' in the configuration")
        spec = rows[name]
        bench, figure = spec["figure"].split(".", 1)
        line = [bench, figure, limit_text(spec)]
        for corner in corners:
            got = found.get((name, corner), [])
            if not got:
                missing.append(f"{name} at {corner}")
                line.append("")
            elif len(got) > 1:
                repeated.append(f"{name} at {corner}")
                line.append("")
            else:
                text = number(got[0])
                line.append(f"**{text}**" if misses(spec, corner, got[0]) else text)
        body.append(line)

    if missing:
        raise RecordError(f"no value for {len(missing)}: {'; '.join(missing)}")
    if repeated:
        raise RecordError(f"more than one value for {'; '.join(repeated)}")
    return simple_table(["Bench", "Figure", "Limit"] + list(corners), body)


# OFFSET
def seeds(folder, bench, count):
    """Seed of each sample, read from the deck that signoff ran, or for a command bench the header it wrote."""
    found = {}
    for run in sorted(Path(folder).glob(f"{bench}/*_sample_*")):
        deck = run / "run.sp" if (run / "run.sp").is_file() else run / "header.spice"
        if not deck.is_file():
            continue
        sample = int(run.name.rsplit("_", 1)[1])
        match = SEED.search(deck.read_text())
        if not match:
            raise RecordError(f"{deck}: no seed option")
        found[sample] = int(match[1])
    absent = [sample for sample in range(1, count + 1) if sample not in found]
    if absent:
        raise RecordError(f"{folder}/{bench}: no deck for sample {', '.join(map(str, absent))}")
    return found


class Offset:
    """Each sample of a mismatch row, with their mean and sigma (n - 1)."""

    def __init__(self, values, row, count):
        samples = {}
        for value in values:
            if value.row == row and value.sample is not None and value.statistic is None:
                if value.sample in samples:
                    raise RecordError(f"{row}: sample {value.sample} appears twice")
                samples[value.sample] = value
        if not samples:
            raise RecordError(f"{row}: no sample has a value (signoff leaves every sample out when one of them fails)")
        expected = set(range(1, count + 1))
        if set(samples) != expected:
            absent = sorted(expected - set(samples))
            extra = sorted(set(samples) - expected)
            raise RecordError(f"{row}: {len(samples)} samples, {count} expected"
                              f" (absent: {absent or 'none'}, extra: {extra or 'none'})")
        corners = {value.corner for value in samples.values()}
        if len(corners) != 1:
            raise RecordError(f"{row}: samples at more than one corner ({', '.join(sorted(corners))})")
        self.row = row
        self.corner = corners.pop()
        self.samples = [samples[sample] for sample in sorted(samples)]
        self.offsets = [value.value for value in self.samples]
        self.mean = statistics.mean(self.offsets)
        self.sigma = statistics.stdev(self.offsets)

    def table(self, seeds=None, unit="FS"):
        header = (f"| Sample | Seed | Offset ({unit}) |\n|---|---|---|\n" if seeds
                  else f"| Sample | Offset ({unit}) |\n|---|---|\n")
        lines = []
        for value in self.samples:
            seed = f" {seeds[value.sample]} |" if seeds else ""
            lines.append(f"| {value.sample} |{seed} {value.value + 0.0:.6g} |")
        return header + "\n".join(lines) + "\n"


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cutloss.tabulate")
    commands = parser.add_subparsers(dest="command", required=True)

    table = commands.add_parser("crossings", help="each row at each corner, as an RST table")
    table.add_argument("config")
    table.add_argument("values", nargs="+", help="values.csv of each signoff sim run")
    table.add_argument("--rows", required=True, help="rows, with commas between them")
    table.add_argument("--corners", required=True, help="corners, with commas between them")
    table.add_argument("--write", help="also write the table to this file")

    offset = commands.add_parser("offset", help="each sample of a mismatch row, mean and sigma")
    offset.add_argument("values")
    offset.add_argument("--row", required=True)
    offset.add_argument("--samples", type=int, required=True)
    offset.add_argument("--budget", type=float, required=True, help="largest sigma that is met")
    offset.add_argument("--nominal", help="row of the same figure without mismatch")
    offset.add_argument("--runs", help="folder of the runs, to read each sample's seed")
    offset.add_argument("--bench", default="modulator_dc")
    offset.add_argument("--unit", default="FS", help="unit of the row's figure and of the budget")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "crossings":
            values = [value for path in arguments.values for value in read_values(path)]
            text = crossings(values, read_rows(arguments.config),
                             arguments.rows.split(","), arguments.corners.split(","))
            print(text, end="")
            if arguments.write:
                Path(arguments.write).parent.mkdir(parents=True, exist_ok=True)
                Path(arguments.write).write_text(text)
            return 0

        values = read_values(arguments.values)
        result = Offset(values, arguments.row, arguments.samples)
        found = seeds(arguments.runs, arguments.bench, arguments.samples) if arguments.runs else None
        print(result.table(found, arguments.unit), end="")
        if arguments.nominal:
            nominal = [value for value in values if value.row == arguments.nominal
                       and value.sample is None and value.statistic is None]
            if len(nominal) != 1:
                raise RecordError(f"{arguments.nominal}: {len(nominal)} values, one expected")
            print(f"nominal = {nominal[0].value + 0.0:.6g}")
        print(f"mean = {result.mean + 0.0:.6g}")
        print(f"sigma = {result.sigma:.6g}")
        met = result.sigma <= arguments.budget
        print(f"sigma {'meets' if met else 'misses'} the budget of {number(arguments.budget)} {arguments.unit}"
              f" over {arguments.samples} samples at {result.corner}")
        return 0 if met else 1
    except RecordError as error:
        print(f"cutloss.tabulate {arguments.command}: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
