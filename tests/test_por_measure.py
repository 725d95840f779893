import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
MEASURE = CASES.parent.parent / "benches" / "por_measure.inc"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run_deck(path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    return subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                          timeout=120)


def figures_of(result):
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def known_deck(tmp_path, low_na, high_na):
    text = (CASES / "por_measure_known.sp").read_text()
    text = text.replace(".csparam low_na=1.5 high_na=0.8", f".csparam low_na={low_na} high_na={high_na}")
    text = text.replace(".include ../../benches/por_measure.inc", f".include {MEASURE}")
    deck = tmp_path / "por_measure_known.sp"
    deck.write_text(text)
    return deck


def test_known_thresholds_current_and_glitch():
    result = run_deck(CASES / "por_measure_known.sp")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = figures_of(result)
    assert figures["release_v"] == pytest.approx(1.300, abs=0.002)
    assert figures["reassert_v"] == pytest.approx(1.150, abs=0.002)
    assert figures["hysteresis_mv"] == pytest.approx(150, abs=2)
    assert figures["current_na"] == pytest.approx(1.5, rel=0.01)
    assert figures["asserted_current_na"] == pytest.approx(0.3, rel=0.01)
    assert figures["glitch_count"] == 2


@pytest.mark.parametrize("low_na, high_na, worst", [(0.8, 2.5, 2.5), (2.5, 0.8, 2.5)])
def test_current_is_the_larger_of_both_supplies(tmp_path, low_na, high_na, worst):
    result = run_deck(known_deck(tmp_path, low_na, high_na))
    assert result.returncode == 0, result.stdout + result.stderr
    figures = figures_of(result)
    assert figures["current_low_na"] == pytest.approx(low_na, rel=0.01)
    assert figures["current_high_na"] == pytest.approx(high_na, rel=0.01)
    assert figures["current_na"] == pytest.approx(worst, rel=0.01)


def test_missing_release_fails():
    result = run_deck(CASES / "por_measure_no_release.sp")
    assert result.returncode != 0
    assert "Error: POR is not released on the slow ramp" in result.stdout
    figures = figures_of(result)
    assert "release_v" not in figures
    assert "glitch_count" not in figures
