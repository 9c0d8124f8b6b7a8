import pytest

from aarcell.logic import Inverter, Latch, Nand2, Nor2
from neuron.reset_pulse import DELAY_STAGE, STAGES, reset_pulse
from neuron.synapse_control import synapse_control

IDLE = {"PUP_": 1, "PUP": 0, "PDN": 0, "PDN_": 1}
SOURCE = {"PUP_": 0, "PUP": 1, "PDN": 0, "PDN_": 1}
SINK = {"PUP_": 1, "PUP": 0, "PDN": 1, "PDN_": 0}


class Logic:
    # zero-delay levels of a LogicCell, settled by repeated passes; the
    # latches and the cross-coupled stop latch keep the levels of the pass before
    def __init__(self, cell, driven=()):
        self.instances = [instance for instance in cell.instances if instance[2].get("Y") not in driven]
        self.nets = {}

    def gate(self, gate, nets):
        level = {port: self.nets.get(net, 0) for port, net in nets.items()}
        if isinstance(gate, Inverter):
            return {"Y": 1 - level["A"]}
        if isinstance(gate, Nand2):
            return {"Y": 1 - (level["A"] & level["B"])}
        if isinstance(gate, Nor2):
            return {"Y": 1 - (level["A"] | level["B"])}
        if isinstance(gate, Latch):
            held = level["D"] if level["EN"] else level["Q"]
            return {"Q": held, "QB": 1 - held}
        raise AssertionError(f"no model of {gate.name}")

    def apply(self, **inputs):
        self.nets.update(inputs)
        for _ in range(50):
            before = dict(self.nets)
            for _, gate, nets in self.instances:
                for port, level in self.gate(gate, nets).items():
                    self.nets[nets[port]] = level
            if self.nets == before:
                return {port: self.nets[port] for port in IDLE if port in self.nets}
        raise AssertionError("the levels did not settle")


def period(held, wsign, changes=()):
    # the delay chain is a buffer at zero delay, so IND follows IN
    logic = Logic(synapse_control())
    seen = [logic.apply(IN=held, WSIGN=wsign, CLK=0, CLKD=0)]
    seen.append(logic.apply(CLK=1))
    seen.append(logic.apply(CLKD=1))
    for level in changes:
        seen.append(logic.apply(IN=level))
    seen.append(logic.apply(CLK=0))
    seen.append(logic.apply(CLKD=0))
    return seen


@pytest.mark.parametrize("held, wsign, steering", [(1, 0, SOURCE), (0, 1, SOURCE), (1, 1, SINK), (0, 0, SINK)])
def test_product_sign_selects_source_or_sink(held, wsign, steering):
    low, reset, window, fall, idle = period(held, wsign)
    assert (low, reset, fall, idle) == (IDLE, IDLE, IDLE, IDLE)
    assert window == steering


@pytest.mark.parametrize("held", [0, 1])
def test_input_edge_stops_the_window_for_good(held):
    seen = period(held, 0, changes=[1 - held, held, 1 - held])
    assert seen[2] == (SOURCE if held else SINK)
    assert seen[3:] == [IDLE] * 5


def test_stop_latch_clears_in_the_low_phase():
    logic = Logic(synapse_control())
    logic.apply(IN=1, WSIGN=0, CLK=0, CLKD=0)
    logic.apply(CLK=1)
    logic.apply(CLKD=1)
    assert logic.apply(IN=0) == IDLE
    logic.apply(CLK=0)
    logic.apply(CLKD=0)
    logic.apply(CLK=1)
    assert logic.apply(CLKD=1) == SINK


def test_latch_keeps_the_level_from_before_the_rising_edge():
    logic = Logic(synapse_control())
    logic.apply(IN=0, WSIGN=0, CLK=0, CLKD=0)
    logic.apply(CLK=1)
    logic.apply(IN=1)
    assert logic.nets["HELD"] == 0


def test_reset_pulse_is_high_between_the_clock_and_the_delayed_clock():
    # CLKD is set here in place of the chain that makes it
    logic = Logic(reset_pulse(), driven=["CLKD"])
    levels = []
    for clock, delayed in ((0, 0), (1, 0), (1, 1), (0, 1), (0, 0)):
        logic.apply(CLK=clock, CLKD=delayed)
        levels.append((logic.nets["RST"], logic.nets["RSTB"]))
    assert levels == [(0, 1), (1, 0), (0, 1), (0, 1), (0, 1)]


def chain(cell, source):
    stages = {}
    for name, gate, nets in cell.instances:
        if name.startswith("delay_"):
            stages[nets["A"]] = (name.split("_", 1)[1], gate, nets["Y"])
    found, net = [], source
    while net in stages and len(found) < STAGES + 2:
        step, gate, net = stages[net]
        found.append((step, gate))
    return found


def test_replica_repeats_the_reset_chain():
    clock = chain(reset_pulse(), "CLK")
    data = chain(synapse_control(), "IN")
    assert clock == data
    assert [gate for _, gate in clock[:STAGES]] == [DELAY_STAGE] * STAGES
    assert DELAY_STAGE.p["l"] == pytest.approx(DELAY_STAGE.n["l"] / 3, rel=0.01)
