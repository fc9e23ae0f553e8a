"""xschem symbol in a testbench"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from titmouse import description
from titmouse.views.symbol import write_symbol

CASES = sorted((Path(__file__).parent / "cases").glob("*.yaml"))
HEADER = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


def bench_net(port):
    return f"bench_{port}"


def write_bench(symbol, placed, path):
    """Place the symbol and run a labelled wire out of every pin"""
    lines = list(HEADER)
    for index, pin in enumerate(placed):
        x, y = pin["x"], pin["y"]
        end = x - 40 if x < 0 else x + 40
        net = bench_net(pin["name"])
        lines.append(f"N {x} {y} {end} {y} {{lab={net}}}")
        lines.append(f"C {{devices/lab_pin.sym}} {end} {y} 0 {0 if x < 0 else 1} "
                     f"{{name=p{index} lab={net}}}")
    lines.append(f"C {{{symbol}}} 0 0 0 0 {{name=x1}}")
    path.write_text("\n".join(lines) + "\n")


def netlist(schematic, outdir, home):
    """Run xschem in batch mode, as CI does, and return its SPICE netlist"""
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    rcfile = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    assert rcfile.is_file(), f"{rcfile} is missing"

    # give xschem a HOME of its own, because without ~/.xschem it can exit 1 and write nothing
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2", PDK_ROOT=pdk_root)

    outdir.mkdir(exist_ok=True)
    run = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
         "--rcfile", str(rcfile), "-o", str(outdir), str(schematic)],
        env=env, cwd=schematic.parent, capture_output=True, text=True, timeout=120)
    result = outdir / f"{schematic.stem}.spice"
    assert result.is_file(), f"xschem wrote no netlist (exit {run.returncode}): {run.stderr}"
    assert run.returncode == 0, f"xschem exit {run.returncode}: {run.stderr}"
    return result.read_text()


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_symbol_pins_follow_ports(case, tmp_path):
    cell = description.load(case, description.KIT)
    symbol = tmp_path / f"{cell.name}.sym"
    write_symbol(cell, symbol)
    text = symbol.read_text()

    assert "type=subcircuit" in text
    assert 'format="@name @pinlist @symname"' in text
    assert 'template="name=x1"' in text
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=(\S+) pinnumber=(\d+)\}$", text, re.MULTILINE)
    assert [name for name, _, _ in pins] == cell.ports
    assert [int(number) for _, _, number in pins] == list(range(1, len(cell.ports) + 1))
    assert {direction for _, direction, _ in pins} == {"inout"}


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_symbol_netlists_in_bench(case, tmp_path):
    cell = description.load(case, description.KIT)
    symbol = tmp_path / f"{cell.name}.sym"
    placed = write_symbol(cell, symbol)
    bench = tmp_path / "bench.sch"
    write_bench(symbol, placed, bench)

    # netlist the bench
    text = netlist(bench, tmp_path / "netlist", tmp_path / "home")
    print(text)

    # check the instance line and the absence of an empty subcircuit
    expected = " ".join(["x1"] + [bench_net(port) for port in cell.ports] + [cell.name])
    instances = [line.strip() for line in text.splitlines() if line.lower().startswith("x1 ")]
    assert instances == [expected]
    assert not re.search(rf"^\.subckt\s+{cell.name}\b", text, re.MULTILINE | re.IGNORECASE)
