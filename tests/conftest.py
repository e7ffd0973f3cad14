import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def run_cli():
    def run(module, *arguments):
        return subprocess.run(
            [sys.executable, "-m", f"lahflash6.{module}", *map(str, arguments)],
            cwd=ROOT, capture_output=True, text=True, timeout=120,
        )

    return run
