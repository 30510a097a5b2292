import shutil
import subprocess

import pytest

from cutloss.post import measure

from conftest import CASES


def test_real_wrdata_record(tmp_path):
    shutil.copy(CASES / "ngspice" / "format_check.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "format_check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr

    result = dict(measure("modulator_dc", tmp_path, {"SIGNOFF_VDD": "1.8", "SIGNOFF_XIN": "-0.5"}))
    assert result["density"] == pytest.approx(-0.5, abs=1e-12)
    assert result["power_uw"] == pytest.approx(180.0, rel=1e-6)
    assert result["vicm_33"] == pytest.approx((0.3 + 0.2 * 1605.5e-9 / 20e-6 + 0.2) / 2, abs=1e-6)
    assert result["cycles"] == 299
