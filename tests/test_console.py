"""Installed command line"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = Path(sys.executable).parent / "titmouse"


# run the installed command, away from the source tree
def titmouse(*args, cwd):
    assert SCRIPT.exists(), f"{SCRIPT} is missing; run pip install . in this Python environment first"
    env = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    env["PDK"] = "ihp-sg13g2"
    return subprocess.run([str(SCRIPT), *map(str, args)], cwd=cwd, env=env, capture_output=True,
                          text=True, timeout=600)


def test_command_builds_a_cell(tmp_path):
    result = titmouse("build", CASES / "nmos_row.yaml", "--out", tmp_path / "out", cwd=tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.strip() == "built nmos_row"
    for view in ("gds/nmos_row.gds", "spice/nmos_row.spice", "lef/nmos_row.lef", "sym/nmos_row.sym"):
        assert (tmp_path / "out" / view).stat().st_size > 0


@pytest.mark.parametrize("edit, line", [
    (lambda text: text.replace("l: 0.6u", "l: 0.595u"), "groups[0].l: 0.595u is under 0.6u"),
    (lambda text: text.replace("ratio: [1, 2, 1]", "ratio: [1, 20000, 1]"), "groups[0]: 20006 unit places"),
])
def test_command_refuses_with_one_line(tmp_path, edit, line):
    path = tmp_path / "nmos_row.yaml"
    text = (CASES / "nmos_row.yaml").read_text()
    path.write_text(edit(text))
    assert path.read_text() != text
    result = titmouse("build", path, "--out", tmp_path / "out", cwd=tmp_path)
    print(result.stderr)
    assert result.returncode == 1
    assert result.stderr.startswith(f"{path}: ")
    assert line in result.stderr and len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "out" / "gds" / "nmos_row.gds").exists()


def test_command_matches_module(tmp_path):
    installed = titmouse("--help", cwd=tmp_path)
    module = subprocess.run([sys.executable, "-m", "titmouse", "--help"], cwd=ROOT, capture_output=True,
                            text=True, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    assert installed.returncode == module.returncode == 0
    assert installed.stdout == module.stdout
