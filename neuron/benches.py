from pathlib import Path

from aarcell import render
from aarcell.templates import spice_number, write_deck
from neuron.comparator import DEFAULTS as COMPARATOR_SIZES
from neuron.weight_line import DEFAULTS as WEIGHT_LINE

TEMPLATES = Path(__file__).parent / "benches"

# the full-scale synapse current, and the IW that writes it
FULL_SCALE = 40e-9
FULL_WEIGHT = WEIGHT_LINE["units"] * FULL_SCALE

HOLD_WRITE = 1e-6
HOLD_OPEN = 10e-6
HOLD_TIME = 1e-3

# the droop is read from 10 us after the switch opens, once the charge
# that the opening injects has settled, as in the neuron architecture
HOLD = {
    "hold": HOLD_TIME,
    "step": 200e-9,
    "edge": 10e-9,
    "write": HOLD_WRITE,
    "open": HOLD_OPEN,
    "line_high": HOLD_OPEN + 1e-6,
    "high_start": HOLD_OPEN + 10e-6,
    "line_low": HOLD_OPEN + 11e-6 + HOLD_TIME,
    "low_start": HOLD_OPEN + 20e-6 + HOLD_TIME,
    "stop": HOLD_OPEN + 20e-6 + 2 * HOLD_TIME,
}

# gate loads of the integrator's reset switch with its dummies, at most 44 fF
# on RST at ff_cold, and of the four synapse controls on CLKD
SWITCH_LOAD = 45e-15
CLOCK_LOAD = 8e-15

RESET = {"step": 1e-9, "edge": 1e-9, "switch_load": SWITCH_LOAD, "clock_load": CLOCK_LOAD}


def window_cases():
    cases = []
    for before in (0, 1):
        after = 1 - before
        for tin in (0.0, 1e-6, 5e-6, 9.9e-6):
            cases.append({"title": f"IN from {before} to {after} at tin = {tin * 1e6:g} us", "tin": tin,
                          "edges": [tin], "levels": [before, after]})
        cases.append({"title": f"IN from {before} to {after} at 2 us and back at 4 us, tin = 2 us", "tin": 2e-6,
                      "edges": [2e-6, 4e-6], "levels": [before, after, before]})
    for case in cases:
        case["levels"] = ["{vdd}" if level else "0" for level in case["levels"]]
    return cases


WINDOW = {"step": 10e-9, "edge": 1e-9, "tail": 1e-6, "switch_load": SWITCH_LOAD, "cases": window_cases()}

# IN and CLK switch in 100 ps, so an edge 1 ns away is clear of the clock edge
RACE_OFFSET = 1e-9
RACE = {
    "step": 20e-9,
    "edge": 100e-12,
    "offset": RACE_OFFSET,
    "read_after": 4e-6,
    "cases": [{"before": before, "shift": shift}
              for before in (0, 1) for shift in (-RACE_OFFSET, 0.0, RACE_OFFSET)],
}

CAP_LEAKAGE = {
    "step": 50e-9,
    "edge": 1e-9,
    "ramp": 100e-9,
    "ibias": 1e-6,
    "iw": FULL_WEIGHT,
    "synapses": 4,
    "swing": 0.5,
    "open": 1e-6,
    "rise": 2e-6,
    "input_edge": 2.5e-6,
    "high_step": 5e-6,
    "low_step": 7.5e-6,
    "windows": [(3.5e-6, 4.5e-6), (6e-6, 7e-6), (8.5e-6, 9.5e-6)],
    "stop": 9.5e-6,
}

# The run ends well after the longest pulse that the reset_width row allows.
# 20 ns after the pulse RST and RSTB have settled at every corner, and CAP
# then reads the same as 100 ns after it.
INTEGRATOR_RESET = {
    "step": 1e-9,
    "edge": 1e-9,
    "rise": 100e-9,
    "stop": 600e-9,
    "read_after": 20e-9,
    "offset": 0.6,
    "clock_load": CLOCK_LOAD,
    "reltol": 1e-5,
}

COMPARATOR_EVENT = 1.1e-6
COMPARATOR_STOP = 2.1e-6
RAMP_SLOPE = 0.06e6
RAMP_START = 0.1e-6
OVERDRIVE = 1e-3
STEP_EDGE = 1e-9


def comparator_cases():
    # the ramps cross VMID and the steps are centred at the same time
    cases = []
    for direction, word in ((1, "up"), (-1, "down")):
        start = -direction * RAMP_SLOPE * (COMPARATOR_EVENT - RAMP_START)
        end = direction * RAMP_SLOPE * (COMPARATOR_STOP - COMPARATOR_EVENT)
        cases.append({"name": f"ramp_{word}_delay", "title": f"0.06 V/us ramp {word} through VMID",
                      "direction": direction,
                      "points": [(0, start), (RAMP_START, start), (COMPARATOR_STOP, end)]})
        cases.append({"name": f"step_{word}_delay", "title": f"step {word} from 1 mV before VMID to 1 mV past it",
                      "direction": direction,
                      "points": [(0, -direction * OVERDRIVE), (COMPARATOR_EVENT - STEP_EDGE / 2, -direction * OVERDRIVE),
                                 (COMPARATOR_EVENT + STEP_EDGE / 2, direction * OVERDRIVE)]})
    return cases


COMPARATOR = {
    "step": 1e-9,
    "stop": COMPARATOR_STOP,
    "bias_current": 1e-6,
    "cases": comparator_cases(),
    "supplies": [{"name": "supply_rest", "title": "CAP at VMID", "offset": 0.0},
                 {"name": "supply_above", "title": "CAP 0.3 V above VMID", "offset": 0.3},
                 {"name": "supply_below", "title": "CAP 0.3 V below VMID", "offset": -0.3}],
}

# the study of the tail currents reads the devices of the comparator's
# default sizes
COMPARATOR_TAILS = dict({key: COMPARATOR_SIZES[key] for key in ("input", "second_input", "nfet_unit", "pfet_unit",
                                                               "first_diode_units", "second_diode_units")},
                        bias_current=1e-6)

# a coarse sweep of 50 mV in steps of 2 mV brackets the crossing, a sweep of
# that bracket on either side in steps of 0.1 mV narrows it, and a last one
# in steps of 10 uV reads the offset to 0.01 mV
COMPARATOR_OFFSET = {"span": 25e-3, "steps": [2e-3, 0.1e-3, 10e-6], "bias_current": 1e-6}

# The comparator edge is placed by holding CAP a little way from VMID and
# releasing it so that the ramp crosses VMID one comparator delay before the
# edge. The short approach keeps the crossing time independent of the
# capacitance that the feedback cell adds to CAP.
LATE_OFFSET = 5e-9
LATE_CAPACITANCE = 2e-12
LATE_CURRENT = FULL_SCALE
LATE_DELAY = 60e-9
LATE_APPROACH = 0.1e-3


def late_edge_cases():
    cases = []
    for direction in (1, -1):
        for shift in (-LATE_OFFSET, LATE_OFFSET):
            release = shift - LATE_DELAY - LATE_APPROACH * LATE_CAPACITANCE / LATE_CURRENT
            cases.append({"direction": direction, "shift": shift, "release": release,
                          "start": -direction * LATE_APPROACH})
    return cases


LATE_FINE_STEP = 1e-9
LATE_FINE_BEFORE = 120e-9
LATE_FINE_AFTER = 150e-9

LATE_EDGE = {
    "step": 20e-9,
    "fine_step": LATE_FINE_STEP,
    "fine_before": LATE_FINE_BEFORE,
    "fine_after": LATE_FINE_AFTER,
    "fine_times": [index * LATE_FINE_STEP for index in range(round(-LATE_FINE_BEFORE / LATE_FINE_STEP),
                                                             round(LATE_FINE_AFTER / LATE_FINE_STEP) + 1)],
    "edge": 100e-12,
    "offset": LATE_OFFSET,
    "bias_current": 1e-6,
    "capacitance": LATE_CAPACITANCE,
    "ramp_current": LATE_CURRENT,
    "comparator_delay": LATE_DELAY,
    "comparator_width": 10e-6,
    "approach": LATE_APPROACH,
    "read_before": 10e-9,
    "window": 30e-9,
    "cases": late_edge_cases(),
}

# the currents are compared from 1 us after the rising edge, when the window
# is open, to 1 us before the falling edge that ends the run
WRITE = {
    "step": 50e-9,
    "edge": 10e-9,
    "open_lead": 20e-9,
    "settle": 1e-6,
    "cases": [{"start": 0.0, "final": FULL_WEIGHT, "from_vss": True},
              {"start": FULL_WEIGHT, "final": FULL_WEIGHT / 10, "from_vss": False}],
}


def two_edge_cases(first=2e-6, second=5e-6):
    cases = []
    for before in (0, 1):
        after = 1 - before
        for wsign in (0, 1):
            # a positive product sources, and WSIGN high is negative
            direction = "source" if before != wsign else "sink"
            cases.append({"title": f"IN from {before} to {after} at {first * 1e6:g} us and back at {second * 1e6:g} us, "
                                   f"WSIGN {wsign}, {direction}",
                          "tin": first, "edges": [first, second], "direction": direction,
                          "levels": ["{vdd}" if level else "0" for level in (before, after, before)],
                          "wsign": "high" if wsign else "low"})
    return cases


TWO_EDGES = {
    "step": 50e-9,
    "edge": 1e-9,
    "tail": 1e-6,
    "open_lead": 1e-6,
    "count_lead": 500e-9,
    "settle": 1e-6,
    "iw": FULL_WEIGHT,
    "switch_load": SWITCH_LOAD,
    "cases": two_edge_cases(),
}

SYNAPSE_CURRENT = {
    "step": 50e-9,
    "edge": 1e-9,
    "open_lead": 1e-6,
    "count_lead": 500e-9,
    "settle": 1e-6,
    "iw": FULL_WEIGHT,
    "ibias": 1e-6,
    "switch_load": SWITCH_LOAD,
}


def clock_time(first, periods, shift=0.0):
    text = f"{spice_number(first)} + {periods:.6g}*tclk"
    if shift:
        text += f" {'+' if shift > 0 else '-'} {spice_number(abs(shift))}"
    return "{" + text + "}"


def level(sign):
    return "{vdd}" if sign > 0 else "0"


def input_points(periods, first, edge, phase=0.0):
    current = periods[0][0]
    points = [("0", level(current))]

    def change(at, new):
        points.append((clock_time(first, phase + at, -edge / 2), level(current)))
        points.append((clock_time(first, phase + at, edge / 2), level(new)))

    for index, (sign, magnitude) in enumerate(periods):
        # a new sign is set in the middle of the low phase before its edge
        if sign != current:
            change(index - 0.25, sign)
            current = sign
        if magnitude < 1:
            change(index + magnitude / 2, -sign)
            current = -sign
    return points


def sign_points(periods, first, edge):
    return input_points([(1 if high else -1, 1.0) for high in periods], first, edge)


# At 100 ns the sign latch flipped in the periods whose output edge comes
# mid-phase (Sign latch and the integration method), so residue and chain,
# which read such periods, step at 50 ns or less, and offset, fullscale and
# supply, whose edges follow the clock, at 200 ns. At 50 ns it flipped in the
# second neuron of chain at ss, 1.62 V, -40 C, and chain steps at 30 ns.
NEURON_STEP = 50e-9
CHAIN_STEP = 30e-9
CLOCKED_STEP = 200e-9


def neuron_bench(periods, step, wsigns=None, first=2e-6, open_lead=1e-6, **extra):
    edge = 1e-9
    wsigns = wsigns or [[0] * 4 for _ in periods]
    inputs = [input_points([period[k] for period in periods], first, edge) for k in range(4)]
    signs = [sign_points([period[k] for period in wsigns], first, edge) for k in range(4)]
    select = [("0", "{vdd}"), (spice_number(first - open_lead - edge), "{vdd}"),
              (spice_number(first - open_lead), "0")]
    return dict({"step": step, "edge": edge, "ibias": 1e-6, "iw": FULL_WEIGHT, "first": first, "open_lead": open_lead,
                 "periods": periods, "wsigns": wsigns, "inputs": inputs, "signs": signs, "select": select,
                 "stop": clock_time(first, len(periods), step)}, **extra)


ZERO = (-1, 0.0)
PLUS = (1, 1.0)
MINUS = (-1, 1.0)

OFFSET = neuron_bench([[ZERO] * 4], CLOCKED_STEP)
FULLSCALE = neuron_bench([[PLUS] * 4, [MINUS] * 4], CLOCKED_STEP)
SUPPLY = neuron_bench([[PLUS] * 4], CLOCKED_STEP)


def each_synapse_periods():
    periods, wsigns, expected = [], [], []
    for k in range(4):
        for wsign in (0, 1):
            for drive in (PLUS, MINUS):
                periods.append([drive if j == k else ZERO for j in range(4)])
                wsigns.append([wsign if j == k else 0 for j in range(4)])
                # WSIGN high is a negative weight
                expected.append(drive[0] * (-1 if wsign else 1))
    return periods, wsigns, expected


def residue_bench():
    saturated = [[PLUS] * 4, [ZERO] * 4, [MINUS] * 4, [ZERO] * 4]
    periods, wsigns, expected = each_synapse_periods()
    bench = neuron_bench(saturated + periods, NEURON_STEP, [[0] * 4] * len(saturated) + wsigns)
    bench["after"] = [2, 4]
    bench["synapse_periods"] = [(len(saturated) + index + 1, sign) for index, sign in enumerate(expected)]
    return bench


RESIDUE = residue_bench()

# Four inputs at Din = 0.41 give the first neuron Dout near 0.5. Its
# saturated periods give the second neuron's gain of one synapse for each
# polarity.
CHAIN_DRIVE = 0.41


def chain_bench():
    drives = [PLUS, (1, CHAIN_DRIVE), MINUS, (-1, CHAIN_DRIVE)]
    bench = neuron_bench([[drive] * 4 for drive in drives], CHAIN_STEP)
    second = neuron_bench([[ZERO] * 4 for _ in drives], CHAIN_STEP)
    edge = bench["edge"]
    # IN1 of the second neuron is OUT of the first
    zero = input_points([ZERO] * len(drives), bench["first"], edge, phase=0.5)
    bench["second"] = dict(second, inputs=[None, zero, zero, zero])
    bench["stop"] = clock_time(bench["first"], len(drives) + 0.5, bench["step"])
    bench["gains"] = [(1, 2), (3, 4)]
    return bench


CHAIN = chain_bench()

# The weights are read in the middle of a low phase, at the same phase of the
# clock at both ends of each hold, so the coupling of the clocked cells onto W
# drops out. The line moves from VDD to VSS late in the low phase after the
# first hold has been read.
DROOP_PERIODS = 50
DROOP_STEP = 500e-9


def droop_bench():
    bench = neuron_bench([[PLUS] * 4] * (2 * DROOP_PERIODS + 2), DROOP_STEP)
    first = bench["first"]
    line_on = first - bench["open_lead"] / 2
    bench["line_on"] = (spice_number(line_on), spice_number(line_on + bench["edge"]))
    bench["line_low"] = (clock_time(first, DROOP_PERIODS + 0.9), clock_time(first, DROOP_PERIODS + 0.9, bench["edge"]))
    bench["holds"] = [(1, DROOP_PERIODS + 1), (DROOP_PERIODS + 2, 2 * DROOP_PERIODS + 2)]
    bench["duration"] = 2 * DROOP_PERIODS + 1.75
    bench["stop"] = clock_time(first, bench["duration"], bench["step"])
    return bench


DROOP = droop_bench()

# hold_low writes 0.1 V, below any weight that sets a useful synapse current,
# and hold_high 0.8 V, the top of the weight range, with the timing of hold
BENCHES = {
    "hold": ("hold.sp.j2", dict(HOLD, weight=0.5)),
    "hold_low": ("hold.sp.j2", dict(HOLD, weight=0.1)),
    "hold_high": ("hold.sp.j2", dict(HOLD, weight=0.8)),
    "reset": ("reset.sp.j2", RESET),
    "window": ("window.sp.j2", WINDOW),
    "race": ("race.sp.j2", RACE),
    "cap_leakage": ("cap_leakage.sp.j2", CAP_LEAKAGE),
    "integrator_reset": ("integrator_reset.sp.j2", INTEGRATOR_RESET),
    "comparator": ("comparator.sp.j2", COMPARATOR),
    "comparator_offset": ("comparator_offset.sp.j2", COMPARATOR_OFFSET),
    "comparator_tails": ("comparator_tails.sp.j2", COMPARATOR_TAILS),
    "late_edge": ("late_edge.sp.j2", LATE_EDGE),
    "write": ("write.sp.j2", WRITE),
    "two_edges": ("two_edges.sp.j2", TWO_EDGES),
    "synapse_current": ("synapse_current.sp.j2", SYNAPSE_CURRENT),
    "offset": ("offset.sp.j2", OFFSET),
    "fullscale": ("fullscale.sp.j2", FULLSCALE),
    "supply": ("supply.sp.j2", SUPPLY),
    "residue": ("residue.sp.j2", RESIDUE),
    "chain": ("chain.sp.j2", CHAIN),
    "droop": ("droop.sp.j2", DROOP),
}


def deck(name):
    template, parameters = BENCHES[name]
    return render(template, [TEMPLATES], bench=parameters, **parameters)


def main(argv=None):
    write_deck("python3 -m neuron.benches", BENCHES, deck, argv)


if __name__ == "__main__":
    main()
