import pytest

from aarcell import ParameterError
from aarcell.logic import Inverter, Latch, LogicCell, Nand2, Nor2, Transistor, TransmissionGate
from aarcell.ring_check import check_file
from aarcell.rows import (DEVICE_SPACE, MODEL_SPACE, RING_CLEARANCE, SHARED_SPACE, TRACK_SPACE, Floorplan, Option,
                          Pin, Router, Site, Stack, arrange, assign_tracks, gate_orders, pads_clear)

NFET = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
PFET = "sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"


def devices(text):
    return sorted(line for line in text.splitlines() if line.startswith("X"))


@pytest.mark.parametrize("gate, header, lines", [
    (Inverter(), ".subckt inverter A Y VDD VSS", [f"XN Y A VSS VSS {NFET}", f"XP Y A VDD VDD {PFET}"]),
    (Nand2(), ".subckt nand2 A B Y VDD VSS", [
        f"XN1 Y A X VSS {NFET}", f"XN2 X B VSS VSS {NFET}", f"XP1 Y A VDD VDD {PFET}", f"XP2 Y B VDD VDD {PFET}"]),
    (Nor2(), ".subckt nor2 A B Y VDD VSS", [
        f"XN1 Y A VSS VSS {NFET}", f"XN2 Y B VSS VSS {NFET}", f"XP1 X A VDD VDD {PFET}", f"XP2 Y B X VDD {PFET}"]),
    (TransmissionGate(), ".subckt tgate A B EN ENB VDD VSS", [f"XN A EN B VSS {NFET}", f"XP A ENB B VDD {PFET}"]),
    (Latch(), ".subckt latch D EN Q QB VDD VSS", [
        f"XNDATA N2 D VSS VSS {NFET}", f"XNENABLE ENB EN VSS VSS {NFET}", f"XNHOLD QB ENB N4 VSS {NFET}",
        f"XNKEEP N4 Q VSS VSS {NFET}", f"XNOUT Q QB VSS VSS {NFET}", f"XNPASS QB EN N2 VSS {NFET}",
        f"XPDATA P1 D VDD VDD {PFET}", f"XPENABLE ENB EN VDD VDD {PFET}", f"XPHOLD QB EN P3 VDD {PFET}",
        f"XPKEEP P3 Q VDD VDD {PFET}", f"XPOUT Q QB VDD VDD {PFET}", f"XPPASS QB ENB P1 VDD {PFET}"]),
])
def test_gate_netlist(gate, header, lines):
    text = gate.netlist()
    assert text.splitlines()[0] == header
    assert devices(text) == lines
    assert " m=" not in text
    assert header.split()[2:] == gate.ports


def test_transistors_follow_the_netlist():
    assert Nor2(n=(0.5, 0.2)).transistors()[3] == Transistor("N2", "nfet_01v8", 0.5, 0.2, "Y", "B", "VSS", "VSS")


def test_sizes_reach_the_netlist():
    text = Inverter(n=(0.42, 4.0), p=(0.42, 6.0), name="slow").netlist()
    assert "XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6.0" in text
    assert "XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.0" in text


@pytest.mark.parametrize("kind", [Inverter, Nand2, Nor2, TransmissionGate, Latch])
@pytest.mark.parametrize("length", [0.34, 0.345])
def test_short_pfet_fails(kind, length):
    with pytest.raises(ParameterError, match=r"\.p\.l: .* 0\.35"):
        kind(p=(0.42, length))


def test_shortest_logic_pfet_is_accepted():
    assert Inverter(p=(0.42, 0.35)).p["l"] == 0.35


@pytest.mark.parametrize("size", [(0.42,), (0.42, 0.15, 1.0), 0.42, None])
def test_garbled_size_fails(size):
    with pytest.raises(ParameterError, match=r"\.n: give \(w, l\)"):
        Inverter(n=size)


def test_narrow_long_nfet_fails():
    with pytest.raises(ParameterError, match=r"\.n\.l: 18\.005"):
        Inverter(n=(0.42, 18.005))


def test_unknown_model_fails():
    load = Transistor("load", "nfet_nokit", 1.0, 1.0, "VSS", "Y", "VSS", "VSS")
    with pytest.raises(ParameterError, match="load.model"):
        LogicCell("cell", ["A", "VDD", "VSS"], [("first", Inverter(), {"A": "A", "Y": "Y"})], [load])


def test_short_extra_pfet_fails():
    load = Transistor("load", "pfet_01v8", 1.0, 0.345, "VDD", "Y", "VDD", "VDD")
    with pytest.raises(ParameterError, match="load.l"):
        LogicCell("cell", ["A", "VDD", "VSS"], [("first", Inverter(), {"A": "A", "Y": "Y"})], [load])


def chain():
    return LogicCell("chain", ["IN", "OUT", "VDD", "VSS"],
                     [("first", Inverter(), {"A": "IN", "Y": "MID"}),
                      ("second", Inverter(), {"A": "MID", "Y": "OUT"})],
                     [Transistor("load", "nfet_01v8", 1.0, 1.0, "VSS", "MID", "VSS", "VSS")])


def test_two_instances_of_one_gate_share_one_subcircuit():
    text = chain().netlist()
    assert text.count(".subckt inverter A Y VDD VSS") == 1
    assert ".subckt chain IN OUT VDD VSS" in text
    assert "Xfirst IN MID VDD VSS inverter" in text
    assert "Xsecond MID OUT VDD VSS inverter" in text
    assert "Xload VSS MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0" in text
    assert text.index(".ends inverter") < text.index(".subckt chain")
    assert " m=" not in text


@pytest.mark.parametrize("other", [Inverter(n=(0.84, 0.15)), Nand2(name="inverter")])
def test_two_different_gates_with_one_name_fail(other):
    nets = {port: port for port in other.ports if port not in ("VDD", "VSS")}
    with pytest.raises(ParameterError, match="two different gates are named inverter"):
        LogicCell("cell", ["A", "VDD", "VSS"], [("first", Inverter(), {"A": "A", "Y": "Y"}), ("second", other, nets)])


def test_gate_with_the_name_of_the_cell_fails():
    with pytest.raises(ParameterError, match="name of the cell"):
        LogicCell("inverter", ["A", "VDD", "VSS"], [("first", Inverter(), {"A": "A", "Y": "Y"})]).netlist()


@pytest.mark.parametrize("nets, match", [
    ({"A": "A"}, r"missing \['Y'\]"),
    ({"A": "A", "Y": "Y", "B": "B"}, r"unknown \['B'\]"),
])
def test_instance_ports_must_match(nets, match):
    with pytest.raises(ParameterError, match=match):
        LogicCell("cell", ["A", "VDD", "VSS"], [("first", Inverter(), nets)])


@pytest.mark.parametrize("ports, instances, extra, match", [
    (["A", "VDD"], [("first", Inverter(), {"A": "A", "Y": "Y"})], [], "VSS is missing"),
    (["A", "A", "VDD", "VSS"], [("first", Inverter(), {"A": "A", "Y": "Y"})], [], "listed twice"),
    (["A", "Z", "VDD", "VSS"], [("first", Inverter(), {"A": "A", "Y": "Y"})], [], "Z is on no device"),
    (["A", "VDD", "VSS"], [("first", Inverter(), {"A": "A", "Y": "Y"}), ("first", Inverter(), {"A": "Y", "Y": "Z"})],
     [], "first is used twice"),
    (["A", "VDD", "VSS"], [("first", Inverter(), {"A": "VDD", "Y": "Y"})], [], "not to VDD"),
    (["A", "VDD", "VSS"], [("first", Inverter(), {"A": "A", "Y": "Y"})],
     [Transistor("load", "nfet_01v8", 1.0, 1.0, "VSS", "Y", "VSS", "VDD")], "bulk: VDD is not VSS"),
    (["A", "VDD", "VSS"], [("first", "inverter", {"A": "A", "Y": "Y"})], [], "not a logic gate"),
    (["A", "VDD", "VSS"], [], [Transistor("load", "nfet_01v8", 1.0, 1.0, "VSS", "A", "VSS", "VSS")],
     "one nfet and one pfet"),
    (["VDD", "VSS"], [], [], "one nfet and one pfet"),
])
def test_bad_cell_fails(ports, instances, extra, match):
    with pytest.raises(ParameterError, match=match):
        LogicCell("cell", ports, instances, extra)


def device(name, drain, gate, source, w=0.42, l=0.35, model="pfet_01v8"):
    bulk = "VDD" if model.startswith("pfet") else "VSS"
    return Transistor(name, model, w, l, drain, gate, source, bulk)


def column(devices):
    order = list(gate_orders(tuple(devices), devices[0].polarity)[0])
    return ([order], []) if devices[0].polarity == "n" else ([], [order])


def stack_of(groups, polarity="p"):
    # a column for each group, and a lone device of the other polarity completes the stack
    if polarity == "p":
        other = device("other", "K", "J", "VSS", model="nfet_01v8")
    else:
        other = device("other", "K", "J", "VDD", model="pfet_01v8")
    return Stack([column(group) for group in groups] + [column([other])])


def row_of(groups, polarity="p"):
    stack = stack_of(groups, polarity)
    return stack.prow if polarity == "p" else stack.nrow


def test_nand2_pfets_share_with_each_other_and_the_dummies():
    cell = Nand2().cell()
    row = Stack(cell.columns(), cell.ports).prow
    assert [(site.left, site.right) for site in row.sites] == [("VDD", "VDD"), ("VDD", "Y"), ("Y", "VDD"),
                                                              ("VDD", "VDD")]
    assert row.shared == [True, True, True]
    assert row.sites[1].x - row.sites[0].x == pytest.approx(0.5 + SHARED_SPACE)


@pytest.mark.parametrize("order", [("P1", "P2"), ("P2", "P1")])
def test_gate_order_does_not_depend_on_the_netlist_order(order):
    transistors = {device.name: device for device in Nand2().transistors()}
    sites = gate_orders(tuple(transistors[name] for name in order), "p")[0]
    assert sites[0].left == "VDD" and sites[0].right == sites[1].left == "Y" and sites[1].right == "VDD"


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_latch_shares_but_for_one_gap(polarity):
    cell = Latch().cell()
    stack = Stack(cell.columns(), cell.ports)
    row = stack.nrow if polarity == "n" else stack.prow
    assert row.shared.count(False) == 1
    assert len(row.sites) == 8


@pytest.mark.parametrize("kind", [Inverter, Nand2, Nor2])
def test_gate_stubs_of_simple_gates_do_not_cross(kind):
    cell = kind().cell()
    plan = Floorplan(Stack(cell.columns(), cell.ports), cell.ports)
    assert plan.router.below == {}
    assert plan.router.split == set()


def test_dummies_at_both_ends_take_the_end_widths():
    row = row_of([[device("wide", "Y", "A", "VDD", w=1.0)], [device("narrow", "Z", "Y", "VDD")]])
    first, last = row.sites[0], row.sites[-1]
    assert first.dummy and last.dummy
    assert not any(site.dummy for site in row.sites[1:-1])
    assert (first.left, first.gate, first.right) == ("VDD", "VDD", "VDD") == (last.left, last.gate, last.right)
    assert {first.w, last.w} == {1.0, 0.42}
    assert (first.l, last.l) == (0.35, 0.35)


@pytest.mark.parametrize("widths", [(1.0, 0.42), (0.42, 1.0)])
def test_unequal_widths_leave_a_gap(widths):
    row = row_of([[device("left", "Y", "A", "VDD", w=widths[0])], [device("right", "Z", "B", "Y", w=widths[1])]])
    assert [site.name for site in row.sites[1:-1]] == ["left", "right"]
    assert row.sites[1].right == row.sites[2].left == "Y"
    assert row.shared[1] is False
    assert row.sites[2].x - row.sites[1].x == pytest.approx(0.35 + DEVICE_SPACE)


def test_an_instance_flips_to_share_with_the_one_before():
    row = row_of([[device("first", "Y", "A", "VDD")], [device("second", "Y", "B", "Z")]])
    assert [(site.left, site.right) for site in row.sites[1:-1]] == [("VDD", "Y"), ("Y", "Z")]
    assert row.shared == [True, True, False]


def test_the_first_instance_flips_to_share_with_the_second():
    row = row_of([[device("first", "Z", "A", "Y")], [device("second", "VDD", "B", "Y")]])
    assert [(site.left, site.right) for site in row.sites[1:-1]] == [("Z", "Y"), ("Y", "VDD")]
    assert row.shared == [False, True, True]


@pytest.mark.parametrize("model, missing", [("nfet_01v8", "pfet"), ("pfet_01v8", "nfet")])
def test_empty_row_fails(model, missing):
    with pytest.raises(ParameterError, match=f"{missing} row needs at least one device"):
        Stack([column([device("only", "Y", "A", "Z", model=model)])])


def test_minimum_length_nfets_do_not_share():
    row = row_of([[device("first", "X", "A", "VSS", l=0.15, model="nfet_01v8"),
                   device("second", "Y", "B", "X", l=0.15, model="nfet_01v8")]], "n")
    assert row.sites[1].right == row.sites[2].left == "X"
    assert not any(row.shared)


@pytest.mark.parametrize("lengths, shared", [
    ((0.35, 0.35), True),
    ((0.345, 0.35), False),
    ((0.35, 0.345), False),
    ((0.33, 0.37), True),
    ((0.37, 0.33), True),
    ((0.325, 0.37), False),
    ((0.37, 0.325), False),
    ((0.15, 4.0), False),
    ((4.0, 18.0), True),
])
def test_gate_contacts_limit_sharing(lengths, shared):
    assert pads_clear(*lengths) is shared


def test_different_models_do_not_share():
    row = row_of([[device("first", "X", "A", "VSS", l=0.5, model="nfet_01v8")],
                  [device("second", "Y", "B", "X", l=0.5, model="nfet_01v8_lvt")]], "n")
    assert row.shared[1] is False
    assert row.sites[2].x - row.sites[1].x == pytest.approx(0.5 + MODEL_SPACE)


def nfet_site(name, left, right, x):
    return Site(name, "nfet_01v8", 0.42, 0.35, left, "G", right, x=x)


def pfet_site(name, left, right, x):
    return Site(name, "pfet_01v8", 0.42, 0.5, left, "G", right, x=x)


@pytest.mark.parametrize("skew, starts", [(0.2, {"n": 0.64, "p": 0.84}), (0.205, {"n": 1.2, "p": 1.2})])
def test_a_row_shares_while_the_column_stays_within_the_tolerance(skew, starts):
    frontier = {"n": nfet_site("a", "VSS", "Y", 0.175), "p": pfet_site("c", "VDD", "Z", round(skew - 0.46, 3))}
    option = Option([nfet_site("b", "Y", "VSS", 0.0)], [pfet_site("d", "W", "VDD", 0.0)], 0.0, (0, 0), 0)
    assert Stack.starts(option, frontier) == starts


def test_every_instance_keeps_its_devices_together():
    cell = LogicCell("pair", ["A", "B", "C", "Y", "VDD", "VSS"],
                     [("first", Nand2(), {"A": "A", "B": "B", "Y": "X"}),
                      ("second", Nand2(), {"A": "X", "B": "C", "Y": "Y"})],
                     [Transistor("load", "nfet_01v8", 1.0, 1.0, "VSS", "X", "VSS", "VSS")])
    stack = Stack(cell.columns(), cell.ports)
    for row in (stack.nrow, stack.prow):
        owners = [site.name.split("_")[0] for site in row.sites[1:-1]]
        runs = [owner for index, owner in enumerate(owners) if index == 0 or owners[index - 1] != owner]
        assert len(runs) == len(set(runs))


def test_connected_instances_move_next_to_each_other():
    cell = LogicCell("chain", ["A", "Y", "VDD", "VSS"],
                     [("first", Inverter(), {"A": "A", "Y": "X"}),
                      ("last", Inverter(), {"A": "W", "Y": "Y"}),
                      ("middle", Inverter(), {"A": "X", "Y": "W"})])
    names = [norders[0][0].name.split("_")[0] for norders, _ in arrange(cell.columns(), cell.ports)]
    assert names in (["first", "middle", "last"], ["last", "middle", "first"])


@pytest.mark.parametrize("gap, shared", [(0.0, False), (TRACK_SPACE - 0.005, False), (TRACK_SPACE, True)])
@pytest.mark.parametrize("left, right", [("P", "Q"), ("Q", "P")])
def test_nets_share_a_track_when_their_spans_clear_the_margin(gap, shared, left, right):
    spans = {left: (0.0, 1.0), right: (round(1.0 + gap, 3), 2.0)}
    for given in (spans, dict(reversed(list(spans.items())))):
        tracks = assign_tracks(given)
        assert tracks[left] == 0
        assert tracks[right] == (0 if shared else 1)


def test_the_leftmost_net_takes_the_track_nearest_the_row():
    tracks = assign_tracks({"R": (1.9, 3.1), "S": (0.9, 3.6), "T": (3.8, 4.0)})
    assert tracks == {"S": 0, "T": 0, "R": 1}


def test_a_net_from_above_waits_for_the_net_below_it():
    spans = {"P": (0.0, 1.0), "Q": (2.0, 3.0)}
    assert assign_tracks(spans) == {"P": 0, "Q": 0}
    assert assign_tracks(spans, {"P": {"Q"}}) == {"Q": 0, "P": 1}
    assert assign_tracks(spans, {"Q": {"P"}}) == {"P": 0, "Q": 1}


def test_crossing_order_fails():
    with pytest.raises(ParameterError, match="the stubs of P, Q cross each other"):
        assign_tracks({"P": (0.0, 1.0), "Q": (2.0, 3.0)}, {"P": {"Q"}, "Q": {"P"}})


def gate(net, side, x1, width=0.4):
    return Pin(net, "M", x1, round(x1 + width, 3), 1.0, side)


def diffusion(net, channel, x):
    return Pin(net, channel, x, x, 0.0, "above" if channel == "A" else "below", 0.2)


def test_a_jumper_lands_on_the_source_or_drain_of_both_rows():
    router = Router([diffusion("Y", "A", 1.0), diffusion("Y", "D", 1.0), gate("Y", "below", 2.0)], [], (0.0, 10.0))
    assert router.jumpers == {"Y": 1.0}
    assert router.tracks["A"] == {} and router.tracks["D"] == {}
    assert list(router.tracks["M"]) == [("Y", "")]


@pytest.mark.parametrize("distance, chosen", [(0.8, 1.8), (0.795, 2.5)])
def test_jumpers_stand_at_least_their_spacing_apart(distance, chosen):
    router = Router([diffusion("P", "A", 1.0), diffusion("P", "D", 1.0),
                     diffusion("Q", "A", round(1.0 + distance, 3)), diffusion("Q", "D", 2.5)], [], (0.0, 10.0))
    assert router.jumpers["P"] == 1.0
    assert router.jumpers["Q"] == chosen


def test_single_column_net_gets_no_track_unless_a_port():
    pins = [diffusion("X", "A", 1.0)]
    assert Router(pins, [], (0.0, 10.0)).tracks["A"] == {}
    assert Router(pins, ["X"], (0.0, 10.0)).tracks["A"] == {("X", ""): 0}


@pytest.mark.parametrize("x, side", [(4.84, "left"), (4.845, "right")])
def test_a_port_runs_to_the_nearer_edge(x, side):
    router = Router([gate("P", "below", x, 0.32)], ["P", "VDD", "VSS"], (0.0, 10.0))
    assert router.sides["P"] == ("M", ("P", ""), side)
    assert router.spans["M"]["P", ""] == ((0.0, round(x + 0.32, 3)) if side == "left" else (x, 10.0))


def test_gate_stubs_move_apart_inside_their_pads():
    router = Router([gate("P", "below", 1.0, 0.6), gate("P", "below", 3.0),
                     gate("Q", "above", 1.2, 0.6), gate("Q", "above", 0.0)], [], (0.0, 10.0))
    lower = next(pin for pin in router.pins if pin.net == "P" and pin.x1 == 1.0)
    upper = next(pin for pin in router.pins if pin.net == "Q" and pin.x1 == 1.2)
    assert abs(router.stubs[lower] - router.stubs[upper]) >= 0.4
    assert router.below == {}


@pytest.mark.parametrize("short", ["X", "Z"])
def test_crossed_stubs_split_the_shorter_net(short):
    long = "Z" if short == "X" else "X"
    router = Router([gate(long, "below", 0.0), gate(long, "above", 2.0),
                     gate(short, "above", 0.0), gate(short, "below", 1.8)], [], (0.0, 10.0))
    assert router.split == {short}
    tracks = router.tracks["M"]
    assert tracks[short, "below"] < tracks[long, ""] < tracks[short, "above"] or \
        tracks[short, "above"] > tracks[long, ""] > tracks[short, "below"]
    assert short in router.jumpers


def test_rows_stand_in_their_own_rings_facing_each_other():
    cell = Nand2().cell()
    plan = Floorplan(Stack(cell.columns(), cell.ports), cell.ports)
    for row in (plan.nrow, plan.prow):
        ring = plan.rings[row.polarity]
        for site in row.sites:
            assert site.below is (row.polarity == "p")
            assert ring.inner.x1 < site.x1 and site.x2 < ring.inner.x2
            assert ring.inner.y1 < site.terminal("gate").y1 and site.terminal("gate").y2 < ring.inner.y2
            assert ring.inner.y1 < site.y and site.y + site.w < ring.inner.y2
    assert (plan.rings["n"].bare, plan.rings["p"].bare) == ("north", "south")
    assert plan.rings["n"].outer.y2 < plan.rings["p"].outer.y1


@pytest.mark.parametrize("n, p", [((0.42, 4.0), (0.42, 0.5)), ((0.42, 0.35), (0.42, 4.0))])
def test_both_rings_span_the_longer_row(n, p):
    cell = Inverter(n=n, p=p).cell()
    plan = Floorplan(Stack(cell.columns(), cell.ports), cell.ports)
    longer = plan.nrow if n[1] > p[1] else plan.prow
    for ring in plan.rings.values():
        assert (ring.inner.x1, ring.inner.x2) == (pytest.approx(longer.x1 - RING_CLEARANCE),
                                                  pytest.approx(longer.x2 + RING_CLEARANCE))


def test_latch_build_passes_the_ring_check(tmp_path):
    gds = Latch(name="latch_probe").build(tmp_path / "run", tmp_path / "latch_probe.gds")
    result = check_file(gds)
    assert result.passed, result.line()
    assert (result.rings, result.transistors, result.rows, result.dummies) == (2, 16, 2, 4)


def test_gate_on_the_supply_build_passes_the_ring_check(tmp_path):
    cell = LogicCell("off_probe", ["A", "Y", "VDD", "VSS"], [("first", Inverter(), {"A": "A", "Y": "Y"})],
                     [Transistor("off", "nfet_01v8", 0.42, 0.35, "Y", "VSS", "VSS", "VSS")])
    gds = cell.build(tmp_path / "run", tmp_path / "off_probe.gds")
    result = check_file(gds)
    assert result.passed, result.line()
    assert (result.rings, result.transistors, result.rows, result.dummies) == (2, 7, 2, 4)
