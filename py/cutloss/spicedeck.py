import re
import resource
import subprocess
from pathlib import Path

from .records import RecordError

ROOT = Path(__file__).resolve().parent.parent.parent

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def defined_cells(path):
    return {name.lower() for name in SUBCKT.findall(Path(path).read_text())}


def compose(deck, header, netlist, parameters=None):
    """A bench deck run on the cells that signoff configured, as it would run a deck bench.

    The deck's own includes of configured cells and its .param lines of the supply and of
    the given parameters are dropped, and the configured values are set after the body.
    """
    deck, header, netlist = Path(deck), Path(header), Path(netlist)
    for path in (deck, header, netlist):
        if not path.is_file():
            raise RecordError(f"{path}: file not found")
    parameters = dict(parameters or {})
    configured = defined_cells(netlist)
    title, *body = deck.read_text().splitlines()

    lines = [title, f".include {header}", f".include {netlist}"]
    for line in body:
        include = INCLUDE.match(line)
        if include:
            path = (ROOT / include.group(1)).resolve()
            if not path.is_file():
                raise RecordError(f"{deck}: include {include.group(1)} not found")
            cells = defined_cells(path)
            if cells and cells <= configured:
                continue
            line = f".include {path}"
        param = PARAM.match(line)
        if param and (param.group(1).lower() == "vdd" or param.group(1) in parameters):
            continue
        lines.append(line)
    if lines[-1].strip().lower() == ".end":
        lines.pop()
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(deck, folder, name, header, netlist, parameters=None, seconds=1800):
    """Run one composed deck in folder, and return the CPU seconds it took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, header, netlist, parameters))
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with log.open("w") as handle:
            status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=seconds).returncode
    except FileNotFoundError:
        raise RecordError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise RecordError(f"{path.name} ran past its time-out of {seconds} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if line.lstrip().lower().startswith("error")]
    if status != 0 or errors:
        reason = errors[0] if errors else f"exit status {status}"
        raise RecordError(f"{path.name}: ngspice failed ({reason}); see {log}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
