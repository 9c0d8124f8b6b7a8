import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture
def magic_kit():
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    if not (Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/magic/sky130A.magicrc").is_file():
        pytest.fail("PDK_ROOT does not hold sky130A")
