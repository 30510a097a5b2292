import pytest

from cutloss import measure
from cutloss.records import RecordError


def test_fitted_loss(figures, generator):
    result = figures("ih_loss", "ih_loss/decay")
    assert result["loss_moscap"] == pytest.approx(generator.LOSS["moscap"], rel=1e-3)
    assert result["loss_mim"] == pytest.approx(generator.LOSS["mim"], rel=1e-3)
    assert result["loss_ratio"] == pytest.approx(generator.LOSS["moscap"] / generator.LOSS["mim"], rel=1e-3)


def test_reference_capacitances_printed(figures, generator):
    result = figures("ih_loss", "ih_loss/decay")
    assert result["c_moscap_phi1_ff"] == pytest.approx(generator.LOSS_CAPS["moscap"] * 1e15, rel=1e-6)
    assert result["c_mim_ff"] == pytest.approx(generator.LOSS_CAPS["mim"] * 1e15, rel=1e-6)


def test_loss_sampled_after_transfer(figures, generator, swapped_edges):
    result = figures("ih_loss", "ih_loss/decay")
    assert result["loss_moscap"] < 0.9 * generator.LOSS["moscap"]


def test_first_two_samples_are_skipped(figures, generator, monkeypatch):
    monkeypatch.setattr(measure, "LOSS_SKIP", 0)
    result = figures("ih_loss", "ih_loss/decay")
    assert result["loss_moscap"] > 1.1 * generator.LOSS["moscap"]


@pytest.mark.parametrize("case, message", [
    ("ih_loss/short", "5 PH2 falling edges"),
    ("ih_loss/sign_change", "changes sign"),
    ("ih_loss/missing_file", "loss_mim.txt: file not found"),
    ("ih_loss/missing_column", "no column v\\(cin\\)"),
    ("ih_loss/garbled", "non-numeric"),
    ("ih_loss/nan", "NaN"),
    ("ih_loss/truncated", "truncated"),
    ("ih_loss/missing_caps", "loss_caps.txt: file not found"),
    ("ih_loss/unequal_caps", "93.70 fF against 111.10 fF"),
])
def test_loss_failures(figures, case, message):
    with pytest.raises(RecordError, match=message):
        figures("ih_loss", case)
