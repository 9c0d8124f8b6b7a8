from pathlib import Path

from aarcell import render
from aarcell.rules import ParameterError, check_mosfet
from aarcell.templates import write_view
from neuron.synapse import DEFAULTS as SYNAPSE

TEMPLATES = Path(__file__).parent / "templates"

PORTS = ["IW", "VSS"]

# ten devices of MN1's size, so IW of 400 nA writes the weight of 40 nA
DEFAULTS = {
    "diode": dict(SYNAPSE["sink"]),
    "units": 10,
}


class WeightLine:
    name = "weight_line"

    def __init__(self, **sizes):
        unknown = set(sizes) - set(DEFAULTS)
        if unknown:
            raise ParameterError(f"weight_line: unknown parameter {sorted(unknown)[0]!r}")
        self.sizes = {"diode": dict(DEFAULTS["diode"], **sizes.get("diode", {})),
                      "units": sizes.get("units", DEFAULTS["units"])}
        diode = self.sizes["diode"]
        check_mosfet("diode", diode["model"], diode["w"], diode["l"])
        if not isinstance(self.sizes["units"], int) or self.sizes["units"] < 1:
            raise ParameterError(f"weight_line.units: give a whole number of units, got {self.sizes['units']!r}")

    def netlist(self):
        return render("weight_line.sp.j2", [TEMPLATES], **self.sizes)


def main(argv=None):
    write_view("python3 -m neuron.weight_line", WeightLine, argv)


if __name__ == "__main__":
    main()
