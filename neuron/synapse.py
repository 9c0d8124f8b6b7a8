from pathlib import Path

from aarcell import render
from aarcell.rules import check_cap_mosfet, check_mosfet, merge_sizes
from aarcell.templates import write_view

TEMPLATES = Path(__file__).parent / "templates"

PORTS = ["IN", "WSIGN", "SEL", "LINE", "CLK", "CLKD", "CAP", "VMID", "VDD", "VSS"]

# MN1 and its copy carry 40 nA at the weight of IW = 400 nA. With CAP 0.54 V
# above VMID at ss_hot the 2/4 pfet mirror lost 1.1 % of the source current,
# 4/2 lost 1.8 %. An 8/4 mirror lost 0.9 %, but at 4 nA its gate capacitance
# still settled in the high phase after a write, 1.3 % at ff_hot.
DEFAULTS = {
    "sink": {"model": "nfet_01v8", "w": 0.42, "l": 18.0},
    "mirror": {"model": "pfet_01v8", "w": 2.0, "l": 4.0},
    "sink_switch": {"model": "nfet_01v8", "w": 0.42, "l": 0.5},
    "source_switch": {"model": "pfet_01v8", "w": 0.42, "l": 0.5},
}


class Synapse:
    name = "synapse"

    def __init__(self, **sizes):
        self.sizes = merge_sizes("synapse", DEFAULTS, sizes)
        for key, size in self.sizes.items():
            check = check_cap_mosfet if key in ("sink_switch", "source_switch") else check_mosfet
            check(key, size["model"], size["w"], size["l"])

    def netlist(self):
        return render("synapse.sp.j2", [TEMPLATES], **self.sizes)


def main(argv=None):
    write_view("python3 -m neuron.synapse", Synapse, argv)


if __name__ == "__main__":
    main()
