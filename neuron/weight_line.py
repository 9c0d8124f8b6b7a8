from pathlib import Path

from aarcell import render
from aarcell.rules import check_count, check_mosfet, merge_sizes
from aarcell.templates import write_view
from neuron.synapse import DEFAULTS as SYNAPSE

TEMPLATES = Path(__file__).parent / "templates"

PORTS = ["IW", "VSS"]

# twelve devices of MN1's size, so IW of 480 nA writes the weight of 40 nA
DEFAULTS = {
    "diode": dict(SYNAPSE["sink"]),
    "units": 12,
}


class WeightLine:
    name = "weight_line"

    def __init__(self, **sizes):
        self.sizes = merge_sizes("weight_line", DEFAULTS, sizes)
        diode = self.sizes["diode"]
        check_mosfet("diode", diode["model"], diode["w"], diode["l"])
        check_count("weight_line.units", self.sizes["units"])

    def netlist(self):
        return render("weight_line.sp.j2", [TEMPLATES], **self.sizes)


def main(argv=None):
    write_view("python3 -m neuron.weight_line", WeightLine, argv)


if __name__ == "__main__":
    main()
