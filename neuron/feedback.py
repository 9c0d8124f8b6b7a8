from math import sqrt
from pathlib import Path

from aarcell import render
from aarcell.logic import Inverter, Latch, Nand2, Nor2, agreement
from aarcell.rules import MIM, ParameterError, check_cap_mosfet, check_count, check_mim, check_mosfet, merge_sizes, snap
from aarcell.templates import write_view
from neuron.bias import DEFAULTS as BIAS

TEMPLATES = Path(__file__).parent / "templates"

PORTS = ["CAP", "VMID", "COMP", "CLK", "NBIAS", "PBIAS", "SIGN", "OUT", "VDD", "VSS"]

# cap_mim_m3_1 at the typical corner, 2 fF/um2 over each side grown by 0.15 um
MIM_DENSITY = 2e-15
MIM_GROWTH = 0.15
STEP_SWING = 1.8

DEFAULTS = {
    "source_unit": dict(BIAS["pfet_unit"]),
    "sink_unit": dict(BIAS["nfet_unit"]),
    "source_units": BIAS["reference_units"],
    "sink_units": BIAS["reference_units"],
    "switch_p": {"model": "pfet_01v8", "w": 0.42, "l": 0.5},
    "switch_n": {"model": "nfet_01v8", "w": 0.42, "l": 0.5},
    # Ifb times 75 ns, the middle of the comparator's ramp delays of 58 to
    # 92 ns over the corners and crossing points
    "step_charge": 9.0e-15,
}

INVERTER = Inverter()
NAND = Nand2()
NOR = Nor2()
LATCH = Latch()
SETTLE_STAGES = 3


def control():
    instances = [
        ("clock_inverter", INVERTER, {"A": "CLK", "Y": "CLKB"}),

        # sign latch, transparent while CLK is high
        ("sign_latch", LATCH, {"D": "COMP", "EN": "CLK", "Q": "SIGN", "QB": "SIGNB"}),

        # SAME is high while the comparator agrees with the sign
        ("comparator_inverter", INVERTER, {"A": "COMP", "Y": "COMPB"}),
        *agreement("same", "COMP", "COMPB", "SIGN", "SIGNB"),
    ]

    # The stop latch may be set only once the sign latch has closed and SIGN
    # has settled, so its set input waits for CLK through a few more gates
    # than the latch's own enable inverter (second review, case 2).
    nodes = ["CLKB"] + [f"SETTLE{index}" for index in range(1, SETTLE_STAGES)] + ["LATE"]
    instances += [(f"settle{index}", INVERTER, {"A": nodes[index - 1], "Y": nodes[index]})
                  for index in range(1, SETTLE_STAGES + 1)]

    instances += [
        # stop latch, held clear while CLK is high and set by level while
        # the comparator differs from the sign
        ("stop_set", NOR, {"A": "LATE", "B": "SAME", "Y": "SET"}),
        ("stop", NOR, {"A": "CLK", "B": "STOPB", "Y": "STOP"}),
        ("stop_hold", NOR, {"A": "SET", "B": "STOP", "Y": "STOPB"}),

        # the feedback runs while CLK is low until the stop latch is set
        ("run", NOR, {"A": "CLK", "B": "STOP", "Y": "RUN"}),
        ("sink_control", NAND, {"A": "RUN", "B": "SIGN", "Y": "FPDN_"}),
        ("sink_inverter", INVERTER, {"A": "FPDN_", "Y": "FPDN"}),
        ("source_control", NAND, {"A": "RUN", "B": "SIGNB", "Y": "FPUP_"}),
        ("source_inverter", INVERTER, {"A": "FPUP_", "Y": "FPUP"}),

        # RESULT is the sign, flipped by the stop latch
        *agreement("result", "SIGN", "SIGNB", "STOPB", "STOP"),

        # OUT shows COMP while CLK is high and RESULT while it is low. At the
        # rising edge SIGN and the stop latch change at different times and
        # RESULT pulses, so the term COMP and RESULT holds OUT while the
        # other two terms change places.
        ("follow", NAND, {"A": "CLK", "B": "COMP", "Y": "FOLLOWB"}),
        ("show_result", NAND, {"A": "CLKB", "B": "RESULT", "Y": "SHOW_RESULTB"}),
        ("agree", NAND, {"A": "COMP", "B": "RESULT", "Y": "AGREEB"}),
        ("either", NAND, {"A": "FOLLOWB", "B": "SHOW_RESULTB", "Y": "EITHER"}),
        ("either_inverter", INVERTER, {"A": "EITHER", "Y": "EITHERB"}),
        ("out", NAND, {"A": "EITHERB", "B": "AGREEB", "Y": "OUT"}),

        # charge step drivers, at rest while CLK is high
        ("step_down", NAND, {"A": "CLKB", "B": "SIGN", "Y": "DOWN"}),
        ("step_down_inverter", INVERTER, {"A": "DOWN", "Y": "DOWNB"}),
        ("step_up", NAND, {"A": "CLKB", "B": "SIGNB", "Y": "UPB"}),
        ("step_up_inverter", INVERTER, {"A": "UPB", "Y": "UP"}),
    ]
    return instances


def plate_capacitance(side):
    return MIM_DENSITY * (side + MIM_GROWTH) ** 2


def step_plates(charge):
    # The smallest plate alone moves 16.6 fC at full swing, more than the
    # step needs. Each step drives a large plate one way and the smallest
    # plate the other, so the charge is the difference of the two.
    small = MIM["cap_mim_m3_1"]["w_min"]
    large = sqrt(charge / (MIM_DENSITY * STEP_SWING) + (small + MIM_GROWTH) ** 2) - MIM_GROWTH
    return snap(large), small


class Feedback:
    name = "feedback"

    def __init__(self, **sizes):
        self.sizes = merge_sizes("feedback", DEFAULTS, sizes)
        s = self.sizes
        for key in ("source_unit", "sink_unit"):
            check_mosfet(key, s[key]["model"], s[key]["w"], s[key]["l"])
        for key in ("switch_p", "switch_n"):
            check_cap_mosfet(key, s[key]["model"], s[key]["w"], s[key]["l"])
        for key, polarity in (("source_unit", "pfet_01v8"), ("switch_p", "pfet_01v8"),
                              ("sink_unit", "nfet_01v8"), ("switch_n", "nfet_01v8")):
            if s[key]["model"] != polarity:
                raise ParameterError(f"{key}.model: give {polarity}, got {s[key]['model']}")
        for key in ("source_units", "sink_units"):
            check_count(f"feedback.{key}", s[key])
        charge = s["step_charge"]
        if not isinstance(charge, (int, float)) or charge < 0:
            raise ParameterError(f"feedback.step_charge: give a charge of 0 C or more, got {charge!r}")
        self.large, self.small = step_plates(charge)
        check_mim("step_plate", "cap_mim_m3_1", self.large, self.large)

    def step_charge(self):
        return STEP_SWING * (plate_capacitance(self.large) - plate_capacitance(self.small))

    def netlist(self):
        gates = [gate.netlist() for gate in (INVERTER, LATCH, NAND, NOR)]
        instances = [{"name": name, "gate": gate.name, "nets": [nets.get(port, port) for port in gate.ports]}
                     for name, gate, nets in control()]
        return render("feedback.sp.j2", [TEMPLATES], ports=PORTS, gates=gates, instances=instances,
                      step_large=self.large, step_small=self.small, **self.sizes)


def main(argv=None):
    write_view("python3 -m neuron.feedback", Feedback, argv)


if __name__ == "__main__":
    main()
