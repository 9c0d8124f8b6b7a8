from pathlib import Path

from aarcell import render
from aarcell.rules import ParameterError, check_count, check_logic_mosfet, check_mosfet, merge_sizes
from aarcell.templates import write_view
from neuron.bias import DEFAULTS as BIAS

TEMPLATES = Path(__file__).parent / "templates"

PORTS = ["CAP", "VMID", "NBIAS", "COMP", "VDD", "VSS"]

# The second stage compares FIRST with MIRROR, so the trip point is where
# the first stage balances at every corner and needs no replica of the load.
# The shunt diodes lower the first stage's gain to about 27, which shortens
# the time FIRST takes to leave the side where the last input held it.
#
# The tails are counts of a unit ten times the bias cell's, at its current
# density. Ten bias units on NBIAS feed a pfet diode of one wide unit, and
# one wide pfet unit feeds an nfet diode of one wide unit, so each wide unit
# carries about 400 nA. The kit's models are binned by W, so no wide device
# mirrors a narrow diode (finding D26).
DEFAULTS = {
    "input": {"model": "nfet_01v8", "w": 50.0, "l": 2.0},
    "load": {"model": "pfet_01v8_lvt", "w": 10.0, "l": 8.0},
    "shunt": {"model": "pfet_01v8_lvt", "w": 1.0, "l": 8.0},
    "second_input": {"model": "pfet_01v8_lvt", "w": 4.0, "l": 1.0},
    "second_load": {"model": "nfet_01v8", "w": 2.0, "l": 2.0},
    "first_inverter_n": {"model": "nfet_01v8", "w": 0.42, "l": 1.0},
    "first_inverter_p": {"model": "pfet_01v8", "w": 0.42, "l": 1.0},
    "output_inverter_n": {"model": "nfet_01v8", "w": 0.42, "l": 0.35},
    "output_inverter_p": {"model": "pfet_01v8", "w": 0.42, "l": 0.5},
    "nfet_unit": {"model": "nfet_01v8", "w": 10.0, "l": 2.0},
    "pfet_unit": {"model": "pfet_01v8", "w": 10.0, "l": 2.0},
    "reference_units": 10,
    "second_diode_units": 1,
    "first_feed_units": 1,
    "first_diode_units": 1,
    "tail_units": 15,
    "second_tail_units": 7,
}

INVERTERS = ("first_inverter_n", "first_inverter_p", "output_inverter_n", "output_inverter_p")
COUNTS = ("reference_units", "second_diode_units", "first_feed_units", "first_diode_units", "tail_units",
          "second_tail_units")


class Comparator:
    name = "comparator"

    def __init__(self, **sizes):
        self.sizes = merge_sizes("comparator", DEFAULTS, sizes)
        for key, size in self.sizes.items():
            if key in COUNTS:
                check_count(f"comparator.{key}", size)
                continue
            model = DEFAULTS[key]["model"]
            if size["model"] != model:
                raise ParameterError(f"comparator.{key}.model: {size['model']!r} is not {model}")
            check = check_logic_mosfet if key in INVERTERS else check_mosfet
            check(f"comparator.{key}", size["model"], size["w"], size["l"])

    def netlist(self):
        # the reference units are the bias cell's, so the wide units' current
        # is a count of its 40 nA
        return render("comparator.sp.j2", [TEMPLATES], bias_unit=BIAS["nfet_unit"], **self.sizes)


def main(argv=None):
    write_view("python3 -m neuron.comparator", Comparator, argv)


if __name__ == "__main__":
    main()
