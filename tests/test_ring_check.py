import subprocess
import sys
from pathlib import Path

import pytest

from aarcell.ring_check import CellResult, check, check_file
from neuron.weight_hold import WeightHold
from tests.cases import rings

ROOT = Path(__file__).resolve().parent.parent


def checked(tmp_path, name, **names):
    return check_file(rings.write(name, tmp_path), **names)


def run(*arguments):
    command = [sys.executable, "-m", "aarcell.ring_check", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def counts(result):
    return (result.rings, result.transistors, result.rows, result.dummies, result.capacitors)


@pytest.mark.parametrize("name, found", [
    ("clean_nfet_row", (1, 4, 1, 2, 0)),
    ("clean_pfet_row", (1, 4, 1, 2, 0)),
    ("clean_capacitor", (1, 0, 0, 0, 1)),
    ("rings_joined", (2, 4, 1, 2, 0)),
    ("label_on_metal_edge", (1, 4, 1, 2, 0)),
    ("capacitor_on_hole_edge", (1, 0, 0, 0, 1)),
    ("capacitor_top_on_supply", (1, 0, 0, 0, 1)),
    ("label_on_pin_datatype", (1, 4, 1, 2, 0)),
])
def test_clean_cell_passes(tmp_path, name, found):
    result = checked(tmp_path, name)
    assert result.passed, result.line()
    assert result.cell == name
    assert counts(result) == found
    assert result.line() == (f"{name} pass rings={found[0]} transistors={found[1]} rows={found[2]} "
                             f"dummies={found[3]} capacitors={found[4]}")


@pytest.mark.parametrize("name", ["tap_gap", "tap_gap_one_unit", "corner_short", "corner_kissing"])
def test_open_ring_is_no_ring(tmp_path, name):
    result = checked(tmp_path, name)
    assert not result.passed
    assert result.rings == 0
    assert result.rows == 0
    assert result.reasons == [f"nfet at ({x}, 1.710) is not inside a closed ring"
                              for x in ("1.000", "2.200", "3.400", "4.600")]
    assert result.line().endswith("; and 1 more")


@pytest.mark.parametrize("name, end, device, fault", [
    ("left_dummy_missing", "left", "(1.000, 1.710)", "has its gate on IN"),
    ("right_dummy_missing", "right", "(3.400, 1.710)", "has its gate on IN"),
    ("dummy_side_on_signal", "right", "(4.600, 1.710)", "has its right side on OUT"),
])
def test_row_end_without_dummy_fails(tmp_path, name, end, device, fault):
    result = checked(tmp_path, name)
    assert result.reasons == [f"nfet row at y 1.500..1.920 in the ptap ring at (-0.500, -0.500) "
                              f"has no dummy at its {end} end: nfet at {device} {fault}"]
    assert result.rows == 1
    assert result.dummies == 1


@pytest.mark.parametrize("name, reason", [
    ("wrong_supply", "ptap ring at (-0.500, -0.500) is on VDD, not on VSS"),
    ("supply_short", "ptap ring at (-0.500, -0.500) is on VDD,VSS, shorted to VDD"),
    ("ground_named_avss", "ptap ring at (-0.500, -0.500) is on AVSS, not on VSS"),
    ("ring_unlabelled", "ptap ring at (-0.500, -0.500) is tied to no label, expected VSS"),
    ("label_off_metal", "ptap ring at (-0.500, -0.500) is tied to no label, expected VSS"),
])
def test_ring_on_the_wrong_net_fails(tmp_path, name, reason):
    result = checked(tmp_path, name)
    assert result.reasons == [reason]
    assert result.dummies == 2


def test_ground_names_are_settable(tmp_path):
    assert checked(tmp_path, "ground_named_avss", ground="AVSS").passed
    assert checked(tmp_path, "ground_named_avss", ground=["VSS", "AVSS"]).passed
    assert not checked(tmp_path, "clean_nfet_row", ground=["AVSS"]).passed


def test_supply_names_are_settable(tmp_path):
    assert checked(tmp_path, "clean_pfet_row", supply=["VPWR", "VDD"]).passed
    result = checked(tmp_path, "clean_pfet_row", supply=["VPWR"])
    assert result.reasons == ["ntap ring at (-0.500, -0.500) is on VDD, not on VPWR"]


def test_name_both_ground_and_supply_is_refused(tmp_path):
    with pytest.raises(ValueError, match="VSS"):
        checked(tmp_path, "clean_nfet_row", ground=["VSS"], supply=["VSS"])


@pytest.mark.parametrize("name, reason", [
    ("pfet_in_ptap_ring", "pfet at (1.000, 1.710) is in the ptap ring at (-0.500, -0.500), it needs an ntap ring"),
    ("nfet_in_ntap_ring", "nfet at (1.000, 1.710) is in the ntap ring at (-0.500, -0.500), it needs a ptap ring"),
    ("capacitor_in_ntap_ring",
     "MIM capacitor at (4.000, 4.000) is in the ntap ring at (-0.500, -0.500), it needs a ptap ring"),
    ("nwell_short", "tap ring at (-0.500, -0.500) lies partly in nwell"),
    ("nfet_outside_ring", "nfet at (8.000, 1.710) is not inside a closed ring"),
    ("capacitor_over_hole_edge", "MIM capacitor at (1.999, 4.000) crosses the edge of the ptap ring at (-0.500, -0.500)"),
    ("dummy_over_hole_edge", "nfet at (1.000, 0.209) crosses the edge of the ptap ring at (-0.500, -0.500)"),
])
def test_device_in_the_wrong_place_fails(tmp_path, name, reason):
    result = checked(tmp_path, name)
    assert not result.passed
    assert result.reasons[0] == reason


def test_row_joined_by_one_unit_of_overlap(tmp_path):
    result = checked(tmp_path, "row_overlap_one_unit")
    assert result.rows == 1
    assert result.reasons == ["nfet row at y 1.500..2.339 in the ptap ring at (-0.500, -0.500) "
                              "has no dummy at its right end: nfet at (5.800, 2.129) has its gate on IN"]


def test_touching_gates_make_two_rows(tmp_path):
    result = checked(tmp_path, "row_touching")
    assert result.rows == 2
    assert [reason.split(": ")[0] for reason in result.reasons] == [
        "nfet row at y 1.920..2.340 in the ptap ring at (-0.500, -0.500) has no dummy at its left end",
        "nfet row at y 1.920..2.340 in the ptap ring at (-0.500, -0.500) has no dummy at its right end",
    ]


def test_cell_without_devices_fails(tmp_path):
    result = checked(tmp_path, "ring_only")
    assert result.reasons == ["no transistor or MIM capacitor found on diff 65/20, poly 66/20 or capm 89/44"]


def test_empty_top_cell_fails(tmp_path):
    result = checked(tmp_path, "empty_top_cell")
    assert result.reasons == ["the top cell has no shapes"]


def test_two_top_cells_fail(tmp_path):
    result = checked(tmp_path, "two_top_cells")
    assert result.cell is None
    assert result.reasons == ["2 top cells, expected one: second_top, two_top_cells"]


def test_missing_file_fails(tmp_path):
    result = check_file(tmp_path / "missing.gds")
    assert not result.passed
    assert result.line() == f"{tmp_path / 'missing.gds'} FAIL: no such file"


def test_empty_file_fails(tmp_path):
    assert check_file(rings.write_empty(tmp_path)).reasons == ["empty file"]


def test_folder_fails(tmp_path):
    assert check_file(tmp_path).reasons == ["not a file"]


@pytest.mark.parametrize("writer, message", [
    (rings.write_garbled, "Stream has unknown format"),
    (rings.write_truncated, "Unexpected end-of-file"),
    (rings.write_scrambled, "Unexpected end-of-file"),
])
def test_garbled_file_fails(tmp_path, writer, message):
    result = check_file(writer(tmp_path))
    assert not result.passed
    assert result.reasons[0].startswith("cannot be read: ")
    assert message in result.reasons[0]


def test_result_without_cell_never_passes():
    assert not CellResult(Path("nothing.gds")).passed


def test_command_passes_a_clean_cell(tmp_path):
    done = run(rings.write("clean_nfet_row", tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout == "clean_nfet_row pass rings=1 transistors=4 rows=1 dummies=2 capacitors=0\n"


@pytest.mark.parametrize("writer, reason", [
    (lambda folder: Path(folder) / "missing.gds", "no such file"),
    (rings.write_empty, "empty file"),
    (rings.write_garbled, "cannot be read: Stream has unknown format"),
    (rings.write_scrambled, "cannot be read: Unexpected end-of-file"),
    (lambda folder: rings.write("two_top_cells", folder), "2 top cells, expected one"),
])
def test_command_fails_loudly_on_a_bad_file(tmp_path, writer, reason):
    clean = rings.write("clean_nfet_row", tmp_path)
    bad = writer(tmp_path)
    for order in ((clean, bad), (bad, clean)):
        done = run(*order)
        assert done.returncode == 1, done.stdout + done.stderr
        lines = done.stdout.splitlines()
        assert len(lines) == 2, done.stdout + done.stderr
        assert f"{bad} FAIL: {reason}" in "\n".join(lines)
        assert "clean_nfet_row pass rings=1" in "\n".join(lines)


LINE_STARTS = {
    "clean_nfet_row": "clean_nfet_row pass rings=1 transistors=4 rows=1 dummies=2 capacitors=0",
    "wrong_supply": "wrong_supply FAIL rings=1 transistors=4 rows=1 dummies=2 capacitors=0: ptap ring",
    "right_dummy_missing": "right_dummy_missing FAIL rings=1 transistors=3 rows=1 dummies=1 capacitors=0: nfet row",
    "tap_gap": "tap_gap FAIL rings=0 transistors=4 rows=0 dummies=0 capacitors=0: nfet at",
}


@pytest.mark.parametrize("first, second", [
    ("right_dummy_missing", "tap_gap"),
    ("tap_gap", "right_dummy_missing"),
    ("clean_nfet_row", "wrong_supply"),
    ("wrong_supply", "clean_nfet_row"),
])
def test_command_reports_every_cell_in_either_order(tmp_path, first, second):
    done = run(rings.write(first, tmp_path), rings.write(second, tmp_path))
    assert done.returncode == 1
    lines = done.stdout.splitlines()
    assert len(lines) == 2
    for line, name in zip(lines, (first, second)):
        assert line.startswith(LINE_STARTS[name]), line


def test_command_takes_several_ground_names(tmp_path):
    files = [rings.write("clean_nfet_row", tmp_path), rings.write("ground_named_avss", tmp_path)]
    assert run(*files).returncode == 1
    done = run("--ground", "VSS", "--ground", "AVSS", *files)
    assert done.returncode == 0, done.stdout
    assert len(done.stdout.splitlines()) == 2


def test_command_refuses_a_name_for_both_supplies(tmp_path):
    done = run("--ground", "VDD", rings.write("clean_nfet_row", tmp_path))
    assert done.returncode == 2
    assert "both ground and supply" in done.stderr


def test_command_needs_a_file():
    assert run().returncode == 2


def test_function_checks_several_files(tmp_path):
    results = check([rings.write("clean_nfet_row", tmp_path), tmp_path / "missing.gds"])
    assert [result.passed for result in results] == [True, False]


def test_weight_hold_passes(tmp_path):
    gds = WeightHold().draw().build(tmp_path / "run", tmp_path / "weight_hold.gds")
    result = check_file(gds)
    assert result.passed, result.line()
    assert result.line() == "weight_hold pass rings=3 transistors=11 rows=2 dummies=4 capacitors=1"


def test_mirror_counts_agree_with_the_layout_and_netlist(tmp_path):
    import klayout.db

    from primitives.cells import cell

    mirror = cell("mirror_lvt_1_2")
    gds = mirror.build(tmp_path / "run", tmp_path / "mirror_lvt_1_2.gds")

    # device instances as Magic placed them, and the devices the netlist names
    layout = klayout.db.Layout()
    layout.read(str(gds))
    top = layout.cell("mirror_lvt_1_2")
    instances = [instance for instance in top.each_inst()
                 if instance.cell.name.startswith("sky130_fd_pr__nfet_01v8_lvt")]
    netlist = [line for line in mirror.netlist().splitlines() if line.startswith("X")]
    assert len(instances) == 8
    assert len(netlist) == 6

    result = check_file(gds)
    assert result.passed, result.line()
    assert result.transistors == len(instances)
    assert result.dummies == len(instances) - len(netlist)
    assert result.rows == 1
