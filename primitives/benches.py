from itertools import product
from pathlib import Path

from aarcell import render
from aarcell.logic import Latch, TransmissionGate
from aarcell.templates import write_deck
from primitives.cells import cell

TEMPLATES = Path(__file__).parent / "benches"

# 1 uA is the bias current of the neuron, which the mirrors of the library feed
REFERENCE = 1e-6

# mirror is the bench of the locked mirror_ratio_sigma row
BENCHES = {
    "mirror": ("mirror.sp.j2", "mirror_nfet_1_4"),
    "mirror_pfet": ("mirror.sp.j2", "mirror_pfet_1_1_1_1"),
    "mirror_lvt": ("mirror.sp.j2", "mirror_lvt_1_2"),
    "mirror_long": ("mirror.sp.j2", "mirror_long_1_1"),
    "leakage_inverter": ("leakage.sp.j2", "logic_inverter"),
    "leakage_nand2": ("leakage.sp.j2", "logic_nand2"),
    "leakage_nor2": ("leakage.sp.j2", "logic_nor2"),
    "leakage_tgate": ("leakage.sp.j2", "logic_tgate"),
    "leakage_latch": ("leakage.sp.j2", "logic_latch"),
}

INPUTS = {"A", "B", "D", "EN"}


def leakage_states(gate):
    inputs = [port for port in gate.ports if port in INPUTS]
    states = []
    for levels in product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, levels))
        if isinstance(gate, TransmissionGate):
            # a closed switch with its ends apart conducts, it does not leak
            if levels["EN"] and levels["A"] != levels["B"]:
                continue
            levels["ENB"] = 1 - levels["EN"]
        if isinstance(gate, Latch) and not levels["EN"]:
            states += [{"levels": levels, "held": {"Q": held, "QB": 1 - held}} for held in (0, 1)]
        else:
            states.append({"levels": levels, "held": {}})
    for index, state in enumerate(states, 1):
        nets = {"VDD": f"vdd{index}", "VSS": "vss"}
        state["nets"] = [nets.get(port, f"{port.lower()}{index}") for port in gate.ports]
    return states


def deck(name):
    template, name_of_cell = BENCHES[name]
    primitive = cell(name_of_cell)
    if template == "leakage.sp.j2":
        return render(template, [TEMPLATES], cell=name_of_cell, states=leakage_states(primitive))
    return render(template, [TEMPLATES], cell=name_of_cell, reference=REFERENCE,
                  ratios=primitive.ratios, rail=primitive.rail)


def main(argv=None):
    write_deck("python3 -m primitives.benches", BENCHES, deck, argv)


if __name__ == "__main__":
    main()
