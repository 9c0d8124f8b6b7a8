from pathlib import Path

import jinja2
import pytest

from aarcell import render
from aarcell.templates import spice_number
from neuron.benches import BENCHES, TEMPLATES, deck
from neuron.weight_hold import WeightHold

DEVICE = {"model": "nfet_01v8", "w": 0.42, "l": 0.15}
PFET = {"model": "pfet_01v8", "w": 0.42, "l": 0.35}
CASES = Path(__file__).parent / "cases"


def test_inverter_renders_both_devices():
    text = render("inverter_cell.sp.j2", [CASES], p=PFET, n=DEVICE)
    assert ".subckt inv A Y VDD VSS" in text
    assert "XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35" in text
    assert "XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in text


def test_missing_parameter_fails():
    with pytest.raises(jinja2.UndefinedError, match="inverter_cell.sp.j2"):
        render("inverter_cell.sp.j2", [CASES], p=PFET)


def test_missing_device_field_fails():
    with pytest.raises(jinja2.UndefinedError):
        render("inverter_cell.sp.j2", [CASES], p={"model": "pfet_01v8", "w": 0.42}, n=DEVICE)


def test_unknown_template_fails():
    with pytest.raises(jinja2.TemplateNotFound):
        render("no_such_cell.sp.j2")


def test_weight_hold_netlist():
    text = WeightHold().netlist()
    assert ".subckt weight_hold LINE W SEL VMID VDD VSS" in text
    assert "XNMID MID SELB VMID VSS sky130_fd_pr__nfet_01v8" in text
    assert "XNCAP MID SEL W VSS sky130_fd_pr__nfet_01v8 w=0.55 l=1.0" in text
    assert "XPLEAK W VMID VMID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0" in text
    assert "XCW W VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2" in text
    assert " m=" not in text


def test_hold_deck_states_step_and_prints_figure():
    text = deck("hold")
    first = text.splitlines()[0]
    assert first.startswith("weight_hold hold bench")
    assert "maximum step 200 ns" in text
    assert "tran 200n 2.03m 0 200n uic" in text
    assert "print droop_mv" in text
    assert "Xdut line w sel vmid vdd vss weight_hold" in text


def test_hold_deck_missing_parameter_fails():
    template, parameters = BENCHES["hold"]
    parameters = dict(parameters)
    del parameters["step"]
    with pytest.raises(jinja2.UndefinedError):
        render(template, [TEMPLATES], **parameters)


@pytest.mark.parametrize("value, text", [
    (0, "0"), (200e-9, "200n"), (2.03e-3, "2.03m"), (0.5, "500m"), (1.8, "1.8"), (10e-6, "10u"), (3e-15, "3f"),
    (-1e-6, "-1u"),
])
def test_spice_numbers(value, text):
    assert spice_number(value) == text


def test_deck_command_writes_the_deck(tmp_path):
    from neuron.benches import main

    output = tmp_path / "benches" / "hold.sp"
    main(["hold", str(output)])
    assert output.read_text() == deck("hold")


def test_deck_command_refuses_an_unknown_bench(tmp_path):
    from primitives.benches import main

    with pytest.raises(SystemExit):
        main(["nobench", str(tmp_path / "deck.sp")])
    assert list(tmp_path.iterdir()) == []
