import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from punlow import measure
from punlow.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def write_wrdata(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in rows:
            handle.write("".join(f" {value:.8e}" for value in row) + " \n")
    return path


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "punlow.measure", *map(str, arguments)],
        cwd=ROOT, env=os.environ | {"OPENBLAS_NUM_THREADS": "1"},
        capture_output=True, text=True, timeout=60)


def run_main(capsys, *arguments):
    code = measure.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return subprocess.CompletedProcess(arguments, code, captured.out, captured.err)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray output line: {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


def assert_cli_fails(result, *words):
    assert result.returncode != 0
    assert "=" not in result.stdout
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    for word in words:
        assert word in message, message


# synthetic band-pass

def band_pass(frequency, gain=10.0, low_hz=40.0, high_hz=20e3):
    s = 1j * frequency
    return gain * (s / low_hz) / (1 + s / low_hz) / (1 + s / high_hz)


def exact_edges(response):
    reference = 20 * np.log10(abs(response(1e3)))

    def drop(log_frequency):
        return 20 * np.log10(abs(response(10 ** log_frequency))) - (reference - 3)

    return reference, 10 ** brentq(drop, 3, 7), 10 ** brentq(drop, -1, 3)


@pytest.fixture
def band_pass_file(tmp_path):
    frequency = np.logspace(0.03, 6, 120)
    response = band_pass(frequency)
    return write_wrdata(tmp_path / "ac.dat", ["frequency", "v(out)", "v(out)"],
                        [frequency, response.real, response.imag])


def test_band_pass_edges():
    frequency = np.logspace(0.03, 6, 120)
    assert not np.any(np.isclose(frequency, 1e3))
    edges = measure.band_edges(frequency, measure.gain_db(band_pass(frequency)))
    reference, upper, lower = exact_edges(band_pass)

    assert edges.gain_1k_db == pytest.approx(reference, abs=0.02)
    assert edges.gain_1k_db == pytest.approx(20.0, abs=0.05)
    assert edges.upper_edge_hz == pytest.approx(upper, rel=0.01)
    assert edges.lower_edge_hz == pytest.approx(lower, rel=0.01)
    assert edges.upper_edge_hz == pytest.approx(20e3, rel=0.03)
    assert edges.lower_edge_hz == pytest.approx(40.0, rel=0.03)


def test_band_pass_edges_move_with_poles():
    def response(frequency):
        return band_pass(frequency, gain=3.0, low_hz=90.0, high_hz=12e3)

    frequency = np.logspace(0, 6, 241)
    edges = measure.band_edges(frequency, measure.gain_db(response(frequency)))
    reference, upper, lower = exact_edges(response)
    assert edges.gain_1k_db == pytest.approx(reference, abs=0.02)
    assert edges.upper_edge_hz == pytest.approx(upper, rel=0.01)
    assert edges.lower_edge_hz == pytest.approx(lower, rel=0.01)


def test_nearest_crossing_on_each_side():
    # a dip on each side of 1 kHz ahead of the outer roll-off
    frequency = np.array([20, 50, 200, 300, 500, 1e3, 2e3, 3e3, 5e3, 20e3, 50e3])
    gain = np.array([10, 20, 20, 15, 20, 20, 20, 16, 20, 20, 10], dtype=float)
    edges = measure.band_edges(frequency, gain)

    upper = 10 ** (np.log10(2e3) + 0.75 * np.log10(3e3 / 2e3))
    lower = 10 ** (np.log10(500) + 0.6 * np.log10(300 / 500))
    assert edges.gain_1k_db == pytest.approx(20.0)
    assert edges.upper_edge_hz == pytest.approx(upper, rel=1e-6)
    assert edges.lower_edge_hz == pytest.approx(lower, rel=1e-6)


def test_reference_interpolated_in_log_frequency():
    frequency = np.array([10, 100, 10e3, 100e3])
    gain = np.array([0, 20, 30, 0], dtype=float)
    edges = measure.band_edges(frequency, gain)
    assert edges.gain_1k_db == pytest.approx(25.0)


@pytest.mark.parametrize("response, edge", [
    (lambda f: 10 / (1 + 1j * f / 20e3), "lower edge"),
    (lambda f: 10 * (1j * f / 40) / (1 + 1j * f / 40), "upper edge"),
])
def test_missing_edge_is_named(response, edge):
    frequency = np.logspace(1, 5, 81)
    with pytest.raises(MeasureError, match=edge):
        measure.band_edges(frequency, measure.gain_db(response(frequency)))


def test_sweep_must_hold_reference():
    frequency = np.logspace(3.5, 6, 50)
    with pytest.raises(MeasureError, match="misses"):
        measure.band_edges(frequency, measure.gain_db(band_pass(frequency)))


def test_band_edges_rejects_nan_and_short_data():
    frequency = np.logspace(0, 6, 61)
    gain = measure.gain_db(band_pass(frequency))
    gain[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.band_edges(frequency, gain)
    with pytest.raises(MeasureError, match="points"):
        measure.band_edges([100, 1e4], [20, 20])


# settling

def exponential(final, step, tau, start=1e-3, stop=10e-3, points=20001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, 0.0, final + step * np.exp(-(time - start) / tau))
    return time, value


@pytest.mark.parametrize("step, tolerance", [(-0.5, 5e-3), (0.3, 2e-3)])
def test_exponential_settling(step, tolerance):
    tau = 0.5e-3
    time, value = exponential(0.9, step, tau)
    expected = tau * np.log(abs(step) / tolerance)

    settle = measure.settling_time(time, value, 1e-3, tolerance, 0.9)
    assert settle == pytest.approx(expected, rel=0.005)

    final = measure.final_value(time, value, 8e-3)
    assert final == pytest.approx(0.9, abs=1e-5)
    settle = measure.settling_time(time, value, 1e-3, tolerance, final)
    assert settle == pytest.approx(expected, rel=0.005)


def pulses(second, third):
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8, 10]) * 1e-3
    value = np.array([1.1, 1.0, 1.0, second, 1.0, 1.0, third, 1.0, 1.0, 1.0])
    return time, value


@pytest.mark.parametrize("second, third, expected", [
    (1.05, 0.95, 6.8e-3),
    (0.95, 1.03, 6e-3 + 2e-3 / 3),
])
def test_last_entry_into_band(second, third, expected):
    time, value = pulses(second, third)
    assert measure.settling_time(time, value, 0.0, 0.01, 1.0) == pytest.approx(expected)
    assert measure.settling_time(time, value, 2e-3, 0.01, 1.0) == pytest.approx(expected - 2e-3)


def test_settled_at_start_is_zero():
    time, value = pulses(1.0, 1.0)
    assert measure.settling_time(time, value, 2e-3, 0.01, 1.0) == 0.0


def test_never_settles():
    time, value = exponential(0.9, -0.5, 5e-3)
    with pytest.raises(MeasureError, match="never settles"):
        measure.settling_time(time, value, 1e-3, 1e-3, 0.9)


def test_settle_rejects_bad_arguments():
    time, value = exponential(0.9, -0.5, 0.5e-3)
    with pytest.raises(MeasureError, match="outside"):
        measure.settling_time(time, value, 20e-3, 1e-3, 0.9)
    with pytest.raises(MeasureError, match="tolerance"):
        measure.settling_time(time, value, 1e-3, 0.0, 0.9)
    with pytest.raises(MeasureError, match="outside"):
        measure.final_value(time, value, 11e-3)


# harmonic distortion

def tone(harmonics, stop=40e-3, offset=0.9, seed=7):
    # uneven steps of 2 to 12 us, as from a simulator
    steps = np.random.default_rng(seed).uniform(2e-6, 12e-6, int(stop / 2e-6))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    phase = 2 * np.pi * 1e3 * time
    value = offset + 0.66 * np.sin(phase)
    for order, (amplitude, angle) in harmonics.items():
        value = value + amplitude * np.sin(order * phase + angle)
    return time, value


def test_second_and_third_harmonic():
    time, value = tone({2: (0.0132, 0.3), 3: (0.0066, 1.1)})
    result = measure.harmonic_distortion(time, value, 1e3, 30)
    assert result.thd_pct == pytest.approx(np.sqrt(2.0**2 + 1.0**2), rel=0.01)
    assert result.mean_v == pytest.approx(0.9, abs=1e-4)


def test_only_last_cycles_count():
    time, value = tone({3: (0.0066, 0.0)}, stop=40.37e-3)
    early = time < 8e-3
    value[early] += -0.4 + 0.066 * np.sin(5 * 2 * np.pi * 1e3 * time[early])
    result = measure.harmonic_distortion(time, value, 1e3, 30)
    assert result.thd_pct == pytest.approx(1.0, rel=0.01)
    assert result.mean_v == pytest.approx(0.9, abs=1e-4)


def test_harmonic_count():
    time, value = tone({11: (0.0066, 0.0)})
    assert measure.harmonic_distortion(time, value, 1e3, 30).thd_pct < 0.01
    result = measure.harmonic_distortion(time, value, 1e3, 30, harmonics=11)
    assert result.thd_pct == pytest.approx(1.0, rel=0.01)


def test_thd_needs_enough_record():
    time, value = tone({}, stop=20e-3)
    with pytest.raises(MeasureError, match="shorter than 30 cycles"):
        measure.harmonic_distortion(time, value, 1e3, 30)

    sparse = np.linspace(0, 40e-3, 600)
    with pytest.raises(MeasureError, match="points"):
        measure.harmonic_distortion(sparse, np.sin(2e3 * np.pi * sparse), 1e3, 30)


# file reader

def test_reader_accepts_complex_and_repeated_scale(tmp_path):
    frequency = np.logspace(0, 6, 61)
    response = band_pass(frequency)
    zero = np.zeros_like(frequency)
    complex_scale = write_wrdata(
        tmp_path / "complex.dat",
        ["frequency", "frequency", "v(out)", "v(out)"],
        [frequency, zero, response.real, response.imag])
    repeated = write_wrdata(
        tmp_path / "repeated.dat",
        ["frequency", "v(in)", "v(in)", "frequency", "v(out)", "v(out)"],
        [frequency, frequency * 0 + 1, zero, frequency, response.real, response.imag])

    for path in complex_scale, repeated:
        record = measure.read_wrdata(path)
        assert record.scale_name == "frequency"
        assert np.allclose(record.scale, frequency, rtol=1e-7)
        assert np.allclose(record.vector("out"), response, rtol=1e-7)


def test_reader_failures(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.dat")

    time = np.linspace(0, 1, 5)
    path = write_wrdata(tmp_path / "tran.dat", ["time", "v(out)"], [time, time])
    with pytest.raises(MeasureError, match="no vector v\\(ready\\)"):
        measure.read_wrdata(path).vector("v(ready)")

    text = path.read_text().splitlines()
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(text[:3] + [text[3][:16]] + text[4:]) + "\n")
    with pytest.raises(MeasureError, match=":4: 1 columns"):
        measure.read_wrdata(garbled)

    garbled.write_text("\n".join(text[:2] + [text[2].replace("e", "x", 1)] + text[3:]) + "\n")
    with pytest.raises(MeasureError, match=":3: unreadable"):
        measure.read_wrdata(garbled)

    headless = tmp_path / "headless.dat"
    headless.write_text("\n".join(text[1:]) + "\n")
    with pytest.raises(MeasureError, match="wr_vecnames"):
        measure.read_wrdata(headless)

    short = tmp_path / "short.dat"
    short.write_text("\n".join(text[:2]) + "\n")
    with pytest.raises(MeasureError, match="1 data rows"):
        measure.read_wrdata(short)

    value = time.copy()
    value[2] = np.nan
    path = write_wrdata(tmp_path / "nan.dat", ["time", "v(out)"], [time, value])
    with pytest.raises(MeasureError, match="NaN"):
        measure.read_wrdata(path).vector("out")


# command line

def test_cli_ac(band_pass_file):
    found = figures(run_cli("ac", band_pass_file, "--vector", "out"))
    assert list(found) == ["gain_1k_db", "upper_edge_hz", "lower_edge_hz"]
    reference, upper, lower = exact_edges(band_pass)
    assert found["gain_1k_db"] == pytest.approx(reference, abs=0.02)
    assert found["upper_edge_hz"] == pytest.approx(upper, rel=0.01)
    assert found["lower_edge_hz"] == pytest.approx(lower, rel=0.01)


def test_main_reads_gain_in_db(tmp_path, capsys):
    frequency = np.logspace(0, 6, 121)
    path = write_wrdata(tmp_path / "db.dat", ["frequency", "vdb(out)"],
                        [frequency, measure.gain_db(band_pass(frequency))])
    found = figures(run_main(capsys, "ac", path, "--vector", "vdb(out)"))
    assert found["upper_edge_hz"] == pytest.approx(20e3, rel=0.03)
    assert found["lower_edge_hz"] == pytest.approx(40.0, rel=0.03)


def test_cli_failures(tmp_path, band_pass_file):
    assert_cli_fails(run_cli("ac", tmp_path / "absent.dat", "--vector", "out"), "no such file")
    assert_cli_fails(run_cli("ac", band_pass_file, "--vector", "v(ready)"), "no vector")

    text = band_pass_file.read_text().splitlines()
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(text[:5] + ["1.0e+03 oops"] + text[5:]) + "\n")
    assert_cli_fails(run_cli("ac", garbled, "--vector", "out"), ":6:")

    frequency = np.logspace(1, 5, 41)
    response = 10 / (1 + 1j * frequency / 20e3)
    low_pass = write_wrdata(tmp_path / "lowpass.dat", ["frequency", "v(out)", "v(out)"],
                            [frequency, response.real, response.imag])
    assert_cli_fails(run_cli("ac", low_pass, "--vector", "out"), "lower edge")


def test_main_failures(tmp_path, capsys, band_pass_file):
    time, value = exponential(0.9, -0.5, 5e-3)
    slow = write_wrdata(tmp_path / "slow.dat", ["time", "v(out)"], [time, value])
    result = run_main(capsys, "settle", slow, "--vector", "out", "--start", 1e-3,
                      "--tol", 1e-3, "--final", 0.9)
    assert_cli_fails(result, "never settles")

    result = run_main(capsys, "thd", band_pass_file, "--vector", "out", "--f0", 1e3,
                      "--cycles", 5)
    assert_cli_fails(result, "scale is frequency")

    value[-1] = np.nan
    broken = write_wrdata(tmp_path / "nan.dat", ["time", "v(out)"], [time, value])
    result = run_main(capsys, "settle", broken, "--vector", "out", "--start", 1e-3,
                      "--tol", 1e-3, "--final-from", 8e-3)
    assert_cli_fails(result, "NaN")

    with pytest.raises(SystemExit) as exit_info:
        run_main(capsys, "settle", slow, "--vector", "out", "--start", "1m", "--tol", 1e-3,
                 "--final", 0.9)
    assert exit_info.value.code != 0
    message = capsys.readouterr().err.strip()
    assert len(message.splitlines()) == 1 and "--start" in message, message


# real ngspice output

DECK = """\
band-pass and step for the measurement tests
vin in 0 dc 0 ac 1 sin(0 0.5 1k)
c1 in a 1u
r1 a 0 3978.87
e1 b 0 a 0 10
r2 b out 7957.75
c2 out 0 1n
bsquare sq 0 v = v(in) + 0.2 * v(in) * v(in)
vstep s 0 pulse(0 1 1m 1n 1n 1 2)
r3 s x 1k
c3 x 0 100n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1meg
wrdata ac.dat v(out)
tran 5u 20m 0 5u
wrdata tran.dat v(sq) v(x)
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "bench.sp").write_text(DECK)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_ngspice_ac(ngspice_run):
    found = figures(run_cli("ac", ngspice_run / "ac.dat", "--vector", "out"))
    reference, upper, lower = exact_edges(band_pass)
    assert found["gain_1k_db"] == pytest.approx(reference, abs=0.02)
    assert found["upper_edge_hz"] == pytest.approx(upper, rel=0.01)
    assert found["lower_edge_hz"] == pytest.approx(lower, rel=0.01)


def test_ngspice_transient(ngspice_run):
    path = ngspice_run / "tran.dat"
    record = measure.read_wrdata(path)
    assert record.scale_name == "time"
    assert set(record.vectors) == {"v(sq)", "v(x)"}

    # 0.2 v^2 of a 0.5 V tone is a 0.025 V second harmonic and 0.025 V of DC
    found = figures(run_cli("thd", path, "--vector", "sq", "--f0", 1e3, "--cycles", 10))
    assert found["thd_pct"] == pytest.approx(5.0, rel=0.01)
    assert found["mean_v"] == pytest.approx(0.025, rel=0.01)

    settle_us = 1e6 * 100e-6 * np.log(100)
    found = figures(run_cli("settle", path, "--vector", "x", "--start", 1e-3, "--tol", 0.01,
                            "--final-from", 15e-3))
    assert found["settle_us"] == pytest.approx(settle_us, rel=0.01)

    record = measure.read_wrdata(path)
    seconds = measure.settling_time(record.scale, record.vector("x"), 1e-3, 0.01, 1.0)
    assert 1e6 * seconds == pytest.approx(settle_us, rel=0.01)


# tone gain

def two_tones(gain, phase=0.7, stop=20e-3, points=40001):
    time = np.linspace(0.0, stop, points)
    source = 0.9 + 0.05 * np.sin(2 * np.pi * 1e3 * time)
    response = 0.9 + gain * 0.05 * np.sin(2 * np.pi * 1e3 * time + phase)
    return time, source, response


@pytest.mark.parametrize("gain", [10.0, 5.0, 0.5])
def test_tone_gain(gain):
    time, source, response = two_tones(gain)
    assert measure.tone_gain(time, source, response, 1e3, 10) == pytest.approx(20 * np.log10(gain), abs=0.01)


def test_tone_gain_ignores_harmonics_and_early_step():
    time, source, response = two_tones(10.0)
    response = response + 0.05 * np.sin(2 * np.pi * 2e3 * time) + np.where(time < 5e-3, 0.3, 0.0)
    assert measure.tone_gain(time, source, response, 1e3, 10) == pytest.approx(20.0, abs=0.01)


def test_tone_without_input_fails():
    time, source, response = two_tones(10.0)
    with pytest.raises(MeasureError, match="no input tone"):
        measure.tone_gain(time, np.full_like(time, 0.9), response, 1e3, 10)


def test_cli_tone(tmp_path):
    time, source, response = two_tones(3.0)
    path = write_wrdata(tmp_path / "tone.dat", ["time", "v(in)", "v(out)"], [time, source, response])
    assert figures(run_cli("tone", path, "--input", "in", "--output", "out", "--f0", "1000", "--cycles", "10")) == \
        pytest.approx({"tone_gain_db": 20 * np.log10(3.0)}, abs=0.01)
    assert_cli_fails(run_cli("tone", path, "--input", "in", "--output", "nothing", "--f0", "1000", "--cycles", "10"),
                     "no vector nothing")


# wake

def wake_record(release=250e-6, ready=280e-6, step=0.004, tau=20e-6, stop=2.5e-3, points=50001):
    """OUT slews to 0.9 V from EN at 50 us, then takes a step at release that decays."""
    time = np.linspace(0.0, stop, points)
    out = np.clip((time - 100e-6) * 0.9 / 50e-6, 0.0, 0.9)
    out = out + np.where(time > release, step * np.exp(-(time - release) / tau), 0.0)
    preset = np.where(time < release, 1.8, 0.0)
    high = np.where(time < ready, 0.0, 1.8)
    return time, out, high, preset


def wake(time, out, ready, preset, tolerance=0.005, settle_after=2e-3):
    return measure.wake_time(time, out, ready, preset, 50e-6, 0.9, tolerance, settle_after)


def test_wake_is_ready_when_out_stays_in_band():
    time, out, ready, preset = wake_record(step=0.004)
    result = wake(time, out, ready, preset)
    assert result.ready_us == pytest.approx(230, abs=0.5)
    assert result.wake_us == pytest.approx(230, abs=0.5)
    assert result.release_us == pytest.approx(200, abs=0.5)
    assert result.out_settled_v == pytest.approx(0.9, abs=1e-6)
    assert result.release_error_mv == pytest.approx(4.0, abs=0.2)
    assert abs(result.late_error_mv) < 0.01


@pytest.mark.parametrize("step, expected_us", [(0.010, 200 + 20 * np.log(2)), (-0.020, 200 + 20 * np.log(4))])
def test_wake_waits_for_out(step, expected_us):
    time, out, ready, preset = wake_record(ready=255e-6, step=step)
    result = wake(time, out, ready, preset)
    assert result.ready_us == pytest.approx(205, abs=0.5)
    assert result.wake_us == pytest.approx(expected_us, abs=0.5)
    assert np.sign(result.release_error_mv) == np.sign(step)


def drifting_record(drift, tau=1e-3, release=250e-6, ready=280e-6, stop=12e-3, points=120001):
    """OUT is held at 0.9 V until release, then drifts by drift to where leakage settles it."""
    time, out, high, preset = wake_record(release, ready, 0.0, 20e-6, stop, points)
    out = out + np.where(time > release, drift * (1 - np.exp(-(time - release) / tau)), 0.0)
    return time, out, high, preset


@pytest.mark.parametrize("drift", [0.003, -0.003])
def test_wake_settled_value_is_not_the_held_one(drift):
    time, out, ready, preset = drifting_record(drift)
    result = wake(time, out, ready, preset, tolerance=0.002, settle_after=10e-3)
    assert result.out_held_v == pytest.approx(0.9, abs=1e-6)
    assert result.out_settled_v == pytest.approx(0.9 + drift, abs=2e-6)
    assert result.held_error_mv == pytest.approx(-1e3 * drift, abs=0.01)
    assert result.ready_error_mv == pytest.approx(-1e3 * drift * np.exp(-0.03), abs=0.01)

    # OUT stays 2 mV or more from where it settles until tau ln(1.5) after release
    assert result.wake_us == pytest.approx(200 + 1e3 * np.log(1.5), abs=0.5)


def test_wake_peak_before_release():
    time, out, ready, preset = wake_record()
    glitch = (time > 110e-6) & (time < 125e-6)
    out = np.where(glitch, 1.75, out)
    result = wake(time, out, ready, preset)
    assert result.out_peak_before_release_v == pytest.approx(1.75, abs=1e-9)

    # a peak after release does not count
    late = (time > 300e-6) & (time < 310e-6)
    result = wake(time, np.where(late, 1.5, out), ready, preset, tolerance=0.7)
    assert result.out_peak_before_release_v == pytest.approx(1.75, abs=1e-9)


@pytest.mark.parametrize("step", [0.004, -0.0015])
def test_wake_release_step(step):
    time, out, ready, preset = wake_record(step=step, tau=1e-3)
    result = wake(time, out, ready, preset, tolerance=0.01)

    # mean of step exp(-t / tau) from 5 to 10 us after release
    expected = step * 1e-3 * (np.exp(-5e-3) - np.exp(-10e-3)) / 5e-6
    assert result.release_step_mv == pytest.approx(1e3 * expected, abs=1e-3)

    # the switches' own edge in the first microseconds does not count
    edge = (time > 250e-6) & (time < 253e-6)
    result = wake(time, np.where(edge, 1.2, out), ready, preset, tolerance=0.4)
    assert result.release_step_mv == pytest.approx(1e3 * expected, abs=1e-3)


def test_wake_failures():
    time, out, ready, preset = wake_record()
    with pytest.raises(MeasureError, match="READY never rises"):
        wake(time, out, np.zeros_like(time), preset)
    with pytest.raises(MeasureError, match="preset never falls"):
        wake(time, out, ready, np.full_like(time, 1.8))
    short = time < 1e-3
    with pytest.raises(MeasureError, match="settled value needs"):
        wake(time[short], out[short], ready[short], preset[short])
    with pytest.raises(MeasureError, match="settled value needs"):
        wake(time, out, ready, preset, settle_after=3e-3)
    with pytest.raises(MeasureError, match="settle_span"):
        wake(time[short], out[short], ready[short], preset[short], settle_after=0.7e-3)
    with pytest.raises(MeasureError, match="ms are needed"):
        measure.wake_time(time[short], out[short], ready[short], preset[short], 50e-6, 0.9, 0.005,
                          0.7e-3, 0.5e-3)


def test_cli_wake(tmp_path):
    time, out, ready, preset = drifting_record(0.003)
    path = write_wrdata(tmp_path / "wake.dat", ["time", "v(out)", "v(ready)", "v(preset)"], [time, out, ready, preset])
    arguments = ["--out", "out", "--ready", "ready", "--preset", "preset", "--en-time", "50e-6",
                 "--level", "0.9", "--tol", "0.002"]
    found = figures(run_cli("wake", path, *arguments, "--settle-after", "10e-3"))
    assert found["wake_us"] == pytest.approx(200 + 1e3 * np.log(1.5), abs=0.5)
    assert found["out_settled_v"] == pytest.approx(0.903, abs=2e-6)
    assert_cli_fails(run_cli("wake", path, *arguments, "--settle-after", "20e-3"), "settled value")
    assert_cli_fails(run_cli("wake", path, *arguments), "--settle-after")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(path.read_text().replace("e-0", "x-0", 1))
    assert_cli_fails(run_cli("wake", garbled, *arguments, "--settle-after", "10e-3"))


@pytest.mark.parametrize("high, low", [(0.95, 0.85), (0.85, 0.95)])
def test_peak_above_reference(high, low):
    time, out, ready, preset = wake_record()
    reference = np.full_like(time, low)
    bump = (time > 120e-6) & (time < 130e-6)
    out = np.where(bump, high + 0.06, out)
    late = (time > 400e-6) & (time < 410e-6)
    out = np.where(late, 1.7, out)
    peak = measure.peak_above(time, out, reference, 50e-6, 280e-6)
    assert peak == pytest.approx(high + 0.06 - low, abs=1e-9)

    # the window's edges count, a peak after it does not
    assert measure.peak_above(time, out, reference, 50e-6, 110e-6) == pytest.approx(
        float(np.interp(110e-6, time, out)) - low, abs=1e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.peak_above(time, out, reference, 50e-6, 1.0)


def test_cli_wake_peak_and_label(tmp_path):
    time, out, ready, preset = drifting_record(0.003)
    vref = np.full_like(time, 0.88)
    bump = (time > 120e-6) & (time < 130e-6)
    out = np.where(bump, 1.0, out)
    path = write_wrdata(tmp_path / "wake.dat", ["time", "v(out)", "v(ready)", "v(preset)", "v(vref)"],
                        [time, out, ready, preset, vref])
    arguments = ["--out", "out", "--ready", "ready", "--preset", "preset", "--en-time", "50e-6",
                 "--level", "0.9", "--tol", "0.002", "--settle-after", "10e-3"]
    found = figures(run_cli("wake", path, *arguments, "--vref", "vref", "--label", "code00"))
    assert found["wake_peak_code00_mv"] == pytest.approx(120.0, abs=0.01)
    assert found["wake_code00_us"] == pytest.approx(200 + 1e3 * np.log(1.5), abs=0.5)
    assert "wake_us" not in found
    assert_cli_fails(run_cli("wake", path, *arguments, "--vref", "nothing"), "no vector nothing")
    assert_cli_fails(run_cli("wake", path, *arguments, "--label", "code 00"), "single word")


def test_cli_wake_from_en_vector(tmp_path):
    # EN rises at 50 us in the record; searched from 10 us, the wake runs from there
    time, out, ready, preset = drifting_record(0.003)
    en = np.where(time < 50e-6, 0.0, 1.8)
    path = write_wrdata(tmp_path / "wake.dat", ["time", "v(out)", "v(ready)", "v(preset)", "v(en)"],
                        [time, out, ready, preset, en])
    arguments = ["--out", "out", "--ready", "ready", "--preset", "preset", "--level", "0.9",
                 "--tol", "0.002", "--settle-after", "10e-3"]
    found = figures(run_cli("wake", path, *arguments, "--en-time", "10e-6", "--en", "en",
                            "--label", "en"))
    assert found["wake_en_us"] == pytest.approx(200 + 1e3 * np.log(1.5), abs=0.5)
    assert_cli_fails(run_cli("wake", path, *arguments, "--en-time", "1e-3", "--en", "en"),
                     "never rises")


# wake under ripple

def ripple_record(error, ripple_hz=10e3, tau=2e-3, release=250e-6, ready=400e-6, stop=16e-3,
                  held=0.897, settled=0.9, seed=3):
    """OUT held until release, then ripple on a mean that starts off by error and decays."""
    steps = np.random.default_rng(seed).uniform(0.2e-6, 1.2e-6, int(stop / 0.2e-6))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    after = time > release
    mean = settled + error * np.exp(-(time - release) / tau)
    ripple = 0.02 * np.cos(2 * np.pi * ripple_hz * (time - release))
    out = np.where(after, mean + ripple, held)
    preset = np.where(after, 0.0, 1.8)
    high = np.where(time < ready, 0.0, 1.8)
    return time, out, high, preset


def expected_ripple_error_mv(error, ripple_hz=10e3, tau=2e-3, release=250e-6, moment=400e-6):
    period = 1 / ripple_hz
    return 1e3 * error * np.exp(-(moment - release) / tau) * tau / period * (1 - np.exp(-period / tau))


@pytest.mark.parametrize("error, ripple_hz", [(0.008, 10e3), (-0.004, 10e3), (0.006, 1e3)])
def test_ripple_mean_at_ready(error, ripple_hz):
    time, out, ready, preset = ripple_record(error, ripple_hz)
    result = measure.ripple_wake(time, out, ready, preset, 50e-6, 0.9, ripple_hz, 14e-3)
    assert result.settled_v == pytest.approx(0.9, abs=1e-5)
    assert result.ready_error_mv == pytest.approx(expected_ripple_error_mv(error, ripple_hz), abs=0.02)
    assert result.late_error_mv == pytest.approx(
        expected_ripple_error_mv(error, ripple_hz, moment=2.4e-3), abs=0.02)


def test_ripple_failures():
    time, out, ready, preset = ripple_record(0.008)
    with pytest.raises(MeasureError, match="READY never rises"):
        measure.ripple_wake(time, out, np.zeros_like(time), preset, 50e-6, 0.9, 10e3, 14e-3)
    with pytest.raises(MeasureError, match="settled value needs"):
        measure.ripple_wake(time, out, ready, preset, 50e-6, 0.9, 10e3, 16e-3)
    with pytest.raises(MeasureError, match="frequency"):
        measure.ripple_wake(time, out, ready, preset, 50e-6, 0.9, 0.0, 14e-3)
    short = time < 3e-3
    with pytest.raises(MeasureError, match="too short"):
        measure.ripple_wake(time[short], out[short], ready[short], preset[short], 50e-6, 0.9,
                            1e3, 2e-3)


def test_cli_ripple(tmp_path):
    time, out, ready, preset = ripple_record(-0.004)
    path = write_wrdata(tmp_path / "ripple.dat", ["time", "v(out)", "ready", "preset"],
                        [time, out, ready, preset])
    arguments = ["--out", "out", "--ready", "ready", "--preset", "preset", "--en-time", "50e-6",
                 "--level", "0.9", "--ripple-hz", "10e3", "--settle-after", "14e-3"]
    found = figures(run_cli("ripple", path, *arguments, "--label", "10k"))
    assert found["ripple_10k_error_mv"] == pytest.approx(expected_ripple_error_mv(-0.004), abs=0.02)
    assert set(found) == {"ripple_10k_error_mv", "ripple_10k_late_error_mv", "ripple_10k_settled_v"}
    assert_cli_fails(run_cli("ripple", path, *arguments, "--label", "10 k"), "label")
    assert_cli_fails(run_cli("ripple", path, *arguments), "--label")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(path.read_text().replace("e-0", "x-0", 1))
    assert_cli_fails(run_cli("ripple", garbled, *arguments, "--label", "10k"))


# output enable

def enable_record(fg_step, gap_peak, enable=120e-6, stop=300e-6):
    time = np.linspace(0, stop, 3001)
    out_en = np.where(time < enable, 0.0, 1.8)
    gap = np.where((time > 60e-6) & (time < enable), gap_peak, 0.001)
    fg_error = np.where((time > enable) & (time < enable + 0.5e-6), fg_step, 0.0002)
    return time, out_en, gap, fg_error


@pytest.mark.parametrize("fg_step", [0.03, -0.03])
def test_enable_figures(fg_step):
    time, out_en, gap, fg_error = enable_record(fg_step, 0.43)
    found = measure.enable_figures(time, out_en, gap, fg_error, 41e-6, 0.9, 1e-6)
    assert found["iabp_gap_mv"] == pytest.approx(430, abs=1e-6)
    assert found["fg_enable_error_mv"] == pytest.approx(1e3 * fg_step, abs=1e-6)
    assert found["enable_us"] == pytest.approx(79, abs=0.2)


@pytest.mark.parametrize("first, second", [(0.02, -0.05), (-0.05, 0.02)])
def test_enable_takes_the_larger_error_in_either_order(first, second):
    time, out_en, gap, fg_error = enable_record(0.0, 0.001)
    fg_error = np.where((time > 120e-6) & (time < 120.3e-6), first, fg_error)
    fg_error = np.where((time > 120.5e-6) & (time < 120.8e-6), second, fg_error)
    found = measure.enable_figures(time, out_en, gap, fg_error, 41e-6, 0.9, 1e-6)
    assert found["fg_enable_error_mv"] == pytest.approx(-50, abs=1e-6)


def test_enable_failures(tmp_path):
    time, out_en, gap, fg_error = enable_record(0.01, 0.2)
    with pytest.raises(MeasureError, match="never rises"):
        measure.enable_figures(time, np.zeros_like(time), gap, fg_error, 41e-6, 0.9, 1e-6)
    with pytest.raises(MeasureError, match="ends inside"):
        measure.enable_figures(time, out_en, gap, fg_error, 41e-6, 0.9, 200e-6)
    path = write_wrdata(tmp_path / "enable.dat", ["time", "out_en", "gap", "fg"],
                        [time, out_en, gap, fg_error])
    arguments = ["--out-en", "out_en", "--vdd-gap", "gap", "--en-time", "41e-6", "--level", "0.9"]
    found = figures(run_cli("enable", path, *arguments, "--fg-error", "fg"))
    assert found["iabp_gap_mv"] == pytest.approx(200, abs=1e-6)
    assert_cli_fails(run_cli("enable", path, *arguments, "--fg-error", "nothing"), "no vector nothing")
    assert_cli_fails(run_cli("enable", path, *arguments), "--fg-error")
