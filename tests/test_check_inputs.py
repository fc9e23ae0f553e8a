"""Own checks on input they cannot read"""

import importlib
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from titmouse.checks import CheckError

ROOT = Path(__file__).resolve().parents[1]
GDS_ONLY = ("ring", "latchup", "widemetal")


@pytest.mark.parametrize("name", GDS_ONLY)
def test_missing_gds(tmp_path, name):
    module = importlib.import_module(f"titmouse.checks.{name}")
    with pytest.raises(CheckError):
        module.check(tmp_path / "absent.gds")


@pytest.mark.parametrize("kind", ["missing", "garbled", "empty"])
@pytest.mark.parametrize("name", GDS_ONLY)
def test_command_line_fails_on_bad_input(tmp_path, name, kind):
    path = tmp_path / f"{kind}.gds"
    if kind == "garbled":
        path.write_bytes(random.Random(5).randbytes(4096))
    elif kind == "empty":
        path.write_bytes(b"")
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-m", "titmouse.checks", name, str(path)],
                            capture_output=True, text=True, env=env, cwd=ROOT, timeout=120)
    print(name, kind, result.returncode, result.stdout.strip())
    assert result.returncode == 1
    assert f"{name}: cannot run" in result.stdout
