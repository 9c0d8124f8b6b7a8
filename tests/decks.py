import re
import shutil
import subprocess

import pytest


def run(tmp_path, text, vdd=1.8, name="case.sp"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, body = text.split("\n", 1)
    path = tmp_path / name
    path.write_text(f"{title}\n.param vdd={vdd}\n.param tclk=20u\n{body}")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def figure(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    assert len(found) == 1, output
    return float(found[0])


def printed(output, name):
    return re.search(rf"^{name}\s*=", output, re.MULTILINE) is not None


def with_cells(text, *cells):
    return text.replace("\n.end\n", "\n" + "".join(cells) + ".end\n")
