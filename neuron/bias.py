from pathlib import Path

from aarcell import render
from aarcell.rules import check_count, check_mosfet, merge_sizes
from aarcell.templates import write_view

TEMPLATES = Path(__file__).parent / "templates"

PORTS = ["IBIAS", "PBIAS", "VDD", "VSS"]

# IBIAS of 1 uA spreads over 25 nfet units, so a unit carries 40 nA and three
# units give the 120 nA of the feedback source, here for its pfet reference
DEFAULTS = {
    "nfet_unit": {"model": "nfet_01v8", "w": 1.0, "l": 2.0},
    "pfet_unit": {"model": "pfet_01v8", "w": 1.0, "l": 2.0},
    "diode_units": 25,
    "reference_units": 3,
}


class Bias:
    name = "bias"

    def __init__(self, **sizes):
        self.sizes = merge_sizes("bias", DEFAULTS, sizes)
        for key in ("nfet_unit", "pfet_unit"):
            size = self.sizes[key]
            check_mosfet(key, size["model"], size["w"], size["l"])
        for key in ("diode_units", "reference_units"):
            check_count(f"bias.{key}", self.sizes[key])

    def netlist(self):
        return render("bias.sp.j2", [TEMPLATES], **self.sizes)


def main(argv=None):
    write_view("python3 -m neuron.bias", Bias, argv)


if __name__ == "__main__":
    main()
