import re

import pytest

from neuron.benches import RACE, WINDOW, deck
from decks import figure, run, with_cells


# The pulse is CLK times the complement of CLK delayed by an ideal line, so
# its width at half supply is the line's delay. With the B-source straight
# on the 45 fF load of RST the time step of that line run shrinks without
# end, and 10 ohm in between, 0.45 ps with the load, avoids it.
RESET_STAND_IN = """
.subckt reset_pulse CLK RST RSTB CLKD VDD VSS
Tline CLK VSS CLKD VSS Z0=50 TD={delay}
Rend CLKD VSS 50
Bpulse PULSE VSS V = v(CLK) * (1 - v(CLKD) / v(VDD))
Rpulse PULSE RST 10
Binverse RSTB VSS V = v(VDD) - v(RST)
.ends
"""


@pytest.mark.parametrize("delay", [60e-9, 120e-9])
def test_reset_width_is_the_stand_in_delay(tmp_path, delay):
    text = with_cells(deck("reset"), RESET_STAND_IN.replace("{delay}", str(delay)))
    assert figure(run(tmp_path, text), "width_ns") == pytest.approx(delay * 1e9, abs=0.5)


def test_reset_without_pulse_fails(tmp_path):
    stand_in = RESET_STAND_IN.replace("{delay}", "100n").replace("Bpulse PULSE VSS V = v(CLK) * (1 - v(CLKD) / v(VDD))",
                                                                  "Rnopulse PULSE VSS 1k")
    output = run(tmp_path, with_cells(deck("reset"), stand_in))
    assert not re.search(r"^width_ns\s*=", output, re.MULTILINE)


def test_reset_deck_states_its_step_and_periods():
    text = deck("reset")
    assert "maximum step 1ns, one and a half periods of {tclk}" in text
    assert ".tran 1n {1.5*tclk} 0 1n" in text


def test_window_cases_cover_the_issue():
    cases = WINDOW["cases"]
    assert sorted({case["tin"] for case in cases}) == [0.0, 1e-6, 2e-6, 5e-6, 9.9e-6]
    assert sum(len(case["edges"]) == 2 for case in cases) == 2
    assert {tuple(case["levels"][:2]) for case in cases} == {("0", "{vdd}"), ("{vdd}", "0")}


def window_deck(windows, delay="100n"):
    # each synapse control is replaced by sources that hold PUP or PDN high
    # for a given time after the rising edge, with 1 ns ramps
    text = deck("window")
    for index, window in enumerate(windows, 1):
        line = next(line for line in text.splitlines() if line.startswith(f"Xsynapse{index} "))
        sink = "0" if window == 0 else (f"PWL(0 0 {{tclk/2}} 0 {{tclk/2 + 1n}} {{vdd}} "
                                         f"{{tclk/2 + {window}}} {{vdd}} {{tclk/2 + {window} + 1n}} 0)")
        text = text.replace(line + "\n", f"Vsource{index} pup{index} 0 0\nVsink{index} pdn{index} 0 {sink}\n")
    return with_cells(text, RESET_STAND_IN.replace("{delay}", delay))


def exact_windows():
    return [case["tin"] for case in WINDOW["cases"]]


@pytest.mark.parametrize("first, second", [(30e-9, -60e-9), (-60e-9, 30e-9)])
def test_window_error_is_the_largest_in_either_order(tmp_path, first, second):
    windows = exact_windows()
    windows[1] += first
    windows[6] += second
    output = run(tmp_path, window_deck(windows))
    assert figure(output, "window2_ns") == pytest.approx(1000 + first * 1e9, abs=0.01)
    assert figure(output, "window_error_ns") == pytest.approx(60, abs=0.01)


# With a 150 ns reset the falling edge leaves 9.85 us after the reset, which
# caps the 9.9 us cases. A listed miss: the end of the stand-in's pulse sets
# no time point, and at the bench's 10 ns step open_ns reads 9848.13 ns.
@pytest.mark.xfail(strict=True, reason="miss: at a 10 ns step the stand-in's reset end reads 1.9 ns early")
@pytest.mark.parametrize("capped, error", [(9.85e-6, 0.0), (9.9e-6, 50.0), (9.8e-6, 50.0)])
def test_late_input_is_judged_against_the_window_left_after_the_reset(tmp_path, capped, error):
    windows = [capped if tin == 9.9e-6 else tin for tin in exact_windows()]
    output = run(tmp_path, window_deck(windows, delay="150n"))
    assert figure(output, "open_ns") == pytest.approx(9850, abs=1)
    assert figure(output, "window_error_ns") == pytest.approx(error, abs=1)


def test_window_without_an_output_fails(tmp_path):
    text = window_deck(exact_windows()).replace("Vsink3 pdn3 0", "Rsink3 pdn9 0 1k\n*")
    output = run(tmp_path, text)
    assert not re.search(r"^window_error_ns\s*=", output, re.MULTILINE)


RACE_STAND_IN = """
.subckt synapse_control IN WSIGN CLK CLKD PUP_ PUP PDN PDN_ VDD VSS
Bheld held VSS V = {held}
Rheld held VSS 1meg
.ends
"""


@pytest.mark.parametrize("held, wrong", [
    ("v(VDD) - v(IN)", 0),
    ("v(IN)", 6),
    ("0", 3),
    ("v(VDD)", 3),
])
def test_race_counts_signs_other_than_the_level_before_the_edge(tmp_path, held, wrong):
    text = with_cells(deck("race"), RESET_STAND_IN.replace("{delay}", "100n"), RACE_STAND_IN.replace("{held}", held))
    assert figure(run(tmp_path, text), "wrong_signs") == wrong


def test_race_without_the_latch_node_fails(tmp_path):
    stand_in = RACE_STAND_IN.replace("{held}", "0").replace("held", "kept")
    output = run(tmp_path, with_cells(deck("race"), RESET_STAND_IN.replace("{delay}", "100n"), stand_in))
    assert not re.search(r"^wrong_signs\s*=\s*0", output, re.MULTILINE)


def test_race_cases_straddle_the_edge_both_ways():
    shifts = sorted((case["before"], case["shift"]) for case in RACE["cases"])
    assert shifts == [(0, -1e-9), (0, 0.0), (0, 1e-9), (1, -1e-9), (1, 0.0), (1, 1e-9)]
