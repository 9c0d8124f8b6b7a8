# aarcell-library

aarcell is a Python library of parameterised SKY130 analog layout primitives. It has guard rings, current mirrors and the logic gates inverter, nand2, nor2, transmission gate and latch, and the device rows and tracks that the cells' generators place with. The matched pair and the MIM capacitor array are the next primitives and are not built yet. Each primitive renders its SPICE subcircuit from a Jinja2 template and writes its layout as a Magic Tcl script, with devices from Magic's SKY130 generators and rings, wires, vias and port labels painted by the library.

A primitive is built from Python in a few lines. This one is a mirror of nfet_01v8 units of 1.0/2.0 um with one reference unit and four output units, which writes its netlist and its layout:

```python
from pathlib import Path

from aarcell.mirror import Mirror

mirror = Mirror(device="nfet_01v8", w=1.0, l=2.0, ratios=[1, 4], name="mirror_1_4")
Path("mirror_1_4.spice").write_text(mirror.netlist())
mirror.build("magic/mirror_1_4", "mirror_1_4.gds")
```

The build runs Magic in the given folder and needs `PDK_ROOT` to hold sky130A.

The library is proven on the clocked charge-and-discharge neuron, which integrates the charge of four synapse current sources on a capacitor while the clock is high and removes it with a fixed feedback current while the clock is low. Inputs and output are time-encoded edges. The signed-off cells are `weight_hold`, the weight switch and 1 pF weight capacitor of one synapse, `reset_pulse`, the one-shot that resets the integration capacitor after each rising clock edge, and `synapse_control`, which turns one synapse's current on for its input window. The other cells of the neuron, the synapse, the weight line, the bias, the integrator, the comparator and the feedback, are designed in schematic and hold their rows there until they are laid out. The whole neuron, `neuron`, is assembled from these cells in schematic. The offset, full-scale, supply and droop rows of the specification are measured on it, together with the project's rows for the reset residue, each synapse alone, two chained neurons and the swing of the integration capacitor. Four current mirrors and the five logic gates (inverter, nand2, nor2, transmission gate and latch) are signed off as library instances. The datasheet is doc/neuron.rst and the findings of the design review with what covers each are in doc/design_review.rst.

## Commands

| command | what it does |
|---|---|
| `make` | renders every netlist and bench and builds every layout into build/ |
| `make signoff` | builds everything from source and signs it off with `signoff run` on each configuration in signoff/ |
| `make rings` | builds every layout and runs the guard-ring and dummy check on each |
| `make test` | runs the guard-ring and dummy check, then the tests on two workers (`TEST_WORKERS`) |

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. While parts of the neuron are still missing, a run ends in `SIGNOFF OPEN` and signoff/pending lists what is not met or not built yet.

## Tools

| tool | use |
|---|---|
| Python 3.11 or later (.ci/run reads pyproject.toml with tomllib) with Jinja2, NumPy, pytest, pytest-xdist and the klayout module | generators, templates and tests (pyproject.toml) |
| ngspice | benches |
| Magic | layout generation, extraction |
| netgen | LVS |
| SKY130 PDK under `PDK_ROOT` (sky130A) | devices, rules and models |
| `signoff` | sign-off of DRC, LVS, extraction, the specification rows and the planted faults |

signoff does not judge guard rings or dummies. The project's own check, `python3 -m aarcell.ring_check`, does (Library, section Guard-ring and dummy check).

`.ci/run` installs the Python packages and checks that the tools are present, then runs `make test` and `make signoff` and prints signoff/pending. Every package named in pyproject.toml is served by the package index, so none is replaced by another.

## Layout

| path | content |
|---|---|
| aarcell/ | Tcl writer, device rules, Jinja2 environment, templates and library primitives |
| neuron/ | one generator module per neuron cell, its templates and benches |
| primitives/ | the library instances that signoff/primitives.toml signs off, and their ratio and leakage benches |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, cases/ for inputs the project writes, faults/ for planted-fault patches |
| doc/ | datasheet and design review table |
