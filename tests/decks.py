import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

# the locked corners: process, temperature, supply and passives
CORNERS = {
    "tt": ("tt", 27, 1.8, "typical"),
    "ss_hot": ("ss", 125, 1.62, "low"),
    "ff_cold": ("ff", -40, 1.98, "high"),
    "ff_hot": ("ff", 125, 1.98, "high"),
}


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


def model_header(corner):
    process, temperature, vdd, passive = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not (kit / "continuous/models_fet.spice").exists():
        pytest.fail(f"no combined models under {kit}")
    parameters = "nom" if passive == "typical" else passive
    lines = [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
              f".include {kit}/continuous/parameters_fet_{process}.spice",
              f".include {kit}/continuous/parameters_res_{parameters}.spice",
              f".include {kit}/continuous/parameters_cap_{parameters}.spice"]
    lines += [f".include {kit}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    rescap = f"res_{passive}__cap_{passive}"
    lines += [f".include {kit}/corners/{process}.spice", f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap}.spice", f".include {kit}/rescap/{rescap}__lin.spice",
              f".temp {temperature}", f".param vdd={vdd}", ".param tclk=20u"]
    return "\n".join(lines) + "\n"


def run_with_models(tmp_path, corner, text, name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, body = text.split("\n", 1)
    path = tmp_path / name
    path.write_text(title + "\n" + model_header(corner) + body)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert not re.search(r"Pclm|fatal", output, re.IGNORECASE), output
    return output
