import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_mirror_bank_matches_its_generator():
    typed = subprocess.run([sys.executable, str(ROOT / "cells" / "mirror_bank.py")],
                           capture_output=True, text=True, check=True).stdout
    assert typed == (ROOT / "cells" / "mirror_bank.spice").read_text()
