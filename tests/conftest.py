import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def run_python(tmp_path):
    """Run a snippet in a fresh process, because libngspice loads once per process."""
    def run(code, check=True):
        environment = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT))
        result = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, env=environment,
                                capture_output=True, text=True, timeout=600)
        if check and result.returncode != 0:
            raise AssertionError(result.stdout + result.stderr)
        return result
    return run
