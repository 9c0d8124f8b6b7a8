import re
import shutil
import subprocess

import pytest

from aarcell import ParameterError
from aarcell.mirror import Mirror, arrangement, interleave
from primitives.benches import deck
from primitives.cells import CELLS, cell


def centroid(order, group):
    places = [index for index, member in enumerate(order) if member == group]
    return sum(places) / len(places)


@pytest.mark.parametrize("counts", [[1, 4], [2, 8], [1, 1, 1, 1], [2, 2, 2, 2], [2, 4], [1, 2], [3, 5, 2]])
def test_arrangement_holds_every_unit(counts):
    order = arrangement(counts)
    assert [order.count(group) for group in range(len(counts))] == counts


@pytest.mark.parametrize("counts", [[1, 4], [2, 8], [2, 2, 2, 2], [2, 4], [4, 1]])
def test_arrangement_shares_the_centroid(counts):
    order = arrangement(counts)
    middle = (len(order) - 1) / 2
    for group in range(len(counts)):
        assert centroid(order, group) == pytest.approx(middle)


def test_one_to_four_puts_the_reference_in_the_middle():
    assert arrangement([1, 4]) == [1, 1, 0, 1, 1]


def test_interleave_spreads_the_larger_group():
    assert interleave([1, 2]) == [1, 0, 1]
    assert interleave([2, 1]) == [0, 1, 0]


def test_netlist_repeats_units_without_multiplier():
    mirror = Mirror(device="nfet_01v8", w=1.0, l=2.0, fingers=2, ratios=[1, 4], name="probe")
    text = mirror.netlist()
    assert ".subckt probe IN OUT1 VSS" in text
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 10
    assert sum(line.startswith("XIN_") for line in devices) == 2
    assert all(line.split()[1:5] in (["IN", "IN", "VSS", "VSS"], ["OUT1", "IN", "VSS", "VSS"]) for line in devices)
    assert all(line.endswith("sky130_fd_pr__nfet_01v8 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58") for line in devices)
    assert " m=" not in text


def test_pfet_mirror_sources_from_vdd():
    mirror = Mirror(device="pfet_01v8", w=2.0, l=1.0, ratios=[1, 1, 1, 1], name="probe")
    text = mirror.netlist()
    assert ".subckt probe IN OUT1 OUT2 OUT3 VDD" in text
    assert "XOUT3_1 OUT3 IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=1.0" in text


@pytest.mark.parametrize("parameters, field", [
    (dict(device="nfet_nokit"), "device"),
    (dict(ratios=[1]), "ratios"),
    (dict(ratios=[1, 0]), "ratios"),
    (dict(ratios=[1, 2.5]), "ratios"),
    (dict(fingers=0), "fingers"),
    (dict(ratios=[1, 64]), "ratios"),
    (dict(w=0.415), r"\.w"),
    (dict(l=0.145), r"\.l"),
])
def test_bad_parameters_fail(parameters, field):
    base = dict(device="nfet_01v8", w=1.0, l=1.0, ratios=[1, 4], fingers=1)
    with pytest.raises(ParameterError, match=field):
        Mirror(**dict(base, **parameters))


def test_largest_row_is_accepted():
    assert len(Mirror(device="nfet_01v8", w=1.0, l=1.0, ratios=[1, 63]).order) == 64


def test_nokit_fails():
    with pytest.raises(ParameterError, match="kit"):
        Mirror(device="nfet_01v8", w=1.0, l=1.0, ratios=[1, 1], kit="nokit")


@pytest.mark.parametrize("name", sorted(CELLS))
def test_each_listed_mirror_renders(name):
    primitive = cell(name)
    assert f".subckt {name} " in primitive.netlist()
    assert primitive.draw().lines


def test_mirror_deck_states_its_analysis_and_prints_the_figure():
    text = deck("mirror")
    assert text.splitlines()[0].startswith("mirror_nfet_1_4 ratio bench")
    assert "operating point only" in text
    assert "Xmirror_nfet_1_4 in out1 vss mirror_nfet_1_4" in text
    assert "print ratio_error_pct" in text


def ratio_error(tmp_path, stand_in, dropped=""):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = deck("mirror").replace("{vdd}", "1.8")
    if dropped:
        assert dropped in text
        text = text.replace(dropped, "")
    text = text.replace(".end\n", stand_in + ".end\n")
    path = tmp_path / "mirror.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    found = re.findall(r"^ratio_error_pct\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout + result.stderr
    return float(found[0])


# resistors stand in for the devices: 1 uA into 100k sets IN to 0.1 V, and
# OUT1 held at 0.1 V into 100k/4.2 draws 4.2 uA, which is 5 % over 1:4
@pytest.mark.parametrize("share, expected", [(4.2, 5.0), (3.8, -5.0)])
def test_ratio_error_against_a_hand_calculation(tmp_path, share, expected):
    stand_in = (".subckt mirror_nfet_1_4 IN OUT1 VSS\n"
                "Rin IN VSS 100k\n"
                f"Rout OUT1 VSS {100 / share}k\n"
                ".ends\n")
    assert ratio_error(tmp_path, stand_in) == pytest.approx(expected, abs=1e-3)


def test_missing_sense_source_fails(tmp_path):
    stand_in = ".subckt mirror_nfet_1_4 IN OUT1 VSS\nRin IN VSS 100k\nRout OUT1 VSS 25k\n.ends\n"
    with pytest.raises(AssertionError):
        ratio_error(tmp_path, stand_in, dropped="Vout1 hold1 out1 0\n")
