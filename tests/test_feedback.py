import re

import jinja2
import pytest

from aarcell import ParameterError, render
from aarcell.logic import Latch
from neuron.benches import LATE_APPROACH, LATE_CAPACITANCE, LATE_CURRENT, LATE_DELAY, LATE_EDGE, deck
from neuron.bias import DEFAULTS as BIAS
from neuron.feedback import DEFAULTS, TEMPLATES, Feedback, control, step_plates
from neuron.synapse_control import synapse_control
from test_synapse_control import Logic
from decks import figure, run, with_cells


def subcircuits(text):
    return {match.group(1): match.group(0) for match in re.finditer(r"^\.subckt (\w+).*?^\.ends \1", text, re.S | re.M)}


def test_netlist_has_the_ports_and_repeated_units():
    text = Feedback().netlist()
    assert ".subckt feedback CAP VMID COMP CLK NBIAS PBIAS SIGN OUT VDD VSS" in text
    assert len(re.findall(r"^XMPF\d SOURCE PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58$", text, re.M)) == 3
    assert len(re.findall(r"^XMNF\d SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58$", text, re.M)) == 3
    assert "XPCAP CAP FPUP_ SOURCE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5" in text
    assert "XNCAP CAP FPDN SINK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5" in text
    assert "XPMID VMID FPUP SOURCE VDD" in text
    assert "XNMID VMID FPDN_ SINK VSS" in text
    assert " m=" not in text


def test_units_are_the_bias_cell_units():
    assert DEFAULTS["source_unit"] == BIAS["pfet_unit"]
    assert DEFAULTS["sink_unit"] == BIAS["nfet_unit"]
    assert DEFAULTS["source_units"] == DEFAULTS["sink_units"] == BIAS["reference_units"]


def test_gates_keep_the_library_text():
    ours = subcircuits(Feedback().netlist())
    theirs = subcircuits(synapse_control().netlist())
    assert sorted(ours) == ["feedback", "inverter", "latch", "nand2", "nor2"]
    for name in ("inverter", "latch", "nand2", "nor2"):
        assert ours[name] == theirs[name]


def test_every_device_on_cap_is_long():
    for line in Feedback().netlist().splitlines():
        fields = line.split()
        if line.startswith("X") and "CAP" in fields[1:4] and "sky130_fd_pr__cap_mim_m3_1" not in fields:
            assert float(line.split("l=")[1].split()[0]) >= 0.5, line


def test_missing_parameter_fails():
    cell = Feedback()
    parameters = dict(cell.sizes, ports=[], gates=[], instances=[], step_large=cell.large)
    with pytest.raises(jinja2.UndefinedError, match="feedback.sp.j2"):
        render("feedback.sp.j2", [TEMPLATES], **parameters)


@pytest.mark.parametrize("sizes, message", [
    ({"switch_n": {"l": 0.45}}, r"switch_n\.l: 0\.45 um is under 0\.5 um"),
    ({"switch_p": {"l": 0.49}}, r"switch_p\.l: 0\.49 um is under 0\.5 um"),
    ({"switch_p": {"model": "nfet_01v8"}}, r"switch_p\.model: give pfet_01v8, got nfet_01v8"),
    ({"sink_unit": {"model": "pfet_01v8"}}, r"sink_unit\.model: give nfet_01v8, got pfet_01v8"),
    ({"source_unit": {"w": 0.42, "l": 18.5}}, r"source_unit\.l: 18\.5 um is over the maximum 18\.0 um"),
    ({"sink_unit": {"w": 0.4}}, r"sink_unit\.w: 0\.4 um is under the minimum"),
    ({"source_units": 0}, r"source_units: give a whole number"),
    ({"sink_units": 2.5}, r"sink_units: give a whole number"),
    ({"step_charge": -1e-16}, r"step_charge: give a charge of 0 C or more"),
    ({"step_charge": 3.26e-12}, r"step_plate\.w: 30\.02 um is over the maximum 30\.0 um"),
    ({"mirror": 3}, r"unknown parameter 'mirror'"),
])
def test_bad_sizes_fail(sizes, message):
    with pytest.raises(ParameterError, match=message):
        Feedback(**sizes)


def test_step_plates_give_the_charge():
    large, small = step_plates(7.2e-15)
    assert (large, small) == (2.425, 2.0)
    # Ifb of 120 nA times 75 ns, the middle of the comparator's ramp delays;
    # 2 fF/um2 x 1.8 V x (2.67 um squared less 2.15 um squared) is 9.02 fC
    assert DEFAULTS["step_charge"] == pytest.approx(120e-9 * 75e-9)
    assert Feedback().large == 2.52
    assert Feedback().step_charge() == pytest.approx(9.02e-15, rel=0.001)
    assert step_plates(0.0) == (2.0, 2.0)
    assert Feedback(step_charge=14.4e-15).step_charge() == pytest.approx(14.4e-15, rel=0.01)
    assert Feedback(step_charge=3.25e-12).large == 29.975


def test_step_plates_reach_the_netlist():
    text = Feedback(step_charge=14.4e-15).netlist()
    large, small = step_plates(14.4e-15)
    assert f"XCDOWN CAP DOWN sky130_fd_pr__cap_mim_m3_1 w={large} l={large}" in text
    assert f"XCUP CAP UP sky130_fd_pr__cap_mim_m3_1 w={large} l={large}" in text
    assert f"XCDOWNB CAP DOWNB sky130_fd_pr__cap_mim_m3_1 w={small} l={small}" in text
    assert f"XCUPB CAP UPB sky130_fd_pr__cap_mim_m3_1 w={small} l={small}" in text


class Control:
    instances = control()


IDLE = {"FPUP_": 1, "FPUP": 0, "FPDN": 0, "FPDN_": 1}
SOURCE = {"FPUP_": 0, "FPUP": 1, "FPDN": 0, "FPDN_": 1}
SINK = {"FPUP_": 1, "FPUP": 0, "FPDN": 1, "FPDN_": 0}
REST = {"DOWN": 1, "DOWNB": 0, "UP": 0, "UPB": 1}
STEP_DOWN = {"DOWN": 0, "DOWNB": 1, "UP": 0, "UPB": 1}
STEP_UP = {"DOWN": 1, "DOWNB": 0, "UP": 1, "UPB": 0}


def state(logic):
    nets = logic.nets
    steering = {net: nets[net] for net in IDLE}
    steps = {net: nets[net] for net in REST}
    return nets["SIGN"], nets["OUT"], steering, steps


def settled_high(comp):
    logic = Logic(Control())
    logic.apply(CLK=1, COMP=comp)
    return logic


def test_control_has_library_gates_only():
    assert {type(gate).__name__ for _, gate, _ in control()} == {"Inverter", "Nand2", "Nor2", "Latch"}
    assert [nets for _, gate, nets in control() if isinstance(gate, Latch)] == [
        {"D": "COMP", "EN": "CLK", "Q": "SIGN", "QB": "SIGNB"}]


@pytest.mark.parametrize("comp", [0, 1])
def test_high_phase_is_idle_and_shows_the_comparator(comp):
    logic = settled_high(1 - comp)
    logic.apply(COMP=comp)
    assert state(logic) == (comp, comp, IDLE, REST)


@pytest.mark.parametrize("sign, steering, steps", [(1, SINK, STEP_DOWN), (0, SOURCE, STEP_UP)])
def test_low_phase_drives_cap_back_until_the_comparator_flips(sign, steering, steps):
    logic = settled_high(sign)
    logic.apply(CLK=0)
    assert state(logic) == (sign, sign, steering, steps)
    logic.apply(COMP=1 - sign)
    assert state(logic) == (sign, 1 - sign, IDLE, steps)

    # the stop latch holds, so noise at the crossing cannot restart the feedback
    logic.apply(COMP=sign)
    assert state(logic) == (sign, 1 - sign, IDLE, steps)

    logic.apply(CLK=1)
    assert state(logic) == (sign, sign, IDLE, REST)


@pytest.mark.parametrize("before", [0, 1])
def test_comparator_edge_just_before_the_falling_edge_sets_the_sign(before):
    after = 1 - before
    logic = settled_high(before)
    logic.apply(COMP=after)
    assert state(logic)[:2] == (after, after)
    logic.apply(CLK=0)
    assert state(logic) == (after, after, SINK if after else SOURCE, STEP_DOWN if after else STEP_UP)


@pytest.mark.parametrize("before", [0, 1])
def test_comparator_edge_just_after_the_falling_edge_stops_at_once(before):
    after = 1 - before
    logic = settled_high(before)
    logic.apply(CLK=0)
    assert state(logic)[2] == (SINK if before else SOURCE)
    logic.apply(COMP=after)
    assert state(logic) == (before, after, IDLE, STEP_DOWN if before else STEP_UP)


def test_comparator_edge_at_the_falling_edge_keeps_the_old_sign_and_stops():
    logic = settled_high(1)
    logic.apply(CLK=0, COMP=0)
    assert state(logic) == (1, 0, IDLE, STEP_DOWN)


def test_next_high_phase_clears_the_stop_latch():
    logic = settled_high(1)
    logic.apply(CLK=0)
    logic.apply(COMP=0)
    logic.apply(CLK=1)
    logic.apply(CLK=0)
    assert state(logic) == (0, 0, SOURCE, STEP_UP)


@pytest.mark.parametrize("clock", [0, 1])
@pytest.mark.parametrize("comp", [0, 1])
@pytest.mark.parametrize("result", [0, 1])
def test_out_shows_comp_while_high_and_the_result_while_low(clock, comp, result):
    # RESULT, the sign flipped by the stop latch, is set here in place of its gate
    logic = Logic(Control(), driven=["RESULT"])
    logic.apply(CLK=clock, COMP=comp, RESULT=result)
    assert logic.nets["OUT"] == (comp if clock else result)


def test_out_has_a_term_that_holds_it_while_comp_and_result_agree():
    drivers = {nets["Y"]: (type(gate).__name__, nets) for _, gate, nets in control() if "Y" in nets}
    _, nets = drivers["OUT"]
    terms = [drivers[nets[port]] for port in ("A", "B")]
    assert ("Nand2", {"A": "COMP", "B": "RESULT", "Y": "AGREEB"}) in terms


def test_late_edge_cases_straddle_the_falling_edge_both_ways():
    cases = sorted((case["direction"], case["shift"]) for case in LATE_EDGE["cases"])
    assert cases == [(-1, -5e-9), (-1, 5e-9), (1, -5e-9), (1, 5e-9)]


@pytest.mark.parametrize("case", LATE_EDGE["cases"])
def test_late_edge_ramp_crosses_vmid_one_comparator_delay_before_the_edge(case):
    crossing = case["release"] + abs(case["start"]) * LATE_CAPACITANCE / LATE_CURRENT
    assert crossing + LATE_DELAY == pytest.approx(case["shift"], abs=1e-15)
    assert case["start"] == -case["direction"] * LATE_APPROACH


def test_late_edge_deck_states_its_step_and_extent():
    text = deck("late_edge")
    assert "* maximum step 20ns, 1ns from 120ns before to 150ns after the falling edge," in text
    assert "* one period of {tclk} from the operating point, the high phase first" in text
    assert ".tran 20n {tclk} 0 20n" in text
    assert text.count("Xfeedback") == 4
    assert "Xbias ibias pbias vdd vss bias" in text
    assert "Rmid vmid_source vmid 1k" in text


# SIGN samples COMP while CLK is high; the good stand-in's OUT follows COMP,
# which flips it in the low phase once CAP is driven back through VMID
FEEDBACK_STAND_IN = """
.subckt {name} CAP VMID COMP CLK NBIAS PBIAS SIGN OUT VDD VSS
Ssample COMP SIGN CLK VSS sample
.model sample sw vt=0.9 vh=0.1 ron=100 roff=1e15
Csign SIGN VSS 1p
Bout OUT VSS V = {out}
Bdrive CAP VSS I = v(CLK) < 0.9 ? (v(SIGN) > 0.9 ? 120n : -120n) : 0
.ends
"""

BIAS_STAND_IN = """
.subckt bias IBIAS PBIAS VDD VSS
Rsink IBIAS VSS 500k
Rsource PBIAS VDD 500k
.ends
"""


def feedback_cell(name="feedback", out="v(COMP)"):
    return FEEDBACK_STAND_IN.replace("{name}", name).replace("{out}", out)


def late_edge_deck(stuck=()):
    text = deck("late_edge")
    for index in stuck:
        line = next(line for line in text.splitlines() if line.startswith(f"Xfeedback{index} "))
        text = text.replace(line, line.replace(" feedback", " stuck_feedback"))
    return with_cells(text, BIAS_STAND_IN, feedback_cell(), feedback_cell("stuck_feedback", "v(SIGN)"))


def test_late_edge_places_the_comparator_edges_and_counts_no_miss(tmp_path):
    output = run(tmp_path, late_edge_deck())
    assert figure(output, "misses") == 0
    for index, case in enumerate(LATE_EDGE["cases"], 1):
        assert figure(output, f"comp_edge{index}_ns") == pytest.approx(case["shift"] * 1e9, abs=0.3)


def test_late_edge_flip_time_is_the_out_edge(tmp_path):
    # case 2 has its comparator edge after the falling edge, and the
    # stand-in's OUT follows it
    text = late_edge_deck().replace("print misses\n", "meas tran edge2 when v(out2)=$&half cross=1 from=$&clock_fall\n"
                                                       "let edge2_ns = 1e9 * (edge2 - clock_fall)\nprint edge2_ns\n"
                                                       "print misses\n")
    output = run(tmp_path, text)
    assert figure(output, "flip2_ns") == pytest.approx(figure(output, "edge2_ns"), abs=0.2)
    assert figure(output, "flip2_ns") == pytest.approx(5, abs=0.5)


@pytest.mark.parametrize("stuck", [(1,), (2,), (3,), (4,)])
def test_late_edge_counts_a_stuck_out(tmp_path, stuck):
    output = run(tmp_path, late_edge_deck(stuck))
    assert figure(output, "misses") == 1
    assert figure(output, f"flip{stuck[0]}_ns") == pytest.approx(9990, abs=0.5)


@pytest.mark.parametrize("stuck", [(1, 4), (3, 2)])
def test_late_edge_counts_two_stuck_outs(tmp_path, stuck):
    assert figure(run(tmp_path, late_edge_deck(stuck)), "misses") == 2


@pytest.mark.parametrize("net", ["out3", "sign2"])
def test_late_edge_without_a_vector_prints_no_figure(tmp_path, net):
    text = late_edge_deck()
    line = next(line for line in text.splitlines() if line.startswith("Xfeedback") and f" {net} " in line)
    output = run(tmp_path, text.replace(line, line.replace(f" {net} ", " lost ")))
    assert not re.search(r"^misses\s*=", output, re.MULTILINE)
