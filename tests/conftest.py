import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def umc_gds(tmp_path_factory):
    """Our library built from source into a temporary folder (never the committed tree)."""
    out = tmp_path_factory.mktemp("gds")
    subprocess.run([sys.executable, str(ROOT / "cells" / "build.py"), "--out", str(out)],
                   check=True, capture_output=True)
    return out / "umc.gds"
