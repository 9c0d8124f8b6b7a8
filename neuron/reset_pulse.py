from aarcell.logic import Inverter, LogicCell, Nor2
from aarcell.templates import write_view

PORTS = ["CLK", "RST", "RSTB", "CLKD", "VDD", "VSS"]

# The stage length sets the reset pulse and with it the delay of every input.
# Four long stages put the extracted pulse near 170 ns at ss_hot and 60 ns at
# ff_cold, and the pfet a third as long as the nfet makes rising and falling
# edges take the same time through the chain.
DELAY_STAGE = Inverter(n=(0.42, 12.6), p=(0.42, 4.2), name="delay_stage")
STAGES = 4
INVERTER = Inverter()
NOR = Nor2()


def delay_chain(prefix, source, inverted, output):
    nodes = [source] + [f"{prefix}{index}" for index in range(1, STAGES + 1)]
    chain = [(f"{prefix}_stage{index}", DELAY_STAGE, {"A": nodes[index - 1], "Y": nodes[index]})
             for index in range(1, STAGES + 1)]
    chain.append((f"{prefix}_sharpen", INVERTER, {"A": nodes[-1], "Y": inverted}))
    chain.append((f"{prefix}_buffer", INVERTER, {"A": inverted, "Y": output}))
    return chain


def reset_pulse():
    instances = delay_chain("delay", "CLK", "CLKDB", "CLKD")
    instances += [
        ("clock_inverter", INVERTER, {"A": "CLK", "Y": "CLKB"}),
        ("pulse", NOR, {"A": "CLKB", "B": "CLKD", "Y": "RST"}),
        ("pulse_inverter", INVERTER, {"A": "RST", "Y": "RSTB"}),
    ]
    return LogicCell("reset_pulse", PORTS, instances)


def main(argv=None):
    write_view("python3 -m neuron.reset_pulse", reset_pulse, argv)


if __name__ == "__main__":
    main()
