"""Datasheet plots, each drawn from a named run; a missing run stops the script (make plots)."""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SWEEP = "build/signoff/records.sim.main+sweep_air/spec/main/tt/sweep.txt"
CODES = "build/signoff/romvik/spec/model/{corner}/osc_codes.csv"
LOOP = "build/signoff/romvik/spec/loop/tt"
HELD = "build/records/held_amplitude.csv"

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
LOADS = (("air", "air, Rp 2.0 kOhm"), ("fake", "fake, Rp 1.8 kOhm"), ("live", "live, Rp 1.62 kOhm"),
         ("air_rd_open", "air, Rd open"), ("air_rd250", "air, Rd 250 Ohm"), ("air_rd1000", "air, Rd 1 kOhm"))
SIZE = (6.4, 3.2)


class PlotError(Exception):
    pass


def need(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError("{} is missing".format(path))
    return path


def finish(figure, name):
    figure.tight_layout()
    figure.savefig("doc/" + name, dpi=100)
    plt.close(figure)
    print("plots: wrote doc/" + name)


def sweep(source):
    data = np.loadtxt(need(source))
    if data.ndim != 2 or data.shape[1] < 6:
        raise PlotError("{} does not hold three signals".format(source))
    time_us = data[:, 0] * 1e6
    fake, live, done = data[:, 1], data[:, 3], data[:, 5]

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time_us, fake, label="fake, Rp 1.8 kOhm")
    axes.plot(time_us, live, label="live, Rp 1.62 kOhm")
    axes.plot(time_us, 0.3 + 0.1 * done / done.max(), color="grey", linewidth=0.8, label="DONE")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VPEAK (V)")
    axes.set_title("REST sweep, then normal sweep (tt)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    finish(figure, "sweep_tt.png")


def codes(pattern):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = need(pattern.format(corner=corner))
        with open(path) as source:
            rows = list(csv.DictReader(source))
        if len(rows) != 24:
            raise PlotError("{} holds {} codes, not 24".format(path, len(rows)))
        code = [int(row["code"]) for row in rows]
        freq = [float(row["freq_mhz"]) for row in rows]
        axes.plot(code, freq, marker="o", markersize=2.5, linewidth=1, label=corner)

    # ends of the band the sweep must cover
    for limit in (7.0, 14.0):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("capacitor code")
    axes.set_ylabel("oscillator frequency (MHz)")
    axes.set_xticks(range(0, 24, 2))
    axes.set_yscale("log")
    axes.set_yticks([4, 5, 7, 10, 14, 20, 26])
    axes.set_yticklabels(["4", "5", "7", "10", "14", "20", "26"])
    axes.minorticks_off()
    axes.set_title("Frequency against code")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    finish(figure, "osc_codes.png")


def loop(folder):
    figure, (gain, phase) = plt.subplots(1, 2, figsize=SIZE, sharex=True)
    for load, label in LOADS:
        data = np.loadtxt(need(Path(folder) / "loop_{}.txt".format(load)))
        if data.ndim != 2 or data.shape[1] != 4:
            raise PlotError("loop_{}.txt does not hold frequency, gain and phase".format(load))
        style = {"linewidth": 1.0} if "_rd" not in load else {"linewidth": 0.8, "linestyle": "--"}
        gain.semilogx(data[:, 0], data[:, 1], label=label, **style)
        phase.semilogx(data[:, 2], np.degrees(np.unwrap(np.radians(data[:, 3]))), label=label, **style)
    gain.axhline(0, color="grey", linewidth=0.6)
    phase.axhline(-180, color="grey", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_yticks(range(-360, 1, 90))
    for axes in (gain, phase):
        axes.set_xlabel("frequency (Hz)")
        axes.grid(True, linewidth=0.3)
    gain.legend(fontsize=6, loc="lower left")
    figure.suptitle("Bridge loop gain (tt)", fontsize=10)
    finish(figure, "loop_tt.png")


def held(source):
    with open(need(source)) as data:
        rows = list(csv.DictReader(data))
    if not rows:
        raise PlotError("{} is empty".format(source))
    rp = np.array([float(row["rp_ohm"]) for row in rows]) / 1000
    amplitude = np.array([float(row["amp_mv"]) for row in rows])
    crest = np.array([float(row["crest_mv"]) for row in rows])

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(rp, amplitude, marker="o", markersize=3, label="held amplitude")
    axes.plot(rp, crest, marker="o", markersize=3, linestyle="--", label="bridge crest")
    for value, label in ((1.8, "fake"), (1.62, "live")):
        axes.axvline(value, color="grey", linewidth=0.6)
        axes.annotate(label, (value, 0.96), xycoords=("data", "axes fraction"), fontsize=8, ha="center",
                      va="top", backgroundcolor="white")
    axes.set_xlabel("Rp (kOhm)")
    axes.set_ylabel("mV")
    axes.set_title("Full sweep on the model, L 6.37 uH, C 39.8 pF (tt)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    finish(figure, "held_amplitude.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from named runs")
    parser.add_argument("figures", nargs="*", help="any of sweep, codes, loop and held (all by default)")
    parser.add_argument("--sweep", default=SWEEP, help="the main bench's sweep.txt")
    parser.add_argument("--codes", default=CODES, help="osc_codes.csv of the model bench, with {corner} in the path")
    parser.add_argument("--loop", default=LOOP, help="the loop bench's run folder at tt")
    parser.add_argument("--held", default=HELD, help="held_amplitude.csv of make model-records")
    arguments = parser.parse_args()

    figures = arguments.figures or ["sweep", "codes", "loop", "held"]
    draw = {"sweep": lambda: sweep(arguments.sweep), "codes": lambda: codes(arguments.codes),
            "loop": lambda: loop(arguments.loop), "held": lambda: held(arguments.held)}
    unknown = [name for name in figures if name not in draw]
    if unknown:
        raise PlotError("no figure named {}".format(", ".join(unknown)))
    for name in figures:
        draw[name]()


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError, ValueError, KeyError) as error:
        print("plots: {}".format(error), file=sys.stderr)
        sys.exit(1)
