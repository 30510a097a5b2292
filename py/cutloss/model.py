import math
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .records import RecordError

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCES = [ROOT / "rtl" / "cutloss_mod_model.sv", ROOT / "benches" / "model_tb.sv"]
RECORD_NAME = "cutloss_mod_model bits"

# Plusargs read by cutloss_mod_model, with the integer ones marked
PARAMETERS = {"q0": float, "q1": float, "q2": float, "q3": float, "q_dac": float, "c_i": float, "c1": float,
              "v_os": float, "q_noise": float, "v_noise": float, "v_start": float, "s_start": int, "seed": int}

COMPILE_SECONDS = 60
RUN_SECONDS_PER_CYCLE = 1e-3


# INPUTS

@dataclass(frozen=True)
class Sine:
    """x(n) = amplitude sin(2 pi bin n / cycles), n = 0 at the first recorded cycle."""
    amplitude: float
    bin: int
    cycles: int
    skip: int = 0

    def fields(self):
        return {"input": "sine", "amplitude": float(self.amplitude), "bin": int(self.bin),
                "cycles": int(self.cycles), "skip": int(self.skip)}

    def values(self):
        n = np.arange(self.cycles)
        return self.amplitude * np.sin(2.0 * math.pi * self.bin * n / self.cycles)


@dataclass(frozen=True)
class Dc:
    xin: float
    cycles: int
    skip: int = 0

    def fields(self):
        return {"input": "dc", "xin": float(self.xin), "cycles": int(self.cycles), "skip": int(self.skip)}

    def values(self):
        return np.full(self.cycles, float(self.xin))


def plusarg(value):
    return repr(float(value)) if isinstance(value, float) else str(value)


# BIT RECORDS

def header_line(stimulus):
    fields = " ".join(f"{name}={plusarg(value)}" for name, value in stimulus.fields().items())
    return f"{RECORD_NAME} {fields}"


def write_bits(path, bits, stimulus):
    """Write a record in the form model_tb writes, for bits counted from the first recorded cycle."""
    bits = np.asarray(bits)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as handle:
        handle.write(header_line(stimulus) + "\n")
        handle.writelines(f"{int(bit)}\n" for bit in bits)


def _parse_header(path, line):
    if not line.startswith(RECORD_NAME + " "):
        raise RecordError(f"{path}: line 1 is not a '{RECORD_NAME}' header")
    fields = {}
    for item in line[len(RECORD_NAME):].split():
        name, equals, value = item.partition("=")
        if not equals or not value or name in fields:
            raise RecordError(f"{path}: header field '{item}' is malformed or repeated")
        fields[name] = value
    return fields


def _same_value(declared, written):
    if isinstance(declared, str):
        return written == declared
    try:
        number = float(written)
    except ValueError:
        return False
    if isinstance(declared, int):
        return number == declared
    return math.isclose(number, declared, rel_tol=1e-12, abs_tol=1e-15)


def read_bits(path, stimulus):
    """Bits of a record as 0/1 integers, after checking that its header names this stimulus."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: file not found")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None
    if not lines:
        raise RecordError(f"{path}: empty file")

    # HEADER
    fields = _parse_header(path, lines[0].strip())
    declared = stimulus.fields()
    if set(fields) != set(declared):
        raise RecordError(f"{path}: header fields {' '.join(sorted(fields))}, "
                          f"expected {' '.join(sorted(declared))}")
    for name, value in declared.items():
        if not _same_value(value, fields[name]):
            raise RecordError(f"{path}: header holds {name}={fields[name]}, the input declared is "
                              f"{name}={plusarg(value)}")

    # BITS
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    for number, line in enumerate(body, start=2):
        if line.strip() not in ("0", "1"):
            raise RecordError(f"{path}: line {number} holds '{line.strip()}', not 0 or 1")
    if len(body) != stimulus.cycles:
        raise RecordError(f"{path}: {len(body)} bits, the header declares {stimulus.cycles}")
    return np.array([int(line) for line in body], dtype=np.int8)


# ICARUS RUN

@dataclass
class ModelRun:
    bits: np.ndarray
    seconds: float          # wall time of vvp alone

    @property
    def seconds_per_cycle(self):
        return self.seconds / len(self.bits)


def _plusargs(parameters):
    arguments = []
    for name, value in parameters.items():
        if name not in PARAMETERS:
            raise RecordError(f"unknown model parameter '{name}' (known: {', '.join(PARAMETERS)})")
        kind = PARAMETERS[name]
        if kind is int:
            if int(value) != value:
                raise RecordError(f"model parameter {name} = {value} is not an integer")
            value = int(value)
        else:
            value = float(value)
            if not math.isfinite(value):
                raise RecordError(f"model parameter {name} = {value} is not finite")
        arguments.append(f"+{name}={plusarg(value)}")
    return arguments


def _stimulus_plusargs(stimulus):
    return [f"+{name}={plusarg(value)}" for name, value in stimulus.fields().items() if name != "input"]


def _run(command, seconds, what):
    tool = shutil.which(command[0])
    if tool is None:
        raise RecordError(f"{command[0]} is not on the PATH, so the model cannot run")
    try:
        run = subprocess.run([tool] + command[1:], capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise RecordError(f"{what} ran past its time-out of {seconds:.0f} s") from None
    if run.returncode != 0:
        lines = [line.strip() for line in (run.stderr + run.stdout).splitlines() if line.strip()]
        marked = [line for line in lines if "error" in line.lower() or "fatal" in line.lower()]
        message = (marked or lines or ["no output"])[0]
        raise RecordError(f"{what} failed with status {run.returncode}: {message}")
    return run


def simulate(work, parameters, stimulus, record="bits.txt"):
    """Compile the model and its bench in work, run it once, and return its bits and wall time."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / "model_tb.vvp"
    bits_path = work / record
    bits_path.unlink(missing_ok=True)
    arguments = _plusargs(parameters) + _stimulus_plusargs(stimulus) + [f"+bits={bits_path}"]

    _run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in SOURCES],
         COMPILE_SECONDS, "iverilog")
    start = time.monotonic()
    _run(["vvp", "-n", str(image)] + arguments,
         max(60.0, RUN_SECONDS_PER_CYCLE * (stimulus.cycles + stimulus.skip)), "vvp model_tb")
    seconds = time.monotonic() - start
    return ModelRun(read_bits(bits_path, stimulus), seconds)


def run_model(work, parameters, stimulus):
    """Bits (0/1) of the model for this stimulus, one per recorded cycle."""
    return simulate(work, parameters, stimulus).bits
