import importlib.util
import os
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
sys.path.insert(0, BENCHES)


def save_table(path, columns):
    """Write columns the way wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<22}" for name in names).rstrip() + "\n")
        for row in data:
            handle.write(" ".join(f"{value: 20.15e}" for value in row) + " \n")


def save_values(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} = {value:e}\n")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return figures


@pytest.fixture
def run_post(capsys):
    """Run a post-script's main on a folder and return (exit code, figures, stderr)."""
    def run(name, folder):
        spec = importlib.util.spec_from_file_location(name, os.path.join(BENCHES, f"{name}.py"))
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        code = module.main([str(folder)])
        captured = capsys.readouterr()
        return code, parse_figures(captured.out), captured.err
    return run


@pytest.fixture
def write_table():
    return save_table


@pytest.fixture
def write_values():
    return save_values
