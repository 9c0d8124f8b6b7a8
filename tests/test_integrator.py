import math
import re

import jinja2
import pytest

from aarcell import ParameterError, render
from neuron.benches import BENCHES, INTEGRATOR_RESET, TEMPLATES as BENCH_TEMPLATES, deck
from neuron.integrator import DEFAULTS, HALF_UNITS, TEMPLATES, Integrator
from decks import figure, run, with_cells

OFFSET = INTEGRATOR_RESET["offset"]
PLATE = "sky130_fd_pr__cap_mim_m3_1"


# ad = as = 0.29 W and pd = ps = 2 (W + 0.29), in um, for one finger
AREAS = {2.0: "ad=0.58 as=0.58 pd=4.58 ps=4.58", 3.0: "ad=0.87 as=0.87 pd=6.58 ps=6.58",
         3.5: "ad=1.015 as=1.015 pd=7.58 ps=7.58", 4.0: "ad=1.16 as=1.16 pd=8.58 ps=8.58",
         5.0: "ad=1.45 as=1.45 pd=10.58 ps=10.58", 6.0: "ad=1.74 as=1.74 pd=12.58 ps=12.58",
         9.5: "ad=2.755 as=2.755 pd=19.58 ps=19.58"}

def plates(text):
    return re.findall(rf"^XPLATE\d+ CAP VSS {PLATE} w=(\S+) l=(\S+)$", text, re.MULTILINE)


def devices(text, name):
    return re.findall(rf"^{name}\d* (.*)$", text, re.MULTILINE)


def test_netlist_has_the_switch_its_dummies_the_reference_and_two_plates():
    text = Integrator().netlist()
    assert ".subckt integrator CAP VREF RST RSTB VDD VSS" in text
    assert devices(text, "XRESETN") == [f"CAP RST VREF VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.5 {AREAS[5.0]}"] * 2
    assert devices(text, "XRESETP") == [f"CAP RSTB VREF VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 {AREAS[2.0]}"] * 2
    assert f"XDUMMYN CAP RSTB CAP VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.5 {AREAS[5.0]}" in text
    assert f"XDUMMYP CAP RST CAP VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 {AREAS[2.0]}" in text
    assert devices(text, "XBALANCE") == [f"CAP VDD CAP VDD sky130_fd_pr__pfet_01v8 w=9.5 l=0.5 {AREAS[9.5]}"]
    assert devices(text, "XREFERENCE") == [f"VSS VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.0 l=5.0 {AREAS[5.0]}"] * 6
    assert plates(text) == [("22.2", "22.2")] * 2
    assert " m=" not in text


def test_plate_length_sets_every_plate():
    text = Integrator(capacitor={"l": 11.1}, plates=3).netlist()
    assert plates(text) == [("22.2", "11.1")] * 3


def test_each_dummy_is_one_of_the_two_devices_of_its_own_half():
    text = Integrator(reset_n={"w": 4.0}, reset_p={"model": "pfet_01v8", "w": 7.0, "l": 0.6}).netlist()
    assert devices(text, "XRESETN") == [f"CAP RST VREF VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5 {AREAS[2.0]}"] * 2
    assert devices(text, "XRESETP") == [f"CAP RSTB VREF VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.6 {AREAS[3.5]}"] * 2
    assert f"XDUMMYN CAP RSTB CAP VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5 {AREAS[2.0]}" in text
    assert f"XDUMMYP CAP RST CAP VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.6 {AREAS[3.5]}" in text


def diffusion_on_cap(text):
    # every drain or source on CAP, summed by polarity from the netlist
    area = {"n": 0.0, "p": 0.0}
    for line in text.splitlines():
        fields = line.split()
        if not line.startswith("X") or "fet_01v8" not in line:
            continue
        values = dict(field.split("=") for field in fields if "=" in field)
        polarity = "p" if "pfet" in line else "n"
        area[polarity] += (fields[1] == "CAP") * float(values["ad"]) + (fields[3] == "CAP") * float(values["as"])
    return area


def test_p_diffusion_on_cap_is_at_least_the_n_diffusion():
    # n: two drains and the dummy's two sides of 5 um, 4 x 1.45 um2; p: the
    # same of 2 um and the balance pfet's two sides of 9.5 um, 4 x 0.58 + 2 x 2.755
    area = diffusion_on_cap(Integrator().netlist())
    assert area["n"] == pytest.approx(5.8)
    assert area["p"] == pytest.approx(7.83)
    assert Integrator().diffusion_on_cap() == pytest.approx(area)


def test_p_diffusion_equal_to_the_n_diffusion_is_accepted():
    # p: 4 x 2 + 2 x 6 um against n: 4 x 5 um
    text = Integrator(balance={"w": 6.0}).netlist()
    assert f"XBALANCE CAP VDD CAP VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.5 {AREAS[6.0]}" in text
    area = diffusion_on_cap(text)
    assert area["p"] == pytest.approx(area["n"])


def test_p_diffusion_just_under_the_n_diffusion_is_rejected():
    with pytest.raises(ParameterError, match="5.797 um2 of p. diffusion on CAP is less than the 5.8 um2"):
        Integrator(balance={"w": 5.995})


# 4 x 7 um of n+ against 7.83 um2 of p+, and 4 x 2 + 2 x 3.5 um of p+
# against 4 x 5 um of n+
@pytest.mark.parametrize("sizes", [{"reset_n": {"w": 14.0}}, {"balance": {"w": 3.5}}],
                         ids=["wider_n_half", "narrower_balance"])
def test_either_side_out_of_balance_is_rejected(sizes):
    with pytest.raises(ParameterError, match="diffusion on CAP is less than"):
        Integrator(**sizes)


def test_a_standard_n_half_is_accepted():
    text = Integrator(reset_n={"model": "nfet_01v8", "w": 6.0}, reset_p={"w": 6.0}).netlist()
    assert f"XDUMMYN CAP RSTB CAP VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 {AREAS[3.0]}" in text


def test_reference_count_sets_the_gate_capacitor():
    text = Integrator(reference_units=3, reference={"w": 4.0, "l": 4.0}).netlist()
    assert devices(text, "XREFERENCE") == [f"VSS VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.0 l=4.0 {AREAS[4.0]}"] * 3


@pytest.mark.parametrize("plates", [1, 0, 2.0, "2"])
def test_fewer_than_two_plates_or_a_fraction_is_rejected(plates):
    with pytest.raises(ParameterError, match="plates"):
        Integrator(plates=plates)


@pytest.mark.parametrize("units", [0, 2.0])
def test_no_reference_or_a_fraction_is_rejected(units):
    with pytest.raises(ParameterError, match="reference_units"):
        Integrator(reference_units=units)


@pytest.mark.parametrize("length", [30.5, 1.5])
def test_plate_outside_the_kit_range_is_rejected(length):
    with pytest.raises(ParameterError, match="capacitor.l"):
        Integrator(capacitor={"l": length})


@pytest.mark.parametrize("half", ["reset_n", "reset_p", "balance"])
def test_gate_shorter_than_half_a_micron_is_rejected(half):
    with pytest.raises(ParameterError, match="under 0.5 um"):
        Integrator(**{half: {"l": 0.45}})


def test_gate_of_half_a_micron_is_accepted():
    Integrator(reset_n={"l": 0.5}, reset_p={"l": 0.5}, balance={"l": 0.5})


@pytest.mark.parametrize("half, model, polarity", [("reset_n", "pfet_01v8", "n"), ("reset_p", "nfet_01v8_lvt", "p"),
                                                   ("reference", "pfet_01v8", "n"), ("balance", "nfet_01v8", "p")])
def test_device_of_the_wrong_polarity_is_rejected(half, model, polarity):
    with pytest.raises(ParameterError, match=f"{half}.model: give an {polarity} device"):
        Integrator(**{half: {"model": model}})


def test_unknown_device_is_rejected():
    with pytest.raises(ParameterError, match="reset_n.model: unknown device"):
        Integrator(reset_n={"model": "nfet_01v8_hvt"})


def test_half_that_does_not_split_on_the_grid_is_rejected():
    with pytest.raises(ParameterError, match="reset_p.w: 4.005 um does not split"):
        Integrator(reset_p={"w": 4.005})


def test_dummy_under_the_minimum_width_is_rejected():
    with pytest.raises(ParameterError, match="unit_n.w"):
        Integrator(reset_n={"w": 0.8})


def test_unknown_parameter_is_rejected():
    with pytest.raises(ParameterError, match="unknown parameter"):
        Integrator(gate={"w": 4.0})


@pytest.mark.parametrize("missing", ["plates", "capacitor", "unit_p", "balance", "reference_units", "half_units"])
def test_template_without_a_parameter_fails(missing):
    parameters = dict(Integrator().sizes, half_units=HALF_UNITS)
    del parameters[missing]
    with pytest.raises(jinja2.UndefinedError, match="integrator.sp.j2"):
        render("integrator.sp.j2", [TEMPLATES], **parameters)


def test_defaults_are_two_pf_in_plates_of_one_size():
    capacitor = DEFAULTS["capacitor"]
    # 2 fF/um2 at nominal, on plates widened by 0.15 um in each direction
    area = (capacitor["w"] + 0.15) * (capacitor["l"] + 0.15)
    assert DEFAULTS["plates"] * 2e-15 * area == pytest.approx(2e-12, rel=0.01)


def test_bench_deck_states_its_step_and_extent():
    text = deck("integrator_reset")
    assert text.splitlines()[0].startswith("integrator reset bench")
    assert "* maximum step 1ns, 100ns of the low phase and 500ns of the high phase" in text
    assert "The residue is read\n* 20ns after RST falls" in text
    assert ".tran 1n 600n 0 1n" in text
    assert ".ic v(cap_above)={vdd/2 + 0.6}" in text
    assert ".ic v(cap_below)={vdd/2 - 0.6}" in text
    assert "Xreset_above clk rst_above rstb_above clkd_above vdd vss reset_pulse" in text
    assert "Xintegrator_below cap_below vmid_below rst_below rstb_below vdd vss integrator" in text
    assert "print residue_mv" in text


def test_bench_deck_without_a_parameter_fails():
    template, parameters = BENCHES["integrator_reset"]
    parameters = dict(parameters)
    del parameters["read_after"]
    with pytest.raises(jinja2.UndefinedError):
        render(template, [BENCH_TEMPLATES], **parameters)


# the pulse is CLK times the complement of CLK delayed by an ideal line, so
# its width at half supply is the line's delay, with the 1 ns clock edges
RESET_STAND_IN = """
.subckt reset_pulse CLK RST RSTB CLKD VDD VSS
Tline CLK VSS CLKD VSS Z0=50 TD={delay}
Rend CLKD VSS 50
Bpulse RST VSS V = {pulse}
Binverse RSTB VSS V = v(VDD) - v(RST)
.ends
"""
PULSE = "v(CLK) * (1 - v(CLKD) / v(VDD))"


def reset_stand_in(delay="100n", pulse=PULSE):
    return RESET_STAND_IN.replace("{delay}", delay).replace("{pulse}", pulse)


# an ideal switch that closes at half supply ties CAP to VREF plus a known
# offset through a known resistance, and leaves no charge as it opens
INTEGRATOR_STAND_IN = """
.subckt {name} CAP VREF RST RSTB VDD VSS
Cplate CAP VSS 2p
Sreset CAP target RST VSS reset_switch
Voffset target VREF {offset}
.model reset_switch sw vt=0.9 vh=0 ron={resistance} roff=1e15
{extra}.ends
"""


def integrator_stand_in(name="integrator", offset=0.0, resistance=1.0, extra=""):
    return (INTEGRATOR_STAND_IN.replace("{name}", name).replace("{offset}", repr(offset))
            .replace("{resistance}", repr(resistance)).replace("{extra}", extra))


def split_deck(above, below, reset=None):
    # each copy gets its own stand-in, named after it
    text = deck("integrator_reset")
    for copy in ("above", "below"):
        line = next(line for line in text.splitlines() if line.startswith(f"Xintegrator_{copy} "))
        text = text.replace(line, line[:-len("integrator")] + f"integrator_{copy}")
    return with_cells(text, reset or reset_stand_in(), above, below)


def copies(above, below):
    return split_deck(integrator_stand_in("integrator_above", offset=above),
                      integrator_stand_in("integrator_below", offset=below))


def test_ideal_reset_leaves_no_residue(tmp_path):
    output = run(tmp_path, with_cells(deck("integrator_reset"), reset_stand_in(), integrator_stand_in()))
    assert figure(output, "pulse_above_ns") == pytest.approx(100, abs=0.1)
    assert figure(output, "pulse_below_ns") == pytest.approx(100, abs=0.1)
    assert figure(output, "residue_mv") == pytest.approx(0, abs=0.002)


def test_residue_just_past_the_limit(tmp_path):
    output = run(tmp_path, with_cells(deck("integrator_reset"), reset_stand_in(),
                                      integrator_stand_in(offset=1.05e-3)))
    assert figure(output, "residue_mv") == pytest.approx(1.05, abs=0.002)


@pytest.mark.parametrize("above, below", [(0.3e-3, -0.8e-3), (-0.8e-3, 0.3e-3)])
def test_residue_is_the_larger_in_either_order(tmp_path, above, below):
    output = run(tmp_path, copies(above, below))
    assert figure(output, "residue_above_mv") == pytest.approx(abs(above) * 1e3, abs=0.002)
    assert figure(output, "residue_below_mv") == pytest.approx(abs(below) * 1e3, abs=0.002)
    assert figure(output, "residue_mv") == pytest.approx(0.8, abs=0.002)


def test_charge_left_as_the_switch_opens_counts(tmp_path):
    # the pulse ends at 200.5 ns, and 5 ns later a 1.8 V step couples
    # through 1.1 fF onto the floating CAP
    kick = "Vkick kick VSS PWL(0 0 205.5n 0 206.5n 1.8)\nCkick kick CAP 1.1f\n"
    output = run(tmp_path, with_cells(deck("integrator_reset"), reset_stand_in(), integrator_stand_in(extra=kick)))
    step = 1.8 * 1.1e-15 / (2e-12 + 1.1e-15)
    assert figure(output, "residue_mv") == pytest.approx(step * 1e3, rel=0.01)


def test_residue_follows_the_rc_of_the_switch(tmp_path):
    # 9 kOhm in the switch and 1 kOhm to the VMID source, 2 pF, a 100 ns pulse
    resistance, pulse = 9e3, 100e-9
    expected = OFFSET * math.exp(-pulse / ((resistance + 1e3) * 2e-12)) * 1e3
    output = run(tmp_path, with_cells(deck("integrator_reset"), reset_stand_in(),
                                      integrator_stand_in(resistance=resistance)))
    assert expected == pytest.approx(4.04, abs=0.01)
    assert figure(output, "residue_above_mv") == pytest.approx(expected, rel=0.01)
    assert figure(output, "residue_below_mv") == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("pulse", ["0", "v(CLK)"], ids=["never_rises", "never_falls"])
def test_missing_reset_edge_prints_no_figure(tmp_path, pulse):
    output = run(tmp_path, with_cells(deck("integrator_reset"), reset_stand_in(pulse=pulse),
                                      integrator_stand_in()))
    assert not re.search(r"^residue_mv\s*=", output, re.MULTILINE)


def test_missing_node_prints_no_figure(tmp_path):
    text = with_cells(deck("integrator_reset"), reset_stand_in(), integrator_stand_in())
    text = text.replace("let offset_below = v(cap_below)", "let offset_below = v(cap_nowhere)")
    output = run(tmp_path, text)
    assert not re.search(r"^residue_mv\s*=", output, re.MULTILINE)
