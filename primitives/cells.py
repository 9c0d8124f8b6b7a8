from pathlib import Path

from aarcell.logic import Inverter, Latch, Nand2, Nor2, TransmissionGate
from aarcell.mirror import Mirror

# the 1:4 nfet mirror is the one that the locked mirror_ratio_sigma row describes
CELLS = {
    "mirror_nfet_1_4": (Mirror, dict(device="nfet_01v8", w=1.0, l=20.0, fingers=1, ratios=[1, 4])),
    "mirror_pfet_1_1_1_1": (Mirror, dict(device="pfet_01v8", w=2.0, l=1.0, fingers=1, ratios=[1, 1, 1, 1])),
    "mirror_lvt_1_2": (Mirror, dict(device="nfet_01v8_lvt", w=1.0, l=1.0, fingers=2, ratios=[1, 2])),
    "mirror_long_1_1": (Mirror, dict(device="nfet_01v8", w=0.42, l=18.0, fingers=1, ratios=[1, 1])),
    "logic_inverter": (Inverter, {}),
    "logic_nand2": (Nand2, {}),
    "logic_nor2": (Nor2, {}),
    "logic_tgate": (TransmissionGate, {}),
    "logic_latch": (Latch, {}),
}


def cell(name):
    kind, parameters = CELLS[name]
    return kind(name=name, **parameters)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m primitives.cells")
    parser.add_argument("name", choices=sorted(CELLS))
    parser.add_argument("view", choices=["netlist", "layout"])
    parser.add_argument("output")
    parser.add_argument("--folder", help="Magic run folder for the layout")
    args = parser.parse_args(argv)
    primitive = cell(args.name)
    if args.view == "netlist":
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(primitive.netlist())
    else:
        primitive.build(args.folder or Path("build/magic") / args.name, args.output)


if __name__ == "__main__":
    main()
