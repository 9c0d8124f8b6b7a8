import re
import shutil
import subprocess

import pytest

from primitives.benches import deck, leakage_states
from primitives.cells import cell


@pytest.mark.parametrize("name, count", [
    ("logic_inverter", 2), ("logic_nand2", 4), ("logic_nor2", 4), ("logic_tgate", 6), ("logic_latch", 6)])
def test_every_input_state_has_a_copy(name, count):
    states = leakage_states(cell(name))
    assert len(states) == count
    assert len({tuple(state["levels"].items()) + tuple(state["held"].items()) for state in states}) == count


def test_a_closed_tgate_is_only_benched_with_equal_ends():
    for state in leakage_states(cell("logic_tgate")):
        levels = state["levels"]
        assert levels["ENB"] == 1 - levels["EN"]
        if levels["EN"]:
            assert levels["A"] == levels["B"]


def test_a_latch_that_holds_is_benched_with_either_level():
    held = [state["held"] for state in leakage_states(cell("logic_latch")) if not state["levels"]["EN"]]
    assert held == [{"Q": 0, "QB": 1}, {"Q": 1, "QB": 0}] * 2


def test_deck_gives_each_state_its_own_supply():
    text = deck("leakage_nand2")
    assert text.splitlines()[0].startswith("logic_nand2 leakage bench")
    assert "X3 a3 b3 y3 vdd3 vss logic_nand2" in text
    assert "Vb3 b3 0 0" in text and "Va3 a3 0 {vdd}" in text
    assert "print leakage_na" in text


def leakage(tmp_path, stand_in, name="leakage_inverter", dropped=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = deck(name).replace("{vdd}", "1.8")
    if dropped:
        assert dropped in text
        text = text.replace(dropped, "")
    path = tmp_path / "leakage.sp"
    path.write_text(text.replace("\n.end\n", "\n" + stand_in + ".end\n"))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    found = re.findall(r"^leakage_na\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout + result.stderr
    return float(found[0])


# resistors stand in for the devices: with A low, 1.8 V across the upper
# resistor; with A high, across the lower one, drawn through the input source
def inverter(upper, lower):
    return (".subckt logic_inverter A Y VDD VSS\n"
            f"Rupper VDD A {upper}\nRlower A VSS {lower}\nRout Y VSS 1g\n.ends\n")


@pytest.mark.parametrize("upper, lower", [("18g", "9g"), ("9g", "18g")])
def test_largest_state_wins_in_either_order(tmp_path, upper, lower):
    assert leakage(tmp_path, inverter(upper, lower)) == pytest.approx(0.2, rel=1e-6)


def test_current_through_an_open_switch_counts(tmp_path):
    stand_in = ".subckt logic_tgate A B EN ENB VDD VSS\nRswitch A B 12g\nRgate EN ENB 1t\n.ends\n"
    assert leakage(tmp_path, stand_in, "leakage_tgate") == pytest.approx(0.15, rel=1e-6)


def test_missing_source_fails(tmp_path):
    with pytest.raises(AssertionError):
        leakage(tmp_path, inverter("18g", "9g"), dropped="Va2 a2 0 1.8\n")
