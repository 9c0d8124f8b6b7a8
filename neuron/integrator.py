from pathlib import Path

from aarcell import render
from aarcell.rules import (MOSFETS, ParameterError, check_cap_mosfet, check_count, check_mim, check_mosfet,
                           junctions, merge_sizes, snap)
from aarcell.templates import write_view

TEMPLATES = Path(__file__).parent / "templates"

PORTS = ["CAP", "VREF", "RST", "RSTB", "VDD", "VSS"]

# At 1.62 V and -40 C a standard nfet near VDD/2 has a body-effect threshold
# close to its gate drive and the pfet is off, so the n half is low-threshold
# (finding D16). Behind the 1 kOhm of the chip reference alone VREF rose as the
# switch opened and pushed more than half of the n half's channel charge onto
# CAP, so gate capacitors hold VREF and the charge splits evenly.
# The n+ drains of the n half and its dummy leak out of CAP at 125 C, and an
# always-off pfet with both sides on CAP returns it through its p+ junctions,
# as leak_p does on W in weight_hold. A p+ junction leaks about three
# quarters of an n+ junction of the same width, so the p+ diffusion on CAP is
# the larger. Balancing with a wider p half instead would load RST and RSTB.
# Two plates of the weight capacitor's 22.2 um make 2 pF, and the one plate
# length sets every plate.
DEFAULTS = {
    "reset_n": {"model": "nfet_01v8_lvt", "w": 10.0, "l": 0.5},
    "reset_p": {"model": "pfet_01v8", "w": 4.0, "l": 0.5},
    "balance": {"model": "pfet_01v8", "w": 9.5, "l": 0.5},
    "reference": {"model": "nfet_01v8_lvt", "w": 5.0, "l": 5.0},
    "reference_units": 6,
    "capacitor": {"model": "cap_mim_m3_1", "w": 22.2, "l": 22.2},
    "plates": 2,
}

MIN_PLATES = 2
HALF_UNITS = 2


class Integrator:
    name = "integrator"

    def __init__(self, **sizes):
        self.sizes = merge_sizes("integrator", DEFAULTS, sizes)
        capacitor = self.sizes["capacitor"]
        check_mim("capacitor", capacitor["model"], capacitor["w"], capacitor["l"])
        check_count("integrator.plates", self.sizes["plates"], MIN_PLATES, "plates")
        check_count("integrator.reference_units", self.sizes["reference_units"], 1, "devices")

        reference = self.sizes["reference"]
        check_mosfet("reference", reference["model"], reference["w"], reference["l"])
        self.check_polarity("reference", "n")

        # Each half is two equal devices, and its dummy a third one with
        # source and drain on CAP and its gate on the opposite phase, so the
        # dummy takes back the half of the channel and overlap charge that its
        # own half leaves on CAP, in whichever bin of the kit's models the
        # device falls.
        for half, unit in (("reset_n", "unit_n"), ("reset_p", "unit_p")):
            size = self.sizes[half]
            check_cap_mosfet(half, size["model"], size["w"], size["l"])
            width = size["w"] / HALF_UNITS
            if snap(width) != round(width, 6):
                raise ParameterError(f"{half}.w: {size['w']} um does not split into {HALF_UNITS} devices "
                                     "on the 5 nm grid")
            self.sizes[unit] = dict(size, w=snap(width))
            check_cap_mosfet(unit, size["model"], self.sizes[unit]["w"], size["l"])
        self.check_polarity("reset_n", "n")
        self.check_polarity("reset_p", "p")

        balance = self.sizes["balance"]
        check_cap_mosfet("balance", balance["model"], balance["w"], balance["l"])
        self.check_polarity("balance", "p")
        self.check_diffusion()

    def check_polarity(self, key, polarity):
        model = self.sizes[key]["model"]
        if MOSFETS[model]["polarity"] != polarity:
            raise ParameterError(f"{key}.model: give an {polarity} device, got {model}")

    def diffusion_on_cap(self):
        # each device of a half has one side on CAP, a dummy and the balance
        # pfet both sides
        sides = {"unit_n": HALF_UNITS + 2, "unit_p": HALF_UNITS + 2, "balance": 2}
        area = {"n": 0.0, "p": 0.0}
        for key, count in sides.items():
            size = self.sizes[key]
            area[MOSFETS[size["model"]]["polarity"]] += count * junctions(key, size["w"])["ad"]
        return area

    def check_diffusion(self):
        area = self.diffusion_on_cap()
        if round(area["p"], 6) < round(area["n"], 6):
            raise ParameterError(f"integrator: {area['p']:.4g} um2 of p+ diffusion on CAP is less than the "
                                 f"{area['n']:.4g} um2 of n+ diffusion, and CAP would droop at 125 C")

    def netlist(self):
        return render("integrator.sp.j2", [TEMPLATES], half_units=HALF_UNITS, **self.sizes)


def main(argv=None):
    write_view("python3 -m neuron.integrator", Integrator, argv)


if __name__ == "__main__":
    main()
