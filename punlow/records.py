import argparse
import csv
import json
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from punlow import characterise, model
from punlow.measure import MeasureError, band_edges, gain_db, read_wrdata

RAIL_MARGIN = 0.15
RAMP_SECONDS = 1.0
RAMP_TOP = 1.2
DROOPS_MV = (20, 50, 100, 200)
DROOP_FIRST = 3.0
DROOP_SPACING = 0.5
EDGE = 10e-6
RAMP_STEP = 10e-6
TONE_HZ = 1e3
TONE_GAIN = 9.88
WALK_SECONDS = 0.6
WALK_KEPT = 0.1
WALK_STEP = 2e-6


def load(path):
    try:
        values = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    try:
        return model.Parameters.from_dict(values)
    except (TypeError, KeyError, AttributeError) as error:
        raise MeasureError(f"{path}: not a parameter set ({error})") from None


def clipped(p, out):
    return (out < p.out_low_v + RAIL_MARGIN) | (out > p.out_high_v - RAIL_MARGIN)


def clipped_time(time, flags, start, end):
    """Time from start until OUT was last clipped before end, zero if it never was."""
    window = (time >= start) & (time < end) & flags
    if not window.any():
        return 0.0
    return float(time[window][-1] - start)


def supply_ramp(time, top=RAMP_TOP, ramp=RAMP_SECONDS, droops_mv=DROOPS_MV):
    """The sensed rail: a ramp from 0 V, then droop steps that stay."""
    v = top * np.clip(time / ramp, 0, 1)
    for index, droop in enumerate(droops_mv):
        start = DROOP_FIRST + index * DROOP_SPACING
        v = v - 1e-3 * droop * np.clip((time - start) / EDGE, 0, 1)
    return v


def ramp_record(p, code):
    duration = DROOP_FIRST + len(DROOPS_MV) * DROOP_SPACING
    time = np.arange(0, duration, RAMP_STEP)
    v_in = supply_ramp(time)
    out, _ = model.simulate(p, time, v_in, code)
    out = out[:, 0]
    flags = clipped(p, out)
    figures = {"slope_limit_v_per_s": model.slope_limit(p, code),
               "ramp_slope_v_per_s": RAMP_TOP / RAMP_SECONDS,
               "ramp_clipped_s": clipped_time(time, flags, 0.0, DROOP_FIRST - 0.1)}
    for index, droop in enumerate(DROOPS_MV):
        start = DROOP_FIRST + index * DROOP_SPACING
        figures[f"droop_{droop}mv_clipped_ms"] = 1e3 * clipped_time(
            time, flags, start, start + DROOP_SPACING)
    return figures, time, v_in, out


def tone_amplitude(p):
    """IN's amplitude that the thd bench uses for VDD - 0.3 V peak to peak at OUT."""
    return (p.vdd - 2 * RAIL_MARGIN) / (2 * TONE_GAIN)


def tone(p, time):
    return p.vdd / 2 + tone_amplitude(p) * np.sin(2 * math.pi * TONE_HZ * time)


def stacked(samples, code):
    """One parameter set whose pair currents and offset are arrays over the samples."""
    first = samples[0]
    pairs = dict(first.pairs)
    pairs[code] = [sample.pair(code) for sample in samples]
    return replace(first, pairs=pairs, offset_v=np.array([s.offset_v for s in samples]))


def walk_record(samples, code=model.NOMINAL_CODE, seconds=WALK_SECONDS, out_start=None):
    """OUT's mean minus VREF over the last WALK_KEPT seconds of a full-swing tone."""
    p = stacked(samples, code)
    time = np.arange(0, seconds, WALK_STEP)
    out, _ = model.simulate(p, time, tone(p, time), code, out_start=out_start)
    kept = time >= seconds - WALK_KEPT
    return 1e3 * (out[kept].mean(axis=0) - p.vdd / 2)


def transistor_walk(p, walk_mv, sample_directory, directory, timeout=3600):
    """One transistor run of the tone on the sample's own header and netlist, so with its
    own mismatch, started with OUT at the model's settled walk and FG at VREF plus offset."""
    directory.mkdir(parents=True, exist_ok=True)
    vref = p.vdd / 2
    body = (characterise.circuit(characterise.FILTERED, tone_amplitude(p))
            + f".ic v(out)={vref + 1e-3 * walk_mv:.6f} v(xcore.fg)={vref + p.offset_v:.6f}\n"
            + (characterise.DECKS / "walk_start.inc").read_text())
    # the same ngspice settings as the block runs, from the folder that signoff sim wrote
    settings = sample_directory.parents[2] / "spice"
    if not (settings / ".spiceinit").is_file():
        raise MeasureError(f"{settings}: no .spiceinit from the block runs")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(settings))
    log = characterise.run_deck(
        "walk_start", body, directory, sample_directory / "header.spice",
        sample_directory / "cells.spice", timeout, environment=environment)
    early = characterise.printed(log, "walk_early_mv")
    late = characterise.printed(log, "walk_late_mv")
    return {"model_walk_mv": float(walk_mv), "transistor_walk_early_mv": early,
            "transistor_walk_late_mv": late, "transistor_drift_mv": late - early}


def lower_edges(p):
    frequency = np.geomspace(0.1, 10e6, 1401)
    return {code: band_edges(frequency, gain_db(model.transfer(p, frequency, code))).lower_edge_hz
            for code in model.CODES}


def transistor_lower_edge(directory):
    record = read_wrdata(Path(directory) / "whole_closed.dat")
    return band_edges(record.scale, gain_db(record.vector("gain"))).lower_edge_hz


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def _run_ramp(arguments):
    p = load(arguments.parameters)
    figures, time, v_in, out = ramp_record(p, arguments.code)
    print_figures(figures)
    if arguments.write:
        keep = slice(None, None, 200)
        np.savetxt(arguments.write, np.column_stack([time[keep], v_in[keep], out[keep]]),
                   header="time in out", comments="")


def _run_temperature(arguments):
    rows = []
    for path in arguments.parameters:
        p = load(path)
        edges = lower_edges(p)
        row = {"temperature_c": p.temperature_c}
        row.update({f"model_code{code}_hz": edges[code] for code in model.CODES})
        row["transistor_code01_hz"] = transistor_lower_edge(Path(path).parent)
        rows.append(row)
    rows.sort(key=lambda row: row["temperature_c"])
    for row in rows:
        print(" ".join(f"{name}={value:.4g}" for name, value in row.items()))
    errors = [100 * (row[f"model_code{model.NOMINAL_CODE}_hz"] / row["transistor_code01_hz"] - 1)
              for row in rows]
    spans = {code: max(row[f"model_code{code}_hz"] for row in rows)
             / min(row[f"model_code{code}_hz"] for row in rows) for code in model.CODES}
    print_figures({"worst_model_error_pct": max(errors, key=abs),
                   **{f"code{code}_span_ratio": span for code, span in spans.items()}})
    if arguments.write:
        with open(arguments.write, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)


def _run_walk(arguments):
    samples = [load(path) for path in arguments.parameters]
    walks = walk_record(samples)
    for path, walk in zip(arguments.parameters, walks):
        print(f"{path}: walk_mv = {walk:.4g}")
    if arguments.transistor_check:
        index = arguments.start_sample - 1
        if not 0 <= index < len(samples):
            raise MeasureError(f"no sample {arguments.start_sample} among {len(samples)}")
        figures = transistor_walk(samples[index], walks[index],
                                  Path(arguments.parameters[index]).resolve().parent,
                                  Path(arguments.transistor_check).resolve())
        print_figures(figures)
    mean, sigma = float(walks.mean()), float(walks.std(ddof=1)) if len(walks) > 1 else 0.0
    print_figures({"walk_mean_mv": mean, "walk_sigma_mv": sigma,
                   "walk_low_3sigma_mv": mean - 3 * sigma, "walk_high_3sigma_mv": mean + 3 * sigma})


def _parser():
    parser = argparse.ArgumentParser(description="long records of the C4 model")
    commands = parser.add_subparsers(dest="command", required=True)
    ramp = commands.add_parser("ramp", help="supply ramp and droop steps on IN")
    ramp.add_argument("parameters")
    ramp.add_argument("--code", default="00", choices=model.CODES)
    ramp.add_argument("--write")
    ramp.set_defaults(run=_run_ramp)
    temperature = commands.add_parser("temperature", help="lower edge at every code")
    temperature.add_argument("parameters", nargs="+")
    temperature.add_argument("--write")
    temperature.set_defaults(run=_run_temperature)
    walk = commands.add_parser("walk", help="OUT's DC walk at full swing under mismatch")
    walk.add_argument("parameters", nargs="+")
    walk.add_argument("--start-sample", type=int, default=1)
    walk.add_argument("--transistor-check", metavar="DIRECTORY",
                      help="run the start sample's transistors from the model's walk there")
    walk.set_defaults(run=_run_walk)
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasureError as failure:
        print(f"records: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
