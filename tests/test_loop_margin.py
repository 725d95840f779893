import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run_deck(name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    return subprocess.run(["ngspice", "-b", name], cwd=CASES, capture_output=True, text=True, timeout=60)


def expected(dc_gain, first_pole, second_pole):
    def loop(frequency):
        return dc_gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))

    crossover = brentq(lambda frequency: abs(loop(frequency)) - 1, 1.0, 1e9)
    return crossover, 180 + math.degrees(np.angle(loop(crossover)))


def test_known_margins_in_order():
    result = run_deck("loop_margin_known.sp")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    for prefix, second_pole in (("gain", 1e6), ("preset", 2e5)):
        crossover, margin = expected(1000, 100, second_pole)
        margin_name = "phase_margin_deg" if prefix == "gain" else "preset_phase_margin_deg"
        assert figures[margin_name] == pytest.approx(margin, abs=0.5)
        assert figures[f"{prefix}_crossover_hz"] == pytest.approx(crossover, rel=0.02)


def test_loop_without_crossing_fails():
    result = run_deck("loop_margin_no_crossing.sp")
    figures = dict(FIGURE.findall(result.stdout))
    assert "phase_margin_deg" in figures
    assert result.returncode != 0
    assert "Error: the loop gain" in result.stdout
    assert "preset_phase_margin_deg" not in figures
    assert "preset_crossover_hz" not in figures
