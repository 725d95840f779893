import math
from dataclasses import replace

import numpy as np
import pytest

from punlow import characterise, model
from punlow.measure import MeasureError, band_edges, gain_db

SHORT = 1e3


def parameters(**changes):
    values = dict(
        temperature_c=27.0, vdd=1.8, c1=4e-12, c2=0.4e-12, c_fg=0.6e-12,
        gm1=-2e-6, go1=10e-9, c_x=0.4e-12, gm2=-25e-6, go2=0.3e-6, c_out=0.7e-12,
        cc=1.5e-12, rz=350e3, input_pole_hz=300e3, output_pole_hz=1.3e6,
        pairs={code: model.Pair(3e-12 * scale, 3e-12 * scale, 1.05)
               for code, scale in zip(model.CODES, (1, 2, 4, 8))},
        leakage_a=1e-15, noise_white_v2=4e-14, noise_corner_hz=500.0, pair_noise_a2=1e-29,
        out_low_v=0.01, out_high_v=1.79)
    values.update(changes)
    return model.Parameters(**values)


def test_midband_gain_is_the_capacitor_ratio():
    p = parameters()
    gain = model.transfer(p, np.array([1e3]))[0]
    assert gain.real < 0
    assert abs(gain) == pytest.approx(10, rel=0.01)


def test_upper_edge_is_feedback_factor_times_gain_bandwidth():
    # single pole: beta GBW with beta = C2 / (C1 + C2 + C_FG)
    p = parameters(gm2=-1e-2, c_out=0.0, c_x=0.0, rz=0.0, input_pole_hz=math.inf,
                   output_pole_hz=math.inf, go2=1e-7)
    frequency = np.geomspace(1, 1e7, 3001)
    edges = band_edges(frequency, gain_db(model.transfer(p, frequency)))
    beta = p.c2 / (p.c1 + p.c2 + p.c_fg)
    expected = beta * abs(p.gm1) / (2 * math.pi * p.cc)
    assert edges.upper_edge_hz == pytest.approx(expected, rel=0.03)
    # the same parameters with twice the Miller capacitance halve it
    doubled = band_edges(frequency, gain_db(model.transfer(
        parameters(**{**p.__dict__, "cc": 2 * p.cc}), frequency)))
    assert doubled.upper_edge_hz == pytest.approx(expected / 2, rel=0.03)


def test_lower_edge_follows_pair_conductance():
    p = parameters()
    frequency = np.geomspace(0.01, 1e6, 3001)
    for code in ("00", "11"):
        edges = band_edges(frequency, gain_db(model.transfer(p, frequency, code)))
        estimate = model.lower_edge_estimate(p, code)
        assert edges.lower_edge_hz == pytest.approx(estimate, rel=0.1)
    assert model.lower_edge_estimate(p, "11") == pytest.approx(8 * model.lower_edge_estimate(p, "00"))


def test_pair_law_polarity_and_saturation():
    pair = model.Pair(positive_a=4e-12, negative_a=1e-12, slope_factor=1.0)
    u_t = model.thermal_voltage(27)
    current = pair.current(np.array([0.5, -0.5, 0.0, 2 * u_t]), u_t)
    assert current[0] == pytest.approx(4e-12, rel=1e-6, abs=0)
    assert current[1] == pytest.approx(-1e-12, rel=1e-6, abs=0)
    assert current[2] == 0
    assert current[3] == pytest.approx(4e-12 * math.tanh(1.0), rel=1e-9, abs=0)
    # saturation moves with FG - VREF along its table, held beyond its ends
    shifted = model.Pair(4e-12, 1e-12, 1.0, (-0.01, 0.0, 0.01), (2e-12, 4e-12, 8e-12),
                         (1e-12, 1e-12, 3e-12))
    positive, negative = shifted.saturation(np.array([0.005, 0.01, 0.5, -0.5]))
    assert positive == pytest.approx([4e-12 * math.sqrt(2), 8e-12, 8e-12, 2e-12], rel=1e-9, abs=0)
    assert negative == pytest.approx([math.sqrt(3) * 1e-12, 3e-12, 3e-12, 1e-12], rel=1e-9, abs=0)


def measured(p, frequency):
    """What the amplifier decks record, from the model's own network with shorts."""
    s = 2j * math.pi * frequency
    matrix, drive = model._network(p, s, p.pair().conductance(p.u_t))

    def solve(shorts, current=None, v_in=0.0, v_ref=0.0):
        m = matrix.copy()
        for node in shorts:
            m[..., node, node] += SHORT
        rhs = drive * v_in
        rhs[..., 1] += model.first_stage(p, s) * v_ref
        if current is not None:
            rhs[..., current] += 1.0
        return np.linalg.solve(m, rhs[..., None])[..., 0]

    data = {}
    v = solve([1], v_ref=1.0)
    data["input_stage"] = {"input_transconductance": SHORT * v[:, 1] / (1 - v[:, 0])}
    v = solve([2], current=1)
    data["node_x"] = {"x_admittance": 1 / v[:, 1], "out_short_current": SHORT * v[:, 2] / v[:, 1]}
    v = solve([1], current=2)
    data["node_out"] = {"out_admittance": 1 / v[:, 2], "fg_out": v[:, 0] / v[:, 2],
                        "x_short_current": SHORT * v[:, 1] / v[:, 2]}
    v = solve([1, 2], current=0)
    data["node_fg"] = {"fg_admittance": 1 / v[:, 0]}
    v = solve([1, 2], v_in=1.0)
    data["fg_in"] = {"fg_ratio_in": v[:, 0]}
    return data


def write_complex(path, vectors, frequency):
    names = ["frequency"]
    columns = [frequency]
    for name, values in vectors.items():
        names += [name, name]
        columns += [values.real, values.imag]
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def garble(path, line):
    """One number of a written run turned into text."""
    lines = path.read_text().splitlines()
    lines[line] = lines[line].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def write_amplifier_runs(directory, p):
    frequency = np.geomspace(0.1, 10e6, 321)
    for name, vectors in measured(p, frequency).items():
        write_complex(directory / f"{name}.dat", vectors, frequency)


def test_amplifier_fit_recovers_known_parameters(tmp_path):
    p = parameters()
    write_amplifier_runs(tmp_path, p)
    fitted = characterise.fit_amplifier(tmp_path)
    for name, tolerance in (("gm1", 0.01), ("gm2", 0.01), ("cc", 0.02), ("rz", 0.05),
                            ("go1", 0.05), ("c1", 0.01), ("c2", 0.01), ("c_fg", 0.02),
                            ("input_pole_hz", 0.05), ("output_pole_hz", 0.1)):
        assert fitted[name] == pytest.approx(getattr(p, name), rel=tolerance, abs=0), name
    assert fitted["gm1"] < 0 and fitted["gm2"] < 0


def test_amplifier_fit_tells_the_capacitors_apart(tmp_path):
    # C1 and C2 swapped in size must come back swapped
    p = parameters(c1=0.4e-12, c2=4e-12)
    write_amplifier_runs(tmp_path, p)
    fitted = characterise.fit_amplifier(tmp_path)
    assert fitted["c1"] == pytest.approx(0.4e-12, rel=0.01, abs=0)
    assert fitted["c2"] == pytest.approx(4e-12, rel=0.01, abs=0)


def test_amplifier_fit_fails_on_a_missing_run(tmp_path):
    write_amplifier_runs(tmp_path, parameters())
    (tmp_path / "node_fg.dat").unlink()
    with pytest.raises(MeasureError):
        characterise.fit_amplifier(tmp_path)


def test_amplifier_fit_fails_on_a_garbled_run(tmp_path):
    write_amplifier_runs(tmp_path, parameters())
    garble(tmp_path / "node_x.dat", 5)
    with pytest.raises(MeasureError):
        characterise.fit_amplifier(tmp_path)


def write_pair_runs(directory, pair, u_t, vdd=1.8, leakage=0.0, code="01"):
    def write(name, sweep, fg, offset):
        current = pair.current(sweep - fg, u_t, offset) + leakage
        with open(directory / name, "w") as handle:
            handle.write(" v-sweep into_fg\n")
            for x, y in zip(sweep, current):
                handle.write(f" {x:.10e} {y:.10e}\n")

    for offset_mv in characterise.OFFSETS_MV:
        fg = vdd / 2 + 1e-3 * offset_mv
        write(f"pair_{code}_{offset_mv}mv.dat", np.array([0.15, vdd - 0.15]), fg, 1e-3 * offset_mv)
    curve = vdd / 2 + np.arange(-0.06, 0.06 + 1e-9, 2.5e-3)
    write(f"pair_{code}_curve.dat", curve, vdd / 2, 0.0)


def known_pair(positive, negative):
    offsets = tuple(1e-3 * offset for offset in characterise.OFFSETS_MV)
    return model.Pair(positive, negative, 1.1, offsets,
                      tuple(positive * math.exp(3.0 * x) for x in offsets),
                      tuple(negative * math.exp(-20.0 * x) for x in offsets))


@pytest.mark.parametrize("positive, negative", [(6e-12, 3e-12), (3e-12, 6e-12)])
def test_pair_fit_recovers_unequal_sides(tmp_path, positive, negative):
    u_t = model.thermal_voltage(27)
    pair = known_pair(positive, negative)
    write_pair_runs(tmp_path, pair, u_t, leakage=2e-15)
    fitted, leakage = characterise.fit_pair(tmp_path, u_t, "01")
    assert fitted.positive_a == pytest.approx(positive, rel=1e-3, abs=0)
    assert fitted.negative_a == pytest.approx(negative, rel=1e-3, abs=0)
    assert fitted.slope_factor == pytest.approx(1.1, rel=0.05)
    assert fitted.positive_table_a == pytest.approx(pair.positive_table_a, rel=1e-3, abs=0)
    assert fitted.negative_table_a == pytest.approx(pair.negative_table_a, rel=1e-3, abs=0)
    assert fitted.offsets_v == pytest.approx(pair.offsets_v, rel=1e-9, abs=0)
    assert leakage == pytest.approx(2e-15, rel=0.05, abs=0)


def test_pair_fit_refuses_a_reversed_pair(tmp_path):
    u_t = model.thermal_voltage(27)
    write_pair_runs(tmp_path, model.Pair(-3e-12, -3e-12, 1.0), u_t)
    with pytest.raises(MeasureError):
        characterise.fit_pair(tmp_path, u_t, "01")


def test_pair_fit_fails_on_a_missing_offset(tmp_path):
    u_t = model.thermal_voltage(27)
    write_pair_runs(tmp_path, known_pair(3e-12, 3e-12), u_t)
    (tmp_path / "pair_01_10mv.dat").unlink()
    with pytest.raises(MeasureError):
        characterise.fit_pair(tmp_path, u_t, "01")
    write_pair_runs(tmp_path, known_pair(3e-12, 3e-12), u_t)
    (tmp_path / "pair_01_curve.dat").unlink()
    with pytest.raises(MeasureError):
        characterise.fit_pair(tmp_path, u_t, "01")


def test_pole_of_a_known_lag():
    frequency = np.geomspace(100, 10e3, 21)
    for gm in (-2e-6, 2e-6):
        response = gm / (1 + 1j * frequency / 300e3)
        assert characterise._pole(frequency, response) == pytest.approx(300e3, rel=1e-6)


def test_noise_fit_recovers_white_and_corner(tmp_path):
    frequency = np.geomspace(1, 1e6, 61)
    gm1 = -2e-6
    voltage = 4e-14 * (1 + 500 / frequency)
    with open(tmp_path / "noise_x.dat", "w") as handle:
        handle.write(" frequency onoise_spectrum\n")
        for f, density in zip(frequency, np.sqrt(voltage) * abs(gm1)):
            handle.write(f" {f:.10e} {density:.10e}\n")
    with open(tmp_path / "noise_fg.dat", "w") as handle:
        handle.write(" frequency onoise_spectrum\n")
        for f in frequency:
            handle.write(f" {f:.10e} {math.sqrt(1e-29):.10e}\n")
    white, corner, pair_noise = characterise.fit_noise(tmp_path, gm1)
    assert white == pytest.approx(4e-14, rel=1e-3, abs=0)
    assert corner == pytest.approx(500, rel=1e-3)
    assert pair_noise == pytest.approx(1e-29, rel=1e-6, abs=0)


@pytest.mark.parametrize("model_value, transistor_value, expected",
                         [(20e3, 10e3, 100.0), (5e3, 10e3, 50.0), (11e3, 10e3, 10.0)])
def test_relative_error_is_a_magnitude(model_value, transistor_value, expected):
    assert characterise.relative_error_pct(model_value, transistor_value) == pytest.approx(expected)


def test_relative_error_refuses_nonsense():
    with pytest.raises(MeasureError):
        characterise.relative_error_pct(float("nan"), 10e3)
    with pytest.raises(MeasureError):
        characterise.relative_error_pct(10e3, 0.0)


def test_parameters_round_trip():
    p = parameters(r_first=130e3, c_first=12e-12, r_second=170e3, c_second=5e-12)
    assert model.Parameters.from_dict(p.as_dict()) == p


def test_noise_rises_with_the_amplifier_density():
    quiet = model.input_noise_rms(parameters())
    loud = model.input_noise_rms(parameters(noise_white_v2=16e-14))
    assert loud / quiet == pytest.approx(2, rel=0.1)


FILTER = dict(r_first=130e3, c_first=12e-12, r_second=170e3, c_second=5e-12)


def write_filter_run(path, r_first, c_first, r_second, c_second):
    """INF's admittances of a two-section ladder with IN at AC ground, as filter.inc writes."""
    frequency = np.geomspace(10, 10e6, 121)
    s = 2j * math.pi * frequency
    middle = 1 / r_first + 1 / r_second + s * c_first
    transfer = -1 / (r_first * r_second * middle)
    output = 1 / r_second + s * c_second - 1 / (r_second ** 2 * middle)
    write_complex(path, {"output_admittance": output, "transfer_admittance": transfer}, frequency)


@pytest.mark.parametrize("sections", [FILTER, dict(r_first=170e3, c_first=5e-12,
                                                   r_second=130e3, c_second=12e-12)])
def test_filter_fit_recovers_each_section(tmp_path, sections):
    write_filter_run(tmp_path / "filter.dat", **sections)
    fitted = characterise.fit_filter(tmp_path)
    for name, value in sections.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4, abs=0), name


def test_filter_fit_fails_on_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(MeasureError):
        characterise.fit_filter(tmp_path)
    write_filter_run(tmp_path / "filter.dat", **FILTER)
    garble(tmp_path / "filter.dat", 40)
    with pytest.raises(MeasureError):
        characterise.fit_filter(tmp_path)


def test_filter_fit_refuses_a_run_that_is_no_ladder(tmp_path):
    # a lone capacitor at INF passes no current to IN
    frequency = np.geomspace(10, 10e6, 121)
    output = 2j * math.pi * frequency * 5e-12
    write_complex(tmp_path / "filter.dat", {"output_admittance": output,
                                            "transfer_admittance": 1e-18 + 0 * output}, frequency)
    with pytest.raises(MeasureError):
        characterise.fit_filter(tmp_path)


def test_filter_at_zero_leaves_in_on_c1():
    p = parameters()
    frequency = np.geomspace(1, 1e6, 61)
    ratio, source = model.input_filter(p, 2j * math.pi * frequency)
    assert np.all(ratio == 1) and np.all(source == 0)
    assert model.transfer(model.without_filter(parameters(**FILTER)), frequency) == \
        pytest.approx(model.transfer(p, frequency))


def test_filter_shapes_the_band_as_an_rc_ladder_loaded_by_c1():
    # with a fast amplifier FG stays still, so the filter sees C1 as a capacitor to ground
    fast = dict(gm1=-2e-3, gm2=-1e-1, input_pole_hz=math.inf, output_pole_hz=math.inf)
    plain, filtered = parameters(**fast), parameters(**fast, **FILTER)
    frequency = np.array([1e3, 10e3, 30e3, 100e3])
    s = 2j * math.pi * frequency
    middle = 1 + s * FILTER["r_first"] * FILTER["c_first"]
    load = FILTER["c_second"] + plain.c1
    ladder = 1 / (middle * (1 + s * load * (FILTER["r_second"] + FILTER["r_first"] / middle)))
    ratio = model.transfer(filtered, frequency) / model.transfer(plain, frequency)
    assert ratio == pytest.approx(ladder, rel=0.01)


def test_filter_adds_its_resistors_thermal_noise():
    quiet = parameters(noise_white_v2=0.0, noise_corner_hz=0.0, pair_noise_a2=0.0, **FILTER)
    thermal = 4 * model.BOLTZMANN * (quiet.temperature_c + model.KELVIN)
    low = model.input_noise_density(quiet, np.array([10.0]))[0]
    assert low ** 2 == pytest.approx(thermal * (FILTER["r_first"] + FILTER["r_second"]),
                                     rel=1e-3, abs=0)
    # R2's noise, a source in series with R2, against IN's own path: the ladder's two nodes
    # solved with IN at ground for the one and driven for the other, the output open
    for sections in (FILTER, dict(FILTER, r_first=FILTER["r_second"], r_second=FILTER["r_first"])):
        p = replace(quiet, **sections)
        for frequency in (1e3, 100e3, 1e6):
            r1, r2 = sections["r_first"], sections["r_second"]
            s = 2j * math.pi * frequency
            nodes = np.array([[1 / r1 + s * sections["c_first"] + 1 / r2, -1 / r2],
                              [-1 / r2, 1 / r2 + s * sections["c_second"]]])
            from_in = np.linalg.solve(nodes, [1 / r1, 0])[1]
            from_r2 = np.linalg.solve(nodes, [-1 / r2, 1 / r2])[1]
            expected = thermal * (r1 + r2 * abs(from_r2 / from_in) ** 2)
            assert model.filter_noise_density(p, np.array([frequency]))[0] == \
                pytest.approx(expected, rel=1e-9, abs=0)


def test_filtered_input_lags_a_ramp_by_the_elmore_delay():
    p = parameters(**FILTER)
    time = np.arange(0, 200e-6, 0.5e-6)
    slope = 1e3
    plate = model.filtered_input(p, time, 0.5 + slope * time)
    load = FILTER["c_second"] + p.c1
    delay = FILTER["r_first"] * (FILTER["c_first"] + load) + FILTER["r_second"] * load
    assert (0.5 + slope * time[-1] - plate[-1]) / slope == pytest.approx(delay, rel=1e-3)
    assert plate[0] == pytest.approx(0.5)
    with pytest.raises(ValueError):
        model.filtered_input(parameters(r_first=1e5), time, 0.5 + 0 * time)
