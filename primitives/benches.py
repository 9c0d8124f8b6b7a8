from pathlib import Path

from aarcell import render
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
}


def deck(name):
    template, name_of_cell = BENCHES[name]
    primitive = cell(name_of_cell)
    return render(template, [TEMPLATES], cell=name_of_cell, reference=REFERENCE,
                  ratios=primitive.ratios, rail=primitive.rail)


def main(argv=None):
    write_deck("python3 -m primitives.benches", BENCHES, deck, argv)


if __name__ == "__main__":
    main()
