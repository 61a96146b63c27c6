import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("headroom", Path(__file__).parents[1] / "benches" / "headroom.py")
headroom = importlib.util.module_from_spec(spec)
spec.loader.exec_module(headroom)

CORE = """\
* core, extracted by Magic
.subckt core PAD GATE SRCN SRCP X1 VBN2 VBT EN VDD VSS
X0 X1 xinput_gp SRCP SRCP sg13_lv_pmos w=2u l=0.13u
X3 xbias_ngate xbias_ngate VSS VSS sg13_lv_nmos w=9u l=3u
X4 vbn1 vbn1 xbias_repsrc VSS sg13_lv_nmos w=2u l=0.13u
X7 SRCN xinput_gn X1 VSS sg13_lv_nmos w=2u l=0.13u
X9 X1 xinput_gn SRCN VSS sg13_lv_nmos w=2u l=0.13u
.ends
"""


def test_finds_m1n_with_either_terminal_first():
    assert headroom.m1n_finger(CORE) == "x7"
    assert headroom.m1n_finger(CORE.replace("X7 SRCN xinput_gn X1", "X7 SRCN xinput_gp X1")) == "x9"


def test_m1n_outside_core_is_not_taken():
    text = ".subckt stage2 IN OUT\nX1 X1 xinput_gn SRCN VSS sg13_lv_nmos w=2u l=0.13u\n.ends\n"
    with pytest.raises(headroom.HeadroomError):
        headroom.m1n_finger(text + CORE.replace("xinput_gn", "xinput_gx"))


@pytest.mark.parametrize("text", ["", "garbage\n", CORE.replace("SRCN", "SRCP")])
def test_missing_m1n_fails(text):
    with pytest.raises(headroom.HeadroomError, match="no m1n finger"):
        headroom.m1n_finger(text)


def test_command_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert headroom.main() == 1
    assert capsys.readouterr().out == ""
