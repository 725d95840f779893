import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from punlow import model
from punlow.measure import MeasureError, band_edges, gain_db, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SWEEP_STEP = 2.5e-3
CURVE_V = 0.06
SWEEP_MARGIN = 0.15
OFFSETS_MV = (-300, -100, -30, -10, 0, 10, 30, 100, 300)
CODE_LEVELS = {"00": (0, 0), "01": (1, 0), "10": (0, 1), "11": (1, 1)}

# frequency windows of the fits, away from the band edges and the second pole
LOW_HZ = (0.1, 2.0)
MID_HZ = (100.0, 10e3)
MILLER_HZ = (1e3, 100e3)
FILTER_HZ = (1e3, 100e3)
SMALL_SIGNAL_V = 0.02
NO_CURRENT = 1e-17


# IN onto the core's input node: straight for the C4's block runs, or through the input
# filter as the top level joins it, after the core and bias so that a mismatch sample draws
# their devices in the same order
STRAIGHT = "vstraight in inf 0"
FILTERED = "xfilter in inf 0 input_filter"


def circuit(input_path=STRAIGHT, tone_amplitude=0.0):
    return (f".param tone_amplitude={tone_amplitude:.6g}\n"
            f".include {DECKS / 'circuit.inc'}\n"
            f"{input_path}\n")


def run_deck(name, body, directory, header, netlist, timeout, environment=None):
    """One ngspice run on the signoff header and netlist; a failed run raises."""
    deck = directory / f"{name}.sp"
    deck.write_text(
        f"punlow model: {name}\n"
        f".include {header}\n"
        f".include {netlist}\n"
        f"{body}\n"
        ".end\n")
    log = directory / f"{name}.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout,
                                    env=environment)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{name}: ngspice ran past {timeout} s") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited {result.returncode}, see {log}")
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise MeasureError(f"{name}: {line.strip()} (see {log})")
    return text


def pair_control(vdd):
    """Control section of the pair run: every code, FG at every offset of the table."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save i(vfg) v(out)"]
    low, high = SWEEP_MARGIN, vdd - SWEEP_MARGIN
    for code, (bit0, bit1) in CODE_LEVELS.items():
        lines += [f"alter vtrim0 dc = {bit0 * vdd:.6g}", f"alter vtrim1 dc = {bit1 * vdd:.6g}"]
        # the two ends of the sweep at every offset, and the small-signal region at VREF
        for offset_mv in OFFSETS_MV:
            fg = vdd / 2 + 1e-3 * offset_mv
            lines += [f"alter vfg dc = {fg:.6g}",
                      f"dc voutf {low:.6g} {high:.6g} {high - low:.6g}",
                      "let into_fg = i(vfg)",
                      f"wrdata pair_{code}_{offset_mv}mv.dat into_fg"]
        lines += [f"alter vfg dc = {vdd / 2:.6g}",
                  f"dc voutf {vdd / 2 - CURVE_V:.6g} {vdd / 2 + CURVE_V:.6g} {SWEEP_STEP:g}",
                  "let into_fg = i(vfg)",
                  f"wrdata pair_{code}_curve.dat into_fg"]

    # OUT against FG with the loop open, for its limits
    lines += ["alter vtrim0 dc = %.6g" % vdd, "alter vtrim1 dc = 0",
              f"alter voutf dc = {vdd / 2:.6g}", "alter rhold = 1e12", "alter rholdx = 1e12",
              f"dc vfg {vdd / 2 - 0.05:.6g} {vdd / 2 + 0.05:.6g} 1m",
              "let out = v(out)", "wrdata open_loop.dat out", ".endc"]
    return "\n".join(lines)


def _window(record, name, band):
    frequency = record.scale
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if chosen.sum() < 3:
        raise MeasureError(f"{record.path}: fewer than 3 points of {name} in {band} Hz")
    return frequency[chosen], record.vector(name)[chosen]


def _pole(frequency, transconductance):
    """Pole of g / (1 + j f / f_p), from the phase lag over the window."""
    lag = -np.angle(transconductance * np.sign(transconductance.real))
    chosen = lag > 0
    if chosen.sum() < 3:
        return math.inf
    return float(np.median(frequency[chosen] / np.tan(lag[chosen])))


def fit_amplifier(directory):
    """gm, output conductance and capacitances from the AC runs on the operating point."""
    input_stage = read_wrdata(directory / "input_stage.dat")
    node_x = read_wrdata(directory / "node_x.dat")
    node_out = read_wrdata(directory / "node_out.dat")
    node_fg = read_wrdata(directory / "node_fg.dat")
    fg_in = read_wrdata(directory / "fg_in.dat")

    _, y1 = _window(input_stage, "input_transconductance", LOW_HZ)
    gm1 = float(np.median(y1.real))
    frequency, y1 = _window(input_stage, "input_transconductance", MID_HZ)
    input_pole_hz = _pole(frequency, y1)

    # Miller branch from the current into a shorted X per v(OUT): the first stage's share,
    # driven through C2 and FG, is taken off
    frequency, reverse = _window(node_out, "x_short_current", MILLER_HZ)
    _, ratio_out = _window(node_out, "fg_out", MILLER_HZ)
    gm1_there = gm1 / (1 + 1j * frequency / input_pole_hz)
    miller_impedance = 1 / (reverse + gm1_there * ratio_out)
    rz = float(np.median(miller_impedance.real))
    cc = float(np.median(-1 / (2 * math.pi * frequency * miller_impedance.imag)))

    def miller(f):
        s = 2j * math.pi * f
        return s * cc / (1 + s * cc * rz)

    # output stage: the current into a shorted OUT per v(X), less the Miller branch
    _, forward = _window(node_x, "out_short_current", LOW_HZ)
    gm2 = float(np.median(forward.real))
    frequency, forward = _window(node_x, "out_short_current", MID_HZ)
    output_pole_hz = _pole(frequency, forward - miller(frequency))

    # X's own conductance and capacitance, with OUT shorted
    frequency, x_admittance = _window(node_x, "x_admittance", LOW_HZ)
    go1 = float(np.median((x_admittance - miller(frequency)).real))
    frequency, x_admittance = _window(node_x, "x_admittance", MID_HZ)
    c_x = float(np.median((x_admittance - miller(frequency)).imag / (2 * math.pi * frequency)))

    # FG's capacitances, with X and OUT shorted
    frequency, fg_admittance = _window(node_fg, "fg_admittance", MID_HZ)
    c_total = float(np.median(fg_admittance.imag / (2 * math.pi * frequency)))
    _, ratio_in = _window(fg_in, "fg_ratio_in", MID_HZ)
    c1 = float(np.median((ratio_in * fg_admittance).imag / (2 * math.pi * frequency)))
    _, ratio_out = _window(node_out, "fg_out", MID_HZ)
    c2 = float(np.median((ratio_out * fg_admittance).imag / (2 * math.pi * frequency)))
    c_fg = c_total - c1 - c2

    # OUT's own conductance and capacitance, with X shorted: the load, the Miller branch
    # and the path through C2 and the pair into FG are known and taken off
    out_load_g, out_load_c = 1e-6, 5e-12
    for band, part in ((LOW_HZ, "real"), (MID_HZ, "imag")):
        frequency, out_admittance = _window(node_out, "out_admittance", band)
        _, fg_admittance = _window(node_fg, "fg_admittance", band)
        _, ratio_out = _window(node_out, "fg_out", band)
        s = 2j * math.pi * frequency
        through_fg = fg_admittance * ratio_out * (1 - ratio_out)
        own = out_admittance - miller(frequency) - through_fg - out_load_g - s * out_load_c
        if part == "real":
            go2 = float(np.median(own.real))
        else:
            c_out = float(np.median(own.imag / (2 * math.pi * frequency)))

    return dict(gm1=gm1, go1=go1, c_x=c_x, gm2=gm2, go2=go2, c_out=c_out, cc=cc, rz=rz,
                input_pole_hz=input_pole_hz, output_pole_hz=output_pole_hz,
                c1=c1, c2=c2, c_fg=c_fg, load_c=out_load_c, load_g=out_load_g)


def fit_filter(directory):
    """Two RC sections from INF's admittances with IN at AC ground. The ladder IN, R1, shunt
    Ca, R2, shunt Cb at INF gives

        -1 / Y21 = R1 + R2 + s R1 R2 Ca
        (Y22 + Y21) / -Y21 = s Cb (R1 + R2 + s R1 R2 Ca) + s Ca R1

    and a shunt capacitance at IN leaves both untouched."""
    record = read_wrdata(directory / "filter.dat")
    frequency, y22 = _window(record, "output_admittance", FILTER_HZ)
    _, y21 = _window(record, "transfer_admittance", FILTER_HZ)
    omega = 2 * math.pi * frequency

    series = -1 / y21
    resistance = float(np.median(series.real))
    product = float(np.median(series.imag / omega))
    if min(resistance, product) <= 0:
        raise MeasureError(f"filter: no RC ladder fits (R1 + R2 {resistance:g}, "
                           f"R1 R2 Ca {product:g})")
    ratio = (y22 + y21) / -y21
    c_second = float(np.median(-ratio.real / (omega ** 2 * product)))
    first_time = float(np.median(ratio.imag / omega)) - c_second * resistance
    if min(c_second, first_time) <= 0:
        raise MeasureError(f"filter: no RC ladder fits (Cb {c_second:g}, R1 Ca {first_time:g})")
    r_second = product / first_time
    r_first = resistance - r_second
    if r_first <= 0:
        raise MeasureError(f"filter: R2 {r_second:g} exceeds R1 + R2 {resistance:g}")
    return dict(r_first=r_first, c_first=first_time / r_first, r_second=r_second,
                c_second=c_second)


def fit_pair(directory, u_t, code):
    """Saturation currents at every offset of FG from VREF, slope factor and leakage, one code."""
    record = read_wrdata(directory / f"pair_{code}_curve.dat")
    v = record.scale - 0.5 * (record.scale[0] + record.scale[-1])
    curve = record.vector("into_fg")
    if len(v) < 10:
        raise MeasureError(f"pair code {code}: the curve at VREF has {len(v)} points")
    leakage = float(np.interp(0.0, v, curve))

    # the pair's own saturation currents, the leakage at v = 0 taken off both ends
    ends = {}
    for offset_mv in OFFSETS_MV:
        record = read_wrdata(directory / f"pair_{code}_{offset_mv}mv.dat")
        current = record.vector("into_fg")
        ends[offset_mv] = (float(current[-1]) - leakage, leakage - float(current[0]))
    positive, negative = ends[0]
    for offset_mv in (-10, 0, 10):
        high, low = ends[offset_mv]
        if high <= 0 or low <= 0:
            raise MeasureError(f"pair code {code} at {offset_mv} mV: saturation currents "
                               f"{high:g}, {low:g} not positive")

    # far from VREF one side stops conducting and leakage is all that is left: the table
    # holds a floor there, because it is interpolated in the logarithm
    ends = {offset: (max(high, NO_CURRENT), max(low, NO_CURRENT))
            for offset, (high, low) in ends.items()}

    # slope factor from the small-signal region on each side
    side_factors = []
    for sign, saturated in ((1, positive), (-1, negative)):
        chosen = (sign * v > 0) & (sign * v <= SMALL_SIGNAL_V)
        if chosen.sum() < 2:
            raise MeasureError(f"pair code {code}: too few points near v = 0")
        slope = np.polyfit(v[chosen], curve[chosen] - leakage, 1)[0]
        side_factors.append(saturated / (2 * u_t * slope))
    slope_factor = float(np.mean(side_factors))

    pair = model.Pair(positive, negative, slope_factor,
                      offsets_v=tuple(1e-3 * offset for offset in OFFSETS_MV),
                      positive_table_a=tuple(ends[offset][0] for offset in OFFSETS_MV),
                      negative_table_a=tuple(ends[offset][1] for offset in OFFSETS_MV))
    return pair, leakage


def fit_noise(directory, gm1):
    """Amplifier input noise as white plus flicker, pair current noise as white."""
    record = read_wrdata(directory / "noise_x.dat")
    frequency = record.scale
    density = (np.abs(record.vector("onoise_spectrum")) / abs(gm1)) ** 2
    # S = white + white corner / f, least squares in the relative error
    design = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    white, flicker = np.linalg.lstsq(design, np.ones_like(frequency), rcond=None)[0]
    if white <= 0 or flicker < 0:
        raise MeasureError(f"noise fit gave white {white}, flicker {flicker}")

    record = read_wrdata(directory / "noise_fg.dat")
    chosen = (record.scale >= MID_HZ[0]) & (record.scale <= MID_HZ[1])
    pair_noise = float(np.median(np.abs(record.vector("onoise_spectrum")[chosen]) ** 2))
    return float(white), float(flicker / white), pair_noise


def open_loop_limits(directory):
    record = read_wrdata(directory / "open_loop.dat")
    out = record.vector("out")
    return float(out.min()), float(out.max())


def characterise(directory, header, netlist, temperature_c, vdd, timeout=600):
    directory = Path(directory)
    amplifier_body = circuit() + (DECKS / "amplifier.inc").read_text()
    amplifier_log = run_deck("amplifier", amplifier_body, directory, header, netlist, timeout)
    pair_body = circuit() + (DECKS / "pair.inc").read_text() + "\n" + pair_control(vdd)
    run_deck("pair", pair_body, directory, header, netlist, timeout)
    run_deck("filter", (DECKS / "filter.inc").read_text(), directory, header, netlist, timeout)

    values = fit_amplifier(directory)
    u_t = model.thermal_voltage(temperature_c)
    pairs = {}
    leakage = None
    for code in model.CODES:
        pairs[code], code_leakage = fit_pair(directory, u_t, code)
        if code == model.NOMINAL_CODE:
            leakage = code_leakage
    white, corner, pair_noise = fit_noise(directory, values["gm1"])
    out_low, out_high = open_loop_limits(directory)
    parameters = model.Parameters(
        temperature_c=temperature_c, vdd=vdd, pairs=pairs, leakage_a=leakage,
        offset_v=1e-3 * printed(amplifier_log, "fg_minus_vref_mv"),
        noise_white_v2=white, noise_corner_hz=corner, pair_noise_a2=pair_noise,
        out_low_v=out_low, out_high_v=out_high, **values, **fit_filter(directory))
    whole_body = circuit(FILTERED) + (DECKS / "whole.inc").read_text()
    whole_log = run_deck("whole", whole_body, directory, header, netlist, timeout)
    transistors = dict(
        c4=closed_loop_figures(directory / "closed.dat", amplifier_log, "input_noise_uvrms"),
        whole=closed_loop_figures(directory / "whole_closed.dat", whole_log, "whole_noise_uvrms"))
    return parameters, transistors


def printed(log, name):
    for line in log.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            return float(fields[1])
    raise MeasureError(f"the block run printed no {name}")


def closed_loop_figures(path, log, noise_name):
    record = read_wrdata(path)
    edges = band_edges(record.scale, gain_db(record.vector("gain")))
    return dict(gain_1k_db=edges.gain_1k_db, upper_edge_hz=edges.upper_edge_hz,
                lower_edge_hz=edges.lower_edge_hz, input_noise_uvrms=printed(log, noise_name))


def model_figures(parameters):
    frequency = np.geomspace(0.1, 10e6, 1401)
    edges = band_edges(frequency, gain_db(model.transfer(parameters, frequency)))
    return dict(gain_1k_db=edges.gain_1k_db, upper_edge_hz=edges.upper_edge_hz,
                lower_edge_hz=edges.lower_edge_hz,
                input_noise_uvrms=1e6 * model.input_noise_rms(parameters))


def relative_error_pct(model_value, transistor_value):
    if not (math.isfinite(model_value) and math.isfinite(transistor_value)) or transistor_value == 0:
        raise MeasureError(f"cannot compare {model_value} with {transistor_value}")
    return 100 * abs(model_value / transistor_value - 1)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="model parameters from block runs, and the model against the transistors")
    parser.add_argument("--directory", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--temperature", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--timeout", type=float, default=900)
    arguments = parser.parse_args(argv)
    for name in ("directory", "header", "netlist", "temperature", "vdd"):
        if getattr(arguments, name) in (None, ""):
            parser.error(f"--{name} or its SIGNOFF_ variable is needed")

    try:
        parameters, transistors = characterise(
            arguments.directory, arguments.header, arguments.netlist,
            float(arguments.temperature), float(arguments.vdd), arguments.timeout)
        predicted = model_figures(parameters)
        c4_edge = model_figures(model.without_filter(parameters))["upper_edge_hz"]
        c4_error = relative_error_pct(c4_edge, transistors["c4"]["upper_edge_hz"])
        whole = transistors["whole"]
        error = relative_error_pct(predicted["upper_edge_hz"], whole["upper_edge_hz"])
    except MeasureError as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    Path(arguments.directory, "parameters.json").write_text(
        json.dumps(parameters.as_dict(), indent=1) + "\n")
    pair = parameters.pair()
    figures = {
        # the C4 alone, IN straight onto C1
        "upper_edge_error_pct": c4_error,
        "c4_model_upper_edge_hz": c4_edge,
        "c4_transistor_upper_edge_hz": transistors["c4"]["upper_edge_hz"],
        # the signal path with the input filter
        "whole_upper_edge_error_pct": error,
        "model_upper_edge_hz": predicted["upper_edge_hz"],
        "transistor_upper_edge_hz": whole["upper_edge_hz"],
        "model_lower_edge_hz": predicted["lower_edge_hz"],
        "transistor_lower_edge_hz": whole["lower_edge_hz"],
        "model_gain_db": predicted["gain_1k_db"],
        "transistor_gain_db": whole["gain_1k_db"],
        "model_noise_uvrms": predicted["input_noise_uvrms"],
        "transistor_noise_uvrms": whole["input_noise_uvrms"],
        "gm1_us": 1e6 * abs(parameters.gm1),
        "gm2_us": 1e6 * abs(parameters.gm2),
        "go1_ns": 1e9 * parameters.go1,
        "go2_ns": 1e9 * parameters.go2,
        "cc_ff": 1e15 * parameters.cc,
        "c1_ff": 1e15 * parameters.c1,
        "c2_ff": 1e15 * parameters.c2,
        "c_fg_ff": 1e15 * parameters.c_fg,
        "filter_r1_kohm": 1e-3 * parameters.r_first,
        "filter_c1_pf": 1e12 * parameters.c_first,
        "filter_r2_kohm": 1e-3 * parameters.r_second,
        "filter_c2_pf": 1e12 * parameters.c_second,
        "pair_positive_pa": 1e12 * pair.positive_a,
        "pair_negative_pa": 1e12 * pair.negative_a,
        "pair_slope_factor": pair.slope_factor,
        "fg_leakage_fa": 1e15 * parameters.leakage_a,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
