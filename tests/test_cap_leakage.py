import re

import pytest

from neuron.benches import CAP_LEAKAGE, deck
from decks import run

VDD = 1.98

# every cell but the integrator is an empty stand-in, and the integrator's
# stand-in leaks a set current into CAP and a set conductance to VSS
STAND_INS = """
.subckt weight_line IW VSS
Rdiode IW VSS 1Meg
.ends
.subckt bias IBIAS PBIAS VDD VSS
Rdiode IBIAS VSS 500k
Rpfet PBIAS VSS 1Meg
.ends
.subckt reset_pulse CLK RST RSTB CLKD VDD VSS
Rrst RST VSS 1Meg
Rrstb RSTB VSS 1Meg
Rclkd CLKD VSS 1Meg
.ends
.subckt comparator CAP VMID NBIAS COMP VDD VSS
Rcomp COMP VSS 1Meg
.ends
.subckt feedback CAP VMID COMP CLK NBIAS PBIAS SIGN OUT VDD VSS
Rsign SIGN VSS 1Meg
Rout OUT VSS 1Meg
.ends
.subckt synapse IN WSIGN SEL LINE CLK CLKD CAP VMID VDD VSS
.ends
.subckt integrator CAP VREF RST RSTB VDD VSS
Ileak VSS CAP {leak}
Rleak CAP VSS {resistance}
Cplates CAP VSS 2p
.ends
"""


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+_na)\s*=\s*(\S+)", output, re.MULTILINE)}


def stand_in(leak, resistance="1e15"):
    return deck("cap_leakage").replace("\n.end\n", "\n" + STAND_INS.replace("{leak}", leak)
                                      .replace("{resistance}", resistance) + ".end\n")


# 0.13 nA is just past the 0.12 nA of the offset budget's leakage line
@pytest.mark.parametrize("leak, expected", [("0.11n", 0.11), ("0.13n", 0.13), ("-0.13n", 0.13)])
def test_leakage_at_vmid_is_the_stand_in_current(tmp_path, leak, expected):
    found = figures(run(tmp_path, stand_in(leak), VDD))
    assert found["leakage_na"] == pytest.approx(expected, abs=0.002)
    assert found["signed_vmid_na"] == pytest.approx(expected if not leak.startswith("-") else -expected, abs=0.002)


# a conductance to VSS leaks in proportion to CAP, so the three levels differ
# by the swing over the resistance: 1 GOhm gives 0.99, 1.49 and 0.49 nA at 1.98 V
def test_levels_follow_cap(tmp_path):
    found = figures(run(tmp_path, stand_in("0", "1G"), VDD))
    assert found["leakage_na"] == pytest.approx(0.99, abs=0.01)
    assert found["leakage_high_na"] == pytest.approx(1.49, abs=0.01)
    assert found["leakage_low_na"] == pytest.approx(0.49, abs=0.01)


def test_missing_cap_current_prints_no_figure(tmp_path):
    line = next(line for line in stand_in("0.05n").splitlines() if line.startswith("Vcap "))
    output = run(tmp_path, stand_in("0.05n").replace(line, "Ecap cap vmid vss vss 0"), VDD)
    assert "leakage_na" not in figures(output)


def test_run_too_short_prints_no_figure(tmp_path):
    text = stand_in("0.05n").replace(f".tran 50n {CAP_LEAKAGE['stop'] * 1e6:g}u", ".tran 50n 6u")
    assert ".tran 50n 6u" in text
    assert "leakage_na" not in figures(run(tmp_path, text, VDD))


def test_deck_states_its_step_and_extent():
    text = deck("cap_leakage")
    assert "maximum step 50ns, 9.5us in all" in text
    assert ".tran 50n 9.5u 0 50n" in text
    assert ".option gmin=1e-15 method=gear" in text
