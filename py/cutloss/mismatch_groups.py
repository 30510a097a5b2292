"""Mismatch on one device group at a time, on a netlist that signoff wrote for one sample.

The kit draws each device's mismatch with AGAUSS when ngspice expands it, scaled by the
global MC_MM_SWITCH. This script copies the kit files that define the devices in use, with
one more parameter, mmk, on those device cells scaling the same draw, includes the copies in
place of the originals, and passes mmk down the hierarchy. Every device still makes the same
AGAUSS calls in the same order, so a run with every group on repeats the sample, and a run
with one group on keeps that group's draws of the sample and sets the rest to nominal.

    python3 py/cutloss/mismatch_groups.py SAMPLE_DIR OUT_DIR GROUP[,GROUP...]|all|none [direct|crossed]

SAMPLE_DIR is the folder of one ih_psrr run at tt, build/signoff/*/spec/ih_psrr/tt_sample_N,
with its run.sp and cells.spice. OUT_DIR gets run.sp, cells.spice, the changed kit files and
signoff's .spiceinit (its compatibility mode changes the draws), and the deck runs there with
`ngspice -b run.sp`. direct or crossed keeps the two runs of that steering only. A run with
every group on was checked to give the sample's own records, and one with none the nominal
ones (Design failures, supply rejection over the mismatch run). The kit files are the tt ones.
"""
import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
SPECIAL = KIT.parent.parent / "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"

# Kit files whose device cells take mmk, and the cells in each. The copies replace the
# originals where the deck or the corner file includes them, so that every definition,
# and so every draw, stays where it was.
KIT_FILES = {
    KIT / "continuous/models_fet.spice": [
        "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
        "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_g5v0d10v5"],
    KIT / "continuous/models_resistors.spice": ["sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po"],
    KIT / "continuous/models_capacitors.spice": ["sky130_fd_pr__cap_mim_m3_1"],
    SPECIAL: ["sky130_fd_pr__special_nfet_01v8"],
    KIT / "rescap/sky130_fd_pr__model__res.model.spice": [
        "sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__res_high_po_0p69", "sky130_fd_pr__res_high_po_1p41",
        "sky130_fd_pr__res_xhigh_po_0p35"],
}
KIT_CELLS = {cell for cells in KIT_FILES.values() for cell in cells}
# Files that include a changed file by a relative path, copied with their includes redirected.
PARENTS = {
    KIT / "corners/tt.spice": SPECIAL,
    KIT / "rescap/res_typical__cap_typical.spice": KIT / "rescap/sky130_fd_pr__model__res.model.spice",
}


GROUPS = [
    "sig_halves", "sig_degen", "sig_replica", "dac_halves", "dac_degen", "dac_replica",
    "cs", "cdac", "ci", "dummies", "boot_sig", "boot_dac", "sw_transfer", "sw_reset",
    "sw_gm", "sw_precharge", "cm_path", "vrs", "ref_rest", "clkgen", "comparator", "steering",
]


def scaled_kit_file(path):
    """A copy of one kit file whose listed device cells scale their draws by mmk."""
    lines = path.read_text().splitlines()
    cells = {c.lower() for c in KIT_FILES[path]}
    inside, found = False, set()
    for i, line in enumerate(lines):
        head = line.split()
        if head and head[0].lower() == ".subckt" and len(head) > 1 and head[1].lower() in cells:
            inside = True
            found.add(head[1].lower())
            lines[i] = line + " mmk=1"
        elif inside and line.lower().startswith(".ends"):
            inside = False
        elif inside:
            line = line.replace("MC_MM_SWITCH", "(MC_MM_SWITCH*mmk)")
            if re.match(r"x\S*\s", line, re.I) and "sky130_fd_pr__" in line:
                line += " mmk={mmk}"  # a wrapper passes mmk to the device it holds
            lines[i] = line
    if found != cells:
        raise SystemExit(f"{path}: cells {sorted(cells - found)} not found")
    return "\n".join(lines) + "\n"


def redirected(path, changed):
    """A copy of a kit file with its relative includes made absolute, the changed one local."""
    def include(match):
        target = (path.parent / match.group(2)).resolve()
        name = changed.name if target == changed.resolve() else str(target)
        return f'{match.group(1)}"{name}"'
    return re.sub(r'^(\.include\s+)"?([^"\s]+)"?', include, path.read_text(), flags=re.M | re.I)


def join_continuations(lines):
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def core_group(nodes, target):
    """Group of one device of the flat extracted core, from the nets it touches."""
    drain, gate, source, body = nodes[:4]
    nets = set(nodes[:4])
    if gate in ("CSP", "CSN"):
        return "cs"
    if gate in ("CDP", "CDN"):
        return "cdac"
    if gate in ("CIP", "CIN"):
        return "ci"
    if nets <= {"VSS", "VDD"}:
        return "dummies"
    for side, out in (("sig", ("GMP", "GMN")), ("dac", ("GDP", "GDN"))):
        inner = "xsignal_" if side == "sig" else "xdac_"
        if nets & set(out):
            return f"{side}_halves"
        touched = [n for n in nets if n.startswith(inner)]
        if touched:
            if any(n[len(inner):] in ("sp", "sn", "snp", "snn") for n in touched):
                return f"{side}_degen"
            return f"{side}_replica"
    if nets & {"CMOS", "CMIS"}:
        return "sig_replica"
    if nets & {"CMOD", "CMID"}:
        return "dac_replica"
    raise ValueError(f"core device on {nodes} has no group")


def instance_group(cell, name, nodes, target):
    """Group of one instance, or None when it takes its parent's."""
    name = name.lower()
    if cell == "cutloss_ih_core":
        return core_group(nodes, target)
    if cell == "cutloss_ih":
        return {"xsample_p": "boot_sig", "xsample_n": "boot_sig", "xdac_p": "boot_dac",
                "xdac_n": "boot_dac", "xcmcomp": "cm_path", "xsinks": "cm_path"}.get(name)
    if cell == "cutloss_ih_sw":
        if name.startswith("xt"):
            return "sw_transfer"
        if name.startswith("xr"):
            return "sw_reset"
        if name.startswith("xg"):
            return "sw_gm"
        if name.startswith("xpc"):
            return "sw_precharge"
        raise ValueError(f"switch {name} has no group")
    if cell == "cutloss_ref":
        return "vrs" if name in ("xmf", "xms", "xcr1", "xcr2", "xcr3", "xcr4") else "ref_rest"
    if cell and cell.startswith("ih_fixture"):
        return {"xphases": "clkgen", "xlevels": None, "xquiet": None, "xih": None, "xcomp": "comparator",
                "xyload": "steering", "xsteer": "steering"}[name]
    return None


def rewrite(text, enabled, defined):
    lines = join_continuations(text.splitlines())
    out, cell = [], None
    for line in lines:
        head = line.split()
        if not head:
            out.append(line)
            continue
        word = head[0].lower()
        if word == ".subckt":
            cell = head[1]
            out.append(line + " mmk=1")
            continue
        if word.startswith(".ends"):
            cell = None
            out.append(line)
            continue
        if not word.startswith("x"):
            out.append(line)
            continue
        tokens = line.split()
        positional = [t for t in tokens[1:] if "=" not in t]
        target = positional[-1]
        nodes = positional[:-1]
        if target not in KIT_CELLS and target.lower() not in defined:
            raise ValueError(f"{tokens[0]}: {target} is neither a kit cell with mmk nor a subcircuit here")
        group = instance_group(cell, tokens[0], nodes, target)
        scale = "mmk" if group is None else f"mmk*g_{group}"
        out.append(f"{line} mmk={{{scale}}}")
    params = " ".join(f"g_{g}={1 if g in enabled else 0}" for g in GROUPS)
    return "\n".join(out) + "\n", f".param mmk=1 {params}\n"


def main(argv):
    sample, target, which = Path(argv[0]), Path(argv[1]), argv[2]
    steering = argv[3] if len(argv) > 3 else "both"
    enabled = set(GROUPS) if which == "all" else set() if which == "none" else set(which.split(","))
    unknown = enabled - set(GROUPS)
    if unknown:
        raise SystemExit(f"unknown groups {sorted(unknown)}")
    target.mkdir(parents=True, exist_ok=True)
    for path in KIT_FILES:
        (target / path.name).write_text(scaled_kit_file(path))
    for path, changed in PARENTS.items():
        (target / path.name).write_text(redirected(path, changed))

    cells_text = (sample / "cells.spice").read_text()
    deck_text = (sample / "run.sp").read_text()
    defined = {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", cells_text + deck_text, re.M | re.I)}
    cells, params = rewrite(cells_text, enabled, defined)
    (target / "cells.spice").write_text(cells)
    deck, _ = rewrite(deck_text, enabled, defined)
    for path in list(KIT_FILES) + list(PARENTS):
        deck = deck.replace(f".include {path}\n", f".include {path.name}\n")
    deck = deck.replace(".include cells.spice", params + ".include cells.spice", 1)
    if steering in ("direct", "crossed"):
        # drop each tran whose record belongs to the other steering
        lines = deck.splitlines()
        other = "crossed" if steering == "direct" else "direct"
        keep = []
        for i, line in enumerate(lines):
            following = lines[i + 1] if i + 1 < len(lines) else ""
            if line.startswith("tran ") and following.startswith(f"wrdata psrr_{other}"):
                continue
            if line.startswith(f"wrdata psrr_{other}"):
                continue
            keep.append(line)
        deck = "\n".join(keep) + "\n"
    (target / "run.sp").write_text(deck)
    # the init file that signoff runs ngspice with (compatibility mode hsa), read from the
    # current folder
    init = sample.resolve().parents[2] / "spice" / ".spiceinit"
    if not init.is_file():
        raise SystemExit(f"{init} not found: SAMPLE_DIR must be a run folder of signoff sim")
    (target / ".spiceinit").write_text(init.read_text())


if __name__ == "__main__":
    main(sys.argv[1:])
