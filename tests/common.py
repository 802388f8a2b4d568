# ==============================================================================
# common.py : shared helpers of the measurement tests
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def write_table(path, names, columns):
    """A wrdata-style table: a header of names, then one row a point."""
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in np.column_stack(columns):
            handle.write("".join(f" {value: .8e}" for value in row) + "\n")


def run_post(module, folder):
    """Run a post script as signoff does, and read back its figures."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def call_main(main, folder, monkeypatch, capsys):
    """Call a post script's main in-process; it must exit, as on bad input."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit) as stop:
        main([])
    captured = capsys.readouterr()
    return stop.value.code, captured.out, captured.err
