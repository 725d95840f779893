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


def known_deck(tmp_path, low_na=1.5, high_na=0.8, cycle_por=None, late_first=False, brownouts=True):
    text = (CASES / "por_measure_known.sp").read_text()
    if late_first:
        text = text.replace("set brownout_plots = ( $early_plot $late_plot )\nset brownout_falls = ( 10u 1m )",
                            "set brownout_plots = ( $late_plot $early_plot )\nset brownout_falls = ( 1m 10u )")
    if not brownouts:
        start = text.index("* brown-outs from 10 ms")
        text = text[:start] + text[text.index(".endc", start):]
    text = text.replace(".csparam low_na=1.5 high_na=0.8", f".csparam low_na={low_na} high_na={high_na}")
    text = text.replace(".include ../../benches/por_measure.inc", f".include {MEASURE}")
    if cycle_por is not None:
        text = text.replace("alter @vpor[pwl] = [ 0 0 7.778m 1.4 7.788m 0 51m 0 58.778m 1.4 58.788m 0 100m 0 ]",
                            f"alter @vpor[pwl] = [ {cycle_por} ]")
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


def test_power_cycle_is_judged_from_its_second_ramp(tmp_path):
    # POR comes back high on the second ramp but drops below 90% of VDD once before its release
    dip = "0 0 7.778m 1.4 7.788m 0 51m 0 56m 0.9 56.1m 0.45 56.5m 0.495 56.6m 1.0 58.778m 1.4 58.788m 0 100m 0"
    result = run_deck(known_deck(tmp_path, cycle_por=dip))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures_of(result)["glitch_count"] == 4


def test_missing_release_after_power_cycle_fails(tmp_path):
    result = run_deck(known_deck(tmp_path, cycle_por="0 0 7.778m 1.4 7.788m 0 100m 0"))
    assert result.returncode != 0
    assert "Error: POR is not released in" in result.stdout
    assert "glitch_count" not in figures_of(result)


def test_missing_release_fails():
    result = run_deck(CASES / "por_measure_no_release.sp")
    assert result.returncode != 0
    assert "Error: POR is not released on the slow ramp" in result.stdout
    figures = figures_of(result)
    assert "release_v" not in figures
    assert "glitch_count" not in figures


@pytest.mark.parametrize("late_first", [False, True])
def test_brownout_misses_and_worst_delay(tmp_path, late_first):
    result = run_deck(known_deck(tmp_path, late_first=late_first))
    assert result.returncode == 0, result.stdout + result.stderr
    figures = figures_of(result)
    assert figures["brownout_misses"] == 3
    assert figures["brownout_delay_us"] == pytest.approx(387.5, abs=2)


def test_missing_brownouts_fail(tmp_path):
    result = run_deck(known_deck(tmp_path, brownouts=False))
    assert result.returncode != 0
    assert "Error: the deck names no brown-out plots" in result.stdout
    assert "brownout_misses" not in figures_of(result)
