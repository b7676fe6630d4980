# ----------------------------------------------------------------------------
# conftest.py    shared paths and command runner for tool tests
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
TOOLS = ROOT / "tools"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(TOOLS))


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def run_tool():
    def run(script, *arguments, cwd=None):
        return subprocess.run([sys.executable, str(TOOLS / script), *map(str, arguments)],
                              capture_output=True, text=True, cwd=cwd, timeout=120)
    return run
