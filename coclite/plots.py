"""Datasheet plots from the waveforms and tables of the last signoff run.

Reads build/signoff/coclite/ and writes doc/*.png. The PNG files are
generated; rerun python3 -m coclite.plots after a full signoff run.
"""

import csv
import sys
from pathlib import Path

import numpy as np

from .bench import BIT_TIME, LEAD_BITS
from .spice import ROOT, read_table

RUN = ROOT / "build/signoff/coclite/spec"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def eye_diagram(plt):
    folder = RUN / "eye/tt_iavg_5u"
    time, signal = (np.array(column) for column in read_table(folder / "eye.txt", 2))
    figure, axes = plt.subplots(figsize=(6, 3.6))
    start = LEAD_BITS * BIT_TIME + 2 * BIT_TIME
    window = 2 * BIT_TIME
    keep = time >= start
    phase = (time[keep] - start) % window
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    for piece_time, piece_value in zip(np.split(phase, breaks), np.split(signal[keep], breaks)):
        axes.plot(piece_time * 1e9, piece_value * 1e3, color="tab:blue", linewidth=0.5)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title("Eye at tt, 5 uA mean, PRBS7 500 Mb/s (extracted TIA pair)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "eye_tt.png", dpi=110)


def chain_response(plt):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = RUN / f"ac/{corner}_iavg_5u/ac.txt"
        if not table.is_file():
            continue
        freq, real, imag = (np.array(column) for column in read_table(table, 3))
        axes.semilogx(freq, 20 * np.log10(np.hypot(real, imag)), label=corner)
    axes.set_xlim(1e6, 2e10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("outp - outn over iin (dB Ohm)")
    axes.set_title("Chain response, 0.5 pF photodiode (extracted TIA pair)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(DOC / "chain_ac.png", dpi=110)


def held_transimpedance(plt):
    rows = list(csv.DictReader((RUN / "values.csv").open()))
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        for vdd, marker in (("1.08", "v"), ("1.2", "o"), ("1.32", "^")):
            points = []
            for row in rows:
                where = row["where"].split()
                if row["row"] == "transimpedance" and where[0] == corner and f"vdd={vdd}" in where:
                    temp = float(next(item for item in where if item.startswith("temp="))[5:])
                    points.append((temp, float(row["value"])))
            if points:
                points.sort()
                axes.plot(*zip(*points), marker=marker, label=f"{corner} {vdd} V")
    axes.axhspan(3.8, 4.2, color="tab:green", alpha=0.08)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("transimpedance (kOhm)")
    axes.set_title("Transimpedance with the code held from 27 C, 1.2 V (extracted TIA pair)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(DOC / "transimpedance_held.png", dpi=110)


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    eye_diagram(plt)
    chain_response(plt)
    held_transimpedance(plt)
    return 0


if __name__ == "__main__":
    sys.exit(main())
