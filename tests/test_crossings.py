import pytest

from neuron import crossings

HEADER = "row,where,value,unit,netlist\n"

CONFIG = """include = "limits.toml"

[[corner]]
name = "cold"
process = "ss"

[[corner]]
name = "hot"
process = "ff"
"""

LIMITS = """[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "residue"
figure = "bench.residue_mv"
max = 1
unit = "mV"

[[spec]]
name = "ratio"
figure = "bench.ratio"
min = 1.1
max = 1.6

[[spec]]
name = "offset"
figure = "bench.offset_mv"
max = 1
corners = ["tt"]

[[spec]]
name = "residue_stretch"
figure = "bench.residue_mv"
max = 0.1
stretch = true
"""


def project(tmp_path, values):
    (tmp_path / "crossings.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    for point, text in values.items():
        folder = tmp_path / "runs" / "bench" / point / "spec"
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text(text)
    return tmp_path


def render(tmp_path, values):
    root = project(tmp_path, values)
    rows, corners = crossings.read_config("crossings.toml", root)
    return crossings.table(rows, corners, root / "runs")


def cells(text, row):
    lines = text.splitlines()
    start = lines.index(f"   * - {row}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 4]]


def test_table_has_a_column_for_each_point_run(tmp_path):
    text = render(tmp_path, {"cold": HEADER + "residue,cold,0.5,mV,schematic\n",
                             "hot": HEADER + "residue,hot,0.25,mV,schematic\n"})
    assert "     - cold\n     - hot\n" in text
    assert "     - tt\n" not in text
    assert cells(text, "residue") == ["at most 1 mV", "0.5", "0.25"]


def test_value_just_past_the_limit_is_marked(tmp_path):
    text = render(tmp_path, {"cold": HEADER + "residue,cold,1.001,mV,schematic\n",
                             "hot": HEADER + "residue,hot,1.0,mV,schematic\n"})
    assert cells(text, "residue")[1:] == ["1.001 (missed)", "1"]


def test_value_just_below_a_minimum_is_marked(tmp_path):
    text = render(tmp_path, {"cold": HEADER + "ratio,cold,1.099,,schematic\n",
                             "hot": HEADER + "ratio,hot,1.1,,schematic\n"})
    assert cells(text, "ratio") == ["1.1 to 1.6", "1.099 (missed)", "1.1"]


@pytest.mark.parametrize("first, second", [("0.2", "0.7"), ("0.7", "0.2")])
def test_several_values_read_least_to_greatest_in_either_order(tmp_path, first, second):
    text = render(tmp_path, {"cold": HEADER + f"residue,cold,{first},mV,schematic\nresidue,cold,{second},mV,schematic\n"})
    assert cells(text, "residue")[1] == "0.2 to 0.7"


def test_point_without_a_value_says_so(tmp_path):
    text = render(tmp_path, {"cold": HEADER, "hot": HEADER + "residue,hot,0.25,mV,schematic\n"})
    assert cells(text, "residue")[1:] == ["no value", "0.25"]


def test_rows_of_their_own_corners_and_stretch_rows_are_left_out(tmp_path):
    text = render(tmp_path, {"cold": HEADER + "residue,cold,0.5,mV,schematic\noffset,cold,0.5,,schematic\n"})
    assert "offset" not in text
    assert "residue_stretch" not in text


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no BENCH/POINT"):
        render(tmp_path, {})


@pytest.mark.parametrize("text", [HEADER + "residue,cold,high,mV,schematic\n",
                                  HEADER + "residue,cold,0.5\n",
                                  "row,where,value\nresidue,cold,0.5\n",
                                  ""])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(crossings.CrossingError):
        render(tmp_path, {"cold": text})


def test_missing_include_fails(tmp_path):
    (tmp_path / "crossings.toml").write_text(CONFIG)
    with pytest.raises(crossings.CrossingError, match="limits.toml"):
        crossings.read_config("crossings.toml", tmp_path)


def test_run_at_an_unknown_corner_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="warm"):
        render(tmp_path, {"cold": HEADER, "warm": HEADER})


def test_main_reports_an_error(tmp_path, monkeypatch, capsys):
    project(tmp_path, {})
    monkeypatch.chdir(tmp_path)
    assert crossings.main(["crossings.toml", "runs"]) == 1
    assert "no BENCH/POINT" in capsys.readouterr().err
