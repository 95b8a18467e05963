import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("cell", ["mirror_bank", "trim_dac"])
def test_netlist_matches_its_generator(cell):
    typed = subprocess.run([sys.executable, str(ROOT / "cells" / f"{cell}.py")],
                           capture_output=True, text=True, check=True).stdout
    assert typed == (ROOT / "cells" / f"{cell}.spice").read_text()
