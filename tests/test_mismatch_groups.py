import pytest

from cutloss import mismatch_groups as mg

CELLS = """.subckt cutloss_ih_core VDD VSS INP INN DINP DINN VSCM GMP GMN GDP GDN CSP CSN CDP CDN CIP CIN CMOS CMIS CMOD CMID
X1 VSS CSP VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=3.9
X2 xsignal_sp INN GMP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10
X3 VDD VSS xsignal_sp VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
X4 xdac_tail VSCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=20
.ends cutloss_ih_core
.subckt cutloss_ih VDD VSS
Xcore VDD VSS a b c d e f g h i j k l m n o p q r s cutloss_ih_core
Xsample_p VDD VSS PH1 PH1B GMP CSP cutloss_bootsw
.ends cutloss_ih
"""


def test_groups_scale_each_instance():
    text, params = mg.rewrite(CELLS, {"cs"}, {"cutloss_ih_core", "cutloss_ih", "cutloss_bootsw"})
    lines = text.splitlines()
    assert lines[0].endswith(" mmk=1")
    assert lines[1].endswith("mmk={mmk*g_cs}")
    assert lines[2].endswith("mmk={mmk*g_sig_halves}")
    assert lines[3].endswith("mmk={mmk*g_sig_degen}")
    assert lines[4].endswith("mmk={mmk*g_dac_replica}")
    assert lines[7].endswith("cutloss_ih_core mmk={mmk}")
    assert lines[8].endswith("mmk={mmk*g_boot_sig}")
    assert "g_cs=1" in params and "g_sig_halves=0" in params


def test_unknown_target_is_refused():
    with pytest.raises(ValueError, match="neither a kit cell"):
        mg.rewrite(CELLS, set(), {"cutloss_ih_core", "cutloss_ih"})


def test_kit_copy_scales_the_draw():
    path = mg.KIT / "continuous/models_fet.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; the kit under PDK_ROOT is needed")
    text = mg.scaled_kit_file(path)
    start = text.index(".subckt  sky130_fd_pr__nfet_01v8  ")
    block = text[start:text.index(".ends", start)]
    assert block.splitlines()[0].endswith(" mmk=1")
    assert "(MC_MM_SWITCH*mmk)*AGAUSS" in block
