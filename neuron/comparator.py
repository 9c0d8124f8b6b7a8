from pathlib import Path

from aarcell import render
from aarcell.rules import ParameterError, check_logic_mosfet, check_mosfet, merge_sizes
from aarcell.templates import write_view

TEMPLATES = Path(__file__).parent / "templates"

PORTS = ["CAP", "VMID", "NBIAS", "COMP", "VDD", "VSS"]

# NBIAS is the bias cell's diode of nfet units of W 1 L 2 at 40 nA each. A
# single wide device on it carries 10 to 50 % more per um than a unit, so the
# 90 um tail takes 3.9 to 4.8 uA and the 50 um sink 2.5 to 3.0 uA. The gain
# pfet is short to keep the first stage output light, and its width sets
# the systematic offset, +0.31 mV at ss_hot to -0.21 mV at ff_cold.
DEFAULTS = {
    "input": {"model": "nfet_01v8_lvt", "w": 50.0, "l": 2.0},
    "tail": {"model": "nfet_01v8", "w": 90.0, "l": 2.0},
    "load": {"model": "pfet_01v8", "w": 13.0, "l": 3.5},
    "gain": {"model": "pfet_01v8", "w": 1.0, "l": 0.7},
    "sink": {"model": "nfet_01v8", "w": 50.0, "l": 2.0},
    "first_inverter_n": {"model": "nfet_01v8", "w": 0.42, "l": 1.0},
    "first_inverter_p": {"model": "pfet_01v8", "w": 0.42, "l": 1.0},
    "output_inverter_n": {"model": "nfet_01v8", "w": 0.42, "l": 0.35},
    "output_inverter_p": {"model": "pfet_01v8", "w": 0.42, "l": 0.5},
    "decoupling": {"model": "nfet_01v8", "w": 20.0, "l": 20.0},
}

# Without the decoupling of NBIAS the comparator rings at its trip point: the
# second stage's edges couple through the drain capacitance of the sink into
# NBIAS, and the tail current that follows drives the next swing.
DECOUPLING_UNITS = 4

INVERTERS = ("first_inverter_n", "first_inverter_p", "output_inverter_n", "output_inverter_p")

# the tail and sink share NBIAS with the bias diode, so they keep its length
BIAS_L = 2.0


class Comparator:
    name = "comparator"

    def __init__(self, **sizes):
        self.sizes = merge_sizes("comparator", DEFAULTS, sizes)
        for key, size in self.sizes.items():
            model = DEFAULTS[key]["model"]
            if size["model"] != model:
                raise ParameterError(f"comparator.{key}.model: {size['model']!r} is not {model}")
            check = check_logic_mosfet if key in INVERTERS else check_mosfet
            check(f"comparator.{key}", size["model"], size["w"], size["l"])
        for key in ("tail", "sink"):
            if self.sizes[key]["l"] != BIAS_L:
                raise ParameterError(f"comparator.{key}.l: {self.sizes[key]['l']} um, the bias diode is {BIAS_L} um long")

    def netlist(self):
        return render("comparator.sp.j2", [TEMPLATES], decoupling_units=DECOUPLING_UNITS, **self.sizes)


def main(argv=None):
    write_view("python3 -m neuron.comparator", Comparator, argv)


if __name__ == "__main__":
    main()
