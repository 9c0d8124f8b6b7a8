import re
import shutil
import subprocess

import pytest

from neuron.benches import deck


def droop(tmp_path, high_start, high_end, low_start, low_end):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    control = deck("hold").split(".control", 1)[1].split(".endc", 1)[0]
    arithmetic = [line for line in control.splitlines() if line.startswith(("let ", "print "))]
    values = dict(high_start=high_start, high_end=high_end, low_start=low_start, low_end=low_end)
    lines = ["hold arithmetic case", "R1 a 0 1k", ".control"]
    lines += [f"let {name} = {value}" for name, value in values.items()]
    lines += arithmetic + [".endc", ".end"]
    path = tmp_path / "case.sp"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    found = re.findall(r"^droop_mv\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout + result.stderr
    return float(found[0])


def test_larger_high_change_wins(tmp_path):
    assert droop(tmp_path, 0.5, 0.4985, 0.4985, 0.4983) == pytest.approx(1.5, abs=1e-6)


def test_larger_low_change_wins(tmp_path):
    assert droop(tmp_path, 0.5, 0.4998, 0.4998, 0.4983) == pytest.approx(1.5, abs=1e-6)


def test_rise_counts_as_droop(tmp_path):
    assert droop(tmp_path, 0.5, 0.5021, 0.5021, 0.5022) == pytest.approx(2.1, abs=1e-6)


def test_missing_measure_fails(tmp_path):
    with pytest.raises(AssertionError):
        droop(tmp_path, 0.5, "undefined_vector", 0.5, 0.5)
