"""Configuration of the crossing runs"""

import importlib.util
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "review" / "crossing_config.py"
LIMITS = ROOT / "signoff" / "fqam.limits.toml"
PROJECT = ROOT / "signoff" / "fqam.toml"

spec = importlib.util.spec_from_file_location("crossing_config", SCRIPT)
crossing_config = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossing_config)


def written(crossings, benches, rows=True, limits=None, project=None):
    limits = limits if limits is not None else crossing_config.load(LIMITS)
    project = project if project is not None else crossing_config.load(PROJECT)
    return tomllib.loads(crossing_config.config(crossings, benches, limits, project, rows))


def test_rows_are_the_specifications_own_at_every_crossing():
    found = written(["ss_cold_3v0", "ss_cold_3v3"], ["dc"])
    locked = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]
              if row["figure"].startswith("dc.")}
    print("rows", [row["name"] for row in found["spec"]])
    assert [corner["name"] for corner in found["corner"]] == ["ss_cold_3v0", "ss_cold_3v3"]
    assert [(corner["vdd"], corner["temp"]) for corner in found["corner"]] == [(3.0, -40), (3.3, -40)]
    assert {row["name"] for row in found["spec"]} == set(locked)
    for row in found["spec"]:
        print(row["name"], row.get("min"), row.get("max"), row.get("samples"))
        for key in ("figure", "min", "max", "samples", "statistic"):
            assert row.get(key) == locked[row["name"]].get(key), (row["name"], key)
        assert "corners" not in row


def test_benches_and_vars_come_from_the_project():
    found = written(["ff_hot_3v0"], ["dc", "supply"], rows=False)
    assert [bench["name"] for bench in found["bench"]] == ["dc", "supply"]
    assert found["vars"] == tomllib.loads(PROJECT.read_text())["vars"]
    assert "spec" not in found
    assert found["corner"][0]["res"] == "bcs"


@pytest.mark.parametrize("crossings, benches, reason", [
    (["nokit_cold"], ["dc"], "unknown crossing nokit_cold"),
    ([], ["dc"], "unknown crossing"),
    (["ss_cold_3v0"], ["absent"], "no bench absent"),
])
def test_refuses_an_unknown_crossing_or_bench(crossings, benches, reason):
    with pytest.raises(crossing_config.ConfigError, match=reason):
        written(crossings, benches)


def test_refuses_a_bench_without_rows_and_a_project_without_vars():
    project = crossing_config.load(PROJECT)
    project["bench"].append({"name": "spare", "deck": "spare.spice"})
    with pytest.raises(crossing_config.ConfigError, match="no row of spare"):
        written(["ss_cold_3v0"], ["spare"], project=project)
    del project["vars"]
    with pytest.raises(crossing_config.ConfigError, match=r"no \[vars\]"):
        written(["ss_cold_3v0"], ["dc"], project=project)


def test_command_fails_on_garbled_or_missing_files(tmp_path):
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]\nname = ")
    for limits, reason in ((garbled, "not valid TOML"), (tmp_path / "absent.toml", "cannot read")):
        result = subprocess.run([sys.executable, str(SCRIPT), "ss_cold_3v0", "--bench", "dc", "--rows",
                                 "--limits", str(limits), "--project", str(PROJECT)],
                                cwd=ROOT, capture_output=True, text=True)
        print(result.stderr.strip())
        assert result.returncode == 1 and reason in result.stderr and not result.stdout
