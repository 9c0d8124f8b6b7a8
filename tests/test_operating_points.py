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
from neuron.reset_pulse import reset_pulse
from neuron.synapse_control import synapse_control
from neuron.weight_hold import WeightHold

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]

# every cell of the neuron with an instance that puts it at a plain operating
# point: clock low, weights selected, IBIAS and IW at full scale
CELLS = {
    "weight_hold": (lambda: WeightHold().netlist(), "Xweight_hold line w sel vmid vdd vss weight_hold"),
    "reset_pulse": (lambda: reset_pulse().netlist(), "Xreset_pulse clk rst rstb clkd vdd vss reset_pulse"),
    "synapse_control": (lambda: synapse_control().netlist(),
                        "Xsynapse_control in wsign clk clkd pup_ pup pdn pdn_ vdd vss synapse_control"),
    "bias": (lambda: Bias().netlist(), "Xbias ibias pbias vdd vss bias"),
    "integrator": (lambda: Integrator().netlist(), "Xintegrator cap vmid rst rstb vdd vss integrator"),
    "comparator": (lambda: Comparator().netlist(), "Xcomparator comp_input vmid ibias comp vdd vss comparator"),
    "feedback": (lambda: Feedback().netlist(), "Xfeedback sign cap vmid comp clk ibias pbias out vdd vss feedback"),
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
Iline vdd line 400n
Rline line 0 2.5Meg
"""


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    library = Path(root) / "sky130A/libs.tech/combined/continuous/sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"{library} is missing")
    return library


def operating_point(tmp_path, process, cells, instances):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    probes = " ".join(f"v({line.split()[1]})" for line in instances)
    text = (f"operating point of every cell at {process}\n"
            f".lib {models()} {process}\n.temp 27\n{cells}\n{SOURCES}\n" + "\n".join(instances) +
            f"\n.op\n.control\nset num_threads=1\nrun\nprint {probes}\n.endc\n.end\n")
    path = tmp_path / f"op_{process}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def problems(output, instances):
    # batch ngspice lists the model parameters after an operating point, and
    # unused ones read "<<NAN, error = 7>>", so only message lines count
    found = [line for line in output.splitlines()
             if re.match(r"\s*(fatal|error)\b", line, re.IGNORECASE) or "aborted" in line]
    for line in instances:
        net = line.split()[1]
        if not re.search(rf"^v\({net}\)\s*=\s*\S+", output, re.MULTILINE):
            found.append(f"no operating point for v({net})")
    return found


@pytest.mark.parametrize("process", PROCESSES)
def test_every_cell_has_an_operating_point(tmp_path, process):
    cells = "\n".join(netlist() for netlist, _ in CELLS.values())
    instances = [instance for _, instance in CELLS.values()]
    output = operating_point(tmp_path, process, cells, instances)
    assert not problems(output, instances), output[-3000:]


# the kit's ss model of a 0.42 um nfet has a negative Pclm from L = 19 um, so
# 18 um runs and 19 um must be found
@pytest.mark.parametrize("length, fatal", [(18, False), (19, True)])
def test_a_fatal_model_message_is_found(tmp_path, length, fatal):
    cell = (f".subckt long D G VSS\nXN D G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={length}\n.ends long\n")
    instances = ["Xlong vdd line vss long"]
    output = operating_point(tmp_path, "ss", cell, instances)
    assert bool(problems(output, instances)) == fatal, output[-3000:]


def test_a_missing_operating_point_is_found():
    instances = ["Xbias ibias pbias vdd vss bias"]
    assert problems("v(ibias) = 5.1e-01\n", instances) == []
    assert problems("", instances) == ["no operating point for v(ibias)"]
    assert problems("v(ibias) = 5.1e-01\nError: no such vector\n", instances)
