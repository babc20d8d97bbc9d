#------------------------------------------------------------------------------
# commands.py  running the measurement commands from tests
#------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def run_module(module, *arguments):
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def assert_fails(result, *words):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    for word in words:
        assert word in lines[0]
