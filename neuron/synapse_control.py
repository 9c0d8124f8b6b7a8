from aarcell.logic import Latch, LogicCell, Nand2, agreement
from aarcell.templates import write_view
from neuron.reset_pulse import INVERTER, NOR, delay_chain

PORTS = ["IN", "WSIGN", "CLK", "CLKD", "PUP_", "PUP", "PDN", "PDN_", "VDD", "VSS"]

NAND = Nand2()
LATCH = Latch()


def synapse_control():
    # IN is delayed as CLK is in reset_pulse, so the input window opens
    # when the reset ends and closes the same delay after the input edge
    instances = delay_chain("delay", "IN", "INDB", "IND")
    instances += [
        ("clock_inverter", INVERTER, {"A": "CLK", "Y": "CLKB"}),

        # input level from before the rising edge
        ("input_latch", LATCH, {"D": "IND", "EN": "CLKB", "Q": "HELD", "QB": "HELDB"}),

        # SAME is high while the delayed input still has the held level
        *agreement("same", "IND", "INDB", "HELD", "HELDB"),

        # UP is high for a positive product of input sign and weight sign
        ("sign_inverter", INVERTER, {"A": "WSIGN", "Y": "WSIGNB"}),
        *agreement("up", "HELD", "HELDB", "WSIGNB", "WSIGN"),

        # stop latch, set by the first input edge and cleared while CLK is low
        ("stop_set", NOR, {"A": "CLKB", "B": "SAME", "Y": "SET"}),
        ("stop", NOR, {"A": "CLKB", "B": "STOPB", "Y": "STOP"}),
        ("stop_hold", NOR, {"A": "SET", "B": "STOP", "Y": "STOPB"}),

        # enable from the end of the reset to the input edge or the falling clock edge
        ("clock_window", NAND, {"A": "CLK", "B": "CLKD", "Y": "CLOCK_WINDOWB"}),
        ("input_window", NAND, {"A": "SAME", "B": "STOPB", "Y": "INPUT_WINDOWB"}),
        ("enable", NOR, {"A": "CLOCK_WINDOWB", "B": "INPUT_WINDOWB", "Y": "EN"}),
        ("enable_inverter", INVERTER, {"A": "EN", "Y": "ENB"}),

        # steering controls, PUP_ low sources into CAP and PDN high sinks from it
        ("source", NAND, {"A": "EN", "B": "UP", "Y": "PUP_"}),
        ("source_inverter", INVERTER, {"A": "PUP_", "Y": "PUP"}),
        ("sink", NOR, {"A": "ENB", "B": "UP", "Y": "PDN"}),
        ("sink_inverter", INVERTER, {"A": "PDN", "Y": "PDN_"}),
    ]
    return LogicCell("synapse_control", PORTS, instances)


def main(argv=None):
    write_view("python3 -m neuron.synapse_control", synapse_control, argv)


if __name__ == "__main__":
    main()
