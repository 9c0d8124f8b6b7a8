import re
from pathlib import Path

import jinja2
import pytest

from aarcell import ParameterError, render
from aarcell.rules import junctions
from aarcell.templates import mosfet
from neuron.bias import Bias
from neuron.comparator import Comparator
from neuron.feedback import Feedback
from neuron.integrator import Integrator
from neuron.neuron import Neuron
from neuron.reset_pulse import reset_pulse
from neuron.synapse import Synapse
from neuron.synapse_control import synapse_control
from neuron.weight_hold import WeightHold
from neuron.weight_line import WeightLine
from primitives.cells import CELLS, cell

CASES = Path(__file__).parent / "cases"
NFET = {"model": "nfet_01v8", "w": 0.42, "l": 0.15}
PFET = {"model": "pfet_01v8", "w": 0.42, "l": 0.35}


def test_one_finger_against_a_hand_calculation():
    # W = 2 um: 0.29 x 2 = 0.58 um2 each side, 2 x (2 + 0.29) = 4.58 um around
    assert junctions("probe", 2.0) == pytest.approx({"ad": 0.58, "as": 0.58, "pd": 4.58, "ps": 4.58})


def test_two_fingers_share_their_drain():
    # W = 4 um in two fingers of 2 um: one drain stripe between the gates and
    # a source stripe at each end
    assert junctions("probe", 4.0, nf=2) == pytest.approx({"ad": 0.58, "as": 1.16, "pd": 4.58, "ps": 9.16})


def test_three_fingers_share_drains_and_sources():
    # W = 3 um in fingers of 1 um: two drain stripes and two source stripes
    assert junctions("probe", 3.0, nf=3) == pytest.approx({"ad": 0.58, "as": 0.58, "pd": 5.16, "ps": 5.16})


@pytest.mark.parametrize("w", [None, 0, 0.0, -0.42, True, "0.42"])
def test_a_missing_or_non_positive_width_fails(w):
    with pytest.raises(ParameterError, match="probe.w"):
        junctions("probe", w)


@pytest.mark.parametrize("nf", [0, -1, 1.5, None])
def test_a_finger_count_that_is_not_whole_fails(nf):
    with pytest.raises(ParameterError, match="probe.nf"):
        junctions("probe", 1.0, nf=nf)


def test_the_filter_writes_the_areas_after_the_size():
    assert mosfet({"model": "nfet_01v8", "w": 0.42, "l": 0.15}) == \
        "w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    assert mosfet({"model": "nfet_01v8", "w": 4.0, "l": 0.15, "nf": 2}) == \
        "w=4.0 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16"


def test_the_filter_refuses_a_capacitor():
    with pytest.raises(ParameterError, match="transistors only"):
        mosfet({"model": "cap_mim_m3_1", "w": 22.2, "l": 22.2})


def test_a_device_without_a_width_fails_in_a_template():
    with pytest.raises(jinja2.UndefinedError, match="inverter_cell.sp.j2"):
        render("inverter_cell.sp.j2", [CASES], p={"model": "pfet_01v8", "l": 0.35}, n=NFET)


def test_a_device_with_a_zero_width_fails_in_a_template():
    with pytest.raises(ParameterError, match="w"):
        render("inverter_cell.sp.j2", [CASES], p=dict(PFET, w=0), n=NFET)


def rendered():
    views = [Bias(), Comparator(), Feedback(), Integrator(), Neuron(), reset_pulse(), Synapse(), synapse_control(),
             WeightHold(), WeightLine()] + [cell(name) for name in CELLS]
    return {view.name: view.netlist() for view in views}


def test_every_transistor_the_library_renders_carries_its_junctions():
    # the neuron top holds only instances of its cells
    for name, text in rendered().items():
        seen = 0
        for line in text.splitlines():
            fields = line.split()
            if not line.startswith("X") or not any("fet_01v8" in field for field in fields):
                continue
            values = dict(field.split("=") for field in fields if "=" in field)
            w = float(values["w"])
            assert float(values["ad"]) == pytest.approx(0.29 * w), (name, line)
            assert float(values["as"]) == pytest.approx(0.29 * w), (name, line)
            assert float(values["pd"]) == pytest.approx(2 * (w + 0.29)), (name, line)
            assert float(values["ps"]) == pytest.approx(2 * (w + 0.29)), (name, line)
            seen += 1
        assert seen == len(re.findall(r"sky130_fd_pr__[np]fet_01v8", text)), name
        assert seen > 0 or name == "neuron", name
