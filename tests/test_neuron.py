import re

import pytest

from neuron import synapse
from neuron.benches import OFFSET, deck, input_points
from neuron.comparator import Comparator
from neuron.feedback import Feedback
from neuron.integrator import Integrator
from neuron.neuron import PORTS, Neuron
from decks import figure, printed, run, with_cells

VDD = 1.8
FIRST = 2e-6
PERIOD = 20e-6
HALF = PERIOD / 2
EDGE = 1e-9
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def cell_ports(text, name):
    return re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE).group(1).split()


def instance(text, name):
    fields = next(line for line in text.splitlines() if line.startswith(name + " ")).split()
    return fields[1:-1], fields[-1]


def nets(text, name, ports):
    connected, _ = instance(text, name)
    return dict(zip(ports, connected))


def seconds(text):
    text = text.strip("{}").replace("tclk", repr(PERIOD))
    text = re.sub(r"(\d+(?:\.\d+)?(?:e-?\d+)?)([fpnum]?)\b", lambda match: f"({match.group(1)}*{SUFFIXES[match.group(2)]!r})",
                  text)
    return eval(text, {"__builtins__": {}})


def test_netlist_has_the_ports_in_order():
    assert PORTS == ["IN1", "IN2", "IN3", "IN4", "WSIGN1", "WSIGN2", "WSIGN3", "WSIGN4", "WSEL1", "WSEL2", "WSEL3",
                     "WSEL4", "IW", "IBIAS", "CLK", "OUT", "VREF", "VMID", "VDD", "VSS"]
    assert cell_ports(Neuron().netlist(), "neuron") == PORTS


def test_netlist_resets_to_vref_and_compares_with_vmid():
    text = Neuron().netlist()
    integrator = nets(text, "Xintegrator", cell_ports(Integrator().netlist(), "integrator"))
    comparator = nets(text, "Xcomparator", cell_ports(Comparator().netlist(), "comparator"))
    feedback = nets(text, "Xfeedback", cell_ports(Feedback().netlist(), "feedback"))
    assert "Xintegrator CAP VREF RST RSTB VDD VSS integrator" in text
    assert integrator["VREF"] == "VREF"
    assert comparator["VMID"] == feedback["VMID"] == "VMID"
    assert feedback["SIGN"] == "SIGN"
    assert feedback["OUT"] == "OUT"
    assert comparator["CAP"] == feedback["CAP"] == "CAP"
    assert " m=" not in text


def test_netlist_has_four_synapses_on_cap():
    text = Neuron().netlist()
    for k in range(1, 5):
        found = nets(text, f"Xsynapse{k}", synapse.PORTS)
        assert (found["IN"], found["WSIGN"], found["SEL"]) == (f"IN{k}", f"WSIGN{k}", f"WSEL{k}")
        assert (found["CAP"], found["VMID"], found["LINE"]) == ("CAP", "VMID", "IW")
    assert len(re.findall(r"^Xsynapse\d ", text, re.MULTILINE)) == 4


@pytest.mark.parametrize("name, periods", [("offset", 1), ("fullscale", 2), ("supply", 1)])
def test_deck_states_its_step_and_periods(name, periods):
    text = deck(name)
    noun = "period" if periods == 1 else "periods"
    assert f"* maximum step 50ns, {periods} {noun} of {{tclk}} from the rising edge at 2us\n" in text
    assert f"\n.tran 50n {{2u + {periods}*tclk + 50n}} 0 50n\n" in text


@pytest.mark.parametrize("name", ["offset", "fullscale", "supply"])
def test_deck_ties_vref_to_vmid_and_opens_the_weights_before_the_first_edge(name):
    text = deck(name)
    connected, cell = instance(text, "Xneuron")
    found = dict(zip(PORTS, connected))
    assert cell == "neuron" and len(connected) == len(PORTS)
    assert found["VREF"] == found["VMID"] == "vmid"
    assert found["IW"] == "iw" and "\nIweight vdd iw 400n\n" in text
    assert {found[f"WSEL{k}"] for k in range(1, 5)} == {"sel"}
    assert "\nVclk clk 0 PULSE(0 {vdd} {2u - 500p} 1n 1n {tclk/2 - 1n} {tclk})\n" in text

    # sel is high at the operating point and has fallen 1 us before the clock rises
    points = re.search(r"^Vsel sel 0 PWL\((.*)\)$", text, re.MULTILINE).group(1).split()
    times = [seconds(time) for time in points[::2]]
    assert points[1::2] == ["{vdd}", "{vdd}", "0"]
    assert times == pytest.approx([0, FIRST - 1e-6 - EDGE, FIRST - 1e-6], abs=1e-15)


def edges(points):
    times = [seconds(time) for time, _ in points]
    levels = [level for _, level in points]
    return times, levels


def test_din_zero_switches_at_the_rising_edge():
    assert OFFSET["inputs"] == [input_points([(-1, 0.0)], FIRST, EDGE)] * 4
    times, levels = edges(input_points([(-1, 0.0)], FIRST, EDGE))
    assert levels == ["0", "0", "{vdd}"]
    assert (times[1] + times[2]) / 2 == pytest.approx(FIRST, abs=1e-15)
    assert times[2] - times[1] == pytest.approx(EDGE, abs=1e-15)


def test_din_half_switches_a_quarter_period_after_the_rising_edge():
    times, levels = edges(input_points([(1, 0.5)], FIRST, EDGE))
    assert levels == ["{vdd}", "{vdd}", "0"]
    assert (times[1] + times[2]) / 2 == pytest.approx(FIRST + PERIOD / 4, abs=1e-15)


@pytest.mark.parametrize("sign, level", [(1, "{vdd}"), (-1, "0")])
def test_din_full_scale_has_no_edge(sign, level):
    assert input_points([(sign, 1.0)], FIRST, EDGE) == [("0", level)]


def test_new_sign_is_set_in_the_middle_of_the_previous_low_phase():
    times, levels = edges(input_points([(1, 1.0), (-1, 0.5), (-1, 1.0)], FIRST, EDGE))
    assert levels == ["{vdd}", "{vdd}", "0", "0", "{vdd}", "{vdd}", "0"]
    middles = [(times[k] + times[k + 1]) / 2 for k in (1, 3, 5)]
    assert middles == pytest.approx([FIRST + 0.75 * PERIOD, FIRST + 1.25 * PERIOD, FIRST + 1.75 * PERIOD], abs=1e-15)


def pwl(points):
    return "PWL(" + " ".join(f"{time!r} {level!r}" for time, level in points) + ")"


def steps(start, changes):
    # each change is a 1 ns ramp centred on its time
    points = [(0.0, start)]
    for time, level in sorted(changes):
        points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, level)]
    return pwl(points)


# SIGN holds the other level outside the low phase, and CAP steps 0.2 V
# further from VMID just after each falling edge as the feedback charge step
# would, so a read at the wrong edge or phase gives a wrong figure. The
# current drawn from VDD is higher in the first high phase than elsewhere.
def stand_in(douts, swings=(), drawn=0.0, pulse=0.0, sign=True, cap=True):
    signs, outs, offsets = [], [], [(0.0, 0.0)]
    for index, dout in enumerate(douts):
        rise = FIRST + index * PERIOD
        fall = rise + HALF
        level, other = (VDD, 0.0) if dout > 0 else (0.0, VDD)
        signs += [(rise + 1e-6, other), (fall + 1e-6, level)]
        outs.append((rise + 1e-6, level))
        if abs(dout) < 1:
            outs.append((fall + abs(dout) * HALF, other))
    for index, swing in enumerate(swings):
        fall = FIRST + index * PERIOD + HALF
        step = 0.2 if swing > 0 else -0.2
        offsets += [(fall - HALF, 0.0), (fall - EDGE / 2, swing), (fall + EDGE / 2, swing + step), (fall + HALF / 2, 0.0)]
    lines = [".subckt neuron " + " ".join(PORTS),
             "Rbias IBIAS VSS 100k",
             "Rweight IW VSS 100k",
             f"Idrawn VDD VSS {steps(drawn, [(FIRST, drawn + pulse), (FIRST + HALF, drawn)])}",
             f"Vout OUT VSS {steps(0.0, outs)}"]
    if sign:
        lines.append(f"Vsign SIGN VSS {steps(signs[0][1], signs)}")
    if cap:
        lines.append(f"Vcap CAP VMID {pwl(offsets)}")
    return "\n".join(lines + [".ends", ""])


def bench(tmp_path, name, *args, text=None, **options):
    return run(tmp_path, with_cells(text or deck(name), stand_in(*args, **options)))


@pytest.mark.parametrize("flip, direction", [(3.2e-6, "fall"), (-6.7e-6, "rise")])
def test_dout_is_the_out_edge_time(tmp_path, flip, direction):
    extra = ("meas tran clock_fall when v(clk)=0.9 fall=1\n"
             f"meas tran flip when v(out)=0.9 {direction}=1 from=$&clock_fall\n"
             "let edge_dout = (flip - clock_fall) / 10u\nprint edge_dout\n")
    text = deck("offset").replace("print dout\n", extra + "print dout\n")
    output = bench(tmp_path, "offset", [flip / HALF], text=text)
    assert figure(output, "edge_dout") == pytest.approx(abs(flip) / HALF, abs=1e-6)
    assert figure(output, "dout") == pytest.approx(flip / HALF, abs=1e-5)


def test_out_without_a_flip_reads_full_scale(tmp_path):
    output = bench(tmp_path, "fullscale", [1, -1], [0.5, -0.5])
    assert figure(output, "dout_plus") == pytest.approx(1, abs=0.01)
    assert figure(output, "dout_minus") == pytest.approx(-1, abs=0.01)
    assert figure(output, "dout_fs") == pytest.approx(1, abs=0.01)


@pytest.mark.parametrize("dout", [0.0201, -0.0201])
def test_offset_just_past_the_limit(tmp_path, dout):
    assert figure(bench(tmp_path, "offset", [dout]), "dout") == pytest.approx(dout, abs=2e-5)


@pytest.mark.parametrize("douts, swings", [([0.899, -0.95], [0.751, -0.4]), ([0.95, -0.899], [0.4, -0.751])],
                         ids=["first_worse", "second_worse"])
def test_fullscale_takes_the_worse_period_in_either_order(tmp_path, douts, swings):
    output = bench(tmp_path, "fullscale", douts, swings)
    assert figure(output, "dout_plus") == pytest.approx(douts[0], abs=2e-5)
    assert figure(output, "dout_minus") == pytest.approx(douts[1], abs=2e-5)
    assert figure(output, "dout_fs") == pytest.approx(0.899, abs=2e-5)
    assert figure(output, "cap_swing") == pytest.approx(0.751, abs=1e-5)


def test_inverted_output_reads_negative(tmp_path):
    output = bench(tmp_path, "fullscale", [-0.97, 0.97], [0.5, -0.5])
    assert figure(output, "dout_fs") == pytest.approx(-0.97, abs=2e-5)


def test_supply_just_past_the_limit(tmp_path):
    # 1.4 uA of bias and weight current, 3.7 uA steady and 20 uA more over the high phase
    output = bench(tmp_path, "supply", [1], drawn=3.7e-6, pulse=20e-6)
    assert figure(output, "idd_ua") == pytest.approx(15.1, abs=0.002)
    assert figure(output, "dout1") == pytest.approx(1, abs=0.01)


@pytest.mark.parametrize("name, douts, result", [("offset", [0.3], "dout"), ("fullscale", [0.95, -0.95], "dout_fs"),
                                                 ("supply", [1], "dout1")])
def test_missing_sign_prints_no_figure(tmp_path, name, douts, result):
    output = bench(tmp_path, name, douts, [0.5, -0.5], sign=False)
    assert printed(output, "fall1")
    assert not printed(output, result)


@pytest.mark.parametrize("name, douts, result", [("offset", [0.3], "dout"), ("fullscale", [0.95, -0.95], "dout_fs"),
                                                 ("supply", [1], "dout1")])
def test_missing_out_prints_no_figure(tmp_path, name, douts, result):
    text = deck(name)
    line, = [line for line in text.splitlines() if line.startswith("Xneuron ")]
    text = text.replace(line, line.replace(" clk out vmid ", " clk lost vmid "))
    output = bench(tmp_path, name, douts, [0.5, -0.5], text=text)
    assert printed(output, "fall1")
    assert not printed(output, result)


def test_missing_cap_prints_no_swing(tmp_path):
    output = bench(tmp_path, "fullscale", [0.95, -0.95], cap=False)
    assert figure(output, "dout_fs") == pytest.approx(0.95, abs=2e-5)
    assert not printed(output, "cap_swing")
