"""Shared test fixtures"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESCRIPTIONS = sorted((ROOT / "tests" / "cases").glob("*.yaml"))


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Build every described cell once, one cell a process, and return the GDS folder"""
    out = tmp_path_factory.mktemp("cells")
    env = dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(ROOT / "src"))
    workers = max(1, min(len(DESCRIPTIONS), os.cpu_count() or 1))
    print("building", len(DESCRIPTIONS), "cells into", out, "with", workers, "workers")

    # start up to one build a core and wait for each in order
    pending, running = list(DESCRIPTIONS), []
    while pending or running:
        while pending and len(running) < workers:
            path = pending.pop(0)
            command = [sys.executable, "-m", "titmouse", "build", str(path), "--out", str(out)]
            running.append(subprocess.Popen(command, env=env, cwd=ROOT, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True))
        process = running.pop(0)
        output, _ = process.communicate(timeout=1200)
        print(output.strip())
    return out / "gds"
