import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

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

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]

# every cell of the neuron with an instance that puts it at a plain operating
# point: clock low, weights selected, IBIAS and IW at full scale
CELLS = {
    "weight_hold": (lambda: WeightHold().netlist(), "Xweight_hold line w sel vmid vdd vss weight_hold", "w"),
    "reset_pulse": (lambda: reset_pulse().netlist(), "Xreset_pulse clk rst rstb clkd vdd vss reset_pulse", "rstb"),
    "synapse_control": (lambda: synapse_control().netlist(),
                        "Xsynapse_control in wsign clk clkd pup_ pup pdn pdn_ vdd vss synapse_control", "pup_"),
    "bias": (lambda: Bias().netlist(), "Xbias ibias pbias vdd vss bias", "pbias"),
    "integrator": (lambda: Integrator().netlist(), "Xintegrator cap vmid rst rstb vdd vss integrator", "cap"),
    "comparator": (lambda: Comparator().netlist(),
                   "Xcomparator comp_input vmid ibias comp vdd vss comparator", "comp"),
    "feedback": (lambda: Feedback().netlist(),
                 "Xfeedback cap vmid comp clk ibias pbias sign out vdd vss feedback", "sign"),
    "synapse": (lambda: Synapse().netlist(),
                "Xsynapse in wsign sel line clk clkd cap vmid vdd vss synapse", "xsynapse.w"),
    "weight_line": (lambda: WeightLine().netlist(), "Xweight_line line vss weight_line", "line"),
    "neuron": (lambda: Neuron().netlist(),
               "Ineuron_line vdd neuron_line 480n\nIneuron_bias vdd neuron_bias 1u\n"
               "Xneuron in in in in wsign wsign wsign wsign sel sel sel sel neuron_line neuron_bias clk neuron_out "
               "vmid vmid vdd vss neuron", "xneuron.sign"),
}

SOURCES = """
Vdd vdd 0 1.8
Vss vss 0 0
Vreference reference 0 0.9
Rmid reference vmid 1k
Vclk clk 0 0
Vin in 0 1.8
Vwsign wsign 0 0
Vsel sel 0 1.8
Vcomparator comp_input 0 0.95
Ibias vdd ibias 1u
Iline vdd line 480n
"""


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    library = Path(root) / "sky130A/libs.tech/combined/continuous/sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"{library} is missing")
    return library


def operating_point(tmp_path, process, cells, instances, probes):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    printed = " ".join(f"v({net})" for net in probes)
    text = (f"operating point of every cell at {process}\n"
            f".lib {models()} {process}\n.temp 27\n{cells}\n{SOURCES}\n" + "\n".join(instances) +
            f"\n.op\n.control\nset num_threads=1\nrun\nprint {printed}\n.endc\n.end\n")
    path = tmp_path / f"op_{process}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def problems(output, probes):
    # batch ngspice lists the model parameters after an operating point, and
    # unused ones read "<<NAN, error = 7>>", so only message lines count
    found = [line for line in output.splitlines()
             if re.match(r"\s*(fatal|error)\b", line, re.IGNORECASE) or "aborted" in line]
    for net in probes:
        if not re.search(rf"^v\({net}\)\s*=\s*\S+", output, re.MULTILINE):
            found.append(f"no operating point for v({net})")
    return found


@pytest.mark.parametrize("process", PROCESSES)
def test_every_cell_has_an_operating_point(tmp_path, process):
    cells = "\n".join(netlist() for netlist, _, _ in CELLS.values())
    instances = [instance for _, instance, _ in CELLS.values()]
    probes = [probe for _, _, probe in CELLS.values()]
    output = operating_point(tmp_path, process, cells, instances, probes)
    assert not problems(output, probes), output[-3000:]


# the kit's ss model of a 0.42 um nfet has a negative Pclm from L = 19 um, so
# 18 um runs and 19 um must be found
@pytest.mark.parametrize("length, fatal", [(18, False), (19, True)])
def test_a_fatal_model_message_is_found(tmp_path, length, fatal):
    cell = (f".subckt long D G VSS\nXN D G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={length}\n.ends long\n")
    output = operating_point(tmp_path, "ss", cell, ["Xlong vdd line vss long"], ["line"])
    assert bool(problems(output, ["line"])) == fatal, output[-3000:]


# the lvt devices have no such Pclm region: at 0.42/20 both run at ss, and
# past 20.2 um, where every bin of the combined models ends, none does
@pytest.mark.parametrize("model", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("length, fatal", [(20, False), (21, True)])
def test_a_long_narrow_lvt_device_runs_at_ss(tmp_path, model, length, fatal):
    cell = (f".subckt long D G VDD VSS\nXM D G {'VSS VSS' if model.startswith('n') else 'VDD VDD'} "
            f"sky130_fd_pr__{model} w=0.42 l={length}\n.ends long\n")
    output = operating_point(tmp_path, "ss", cell, ["Xlong line line vdd vss long", "Rload line vmid 1meg"],
                             ["line"])
    assert bool(problems(output, ["line"])) == fatal, output[-3000:]


def test_a_missing_operating_point_is_found():
    assert problems("v(ibias) = 5.1e-01\n", ["ibias"]) == []
    assert problems("", ["ibias"]) == ["no operating point for v(ibias)"]
    assert problems("v(ibias) = 5.1e-01\nError: no such vector\n", ["ibias"])


# the ff model of pfet_01v8_lvt has a negative Pclm at the edge of its
# 0.55 um bin from 0.85 um long, the gap that aarcell.rules refuses
@pytest.mark.parametrize("width, length, fatal", [(0.55, 1.0, True), (0.555, 1.0, False), (0.55, 0.8, False)])
def test_the_width_gap_of_the_lvt_pfet_stops_the_ff_model(tmp_path, width, length, fatal):
    cell = (f".subckt gap D G VDD\nXM D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w={width} l={length}\n.ends gap\n")
    output = operating_point(tmp_path, "ff", cell, ["Xgap line line vdd gap", "Rload line vss 1meg"], ["line"])
    assert bool(problems(output, ["line"])) == fatal, output[-3000:]
