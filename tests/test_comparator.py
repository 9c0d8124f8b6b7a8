import math

import jinja2
import pytest

from aarcell import render
from aarcell.rules import ParameterError
from neuron.benches import COMPARATOR, COMPARATOR_OFFSET, COMPARATOR_TAILS, deck
from neuron.bias import DEFAULTS as BIAS
from neuron.bias import Bias
from neuron.comparator import DEFAULTS, PORTS, TEMPLATES, Comparator
from decks import CORNERS, figure, printed, run, run_with_models, with_cells


BIAS_STAND_IN = """
.subckt bias IBIAS PBIAS VDD VSS
Rdiode IBIAS VSS 600k
Rreference PBIAS VSS 1meg
.ends
"""

CASES = len(COMPARATOR["cases"])


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_netlist_has_the_ports_and_both_stages():
    text = Comparator().netlist()
    assert f".subckt comparator {' '.join(PORTS)}" in text
    assert PORTS == ["CAP", "VMID", "NBIAS", "COMP", "VDD", "VSS"]
    assert "XINPUT_CAP FIRST CAP TAIL VSS sky130_fd_pr__nfet_01v8 w=50.0 l=2.0" in text
    assert "XINPUT_VMID MIRROR VMID TAIL VSS sky130_fd_pr__nfet_01v8 w=50.0 l=2.0" in text
    assert "XLOAD_DIODE MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt" in text
    assert "XLOAD FIRST MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt" in text
    assert "XSECOND_FIRST SECOND FIRST SECOND_TAIL VDD sky130_fd_pr__pfet_01v8_lvt" in text
    assert "XSECOND_MIRROR RETURN MIRROR SECOND_TAIL VDD sky130_fd_pr__pfet_01v8_lvt" in text
    assert "XRETURN SECOND RETURN VSS VSS sky130_fd_pr__nfet_01v8" in text
    assert "XOUTPUT_INVERTER_P COMP INVERTED VDD VDD sky130_fd_pr__pfet_01v8" in text
    assert " m=" not in text
    assert " nf=" not in text
    assert "\n\n\n" not in text


def test_both_halves_of_each_stage_are_equal():
    found = {line[0]: line[5:] for line in devices(Comparator().netlist())}
    for left, right in (("XINPUT_CAP", "XINPUT_VMID"), ("XLOAD", "XLOAD_DIODE"), ("XSHUNT_FIRST", "XSHUNT_MIRROR"),
                        ("XSECOND_FIRST", "XSECOND_MIRROR"), ("XRETURN", "XRETURN_DIODE")):
        assert found[left] == found[right]


def units(text, name):
    return [line for line in devices(text) if line[0].rstrip("0123456789") == "X" + name]


def size_fields(unit):
    return [f"sky130_fd_pr__{unit['model']}", f"w={unit['w']}", f"l={unit['l']}"]


@pytest.mark.parametrize("name, count, drain, gate, source, unit", [
    ("TAIL", 15, "TAIL", "FIRST_BIAS", "VSS", DEFAULTS["nfet_unit"]),
    ("FIRST_DIODE", 1, "FIRST_BIAS", "FIRST_BIAS", "VSS", DEFAULTS["nfet_unit"]),
    ("FIRST_FEED", 1, "FIRST_BIAS", "SECOND_BIAS", "VDD", DEFAULTS["pfet_unit"]),
    ("SECOND_DIODE", 1, "SECOND_BIAS", "SECOND_BIAS", "VDD", DEFAULTS["pfet_unit"]),
    ("SECOND_TAIL", 7, "SECOND_TAIL", "SECOND_BIAS", "VDD", DEFAULTS["pfet_unit"]),
    ("REFERENCE", 10, "SECOND_BIAS", "NBIAS", "VSS", BIAS["nfet_unit"]),
])
def test_currents_are_counts_of_equal_units(name, count, drain, gate, source, unit):
    found = units(Comparator().netlist(), name)
    assert len(found) == count
    assert all(line[1:5] == [drain, gate, source, source] and line[5:8] == size_fields(unit) for line in found)


def test_the_wide_unit_is_ten_bias_units_at_their_density():
    # ten bias units of 40 nA into one pfet diode, one pfet unit into one
    # nfet diode, so each wide unit carries ten bias units' current
    for polarity in ("nfet", "pfet"):
        unit, narrow = DEFAULTS[f"{polarity}_unit"], BIAS[f"{polarity}_unit"]
        assert unit["model"] == narrow["model"] and unit["l"] == narrow["l"]
        assert unit["w"] == 10 * narrow["w"]
    assert DEFAULTS["reference_units"] / DEFAULTS["second_diode_units"] == 10
    assert DEFAULTS["first_feed_units"] / DEFAULTS["first_diode_units"] == 1


def test_every_mirror_copies_a_diode_of_its_own_unit():
    found = devices(Comparator().netlist())
    diodes = {line[1]: line[5:8] for line in found if line[1] == line[2] and line[1].endswith("_BIAS")}
    assert sorted(diodes) == ["FIRST_BIAS", "SECOND_BIAS"]
    for line in found:
        if line[2] in diodes:
            assert line[5:8] == diodes[line[2]], line[0]
    assert {line[0].rstrip("0123456789") for line in found if line[2] == "NBIAS"} == {"XREFERENCE"}
    assert all(line[5:8] == size_fields(BIAS["nfet_unit"]) for line in found if line[2] == "NBIAS")


def test_a_changed_count_changes_the_units():
    text = Comparator(tail_units=12, second_tail_units=5, reference_units=8, first_diode_units=2).netlist()
    assert len(units(text, "TAIL")) == 12
    assert len(units(text, "SECOND_TAIL")) == 5
    assert len(units(text, "REFERENCE")) == 8
    assert len(units(text, "FIRST_DIODE")) == 2


def test_no_drain_that_swings_sits_on_a_gate_of_nbias():
    # the second stage's edges reached the tail through the sink's drain
    # while both shared NBIAS, and the comparator rang at its trip point
    on_nbias = [line for line in devices(Comparator().netlist()) if line[2] == "NBIAS"]
    assert {line[1] for line in on_nbias} == {"SECOND_BIAS"}


def test_missing_size_fails():
    sizes = dict(Comparator().sizes)
    del sizes["second_input"]
    with pytest.raises(jinja2.UndefinedError, match="comparator.sp.j2"):
        render("comparator.sp.j2", [TEMPLATES], bias_unit=BIAS["nfet_unit"], **sizes)


@pytest.mark.parametrize("sizes, message", [
    ({"input": {"model": "nfet_01v8_lvt"}}, "is not nfet_01v8"),
    ({"input": {"w": 0.3}}, "under the minimum"),
    ({"load": {"model": "pfet_01v8"}}, "is not pfet_01v8_lvt"),
    ({"load": {"l": 0.3}}, "under the minimum 0.35 um of pfet_01v8_lvt"),
    ({"load": {"w": 0.42, "l": 20.5}}, "over the maximum"),
    ({"shunt": {"w": 0.55, "l": 1.0}}, "width gap"),
    ({"second_load": {"model": "nfet_01v8_lvt"}}, "is not nfet_01v8"),
    ({"nfet_unit": {"model": "pfet_01v8"}}, "is not nfet_01v8"),
    ({"pfet_unit": {"model": "pfet_01v8_lvt"}}, "is not pfet_01v8"),
    ({"pfet_unit": {"w": 0.3}}, "under the minimum"),
    ({"first_inverter_p": {"l": 0.3}}, "shortest pfet in logic"),
    ({"output_inverter_p": {"l": 0.15}}, "shortest pfet in logic"),
    ({"tail_units": 0}, "whole number"),
    ({"reference_units": 1.5}, "whole number"),
    ({"second_tail_units": "7"}, "whole number"),
    ({"second_diode_units": 0}, "whole number"),
    ({"first_feed_units": None}, "whole number"),
    ({"first_diode_units": -1}, "whole number"),
    ({"latch": {"w": 1.0}}, "unknown parameter"),
])
def test_bad_sizes_fail(sizes, message):
    with pytest.raises(ParameterError, match=message):
        Comparator(**sizes)


def test_pfets_in_the_inverters_are_long_enough():
    for key in ("first_inverter_p", "output_inverter_p"):
        assert DEFAULTS[key]["l"] >= 0.35


def test_delay_deck_states_its_step_and_extent():
    text = deck("comparator")
    assert "maximum step 1ns, 2.1us from the settled operating point" in text
    assert ".tran 1n 2.1u 0 1n" in text
    copies = CASES + len(COMPARATOR["supplies"])
    for k in range(1, copies + 1):
        assert f"Xbias{k} ibias{k} pbias{k} vdd vss bias" in text
        assert f"Ibias{k} vdd ibias{k} 1u" in text
        assert f"Rmid{k} reference vmid{k} 1k" in text
        assert f"Xcomparator{k} cap{k} vmid{k} ibias{k} comp{k} vdd" in text
    assert "print delay_ns" in text


def test_delay_cases_cover_both_directions():
    cases = COMPARATOR["cases"]
    assert [case["name"] for case in cases] == ["ramp_up_delay", "step_up_delay", "ramp_down_delay", "step_down_delay"]
    for case in cases:
        (_, first), (_, settled), (end_time, end) = case["points"]
        assert first == settled
        assert first * case["direction"] < 0 < end * case["direction"]
        if case["name"].startswith("ramp"):
            slope = (end - settled) / (end_time - case["points"][1][0])
            assert slope == pytest.approx(case["direction"] * 0.06e6)
        else:
            assert abs(first) == abs(end) == pytest.approx(1e-3)


# each delay copy k gets its own stand-in, the input sign behind an ideal line
def sign_stand_in(name, delay, polarity="v(CAP) - v(VMID)"):
    return (f".subckt {name} CAP VMID NBIAS COMP VDD VSS\n"
            f"Bsign sign VSS V = v(VDD) / 2 * (1 + tanh(({polarity}) / 20u))\n"
            f"Tline sign VSS COMP VSS Z0=50 TD={delay}\n"
            "Rend COMP VSS 50\n.ends\n")


def delay_deck(cells):
    text = deck("comparator")
    for k, name in enumerate(cells, 1):
        text = text.replace(f" comp{k} vdd vss comparator\n", f" comp{k} vdd vss {name}\n")
    return text


def delay_run(tmp_path, delays, polarity="v(CAP) - v(VMID)", stuck=None):
    names = [f"comparator_{k}" for k in range(1, CASES + 1)]
    cells = [sign_stand_in(name, f"{delay}n", polarity) for name, delay in zip(names, delays)]
    if stuck is not None:
        cells[stuck] = f".subckt {names[stuck]} CAP VMID NBIAS COMP VDD VSS\nRlow COMP VSS 1k\n.ends\n"
    text = with_cells(delay_deck(names), BIAS_STAND_IN, sign_stand_in("comparator", "1n"), *cells)
    return run(tmp_path, text)


def test_delay_just_past_the_limit_is_printed(tmp_path):
    output = delay_run(tmp_path, [121] * CASES)
    for case in COMPARATOR["cases"]:
        assert figure(output, case["name"] + "_ns") == pytest.approx(121, abs=0.5)
    assert figure(output, "delay_ns") == pytest.approx(121, abs=0.5)


@pytest.mark.parametrize("delays", [[40, 60, 80, 125], [125, 80, 60, 40], [60, 125, 40, 80]])
def test_delay_is_the_largest_case_in_any_order(tmp_path, delays):
    output = delay_run(tmp_path, delays)
    for case, delay in zip(COMPARATOR["cases"], delays):
        assert figure(output, case["name"] + "_ns") == pytest.approx(delay, abs=0.5)
    assert figure(output, "delay_ns") == pytest.approx(125, abs=0.5)


@pytest.mark.parametrize("stuck", range(CASES))
def test_a_comp_that_never_switches_gives_no_figure(tmp_path, stuck):
    output = delay_run(tmp_path, [50] * CASES, stuck=stuck)
    assert not printed(output, "delay_ns")


def test_an_inverted_comp_gives_no_figure(tmp_path):
    output = delay_run(tmp_path, [50] * CASES, polarity="v(VMID) - v(CAP)")
    assert not printed(output, "delay_ns")


# hand calculation: COMP is gain GAIN on CAP - VMID, clipped at the rails
# and filtered by one pole of time constant TAU. On a ramp the pole lags the
# unclipped drive by TAU, and on the step from 1 mV before VMID to 1 mV past
# it the output crosses mid-supply after TAU ln 2.
GAIN = 20
TAU = 50e-9


def pole_stand_in(name="comparator"):
    return (f".subckt {name} CAP VMID NBIAS COMP VDD VSS\n"
            f"Bdrive drive VSS V = v(VDD) / 2 + max(-v(VDD) / 2, min(v(VDD) / 2, {GAIN} * (v(CAP) - v(VMID))))\n"
            f"Rpole drive COMP 50k\nCpole COMP VSS {TAU / 50e3}\n.ends\n")


def test_ramp_and_step_delays_match_the_hand_calculation(tmp_path):
    # the ramp leaves the clipped region 0.9 V / (GAIN x 0.06 V/us) = 750 ns
    # before it crosses VMID, fifteen time constants, so the lag has settled
    assert 0.9 / (GAIN * 0.06e6) > 10 * TAU
    output = run(tmp_path, with_cells(deck("comparator"), BIAS_STAND_IN, pole_stand_in()))
    ramp = TAU * 1e9
    step = TAU * math.log(2) * 1e9
    assert figure(output, "ramp_up_delay_ns") == pytest.approx(ramp, rel=0.02)
    assert figure(output, "ramp_down_delay_ns") == pytest.approx(ramp, rel=0.02)
    assert figure(output, "step_up_delay_ns") == pytest.approx(step, abs=1.0)
    assert figure(output, "step_down_delay_ns") == pytest.approx(step, abs=1.0)
    assert figure(output, "delay_ns") == pytest.approx(ramp, rel=0.02)


def test_supply_copies_read_their_own_current(tmp_path):
    # a stand-in that draws 2 uA above VMID and 1 uA below it
    stand_in = (".subckt comparator CAP VMID NBIAS COMP VDD VSS\n"
                "Bcomp COMP VSS V = v(VDD) / 2 * (1 + tanh((v(CAP) - v(VMID)) / 20u))\n"
                "Bsupply VDD VSS I = 1.5u + 0.5u * tanh((v(CAP) - v(VMID)) / 1m)\n.ends\n")
    output = run(tmp_path, with_cells(deck("comparator"), BIAS_STAND_IN, stand_in))
    assert figure(output, "supply_rest_ua") == pytest.approx(1.5, abs=0.01)
    assert figure(output, "supply_above_ua") == pytest.approx(2.0, abs=0.01)
    assert figure(output, "supply_below_ua") == pytest.approx(1.0, abs=0.01)


def test_offset_deck_sweeps_finely_enough():
    text = deck("comparator_offset")
    assert COMPARATOR_OFFSET["steps"][-1] <= 0.05e-3 / 2
    assert ".dc Vcap -25m 25m 2m" in text
    assert "dc Vcap $&low $&high 100u\n" in text
    assert "dc Vcap $&low $&high 10u\n" in text
    assert "let low = crossing2 - 100u\n" in text
    assert "Xcomparator cap vmid ibias comp vdd vss comparator" in text
    assert "print offset_mv" in text


def offset_stand_in(comp):
    return f".subckt comparator CAP VMID NBIAS COMP VDD VSS\nBcomp COMP VSS V = {comp}\n.ends\n"


def offset_run(tmp_path, comp):
    return run(tmp_path, with_cells(deck("comparator_offset"), BIAS_STAND_IN, offset_stand_in(comp)))


@pytest.mark.parametrize("offset", [0.73e-3, -2.5e-3, 1.01e-3])
def test_offset_is_the_input_at_the_trip_point(tmp_path, offset):
    comp = f"v(VDD) / 2 * (1 + tanh((v(CAP) - v(VMID) - ({offset})) / 0.2m))"
    assert figure(offset_run(tmp_path, comp), "offset_mv") == pytest.approx(offset * 1e3, abs=0.01)


@pytest.mark.parametrize("comp", [
    "v(VDD) / 4",
    "v(VDD) / 2 * (1 + tanh((v(CAP) - v(VMID) - 40m) / 0.2m))",
])
def test_offset_without_a_trip_point_gives_no_figure(tmp_path, comp):
    assert not printed(offset_run(tmp_path, comp), "offset_mv")


def test_tail_deck_reads_the_default_devices():
    text = deck("comparator_tails")
    assert "Xcomparator reference vmid ibias comp vdd vss comparator" in text
    assert "Ibias vdd ibias 1u" in text
    assert "@m.xcomparator.xtail0.msky130_fd_pr__nfet_01v8[id]" in text
    assert "@m.xcomparator.xsecond_tail0.msky130_fd_pr__pfet_01v8[id]" in text
    for name in ("first_tail_ua", "second_tail_ua", "first_unit_ua", "second_unit_ua", "nfet_diode_ua",
                 "pfet_diode_ua"):
        assert f"print {name}" in text
    assert all(COMPARATOR_TAILS[key] == DEFAULTS[key] for key in ("input", "second_input", "nfet_unit", "pfet_unit"))


def tail_run(tmp_path, corner, comparator):
    text = with_cells(deck("comparator_tails"), Bias().netlist(), comparator)
    return run_with_models(tmp_path, corner, text, "tails.sp")


@pytest.mark.parametrize("corner", list(CORNERS))
def test_tail_currents_are_counts_of_the_unit_current(tmp_path, corner):
    output = tail_run(tmp_path, corner, Comparator().netlist())
    first, second = figure(output, "first_tail_ua"), figure(output, "second_tail_ua")
    first_unit, second_unit = figure(output, "first_unit_ua"), figure(output, "second_unit_ua")

    # hand calculation: each tail, read through its pair, is its count
    # times the current of one unit, to 1 %, which one unit more or less
    # (7 % of the first tail) or a factor of 2 breaks
    assert first == pytest.approx(15 * first_unit, rel=0.01)
    assert second == pytest.approx(7 * second_unit, rel=0.01)

    # each unit carries its diode's current, and each diode unit the
    # current of ten bias units, 1 uA / 25 each
    nfet_diode, pfet_diode = figure(output, "nfet_diode_ua"), figure(output, "pfet_diode_ua")
    assert first_unit == pytest.approx(nfet_diode, rel=0.1)
    assert second_unit == pytest.approx(pfet_diode, rel=0.1)
    assert pfet_diode == pytest.approx(10 * 1.0 / 25, rel=0.15)
    assert nfet_diode == pytest.approx(pfet_diode, rel=0.1)


def test_tail_deck_without_a_diode_gives_no_unit_current(tmp_path):
    text = "\n".join(line for line in Comparator().netlist().splitlines() if not line.startswith("XFIRST_DIODE"))
    output = tail_run(tmp_path, "tt", text + "\n")
    assert not printed(output, "nfet_diode_ua")
