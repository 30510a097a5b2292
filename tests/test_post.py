import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
COMMANDS = {
    "module": [sys.executable, "-m", "cutloss.post"],
    "script": [sys.executable, str(ROOT / "py" / "cutloss" / "post.py")],
}


def post(form, bench, case, **env):
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "CUTLOSS_"))}
    environment.update(PYTHONPATH=str(ROOT / "py") if form == "module" else "", SIGNOFF_DIR=str(CASES / case))
    environment.update({key: str(value) for key, value in env.items()})
    return subprocess.run(COMMANDS[form] + [bench], cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("form", COMMANDS)
def test_prints_figures(form):
    run = post(form, "modulator_dc", "modulator/x025", SIGNOFF_VDD=1.8, SIGNOFF_XIN=0.25)
    assert run.returncode == 0, run.stderr
    lines = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(lines) == ["density", "density_error", "offset", "full_scale_error", "power_uw", "cycles",
                           "vicm_33", "vicm_288", "vicm_error_33_mv"]
    assert float(lines["density"]) == pytest.approx(0.25)
    assert lines["cycles"] == "299"


@pytest.mark.parametrize("form", COMMANDS)
@pytest.mark.parametrize("bench, case", [
    ("modulator_dc", "modulator/garbled"),
    ("ih_thd", "ih_thd/spur"),
    ("ih_loss", "ih_loss/missing_file"),
    ("gm_cm_loop", "gm_cm_loop/inverted"),
])
def test_failure_prints_no_figure(form, bench, case):
    run = post(form, bench, case, SIGNOFF_VDD=1.8, SIGNOFF_XIN=0.25)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "error:" in run.stderr


def test_unknown_bench():
    run = post("module", "ih_noise", "ih_thd/sine")
    assert run.returncode != 0 and run.stdout == "" and "unknown bench" in run.stderr


def test_default_folder_is_current_directory():
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "CUTLOSS_"))}
    run = subprocess.run(COMMANDS["script"] + ["ih_loss"], cwd=CASES / "ih_loss" / "decay", env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("loss_moscap = 0.012\n")
