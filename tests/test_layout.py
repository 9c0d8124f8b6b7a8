import os

import klayout.db
import pytest

from aarcell import BuildError, GuardRing, Layout, ParameterError
from aarcell.layout import Box, check_gds
from neuron.weight_hold import PORTS, WeightHold


def test_nokit_fails():
    with pytest.raises(ParameterError, match="kit"):
        Layout("cell", kit="nokit")


def test_weight_hold_nokit_writes_nothing(tmp_path):
    with pytest.raises(ParameterError, match="kit"):
        WeightHold(kit="nokit").draw().build(tmp_path / "run", tmp_path / "cell.gds")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("model", ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"])
def test_width_just_under_minimum_fails(model):
    with pytest.raises(ParameterError, match=r"\.w: 0\.415"):
        Layout("cell").mosfet("m1", model, 0.415, 0.15, 0, 0)


@pytest.mark.parametrize("model", ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"])
def test_length_just_under_minimum_fails(model):
    with pytest.raises(ParameterError, match=r"\.l: 0\.145"):
        Layout("cell").mosfet("m1", model, 0.42, 0.145, 0, 0)


def test_minimum_device_is_accepted():
    device = Layout("cell").mosfet("m1", "nfet_01v8", 0.42, 0.15, 0, 0)
    assert device.terminal("left").x2 < device.terminal("right").x1


def test_unknown_device_fails():
    with pytest.raises(ParameterError, match="model"):
        Layout("cell").mosfet("m1", "nfet_nokit", 0.42, 0.15, 0, 0)


@pytest.mark.parametrize("w, l, parameter", [(1.995, 10, "w"), (10, 1.995, "l"), (30.005, 10, "w"), (10, 30.005, "l")])
def test_capacitor_outside_its_range_fails(w, l, parameter):
    with pytest.raises(ParameterError, match=rf"\.{parameter}: "):
        Layout("cell").capacitor("c1", "cap_mim_m3_1", w, l, 0, 0)


def test_unknown_tap_kind_fails():
    with pytest.raises(ParameterError, match="kind"):
        GuardRing("ptapx", Box(0, 0, 5, 5), "VSS")


def test_ring_just_under_minimum_width_fails():
    with pytest.raises(ParameterError, match="width"):
        GuardRing("ptap", Box(0, 0, 5, 5), "VSS", width=0.495)


def test_ring_is_closed():
    ring = GuardRing("ntap", Box(0, 0, 5, 4), "VDD", width=0.5)
    sides = ring.sides()
    assert sides["south"].x1 == sides["west"].x1 == -0.5
    assert sides["north"].y2 == sides["east"].y2 == 4.5
    assert sides["east"].x2 == 5.5


@pytest.mark.parametrize("bare, rail", [("north", "south"), ("south", "north")])
def test_bare_side_has_no_metal_and_the_label_goes_opposite(bare, rail):
    layout = Layout("probe")
    ring = GuardRing("ptap", Box(0, 0, 5, 4), "VSS", bare=bare).draw(layout)
    side = ring.sides()[bare]
    metal = f"box {side.x1}um {side.y1}um {side.x2}um {side.y2}um\npaint metal1"
    assert metal not in "\n".join(layout.lines)
    assert ring.rail == ring.sides()[rail]
    ring.label(layout)
    assert layout.lines[-2] == f"box 2.4um {ring.rail.y1}um 2.6um {ring.rail.y2}um"


def test_unknown_bare_side_fails():
    with pytest.raises(ParameterError, match="bare"):
        GuardRing("ptap", Box(0, 0, 5, 4), "VSS", bare="top")


def test_pfet_length_under_rule_fails():
    with pytest.raises(ParameterError, match="line_p.l"):
        WeightHold(line_p={"l": 0.345})


def test_cell_device_under_minimum_fails():
    with pytest.raises(ParameterError, match="cap_n.w"):
        WeightHold(cap_n={"w": 0.415})


def test_unknown_cell_parameter_fails():
    with pytest.raises(ParameterError, match="switch_n"):
        WeightHold(switch_n={"w": 1.0})


def test_paint_on_unknown_layer_fails():
    with pytest.raises(ParameterError, match="layer"):
        Layout("cell").rect("met9", 0, 0, 1, 1)


def test_empty_output_fails(tmp_path):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"")
    with pytest.raises(BuildError, match="no GDS"):
        check_gds(gds, "cell")


def test_missing_output_fails(tmp_path):
    with pytest.raises(BuildError, match="no GDS"):
        check_gds(tmp_path / "cell.gds", "cell")


def test_unreadable_output_fails(tmp_path):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"this is not a stream file\n" * 20)
    with pytest.raises(BuildError, match="cannot be read"):
        check_gds(gds, "cell")


def test_output_without_the_cell_fails(tmp_path):
    layout = klayout.db.Layout()
    layout.create_cell("other").shapes(layout.layer(68, 20)).insert(klayout.db.Box(0, 0, 100, 100))
    gds = tmp_path / "cell.gds"
    layout.write(str(gds))
    with pytest.raises(BuildError, match="no cell cell"):
        check_gds(gds, "cell")


def test_magic_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    layout = Layout("cell")
    layout.rect("m1", 0, 0, 1, 1)
    with pytest.raises(BuildError, match="magic is not on PATH"):
        layout.build(tmp_path / "run", tmp_path / "cell.gds")


def test_pdk_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    layout = Layout("cell")
    layout.rect("m1", 0, 0, 1, 1)
    with pytest.raises(BuildError, match="PDK_ROOT"):
        layout.build(tmp_path / "run", tmp_path / "cell.gds")


def test_magic_error_fails_the_build(tmp_path):
    layout = Layout("cell")
    layout.rect("m1", 0, 0, 1, 1)
    layout.lines.append("no_such_magic_command 1 2 3")
    with pytest.raises(BuildError, match="Magic failed"):
        layout.build(tmp_path / "run", tmp_path / "cell.gds")
    assert not (tmp_path / "cell.gds").exists()


def test_weight_hold_builds_with_port_labels(tmp_path):
    gds = WeightHold().draw().build(tmp_path / "run", tmp_path / "weight_hold.gds")
    layout = klayout.db.Layout()
    layout.read(str(gds))
    top = layout.cell("weight_hold")
    metals = {(67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (67, 16), (68, 16), (69, 16), (70, 16), (71, 16)}
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in metals:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.add(shape.text_string)
    assert found >= set(PORTS)
    assert os.path.getsize(gds) > 0


def test_predicted_terminals_and_plates_match_the_generators(tmp_path):
    layout = Layout("probe")
    devices = [
        layout.mosfet("n1", "nfet_01v8", 0.55, 1.0, 0, 0),
        layout.mosfet("p1", "pfet_01v8", 0.42, 2.0, 6, 0),
        layout.mosfet("n2", "nfet_01v8_lvt", 1.0, 0.15, 12, 0),
    ]
    capacitor = layout.capacitor("c1", "cap_mim_m3_1", 10.0, 12.0, 0, -20)
    gds = layout.build(tmp_path / "run", tmp_path / "probe.gds")

    read = klayout.db.Layout()
    read.read(str(gds))
    top = read.cell("probe")
    dbu = read.dbu

    def region(layer):
        return klayout.db.Region(top.begin_shapes_rec(read.layer(layer, 20))).merged()

    def inside(box, shapes):
        wanted = klayout.db.Region(klayout.db.Box(round(box.x1 / dbu), round(box.y1 / dbu),
                                                  round(box.x2 / dbu), round(box.y2 / dbu)))
        return (wanted - shapes).is_empty()

    met1 = region(68)
    for device in devices:
        for side in ("left", "right", "gate"):
            assert inside(device.terminal(side), met1), (device.name, side)
    assert inside(capacitor.top_plate, region(71))
    assert inside(capacitor.bottom_plate, region(70))
    assert region(70).bbox().width() * dbu == pytest.approx(capacitor.bottom_plate.x2 - capacitor.bottom_plate.x1)


@pytest.mark.parametrize("model", ["nfet_01v8", "pfet_01v8"])
def test_narrow_device_just_over_the_ss_model_length_fails(model):
    with pytest.raises(ParameterError, match=r"\.l: 18\.005 .* narrower than 0\.55"):
        Layout("cell").mosfet("m1", model, 0.545, 18.005, 0, 0)


@pytest.mark.parametrize("model, w, l", [
    ("nfet_01v8", 0.42, 18.0), ("pfet_01v8", 0.545, 18.0), ("nfet_01v8", 0.55, 20.0),
    ("nfet_01v8_lvt", 0.42, 20.2), ("pfet_01v8", 0.55, 20.2),
])
def test_long_devices_outside_the_narrow_region_are_accepted(model, w, l):
    Layout("cell").mosfet("m1", model, w, l, 0, 0)


@pytest.mark.parametrize("w, l", [(0.545, 0.85), (0.55, 20.0)])
def test_lvt_pfet_in_the_width_gap_fails(w, l):
    with pytest.raises(ParameterError, match=r"\.w: 0\.5\d+ um of pfet_01v8_lvt .* width gap"):
        Layout("cell").mosfet("m1", "pfet_01v8_lvt", w, l, 0, 0)


@pytest.mark.parametrize("w, l", [(0.54, 1.0), (0.555, 1.0), (0.55, 0.8)])
def test_lvt_pfet_beside_the_width_gap_is_accepted(w, l):
    Layout("cell").mosfet("m1", "pfet_01v8_lvt", w, l, 0, 0)


@pytest.mark.parametrize("model", ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"])
def test_device_just_over_the_longest_model_bin_fails(model):
    with pytest.raises(ParameterError, match=r"\.l: 20\.205 .* no bin"):
        Layout("cell").mosfet("m1", model, 1.0, 20.205, 0, 0)
