import argparse
import re
import sys
import warnings
from typing import NamedTuple

import numpy as np

REFERENCE_HZ = 1e3
EDGE_DROP_DB = 3.0
RESAMPLE_PER_CYCLE = 512
SAMPLES_PER_HARMONIC = 4


class MeasureError(Exception):
    pass


class BandEdges(NamedTuple):
    gain_1k_db: float
    upper_edge_hz: float
    lower_edge_hz: float


class Distortion(NamedTuple):
    thd_pct: float
    mean_v: float


class Wake(NamedTuple):
    wake_us: float
    ready_us: float
    release_us: float
    out_held_v: float
    out_settled_v: float
    held_error_mv: float
    release_error_mv: float
    ready_error_mv: float
    late_error_mv: float
    release_step_mv: float
    out_peak_before_release_v: float


class RippleWake(NamedTuple):
    ready_error_mv: float
    late_error_mv: float
    settled_v: float


class Record:
    """Columns of one ngspice wrdata file, keyed by vector name."""

    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def vector(self, name):
        found = self.vectors.get(name)
        if found is None:
            lowered = {key.lower(): key for key in self.vectors}
            for candidate in (name.lower(), f"v({name.lower()})"):
                if candidate in lowered:
                    found = self.vectors[lowered[candidate]]
                    break
        if found is None:
            names = ", ".join(self.vectors) or "none"
            raise MeasureError(f"{self.path}: no vector {name} (vectors: {names})")

        bad = np.count_nonzero(~np.isfinite(found))
        if bad:
            raise MeasureError(f"{self.path}: vector {name} holds NaN or infinity at {bad} points")
        return found


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _column_groups(path, names):
    # a complex vector is written as two columns under the same name
    groups = []
    column = 0
    while column < len(names):
        width = 1
        while column + width < len(names) and names[column + width] == names[column]:
            width += 1
        if width > 2:
            raise MeasureError(f"{path}: {width} adjacent columns named {names[column]}")
        groups.append((names[column], column, width))
        column += width
    return groups


def read_wrdata(path):
    """Read a file written by wrdata with wr_vecnames set."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    numbered = [(index, line.split()) for index, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: file is empty")

    names = numbered[0][1]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of vector names (set wr_vecnames)")

    rows = []
    for index, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{index}: {len(fields)} columns where the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{index}: unreadable number in line") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")
    data = np.array(rows)

    groups = _column_groups(path, names)
    scale_name, _, _ = groups[0]
    scale = data[:, 0]
    if not np.all(np.isfinite(scale)):
        raise MeasureError(f"{path}: scale {scale_name} holds NaN or infinity")

    vectors = {}
    for name, column, width in groups[1:]:
        values = data[:, column]
        if width == 2:
            values = values + 1j * data[:, column + 1]

        # without wr_singlescale the scale is repeated before every vector
        if name == scale_name:
            if not np.allclose(values.real, scale, rtol=1e-9, atol=0):
                raise MeasureError(f"{path}: repeated scale {name} differs from the first")
            continue
        if name in vectors:
            raise MeasureError(f"{path}: vector {name} appears twice")
        vectors[name] = values

    return Record(path, scale_name, scale, vectors)


def _as_series(scale, values, what, minimum):
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values)
    if scale.ndim != 1 or scale.shape != values.shape:
        raise MeasureError(f"{what}: scale and values differ in shape")
    if len(scale) < minimum:
        raise MeasureError(f"{what}: {len(scale)} points, need at least {minimum}")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: data holds NaN or infinity")
    return scale, values


def _real_series(time, values, what, minimum):
    time, values = _as_series(time, values, what, minimum)
    if np.iscomplexobj(values):
        if np.any(values.imag != 0):
            raise MeasureError(f"{what}: signal is complex")
        values = values.real
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{what}: time runs backwards")
    return time, values.astype(float)


def gain_db(response):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(response))


def _edge(log_reference, reference_db, log_frequency, gain, level):
    previous_x, previous_y = log_reference, reference_db
    for x, y in zip(log_frequency, gain):
        if y <= level:
            log_edge = previous_x + (level - previous_y) * (x - previous_x) / (y - previous_y)
            return 10 ** log_edge
        previous_x, previous_y = x, y
    return None


def band_edges(frequency, gain, reference_hz=REFERENCE_HZ, drop_db=EDGE_DROP_DB):
    """Gain at the reference and the nearest -3 dB edges either side, gain in dB."""
    frequency, gain = _as_series(frequency, gain, "ac", 3)
    if np.iscomplexobj(gain):
        raise MeasureError("ac: gain is complex, convert it to dB with gain_db")
    gain = gain.astype(float)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("ac: frequency must be positive and rising")
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise MeasureError(
            f"ac: sweep {frequency[0]:g} to {frequency[-1]:g} Hz misses {reference_hz:g} Hz")

    log_frequency = np.log10(frequency)
    log_reference = np.log10(reference_hz)
    reference_db = float(np.interp(log_reference, log_frequency, gain))
    level = reference_db - drop_db

    above = frequency > reference_hz
    upper = _edge(log_reference, reference_db, log_frequency[above], gain[above], level)
    if upper is None:
        raise MeasureError(
            f"ac: upper edge not found, gain stays above {level:.2f} dB "
            f"up to {frequency[-1]:g} Hz")

    below = frequency < reference_hz
    lower = _edge(
        log_reference, reference_db, log_frequency[below][::-1], gain[below][::-1], level)
    if lower is None:
        raise MeasureError(
            f"ac: lower edge not found, gain stays above {level:.2f} dB "
            f"down to {frequency[0]:g} Hz")

    return BandEdges(reference_db, float(upper), float(lower))


def final_value(time, value, from_time):
    """Time-weighted mean of the record from from_time to its end."""
    time, value = _real_series(time, value, "settle", 2)
    if not time[0] <= from_time < time[-1]:
        raise MeasureError(
            f"settle: final window from {from_time:g} s is outside the record "
            f"({time[0]:g} to {time[-1]:g} s)")

    later = time > from_time
    if np.count_nonzero(later) < 2:
        raise MeasureError(f"settle: fewer than 2 points after {from_time:g} s for the final value")
    window_time = np.concatenate(([from_time], time[later]))
    window_value = np.concatenate(([np.interp(from_time, time, value)], value[later]))
    area = np.sum(np.diff(window_time) * (window_value[1:] + window_value[:-1]) / 2)
    return float(area / (window_time[-1] - window_time[0]))


def settling_time(time, value, start, tolerance, final):
    """Seconds from start until value enters final +/- tolerance for the rest of the record."""
    time, value = _real_series(time, value, "settle", 2)
    if not tolerance > 0:
        raise MeasureError(f"settle: tolerance {tolerance:g} must be positive")
    if not np.isfinite(final):
        raise MeasureError("settle: final value is not finite")
    if not time[0] <= start < time[-1]:
        raise MeasureError(
            f"settle: start {start:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")

    error = value - final
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError(
            f"settle: never settles, the last point is {error[-1]:+.3g} from {final:.6g} "
            f"with a tolerance of {tolerance:g}")

    # the band is entered through the edge on the side of the last outlier
    bound = final + np.copysign(tolerance, error[last])
    step = time[last + 1] - time[last]
    entry = time[last] + step * (bound - value[last]) / (value[last + 1] - value[last])
    return max(float(entry - start), 0.0)


def _last_cycles(time, value, fundamental_hz, cycles, needed, what):
    """The last whole cycles of a record, resampled on a uniform grid."""
    # scipy is imported here because it doubles the start-up time of the other commands
    from scipy.interpolate import CubicSpline

    if not fundamental_hz > 0:
        raise MeasureError(f"{what}: fundamental {fundamental_hz:g} Hz must be positive")
    if cycles < 1:
        raise MeasureError(f"{what}: {cycles} cycles asked, need at least 1")

    span = cycles / fundamental_hz
    end = time[-1]
    begin = end - span
    if begin < time[0]:
        raise MeasureError(
            f"{what}: record of {end - time[0]:.4g} s is shorter than {cycles} cycles "
            f"of {fundamental_hz:g} Hz")

    available = np.count_nonzero(time >= begin)
    if available < needed:
        raise MeasureError(
            f"{what}: {available} points in the last {cycles} cycles, need at least {needed}")

    # the spline needs strictly rising time, so a repeated time point keeps its last value
    first = max(int(np.searchsorted(time, begin, side="right")) - 1, 0)
    window_time = time[first:]
    window_value = value[first:]
    keep = np.append(np.diff(window_time) > 0, True)

    points = cycles * RESAMPLE_PER_CYCLE
    grid = begin + np.arange(points) * (span / points)
    return CubicSpline(window_time[keep], window_value[keep])(grid)


def harmonic_distortion(time, value, fundamental_hz, cycles, harmonics=10):
    """THD in percent and mean over the last whole cycles of a tone."""
    time, value = _real_series(time, value, "thd", 2)
    if harmonics < 2:
        raise MeasureError(f"thd: harmonics up to {harmonics} asked, need at least 2")
    if 2 * harmonics >= RESAMPLE_PER_CYCLE:
        raise MeasureError(f"thd: {harmonics} harmonics need a finer resampling grid")

    needed = max(cycles, 1) * SAMPLES_PER_HARMONIC * harmonics
    uniform = _last_cycles(time, value, fundamental_hz, cycles, needed, "thd")

    spectrum = np.fft.rfft(uniform) / len(uniform)
    fundamental = np.abs(spectrum[cycles])
    if not fundamental > 0:
        raise MeasureError(f"thd: no tone at {fundamental_hz:g} Hz")
    harmonic_bins = cycles * np.arange(2, harmonics + 1)
    distortion = np.sqrt(np.sum(np.abs(spectrum[harmonic_bins]) ** 2))
    return Distortion(float(100 * distortion / fundamental), float(spectrum[0].real))


def tone_gain(time, source, response, fundamental_hz, cycles):
    """Gain in dB from source to response at the fundamental, over the last whole cycles."""
    time, source = _real_series(time, source, "tone", 2)
    _, response = _real_series(time, response, "tone", 2)
    needed = max(cycles, 1) * SAMPLES_PER_HARMONIC * 4
    amplitudes = []
    for signal, name in ((source, "input"), (response, "output")):
        uniform = _last_cycles(time, signal, fundamental_hz, cycles, needed, "tone")
        amplitude = np.abs(np.fft.rfft(uniform)[cycles])
        if not amplitude > 0:
            raise MeasureError(f"tone: no {name} tone at {fundamental_hz:g} Hz")
        amplitudes.append(amplitude)
    return float(20 * np.log10(amplitudes[1] / amplitudes[0]))


def crossing(time, value, level, after, rising):
    """First time after a given time at which value crosses level in the given direction."""
    time, value = _real_series(time, value, "crossing", 2)
    later = np.flatnonzero(time >= after)
    if len(later) == 0:
        return None
    begin = max(later[0] - 1, 0)
    below = value[begin:] < level
    change = np.flatnonzero(below[:-1] & ~below[1:]) if rising else np.flatnonzero(~below[:-1] & below[1:])
    for index in change + begin:
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        moment = t0 + (t1 - t0) * (level - v0) / (v1 - v0)
        if moment >= after:
            return float(moment)
    return None


def window_mean(time, value, begin, end):
    """Time-weighted mean of value from begin to end."""
    time, value = _real_series(time, value, "mean", 2)
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(
            f"mean: window {begin:g} to {end:g} s is outside the record "
            f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time > begin) & (time < end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"mean: fewer than 2 points between {begin:g} and {end:g} s")
    window_time = np.concatenate(([begin], time[inside], [end]))
    window_value = np.concatenate(
        ([np.interp(begin, time, value)], value[inside], [np.interp(end, time, value)]))
    area = np.sum(np.diff(window_time) * (window_value[1:] + window_value[:-1]) / 2)
    return float(area / (end - begin))


def _wake_events(time, ready, preset, en_time, level, settle_after):
    release = crossing(time, preset, level, en_time, rising=False)
    if release is None:
        raise MeasureError(f"wake: the preset never falls below {level:g} V after {en_time:g} s")
    ready_time = crossing(time, ready, level, en_time, rising=True)
    if ready_time is None:
        raise MeasureError(f"wake: READY never rises above {level:g} V after {en_time:g} s")
    if not settle_after > 0:
        raise MeasureError(f"wake: settle_after {settle_after:g} s must be positive")
    if time[-1] < release + settle_after:
        raise MeasureError(
            f"wake: the record ends {(time[-1] - release) * 1e3:.3g} ms after release, "
            f"the settled value needs {settle_after * 1e3:g} ms")
    return release, ready_time


def wake_time(time, out, ready, preset, en_time, level, tolerance, settle_after,
              settle_span=1e-3, late=2e-3, step_window=(5e-6, 10e-6), step_before=1e-6):
    """Wake-up figures from EN rising: READY high and OUT within tolerance of its settled value."""
    time, out = _real_series(time, out, "wake", 2)
    release, ready_time = _wake_events(time, ready, preset, en_time, level, settle_after)
    if not 0 < settle_span <= settle_after:
        raise MeasureError(
            f"wake: settle_span {settle_span:g} s must be positive and within settle_after")
    if time[-1] < ready_time + late:
        raise MeasureError(
            f"wake: the record ends {(time[-1] - ready_time) * 1e3:.3g} ms after READY, "
            f"{late * 1e3:g} ms are needed")

    # the held value differs from the settled one by the leakage on FG, so the settled
    # value is OUT's mean at the end of a record several adaptation time constants long
    held = float(np.interp(release, time, out))
    settled = final_value(time, out, time[-1] - settle_span)
    settle = en_time + settling_time(time, out, en_time, tolerance, settled)

    def error_at(moment):
        return 1e3 * (float(np.interp(moment, time, out)) - settled)

    # the release step is OUT's mean a few microseconds on, so the switches' own edge is left out
    if release - step_before < time[0]:
        raise MeasureError("wake: the record starts too late to see OUT before the release")
    step = window_mean(time, out, release + step_window[0], release + step_window[1]) \
        - float(np.interp(release - step_before, time, out))

    before = (time >= en_time) & (time <= release)
    peak = max(float(np.max(out[before], initial=-np.inf)),
               float(np.interp(en_time, time, out)), held)

    return Wake(
        wake_us=1e6 * (max(settle, ready_time) - en_time),
        ready_us=1e6 * (ready_time - en_time),
        release_us=1e6 * (release - en_time),
        out_held_v=held,
        out_settled_v=settled,
        held_error_mv=1e3 * (held - settled),
        release_error_mv=max(
            (error_at(moment) for moment in np.linspace(release, ready_time, 50)), key=abs),
        ready_error_mv=error_at(ready_time),
        late_error_mv=error_at(ready_time + late),
        release_step_mv=1e3 * step,
        out_peak_before_release_v=peak)


def peak_above(time, value, reference, begin, end):
    """Highest value of value - reference from begin to end, in volts."""
    time, value = _real_series(time, value, "peak", 2)
    _, reference = _real_series(time, reference, "peak reference", 2)
    if not begin < end or begin < time[0] or end > time[-1]:
        raise MeasureError(f"peak: window {begin:g} to {end:g} s lies outside the record")
    difference = value - reference
    inside = (time > begin) & (time < end)
    edges = [float(np.interp(moment, time, difference)) for moment in (begin, end)]
    return max(edges + [float(np.max(difference[inside], initial=-np.inf))])


def ripple_wake(time, out, ready, preset, en_time, level, ripple_hz, settle_after,
                settle_span=1e-3, late=2e-3):
    """OUT's mean over one ripple period from READY, against its mean at the end of the record."""
    time, out = _real_series(time, out, "ripple", 2)
    if not ripple_hz > 0:
        raise MeasureError(f"ripple: frequency {ripple_hz:g} Hz must be positive")
    release, ready_time = _wake_events(time, ready, preset, en_time, level, settle_after)
    period = 1 / ripple_hz

    # the settled mean spans whole ripple periods, at least settle_span long
    periods = max(int(np.ceil(settle_span * ripple_hz - 1e-9)), 1)
    settled_begin = time[-1] - periods * period
    if settled_begin < ready_time + late + period:
        raise MeasureError(
            f"ripple: the record ends {(time[-1] - ready_time) * 1e3:.3g} ms after READY, "
            f"too short for {periods} ripple periods of settled mean")
    settled = window_mean(time, out, settled_begin, time[-1])

    def error_from(moment):
        return 1e3 * (window_mean(time, out, moment, moment + period) - settled)

    return RippleWake(
        ready_error_mv=error_from(ready_time),
        late_error_mv=error_from(ready_time + late),
        settled_v=settled)


def enable_figures(time, out_en, vdd_gap, fg_error, en_time, level, window):
    """IABP's largest distance below VDD from EN until out_en rises, and FG's largest
    error against VREF in the window after out_en rises, both in mV."""
    time, vdd_gap = _real_series(time, vdd_gap, "enable", 2)
    _, fg_error = _real_series(time, fg_error, "enable FG error", 2)
    if not window > 0:
        raise MeasureError(f"enable: window {window:g} s must be positive")
    enable = crossing(time, out_en, level, en_time, rising=True)
    if enable is None:
        raise MeasureError(f"enable: out_en never rises above {level:g} V after {en_time:g} s")
    if time[-1] < enable + window:
        raise MeasureError("enable: the record ends inside the window after out_en")

    def inside(begin, end, value):
        points = value[(time > begin) & (time < end)]
        edges = [float(np.interp(moment, time, value)) for moment in (begin, end)]
        return np.concatenate((edges, points))

    return {
        "iabp_gap_mv": 1e3 * float(np.max(inside(en_time, enable, vdd_gap))),
        "fg_enable_error_mv": 1e3 * max(inside(enable, enable + window, fg_error), key=abs),
        "enable_us": 1e6 * (enable - en_time),
    }


def _scale_check(record, expected):
    if record.scale_name.lower() != expected:
        raise MeasureError(
            f"{record.path}: scale is {record.scale_name}, expected {expected}")


def _run_ac(arguments):
    record = read_wrdata(arguments.file)
    _scale_check(record, "frequency")
    gain = record.vector(arguments.vector)

    # a complex vector is the response itself, a real one is already in dB
    if np.iscomplexobj(gain):
        gain = gain_db(gain)
    edges = band_edges(record.scale, gain)
    return edges._asdict()


def _run_settle(arguments):
    record = read_wrdata(arguments.file)
    _scale_check(record, "time")
    value = record.vector(arguments.vector)
    if arguments.final is not None:
        final = arguments.final
    else:
        final = final_value(record.scale, value, arguments.final_from)
    seconds = settling_time(record.scale, value, arguments.start, arguments.tol, final)
    return {"settle_us": seconds * 1e6}


def _run_thd(arguments):
    record = read_wrdata(arguments.file)
    _scale_check(record, "time")
    value = record.vector(arguments.vector)
    result = harmonic_distortion(
        record.scale, value, arguments.f0, arguments.cycles, arguments.harmonics)
    return result._asdict()


def _run_tone(arguments):
    record = read_wrdata(arguments.file)
    _scale_check(record, "time")
    source = record.vector(arguments.input)
    response = record.vector(arguments.output)
    gain = tone_gain(record.scale, source, response, arguments.f0, arguments.cycles)
    return {"tone_gain_db": gain}


def _run_enable(arguments):
    record = read_wrdata(arguments.file)
    _scale_check(record, "time")
    return enable_figures(
        record.scale, record.vector(arguments.out_en), record.vector(arguments.vdd_gap),
        record.vector(arguments.fg_error), arguments.en_time, arguments.level, arguments.window)


def _labelled(figures, label):
    """Puts a label before each figure's unit: wake_us becomes wake_LABEL_us."""
    if label is None:
        return figures
    if not re.fullmatch(r"\w+", label):
        raise MeasureError(f"label {label!r} must be a single word")
    return {f"{name.rsplit('_', 1)[0]}_{label}_{name.rsplit('_', 1)[1]}": value
            for name, value in figures.items()}


def _run_wake(arguments):
    record = read_wrdata(arguments.file)
    _scale_check(record, "time")
    out = record.vector(arguments.out)
    en_time = arguments.en_time
    if arguments.en is not None:
        # EN's own rise in the record, the first after --en-time
        en_time = crossing(record.scale, record.vector(arguments.en), arguments.level,
                           arguments.en_time, rising=True)
        if en_time is None:
            raise MeasureError(
                f"wake: {arguments.en} never rises above {arguments.level:g} after "
                f"{arguments.en_time:g} s")
    result = wake_time(
        record.scale, out, record.vector(arguments.ready),
        record.vector(arguments.preset), en_time, arguments.level, arguments.tol,
        arguments.settle_after, arguments.settle_span)
    figures = result._asdict()
    if arguments.vref is not None:
        ready_time = en_time + 1e-6 * result.ready_us
        figures["wake_peak_mv"] = 1e3 * peak_above(
            record.scale, out, record.vector(arguments.vref), en_time, ready_time)
    return _labelled(figures, arguments.label)


def _run_ripple(arguments):
    record = read_wrdata(arguments.file)
    _scale_check(record, "time")
    result = ripple_wake(
        record.scale, record.vector(arguments.out), record.vector(arguments.ready),
        record.vector(arguments.preset), arguments.en_time, arguments.level,
        arguments.ripple_hz, arguments.settle_after, arguments.settle_span)
    label = arguments.label
    if not re.fullmatch(r"\w+", label):
        raise MeasureError(f"ripple: label {label!r} must be a single word")
    return {
        f"ripple_{label}_error_mv": result.ready_error_mv,
        f"ripple_{label}_late_error_mv": result.late_error_mv,
        f"ripple_{label}_settled_v": result.settled_v,
    }


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def number(text):
    value = float(text)
    if not np.isfinite(value):
        raise ValueError(text)
    return value


def _wake_arguments(command):
    command.add_argument("file")
    command.add_argument("--out", required=True)
    command.add_argument("--ready", required=True)
    command.add_argument("--preset", required=True)
    command.add_argument("--en-time", type=number, required=True, help="seconds, EN rising")
    command.add_argument("--level", type=number, required=True, help="logic threshold in volts")
    command.add_argument("--settle-after", type=number, required=True,
                         help="seconds the record must run after release")
    command.add_argument("--settle-span", type=number, default=1e-3,
                         help="seconds at the end of the record averaged for the settled value")


def _parser():
    parser = _Parser(prog="punlow.measure")
    commands = parser.add_subparsers(dest="command", required=True)

    ac = commands.add_parser("ac", help="midband gain and -3 dB edges")
    ac.add_argument("file")
    ac.add_argument("--vector", required=True)
    ac.set_defaults(run=_run_ac)

    settle = commands.add_parser("settle", help="settling time into a band")
    settle.add_argument("file")
    settle.add_argument("--vector", required=True)
    settle.add_argument("--start", type=number, required=True, help="seconds")
    settle.add_argument("--tol", type=number, required=True, help="volts either side")
    final = settle.add_mutually_exclusive_group(required=True)
    final.add_argument("--final", type=number, help="settled value")
    final.add_argument("--final-from", type=number,
                       help="take the settled value as the mean from this time on")
    settle.set_defaults(run=_run_settle)

    thd = commands.add_parser("thd", help="harmonic distortion and mean of a tone")
    thd.add_argument("file")
    thd.add_argument("--vector", required=True)
    thd.add_argument("--f0", type=number, required=True, help="fundamental in Hz")
    thd.add_argument("--cycles", type=int, required=True)
    thd.add_argument("--harmonics", type=int, default=10)
    thd.set_defaults(run=_run_thd)

    tone = commands.add_parser("tone", help="gain at the fundamental of a tone")
    tone.add_argument("file")
    tone.add_argument("--input", required=True)
    tone.add_argument("--output", required=True)
    tone.add_argument("--f0", type=number, required=True, help="fundamental in Hz")
    tone.add_argument("--cycles", type=int, required=True)
    tone.set_defaults(run=_run_tone)

    wake = commands.add_parser("wake", help="wake-up time and OUT against its settled value")
    _wake_arguments(wake)
    wake.add_argument("--tol", type=number, required=True, help="volts either side")
    wake.add_argument("--vref", help="reference vector: adds OUT's peak above it from EN to READY")
    wake.add_argument("--label", help="names the figures, wake_LABEL_us and so on")
    wake.add_argument("--en", help="EN's vector: the wake runs from its first rise after --en-time")
    wake.set_defaults(run=_run_wake)

    ripple = commands.add_parser("ripple", help="OUT's mean per ripple period at READY")
    _wake_arguments(ripple)
    ripple.add_argument("--ripple-hz", type=number, required=True)
    ripple.add_argument("--label", required=True, help="names the figures, ripple_LABEL_...")
    ripple.set_defaults(run=_run_ripple)

    enable = commands.add_parser("enable", help="IABP before the output enable, FG just after it")
    enable.add_argument("file")
    enable.add_argument("--out-en", required=True)
    enable.add_argument("--vdd-gap", required=True, help="VDD minus IABP")
    enable.add_argument("--fg-error", required=True, help="FG minus VREF")
    enable.add_argument("--en-time", type=number, required=True, help="seconds, EN rising")
    enable.add_argument("--level", type=number, required=True, help="logic threshold in volts")
    enable.add_argument("--window", type=number, default=1e-6, help="seconds after out_en")
    enable.set_defaults(run=_run_enable)

    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    # warnings fail the run because signoff reads stdout and stderr as one log, where a
    # warning's echoed source line could pass for a figure
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            figures = arguments.run(arguments)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except (MeasureError, Warning) as error:
        message = " ".join(str(error).split())
        print(f"punlow.measure: {message}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
