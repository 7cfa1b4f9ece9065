# ---------------------------------------------------------------------------
# test_generated.py  committed netlists equal their generators' output
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_fbnet_is_its_generators_output(tmp_path):
    target = tmp_path / "r2r_fbnet.spice"
    subprocess.run([sys.executable, str(ROOT / "cells" / "r2r_fbnet.py"), str(target)], check=True)
    assert target.read_text() == (ROOT / "cells" / "r2r_fbnet.spice").read_text()
