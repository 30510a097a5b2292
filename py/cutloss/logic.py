import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
VIOLATIONS = re.compile(r"Number of violations\s*=\s*(\d+)")


class LogicError(Exception):
    pass


# FIGURES
def figures(text):
    """Every `name = number` line of a log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise LogicError(f"figure {match.group(1)} is not a number: {match.group(2)}")
    return found


def require(text, names):
    found = figures(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError("missing figure " + ", ".join(missing))
    return found


def route_violations(log_text):
    """The violation count of the last detailed-route iteration."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise LogicError("the route log gives no violation count")
    return int(counts[-1])


# ICARUS
def simulate(name, sources, top, work, defines=()):
    """Compiles and runs one bench in work, and returns what it printed."""
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    compile_command += [f"-D{define}" for define in defines]
    compile_command += [str(source) for source in sources]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    (work / f"{name}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{name}: iverilog failed\n{result.stderr.strip()}")

    result = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        raise LogicError(f"{name}: simulation did not finish\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def synthesize(work):
    """The flow's synthesis step on its own, into work, returning the gate netlist."""
    environment = dict(os.environ, PROJECT_ROOT=str(ROOT), WORK_HOME=str(work), NUM_CORES="1",
                       DECIMATOR_SDC=str(ROOT / "flow/decimator/constraint.sdc"))
    config = ROOT / "flow/decimator/config.mk"
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise LogicError("FLOW_HOME is not set")
    log = work / "synth.log"
    work.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        result = subprocess.run(["make", "-C", flow_home, f"DESIGN_CONFIG={config}", "synth"],
                                env=environment, stdout=stream, stderr=subprocess.STDOUT)
    netlist = work / "results/sky130hd/decimator/base/1_2_yosys.v"
    if result.returncode != 0 or not netlist.is_file():
        raise LogicError(f"synthesis failed, see {log}")
    return netlist


# BENCHES
def bench(work):
    sources = [ROOT / "rtl/cutloss_mod_model.sv", ROOT / "rtl/cutloss_sinc2.sv", ROOT / "benches/decimator_tb.sv"]
    output = simulate("decimator_bench", sources, "decimator_tb", work)
    found = require(output, ["failures", "checked"])
    return [("failures", found["failures"]), ("checked", found["checked"])], output


def reset(work):
    rtl = [ROOT / "rtl/cutloss_sinc2.sv", ROOT / "benches/decimator_reset_tb.sv"]
    output = simulate("decimator_reset_rtl", rtl, "decimator_reset_tb", work)
    unknown_rtl = require(output, ["unknown_outputs"])["unknown_outputs"]

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LogicError("PDK_ROOT is not set")
    models = Path(pdk_root) / CELL_MODELS
    netlist = synthesize(work / "flow")
    gates = [models / "primitives.v", models / "sky130_fd_sc_hd.v", netlist, ROOT / "benches/decimator_reset_tb.sv"]
    gate_output = simulate("decimator_reset_gates", gates, "decimator_reset_tb", work,
                           defines=["FUNCTIONAL", "UNIT_DELAY=#1"])
    unknown_gates = require(gate_output, ["unknown_outputs"])["unknown_outputs"]

    return [("unknown_outputs_rtl", unknown_rtl), ("unknown_outputs_gates", unknown_gates),
            ("unknown_outputs", unknown_rtl + unknown_gates)], output + gate_output


def main(arguments):
    if not arguments:
        raise LogicError("usage: logic.py bench | reset | route LOG | require FILE NAME...")
    command = arguments[0]

    if command == "route":
        if len(arguments) != 2:
            raise LogicError("usage: logic.py route LOG")
        print(f"route_violations = {route_violations(Path(arguments[1]).read_text())}")
        return
    if command == "require":
        if len(arguments) < 3:
            raise LogicError("usage: logic.py require FILE NAME...")
        require(Path(arguments[1]).read_text(), arguments[2:])
        return
    if command not in ("bench", "reset"):
        raise LogicError(f"unknown command {command}")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic" / command))
    results, output = (bench if command == "bench" else reset)(work)
    for line in output.splitlines():
        if not FIGURE.match(line):
            print(line)
    for name, value in results:
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
