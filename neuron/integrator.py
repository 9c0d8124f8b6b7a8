from pathlib import Path

from aarcell import render
from aarcell.rules import ParameterError, check_cap_mosfet, check_count, check_mim, merge_sizes, snap
from aarcell.templates import write_view

TEMPLATES = Path(__file__).parent / "templates"

PORTS = ["CAP", "VREF", "RST", "RSTB", "VDD", "VSS"]

# two plates of the weight capacitor's 22.2 um make 2 pF, and the one plate
# length sets every plate
DEFAULTS = {
    "reset_n": {"model": "nfet_01v8", "w": 6.0, "l": 0.5},
    "reset_p": {"model": "pfet_01v8", "w": 6.0, "l": 0.5},
    "capacitor": {"model": "cap_mim_m3_1", "w": 22.2, "l": 22.2},
    "plates": 2,
}

MIN_PLATES = 2


class Integrator:
    name = "integrator"

    def __init__(self, **sizes):
        self.sizes = merge_sizes("integrator", DEFAULTS, sizes)
        capacitor = self.sizes["capacitor"]
        check_mim("capacitor", capacitor["model"], capacitor["w"], capacitor["l"])
        plates = self.sizes["plates"]
        check_count("integrator.plates", plates, MIN_PLATES, "plates")
        n, p = self.sizes["reset_n"], self.sizes["reset_p"]
        if (n["w"], n["l"]) != (p["w"], p["l"]):
            raise ParameterError(f"integrator: the reset halves differ, n {n['w']}/{n['l']} against "
                                 f"p {p['w']}/{p['l']}, so their channel charges would not cancel")

        # A dummy of half the width, source and drain on CAP and its gate on
        # the opposite phase, takes back the channel and overlap charge that
        # each half leaves on CAP as it opens.
        for half, dummy in (("reset_n", "dummy_n"), ("reset_p", "dummy_p")):
            size = self.sizes[half]
            self.sizes[dummy] = dict(size, w=snap(size["w"] / 2))
        for key in ("reset_n", "reset_p", "dummy_n", "dummy_p"):
            size = self.sizes[key]
            check_cap_mosfet(key, size["model"], size["w"], size["l"])

    def netlist(self):
        return render("integrator.sp.j2", [TEMPLATES], **self.sizes)


def main(argv=None):
    write_view("python3 -m neuron.integrator", Integrator, argv)


if __name__ == "__main__":
    main()
