"""Writes doc/ac_response.png and doc/wake.png from the last `signoff run signoff/punlow.toml`."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from punlow.measure import gain_db, read_wrdata

RUN = Path("build/signoff/punlow/spec")
CORNERS = ("tt", "ss_cold", "ff_hot")


def ac_response(target):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        record = read_wrdata(RUN / "ac" / corner / "ac.dat")
        axis.semilogx(record.scale, gain_db(record.vector("gain")), label=corner)
    axis.set_xlim(1, 1e6)
    axis.set_ylim(-10, 25)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain IN to OUT (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    axis.set_title("Extracted core and bias, trim code 01, 5 pF and 1 Mohm load")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def wake(target):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        record = read_wrdata(RUN / "wake" / corner / "wake.dat")
        time = record.scale * 1e6
        axis.plot(time, record.vector("out"), label=f"OUT, {corner}")
    record = read_wrdata(RUN / "wake" / "tt" / "wake.dat")
    axis.plot(record.scale * 1e6, record.vector("ready_share"), "k--", label="READY / VDD, tt")
    axis.set_xlim(0, 600)
    axis.set_xlabel("time (us), EN rises at 41 us")
    axis.set_ylabel("volts")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Extracted core and bias, wake from power-down")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    ac_response("doc/ac_response.png")
    wake("doc/wake.png")
    sys.exit(0)
