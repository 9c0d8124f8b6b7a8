from pathlib import Path

from aarcell import render
from aarcell.templates import write_view

TEMPLATES = Path(__file__).parent / "templates"

SYNAPSES = 4

PORTS = ([f"IN{k}" for k in range(1, SYNAPSES + 1)] + [f"WSIGN{k}" for k in range(1, SYNAPSES + 1)]
         + [f"WSEL{k}" for k in range(1, SYNAPSES + 1)] + ["IW", "IBIAS", "CLK", "OUT", "VREF", "VMID", "VDD", "VSS"])


class Neuron:
    name = "neuron"

    def netlist(self):
        return render("neuron.sp.j2", [TEMPLATES], ports=PORTS, synapses=SYNAPSES)


def main(argv=None):
    write_view("python3 -m neuron.neuron", Neuron, argv)


if __name__ == "__main__":
    main()
