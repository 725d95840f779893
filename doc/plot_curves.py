"""Writes the datasheet's plots: doc/ac_response.png, doc/wake.png and doc/thd_spectrum.png
from the last `signoff run signoff/punlow.toml`, and doc/lower_edge_temperature.png from the
last `make model-temperature`."""

import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from punlow.measure import _last_cycles, gain_db, read_wrdata

RUN = Path("build/signoff/punlow/spec")
MODEL_RUN = Path("build/model/lower_edge_temperature.csv")
CORNERS = ("tt", "ss_cold", "ff_hot")
CODE_FILES = {"00": "lower_edge_code00_hz.dat", "01": "ac.dat", "10": "lower_edge_code10_hz.dat",
              "11": "lower_edge_code11_hz.dat"}
STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
WAKE_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def ac_response(target):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        for code, name in CODE_FILES.items():
            record = read_wrdata(RUN / "ac" / corner / name)
            label = f"{corner}" if code == "01" else None
            axis.semilogx(record.scale, gain_db(record.vector("gain")), STYLES[corner],
                          color=f"C{list(CODE_FILES).index(code)}", label=label, linewidth=1)
    for index, code in enumerate(CODE_FILES):
        axis.plot([], [], color=f"C{index}", label=f"code {code}")
    axis.set_xlim(1, 1e6)
    axis.set_ylim(-10, 25)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain IN to OUT (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title("Extracted core and bias, every trim code, 5 pF and 1 Mohm load", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def wake(target):
    """OUT at the four locked corners, in full and against VREF, and the sequencer's outputs at
    tt, from the wake bench's records at code 01."""
    figure, (full, near, controls) = plt.subplots(3, 1, figsize=(6, 5.2), sharex=True,
                                                  gridspec_kw={"height_ratios": (1, 1.4, 0.8)})
    for corner in WAKE_CORNERS:
        record = read_wrdata(RUN / "wake" / corner / "wake.dat")
        time, out = record.scale * 1e6, record.vector("out")
        full.plot(time, out, label=corner, linewidth=1)
        near.plot(time, 1e3 * (out - record.vector("vref")), label=corner, linewidth=1)
    record = read_wrdata(RUN / "wake" / "tt" / "wake.dat")
    enable = read_wrdata(RUN / "wake" / "tt" / "wake_enable.dat")
    controls.plot(enable.scale * 1e6, enable.vector("out_en_share"), "k:", label="out_en")
    controls.plot(record.scale * 1e6, record.vector("preset_share"), "k--", label="preset")
    controls.plot(record.scale * 1e6, record.vector("ready_share"), "k-", label="READY")
    full.set_xlim(0, 600)
    full.set_ylabel("OUT (V)")
    full.legend(fontsize=7, ncol=4)
    full.set_title("Whole circuit, extracted cells, wake from power-down, code 01", fontsize=9)
    near.set_ylim(-50, 50)
    near.set_ylabel("OUT - VREF (mV)")
    controls.set_ylim(-0.1, 1.1)
    controls.set_ylabel("tt, / VDD")
    controls.set_xlabel("time (us), EN rises at 41 us")
    controls.legend(fontsize=7, loc="center right")
    for axis in (full, near, controls):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def thd_spectrum(target, cycles=10):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for offset, corner in enumerate(CORNERS):
        record = read_wrdata(RUN / "thd" / corner / "thd.dat")
        uniform = _last_cycles(record.scale, record.vector("out"), 1e3, cycles, 100, "thd")
        spectrum = np.abs(np.fft.rfft(uniform - uniform.mean())) / len(uniform)
        harmonics = np.arange(1, 11)
        level = 20 * np.log10(spectrum[cycles * harmonics] / spectrum[cycles])
        axis.bar(harmonics + 0.27 * (offset - 1), level + 120, 0.27, bottom=-120, label=corner)
    axis.set_xticks(range(1, 11))
    axis.set_ylim(-120, 5)
    axis.set_xlabel("harmonic of 1 kHz")
    axis.set_ylabel("level (dBc)")
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Extracted core and bias, OUT at VDD - 0.3 V peak to peak, last 10 ms",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def lower_edge_temperature(target):
    with open(MODEL_RUN, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{MODEL_RUN} holds no rows")
    temperature = [float(row["temperature_c"]) for row in rows]
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for index, code in enumerate(CODE_FILES):
        axis.semilogy(temperature, [float(row[f"model_code{code}_hz"]) for row in rows], "o-",
                      color=f"C{index}", label=f"model, code {code}")
    axis.semilogy(temperature, [float(row["transistor_code01_hz"]) for row in rows], "kx",
                  label="transistors, code 01")
    axis.axhline(100, color="gray", linewidth=0.8)
    axis.set_xlabel("temperature (C), tt, 1.8 V")
    axis.set_ylabel("lower -3 dB edge (Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Model with parameters from block runs of the extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    ac_response("doc/ac_response.png")
    wake("doc/wake.png")
    thd_spectrum("doc/thd_spectrum.png")
    lower_edge_temperature("doc/lower_edge_temperature.png")
    sys.exit(0)
