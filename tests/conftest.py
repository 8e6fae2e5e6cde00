import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def cases():
    return Path(__file__).resolve().parent / "cases"


@pytest.fixture
def run_module():
    def run(module, *arguments, env=None):
        environment = {key: value for key, value in os.environ.items()
                       if key not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
        environment.update(env or {})
        return subprocess.run(
            [sys.executable, "-m", f"bafsett.{module}", *map(str, arguments)],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    return run


def figure_names(stdout):
    return [line.split(" = ")[0] for line in stdout.splitlines()]


def figures(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines())}
