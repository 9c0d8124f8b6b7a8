import re

import pytest

from neuron import synapse
from neuron.benches import CHAIN, DROOP, MINUS, OFFSET, PLUS, RESIDUE, ZERO, deck, input_points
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


def instance_line(text, name):
    line, = [line for line in text.splitlines() if line.startswith(name + " ")]
    return line


def instance(text, name):
    fields = instance_line(text, name).split()
    return fields[1:-1], fields[-1]


def nets(text, name, ports):
    connected, _ = instance(text, name)
    return dict(zip(ports, connected))


def seconds(text):
    text = text.strip("{}").replace("tclk", repr(PERIOD))
    text = re.sub(r"(\d+(?:\.\d+)?(?:e-?\d+)?)([fpnum]?)\b", lambda match: f"({match.group(1)}*{SUFFIXES[match.group(2)]!r})",
                  text)
    return eval(text, {"__builtins__": {}})


def figures(output, name):
    return [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)]


# the run stops in the given period, so the readings after it are missing
def cut(text, periods):
    return re.sub(r"^\.tran (\S+) \{[^}]*\}", lambda match: f".tran {match.group(1)} {{2u + {periods}*tclk}}", text,
                  flags=re.MULTILINE)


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
    assert f"* maximum step 200ns, {periods} {noun} of {{tclk}} from the rising edge at 2us\n" in text
    assert f"\n.tran 200n {{2u + {periods}*tclk + 200n}} 0 200n\n" in text


@pytest.mark.parametrize("name", ["offset", "fullscale", "supply"])
def test_deck_ties_vref_to_vmid_and_opens_the_weights_before_the_first_edge(name):
    text = deck(name)
    connected, cell = instance(text, "Xneuron")
    found = dict(zip(PORTS, connected))
    assert cell == "neuron" and len(connected) == len(PORTS)
    assert found["VREF"] == found["VMID"] == "vmid"
    assert found["IW"] == "iw" and "\nIweight vdd iw 480n\n" in text
    assert {found[f"WSEL{k}"] for k in range(1, 5)} == {"sel"}
    assert "\nVclk clk 0 PULSE(0 {vdd} {2u - 500p} 1n 1n {tclk/2 - 1n} {tclk})\n" in text

    # sel is high at the operating point and has fallen 1 us before the clock rises
    points = re.search(r"^Vsel sel 0 PWL\((.*)\)$", text, re.MULTILINE).group(1).split()
    times = [seconds(time) for time in points[::2]]
    assert points[1::2] == ["{vdd}", "{vdd}", "0"]
    assert times == pytest.approx([0, FIRST - 1e-6 - EDGE, FIRST - 1e-6], abs=1e-15)


@pytest.mark.parametrize("name", ["offset", "fullscale", "supply", "residue", "chain", "droop"])
def test_clocked_deck_integrates_with_gear(name):
    assert "\n.option method=gear\n" in deck(name)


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
# Each held weight is W inside its own synapse instance, 5 mV up from 2 us
# before each rising edge to 2 us after the falling edge, as clock coupling
# would move it, so only a read at the same phase of the low phase at both
# ends of a hold drops that out.
def stand_in(douts=(), swings=(), drawn=0.0, pulse=0.0, sign=True, cap=True, weights=(), first=FIRST, name="neuron"):
    signs, outs, offsets = [], [], [(0.0, 0.0)]
    for index, dout in enumerate(douts):
        rise = first + index * PERIOD
        fall = rise + HALF
        level, other = (VDD, 0.0) if dout > 0 else (0.0, VDD)
        signs += [(rise + 1e-6, other), (fall + 1e-6, level)]
        outs.append((rise + 1e-6, level))
        if abs(dout) < 1:
            outs.append((fall + abs(dout) * HALF, other))
    for index, swing in enumerate(swings):
        fall = first + index * PERIOD + HALF
        step = 0.2 if swing > 0 else -0.2
        offsets += [(fall - HALF, 0.0), (fall - EDGE / 2, swing), (fall + EDGE / 2, swing + step), (fall + HALF / 2, 0.0)]
    lines = [f".subckt {name} " + " ".join(PORTS),
             "Rbias IBIAS VSS 100k",
             "Rweight IW VSS 100k",
             f"Idrawn VDD VSS {steps(drawn, [(first, drawn + pulse), (first + HALF, drawn)])}",
             f"Vout OUT VSS {steps(0.0, outs)}"]
    if sign:
        lines.append(f"Vsign SIGN VSS {steps(signs[0][1] if signs else 0.0, signs)}")
    if cap:
        lines.append(f"Vcap CAP VMID {pwl(offsets)}")
    held = []
    for k, points in enumerate(weights, 1):
        lines.append(f"Xsynapse{k} VSS {name}_weight{k}")
        ripple = f"PULSE(5m 0 {first + HALF + 2e-6 - EDGE / 2!r} 1n 1n {HALF - 4e-6 - EDGE!r} {PERIOD!r})"
        held.append(f".subckt {name}_weight{k} VSS\n"
                    + (f"Vw W ripple {pwl(points)}\nVripple ripple VSS {ripple}\n" if points else "Vw held VSS 0.6\n")
                    + ".ends\n")
    return "\n".join(lines + [".ends", ""]) + "".join(held)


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
    # 1.48 uA of bias and weight current, 3.62 uA steady and 20 uA more over the high phase
    output = bench(tmp_path, "supply", [1], drawn=3.62e-6, pulse=20e-6)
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
    line = instance_line(text, "Xneuron")
    text = text.replace(line, line.replace(" clk out vmid ", " clk lost vmid "))
    output = bench(tmp_path, name, douts, [0.5, -0.5], text=text)
    assert printed(output, "fall1")
    assert not printed(output, result)


@pytest.mark.parametrize("name", ["offset", "fullscale", "supply", "droop"])
def test_cap_starts_at_vmid(name):
    assert "\n.ic v(xneuron.cap)={vdd/2}\n" in deck(name)


# with CAP set at VMID these two flipped the sign latch at ff_cold
@pytest.mark.parametrize("name", ["residue", "chain"])
def test_cap_starts_from_the_operating_point(name):
    assert ".ic " not in deck(name)


# a CAP that only leaks to VDD would rest there at the operating point
def test_floating_cap_starts_at_vmid(tmp_path):
    cell = stand_in([0.3], cap=False).replace(".ends\n", "Ccap CAP VSS 1p\nRleak VDD CAP 1T\n.ends\n", 1)
    text = deck("offset").replace("print dout\n", "meas tran start find v(xneuron.cap) at=0\nprint dout\n")
    output = run(tmp_path, with_cells(text, cell))
    assert figure(output, "start") == pytest.approx(VDD / 2, abs=1e-3)
    without = run(tmp_path, with_cells(text.replace(".ic v(xneuron.cap)={vdd/2}\n", ""), cell))
    assert figure(without, "start") == pytest.approx(VDD, abs=1e-3)


def test_missing_cap_prints_no_figure(tmp_path):
    output = bench(tmp_path, "fullscale", [0.95, -0.95], cap=False)
    assert not printed(output, "dout_fs")
    assert not printed(output, "cap_swing")


def test_residue_deck_states_its_step_and_periods():
    text = deck("residue")
    assert "* maximum step 50ns, 20 periods of {tclk} from the rising edge at 2us\n" in text
    assert "\n.tran 50n {2u + 20*tclk + 50n} 0 50n\n" in text
    assert RESIDUE["periods"][:4] == [[PLUS] * 4, [ZERO] * 4, [MINUS] * 4, [ZERO] * 4]
    assert RESIDUE["after"] == [2, 4]


def test_each_synapse_runs_alone_with_the_sign_of_its_product():
    seen = set()
    for period, sign in RESIDUE["synapse_periods"]:
        drives, wsigns = RESIDUE["periods"][period - 1], RESIDUE["wsigns"][period - 1]
        k, = [k for k, drive in enumerate(drives) if drive != ZERO]
        assert [wsign for j, wsign in enumerate(wsigns) if j != k] == [0, 0, 0]
        # WSIGN high is a negative weight
        assert sign == drives[k][0] * (-1 if wsigns[k] else 1)
        seen.add((k, wsigns[k], drives[k]))
    assert len(seen) == len(RESIDUE["synapse_periods"]) == 16


def residue_douts(after, products):
    signs = [sign for _, sign in RESIDUE["synapse_periods"]]
    return [1, after[0], -1, after[1]] + [sign * product for sign, product in zip(signs, products)]


@pytest.mark.parametrize("after, expected", [((0.0201, -0.01), 0.0201), ((0.01, -0.0201), -0.0201)])
def test_dout_after_is_the_one_farther_from_zero(tmp_path, after, expected):
    output = bench(tmp_path, "residue", residue_douts(after, [0.3] * 16))
    assert figure(output, "dout_after") == pytest.approx(expected, abs=2e-5)


@pytest.mark.parametrize("first, last", [(0.2499, 0.4201), (0.4201, 0.2499)])
def test_synapse_dout_is_the_least_and_the_greatest(tmp_path, first, last):
    output = bench(tmp_path, "residue", residue_douts((0, 0), [first] + [0.3] * 14 + [last]))
    assert figures(output, "synapse_dout") == pytest.approx([0.2499, 0.4201], abs=2e-5)


def test_synapse_dout_of_the_wrong_sign_reads_negative(tmp_path):
    output = bench(tmp_path, "residue", residue_douts((0, 0), [0.3] * 7 + [-0.3] + [0.3] * 8))
    assert figures(output, "synapse_dout") == pytest.approx([-0.3, 0.3], abs=2e-5)


def test_residue_without_sign_prints_no_figure(tmp_path):
    output = bench(tmp_path, "residue", residue_douts((0, 0), [0.3] * 16), sign=False)
    assert printed(output, "fall20")
    assert not printed(output, "dout_after") and not printed(output, "synapse_dout")


def test_residue_without_out_prints_no_figure(tmp_path):
    text = deck("residue").replace(" clk out vmid ", " clk lost vmid ")
    output = bench(tmp_path, "residue", residue_douts((0, 0), [0.3] * 16), text=text)
    assert printed(output, "fall20")
    assert not printed(output, "dout_after") and not printed(output, "synapse_dout")


def test_residue_missing_its_last_period_prints_no_synapse_dout(tmp_path):
    output = bench(tmp_path, "residue", residue_douts((0.01, 0), [0.3] * 16), text=cut(deck("residue"), 19.25))
    assert figure(output, "dout_after") == pytest.approx(0.01, abs=2e-5)
    assert not printed(output, "synapse_dout")


def test_chain_deck_drives_the_second_neuron_from_the_first():
    text = deck("chain")
    assert "* maximum step 30ns, 4 periods of {tclk} of the first neuron from the rising edge at 2us,\n" in text
    assert "\n.tran 30n {2u + 4.5*tclk + 30n} 0 30n\n" in text
    assert "\nVclk_second clk_second 0 PULSE({vdd} 0 {2u - 500p} 1n 1n {tclk/2 - 1n} {tclk})\n" in text
    assert "\nIweight_second vdd iw_second 480n\n" in text
    first = dict(zip(PORTS, instance(text, "Xfirst")[0]))
    second = dict(zip(PORTS, instance(text, "Xsecond")[0]))
    assert second["IN1"] == first["OUT"] == "out"
    assert (second["CLK"], second["OUT"], second["IW"]) == ("clk_second", "out_second", "iw_second")
    assert first["VREF"] == first["VMID"] == second["VREF"] == second["VMID"] == "vmid"
    assert CHAIN["gains"] == [(1, 2), (3, 4)]


def chain_run(tmp_path, second, text=None, **options):
    text = text or deck("chain")
    line = instance_line(text, "Xsecond")
    text = text.replace(line, line + "_second")
    cells = stand_in([1, 0.5, -1, -0.52]), stand_in(second, first=FIRST + HALF, name="neuron_second", **options)
    return run(tmp_path, with_cells(text, *cells))


# the gain is 0.3 for the positive periods and 0.28 for the negative ones
@pytest.mark.parametrize("second", [[0.3, 0.1801, -0.28, -0.1556], [0.3, 0.14, -0.28, -0.1757]],
                         ids=["first_worse", "second_worse"])
def test_chain_error_is_the_larger_in_either_order(tmp_path, second):
    output = chain_run(tmp_path, second)
    assert figure(output, "gain2") == pytest.approx(0.28, abs=2e-5)
    assert figure(output, "error") == pytest.approx(0.0301, abs=2e-5)


@pytest.mark.parametrize("case", ["sign", "out", "cut"])
def test_chain_with_a_missing_reading_prints_no_error(tmp_path, case):
    text = deck("chain")
    if case == "out":
        text = text.replace(" clk_second out_second vmid ", " clk_second lost vmid ")
    if case == "cut":
        text = cut(text, 3.9)
    output = chain_run(tmp_path, [0.3, 0.15, -0.3, -0.15], text=text, sign=case != "sign")
    assert printed(output, "fall_first3")
    assert not printed(output, "error")


def test_droop_deck_states_its_step_and_holds():
    text = deck("droop")
    assert "* maximum step 500ns, 101.75 periods of {tclk} from the rising edge at 2us\n" in text
    assert "\n.tran 500n {2u + 101.75*tclk + 500n} 0 500n\n" in text
    assert DROOP["holds"] == [(1, 51), (52, 102)]
    assert seconds(DROOP["line_low"][0]) == pytest.approx(FIRST + 50.9 * PERIOD, abs=1e-12)
    assert seconds(DROOP["line_low"][1]) - seconds(DROOP["line_low"][0]) == pytest.approx(EDGE, abs=1e-15)
    assert "\nSline iw rail line_on 0 line_switch\n" in text


def test_droop_reads_the_held_weight_of_each_synapse():
    text = deck("droop")
    assert "\nXhold LINE W SEL VMID VDD VSS weight_hold\n" in synapse.Synapse().netlist()
    for k in range(1, 5):
        assert f"Xsynapse{k} " in Neuron().netlist()
        assert f"find v(xneuron.xsynapse{k}.w) at=$&start1\n" in text
        assert f"find v(xneuron.xsynapse{k}.w) at=$&end2\n" in text


def held(changes):
    # W ramps over each hold between its reads in the middle of a low phase
    weights = []
    for first, second in zip(*changes):
        level, points = 0.6, [(0.0, 0.6)]
        for (start, end), change in zip(DROOP["holds"], (first, second)):
            points += [(FIRST + (start - 0.25) * PERIOD, level), (FIRST + (end - 0.25) * PERIOD, level + change * 1e-3)]
            level += change * 1e-3
        weights.append(points)
    return weights


@pytest.mark.parametrize("changes", [([2.01, 0.5, -0.3, 0.1], [-0.4, 0.2, 0.3, -1.5]),
                                     ([0.1, -0.3, 0.5, -1.5], [0.4, 0.2, 0.3, -2.01])], ids=["first_hold", "last_hold"])
def test_droop_is_the_largest_change_in_either_order(tmp_path, changes):
    output = bench(tmp_path, "droop", weights=held(changes))
    assert figure(output, "droop_mv") == pytest.approx(2.01, abs=1e-4)


@pytest.mark.parametrize("case", ["weight", "cut"])
def test_droop_with_a_missing_reading_prints_no_figure(tmp_path, case):
    weights = held(([0.1] * 4, [0.2] * 4))
    if case == "weight":
        weights[2] = None
    text = cut(deck("droop"), 101.4) if case == "cut" else deck("droop")
    output = bench(tmp_path, "droop", weights=weights, text=text)
    assert printed(output, "start_fall1")
    assert not printed(output, "droop_mv")
