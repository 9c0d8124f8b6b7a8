import re
import tomllib
from pathlib import Path

import jinja2
import pytest

from aarcell import ParameterError, render
from neuron.benches import TWO_EDGES, deck
from neuron.bias import Bias
from neuron.reset_pulse import reset_pulse
from neuron.synapse import DEFAULTS, PORTS, TEMPLATES, Synapse
from neuron.synapse_control import synapse_control
from neuron.weight_hold import WeightHold
from neuron.weight_line import PORTS as LINE_PORTS
from neuron.weight_line import WeightLine
from decks import CORNERS, figure, printed, run, run_with_models, with_cells

ROOT = Path(__file__).parent.parent

# an ideal delay line makes CLKD, as in the timing bench tests
RESET_STAND_IN = """
.subckt reset_pulse CLK RST RSTB CLKD VDD VSS
Tline CLK VSS CLKD VSS Z0=50 TD=100n
Rend CLKD VSS 50
Rrst RST VSS 1meg
Rrstb RSTB VSS 1meg
.ends
"""

# 1 Mohm turns IW of 480 nA into 0.48 V on the line
LINE_STAND_IN = """
.subckt weight_line IW VSS
Rline IW VSS 1meg
.ends
"""

# sources 0.1 uS times the line voltage into CAP, 48 nA at IW = 480 nA
WRITE_SYNAPSE = """
.subckt synapse IN WSIGN SEL LINE CLK CLKD CAP VMID VDD VSS
Gsource VDD CAP LINE VSS 1e-7
.ends
"""


def replace_line(text, start, new):
    line = next(line for line in text.splitlines() if line.startswith(start))
    return text.replace(line + "\n", new + "\n")


# templates and parameters

def test_synapse_netlist_uses_its_cells_by_name():
    text = Synapse().netlist()
    assert f".subckt synapse {' '.join(PORTS)}" in text
    assert "Xhold LINE W SEL VMID VDD VSS weight_hold" in text
    assert "Xcontrol IN WSIGN CLK CLKD PUP_ PUP PDN PDN_ VDD VSS synapse_control" in text
    assert ".subckt weight_hold" not in text and ".subckt synapse_control" not in text
    assert " m=" not in text


def test_mn1_and_its_copy_are_long_and_on_the_weight():
    text = Synapse().netlist()
    assert "XMN1 SINK W VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.0" in text
    assert "XMN1COPY MIRROR W VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18.0" in text
    assert "XMP1 SOURCE MIRROR VDD VDD sky130_fd_pr__pfet_01v8" in text


def test_steering_switches_on_cap_and_vmid():
    text = Synapse().netlist()
    assert "XNCAP CAP PDN SINK VSS" in text
    assert "XNMID VMID PDN_ SINK VSS" in text
    assert "XPCAP CAP PUP_ SOURCE VDD" in text
    assert "XPMID VMID PUP SOURCE VDD" in text
    for line in text.splitlines():
        if " CAP " in f" {line} " and line.startswith("X") and "sky130_fd_pr__" in line:
            assert float(re.search(r"l=(\S+)", line).group(1)) >= 0.5, line


def test_synapse_template_without_a_size_fails():
    sizes = {key: value for key, value in DEFAULTS.items() if key != "mirror"}
    with pytest.raises(jinja2.UndefinedError, match="synapse.sp.j2"):
        render("synapse.sp.j2", [TEMPLATES], **sizes)


def test_library_refuses_mn1_at_19_um():
    with pytest.raises(ParameterError, match="ss model"):
        Synapse(sink={"l": 19.0})
    with pytest.raises(ParameterError, match="ss model"):
        WeightLine(diode={"l": 19.0})


def test_synapse_refuses_a_short_switch_on_cap():
    with pytest.raises(ParameterError, match="shortest channel on CAP"):
        Synapse(sink_switch={"l": 0.15})
    with pytest.raises(ParameterError, match="shortest channel on CAP"):
        Synapse(source_switch={"l": 0.35})


def test_synapse_refuses_an_unknown_parameter():
    with pytest.raises(ParameterError, match="unknown parameter"):
        Synapse(feedback={"l": 1.0})


def test_weight_line_is_twelve_instances_of_mn1():
    text = WeightLine().netlist()
    devices = [line for line in text.splitlines() if line.startswith("XDIODE")]
    sink = DEFAULTS["sink"]
    assert len(devices) == 12
    assert len({line.split()[0] for line in devices}) == 12
    for line in devices:
        assert line.split()[1:] == ["IW", "IW", "VSS", "VSS", f"sky130_fd_pr__{sink['model']}",
                                    f"w={sink['w']}", f"l={sink['l']}",
                                    "ad=0.1218", "as=0.1218", "pd=1.42", "ps=1.42"]
    assert f".subckt weight_line {' '.join(LINE_PORTS)}" in text
    assert " m=" not in text


def test_weight_line_refuses_a_fraction_of_a_unit():
    with pytest.raises(ParameterError, match="whole number"):
        WeightLine(units=2.5)


def test_ports_match_the_signoff_configuration():
    config = tomllib.loads((ROOT / "signoff/neuron.toml").read_text())
    cells = {cell["name"]: cell for cell in config["cell"]}
    assert cells["synapse"]["ports"] == " ".join(PORTS)
    assert cells["weight_line"]["ports"] == " ".join(LINE_PORTS)
    assert cells["synapse"]["layout"] == "" and cells["weight_line"]["layout"] == ""


# write bench

def write_deck(held):
    text = deck("write")
    for k, current in enumerate(held, 1):
        text = replace_line(text, f"Iheld{k} ", f"Iheld{k} vdd held{k} {current}")
    return with_cells(text, RESET_STAND_IN, LINE_STAND_IN, WRITE_SYNAPSE)


def test_write_deck_states_its_step_and_cases():
    text = deck("write")
    assert "maximum step 50ns, one period of {tclk} from the low phase" in text
    assert ".tran 50n {tclk} 0 50n" in text
    assert "Iwritten1 vdd written1 PWL(0 0 10n 480n)" in text
    assert "Sclear1 written1 vss clear vss clear_switch" in text
    assert "Iwritten2 vdd written2 PWL(0 480n 10n 48n)" in text
    assert "Sclear2" not in text
    synapses = [line for line in text.splitlines() if line.startswith("X") and line.endswith(" synapse")]
    assert len(synapses) == 4 and all(" sel " in line for line in synapses)


def test_write_error_is_zero_for_equal_currents(tmp_path):
    output = run(tmp_path, write_deck(["480n", "48n"]))
    assert figure(output, "written1_na") == pytest.approx(48, rel=1e-4)
    assert figure(output, "written2_na") == pytest.approx(4.8, rel=1e-4)
    assert figure(output, "write_error_pct") == pytest.approx(0, abs=1e-4)


# 480 nA against 475.2 nA reads 1.0101 %, just past the limit of 1 %
@pytest.mark.parametrize("held", [["475.2n", "47.76n"], ["477.6n", "47.52n"]])
def test_write_error_is_the_larger_case_in_either_order(tmp_path, held):
    output = run(tmp_path, write_deck(held))
    assert figure(output, "write_error_pct") == pytest.approx(100 / 99, rel=1e-4)


def test_write_without_a_reference_current_fails(tmp_path):
    text = write_deck(["480n", "48n"]).replace("Vheld2 held_cap2 0", "Rheld2 held_cap2 0 1k\n*")
    assert not printed(run(tmp_path, text), "write_error_pct")


# two-edge bench

def pulse(window, amplitude, start="{tclk/2 + 100n}"):
    end = start[:-1] + f" + {window}}}"
    return (f"PWL(0 0 {start} 0 {start[:-1]} + 1n}} {amplitude} "
            f"{end} {amplitude} {end[:-1]} + 1n}} 0)")


def two_edge_deck(windows, source="40n", sink="30n"):
    # sources stand in for the synapses, on for the given window after the
    # reset, 40 nA for a sourcing case and 30 nA for a sinking one
    text = deck("two_edges")
    current = {"source": source, "sink": sink}
    for name in ("source", "sink"):
        wave = pulse("9.8u", current[name])
        line = f"I{name} 0 {name}_cap {wave}" if name == "source" else f"I{name} {name}_cap 0 {wave}"
        text = replace_line(text, f"X{name} ", line)
    for k, (case, window) in enumerate(zip(TWO_EDGES["cases"], windows), 1):
        wave = pulse(window, current[case["direction"]])
        line = f"Isynapse{k} 0 cap{k} {wave}" if case["direction"] == "source" else f"Isynapse{k} cap{k} 0 {wave}"
        text = replace_line(text, f"Xsynapse{k} ", line)
    return with_cells(text, RESET_STAND_IN, LINE_STAND_IN)


def test_two_edge_cases_cover_both_directions_and_signs():
    cases = TWO_EDGES["cases"]
    assert {(case["levels"][0], case["wsign"]) for case in cases} == {
        ("0", "low"), ("0", "high"), ("{vdd}", "low"), ("{vdd}", "high")}
    assert sorted(case["direction"] for case in cases) == ["sink", "sink", "source", "source"]
    assert all(len(case["edges"]) == 2 and case["edges"][0] == case["tin"] for case in cases)


def test_two_edge_deck_states_its_step_and_extent():
    text = deck("two_edges")
    assert "maximum step 50ns, one period of {tclk} from the low phase and 1us after the falling edge" in text
    assert ".tran 50n {tclk + 1u} 0 50n" in text
    assert "Xreset clk rst rstb clkd vdd vss reset_pulse" in text


def test_two_edge_windows_divide_by_the_current_of_their_direction(tmp_path):
    output = run(tmp_path, two_edge_deck(["2u"] * 4))
    assert figure(output, "source_na") == pytest.approx(40, rel=1e-3)
    assert figure(output, "sink_na") == pytest.approx(30, rel=1e-3)
    for k in range(1, 5):
        assert figure(output, f"window{k}_ns") == pytest.approx(2000, abs=0.5)
    assert figure(output, "window_error_ns") == pytest.approx(0, abs=0.5)


def test_two_edge_error_just_past_the_limit(tmp_path):
    output = run(tmp_path, two_edge_deck(["2u", "2.051u", "2u", "2u"]))
    assert figure(output, "window_error_ns") == pytest.approx(51, abs=0.5)


@pytest.mark.parametrize("first, last", [("2.06u", "1.97u"), ("1.97u", "2.06u")])
def test_two_edge_error_is_the_largest_in_either_order(tmp_path, first, last):
    output = run(tmp_path, two_edge_deck([first, "2u", "2u", last]))
    assert figure(output, "window_error_ns") == pytest.approx(60, abs=0.5)


def test_two_edge_without_a_cap_source_fails(tmp_path):
    text = two_edge_deck(["2u"] * 4).replace("Vcap3 cap3 0", "Rcap3 cap3 0 1k\n*")
    assert not printed(run(tmp_path, text), "window_error_ns")


# synapse current bench

# the synapse sources with IN high and sinks with IN low, the feedback sinks
# with COMP high and sources with COMP low, only while CLK is low
CURRENT_SYNAPSE = """
.subckt synapse IN WSIGN SEL LINE CLK CLKD CAP VMID VDD VSS
Bcurrent CAP VSS I = {sink} * (1 - v(IN) / v(VDD)) - {source} * v(IN) / v(VDD)
Vweight W VSS 0.65
.ends
"""

FEEDBACK_STAND_IN = """
.subckt feedback CAP VMID COMP CLK NBIAS PBIAS SIGN OUT VDD VSS
Bcurrent CAP VSS I = (1 - v(CLK) / v(VDD)) * ({sink} * v(COMP) / v(VDD) - {source} * (1 - v(COMP) / v(VDD)))
.ends
"""

BIAS_STAND_IN = """
.subckt bias IBIAS PBIAS VDD VSS
Rn IBIAS VSS 1meg
Rp PBIAS VDD 1meg
.ends
"""


def current_deck(synapse=("40n", "40n"), feedback=("120n", "120n")):
    cells = [CURRENT_SYNAPSE.format(source=synapse[0], sink=synapse[1]),
             FEEDBACK_STAND_IN.format(source=feedback[0], sink=feedback[1])]
    return with_cells(deck("synapse_current"), RESET_STAND_IN, LINE_STAND_IN, BIAS_STAND_IN, *cells)


def test_synapse_current_deck_states_its_step_and_extent():
    text = deck("synapse_current")
    assert "maximum step 50ns, one and a half periods of {tclk} from the low phase" in text
    assert ".tran 50n {1.5*tclk} 0 50n" in text
    assert "Xfeedback_source feedback_source_cap vmid low clk ibias pbias" in text
    assert "Xfeedback_sink feedback_sink_cap vmid high clk ibias pbias" in text


def test_synapse_current_reads_each_current(tmp_path):
    output = run(tmp_path, current_deck(("40n", "30n"), ("120n", "100n")))
    assert figure(output, "source_na") == pytest.approx(40, rel=1e-3)
    assert figure(output, "sink_na") == pytest.approx(30, rel=1e-3)
    assert figure(output, "feedback_source_na") == pytest.approx(120, rel=1e-3)
    assert figure(output, "feedback_sink_na") == pytest.approx(100, rel=1e-3)
    assert figure(output, "ratio_source") == pytest.approx(4 / 3, rel=1e-3)
    assert figure(output, "ratio_sink") == pytest.approx(1.2, rel=1e-3)


# a feedback of 146.8 nA puts the ratio at 1.09, one of 99.4 nA at 1.61
@pytest.mark.parametrize("feedback, source, sink", [
    (("146.8n", "99.4n"), 1.09, 1.61),
    (("99.4n", "146.8n"), 1.61, 1.09),
])
def test_synapse_ratio_just_outside_both_limits(tmp_path, feedback, source, sink):
    output = run(tmp_path, current_deck(feedback=feedback))
    assert figure(output, "ratio_source") == pytest.approx(source, abs=0.002)
    assert figure(output, "ratio_sink") == pytest.approx(sink, abs=0.002)


def test_synapse_current_without_a_feedback_source_fails(tmp_path):
    text = current_deck().replace("Vfeedback_sink_cap feedback_sink_cap 0", "Rfeedback_sink_cap feedback_sink_cap 0 1k\n*")
    output = run(tmp_path, text)
    assert not printed(output, "ratio_source") and not printed(output, "ratio_sink")


# MN1 alone against the synapse, with the kit's models

def library(*netlists):
    # the cells define the library's gates at default sizes with one text,
    # so a gate defined twice is kept once
    blocks = {}
    for netlist in netlists:
        for block in re.findall(r"^\.subckt .*?^\.ends.*?$", netlist, re.MULTILINE | re.DOTALL):
            name = block.split()[1]
            assert blocks.setdefault(name, block) == block, name
    return "\n".join(blocks.values()) + "\n"


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_sink_current_is_mn1_alone_at_the_bench_weight(tmp_path, corner):
    # the real synapse, weight line and weight hold sink at IW = 480 nA; the
    # source synapse and the feedback are stand-ins
    text = deck("synapse_current")
    text = replace_line(text, "Xsource ", "Isource 0 source_cap 40n")
    cells = library(Synapse().netlist(), WeightLine().netlist(), WeightHold().netlist(), synapse_control().netlist(),
                    reset_pulse().netlist(), Bias().netlist())
    feedback = FEEDBACK_STAND_IN.format(source="120n", sink="120n")
    output = run_with_models(tmp_path, corner, with_cells(text, cells, feedback), "synapse.sp")
    sink_na = figure(output, "sink_na")
    weight = figure(output, "weight_v")

    vmid = CORNERS[corner][2] / 2
    sink = DEFAULTS["sink"]
    alone = (f"MN1 alone at the bench weight\n"
             f"Vgate gate 0 {weight}\nVdrain drain 0 {vmid}\n"
             f"XMN1 drain gate 0 0 sky130_fd_pr__{sink['model']} w={sink['w']} l={sink['l']}\n"
             ".control\nop\nlet alone_na = -1e9 * i(vdrain)\nprint alone_na\n.endc\n.end\n")
    alone_na = figure(run_with_models(tmp_path, corner, alone, "alone.sp"), "alone_na")
    assert 30 < sink_na < 50
    assert sink_na == pytest.approx(alone_na, rel=0.03)
