"""Shared fixtures for the measurement tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


class Result:
    def __init__(self, completed):
        self.code = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr

    @property
    def figures(self):
        values = {}
        for line in self.stdout.splitlines():
            name, _, number = line.partition(" = ")
            values[name] = float(number)
        return values

    def passed(self):
        assert self.code == 0, self.stderr
        assert self.stderr == ""
        return self.figures

    def failed(self, reason=""):
        assert self.code != 0, self.stdout
        assert self.stdout == "", "a failed measurement printed figures"
        assert reason.lower() in self.stderr.lower(), self.stderr
        return self.stderr


def write(path, scale_name, scale, vectors):
    """Write a file in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


@pytest.fixture
def wrdata():
    return write


@pytest.fixture
def measure(tmp_path):
    """Run a measurement script from the project root with SIGNOFF_DIR set to tmp_path."""
    def run(script, *arguments, folder=None):
        # Keep numpy on one thread, because OpenBLAS spins up a pool per process
        environment = dict(os.environ, SIGNOFF_DIR=str(folder or tmp_path), OPENBLAS_NUM_THREADS="1")
        completed = subprocess.run(
            [sys.executable, str(ROOT / "measure" / script), *map(str, arguments)],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
        return Result(completed)
    return run


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck in tmp_path with ngspice in batch mode."""
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")

    def run(deck, name="deck.sp"):
        path = tmp_path / name
        path.write_text(deck)
        completed = subprocess.run([program, "-b", name], cwd=tmp_path,
                                   capture_output=True, text=True, timeout=300)
        log = completed.stdout + completed.stderr
        assert completed.returncode == 0, log
        assert "error" not in log.lower(), log
        return tmp_path
    return run


def nonuniform_time(stop, step, seed=1):
    """Time points with steps between 0.3 and 1 times step, like a transient."""
    generator = np.random.default_rng(seed)
    count = int(2 * stop / step) + 10
    steps = step * generator.uniform(0.3, 1.0, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


@pytest.fixture
def time_grid():
    return nonuniform_time
