"""Datasheet plots from the main bench.

Run `make sweep` first; this reads the held peaks that the main bench wrote at tt and
draws doc/sweep_tt.png. Another run's sweep.txt can be given as the argument, for example
that of a sign-off run (build/signoff/romvik/spec/main/tt/sweep.txt).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUN = Path("build/signoff/records.sim.main+sweep_air/spec/main/tt/sweep.txt")


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    if not run.is_file():
        sys.exit(f"plots: {run} is missing; run make sweep first")
    data = np.loadtxt(run)
    if data.ndim != 2 or data.shape[1] < 6:
        sys.exit(f"plots: {run} does not hold three signals")
    time_us = data[:, 0] * 1e6
    fake, live, done = data[:, 1], data[:, 3], data[:, 5]

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(time_us, fake, label="fake, Rp 1.8 kOhm")
    axes.plot(time_us, live, label="live, Rp 1.62 kOhm")
    axes.plot(time_us, 0.3 + 0.1 * done / done.max(), color="grey", linewidth=0.8, label="DONE")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VPEAK (V)")
    axes.set_title("REST sweep, then normal sweep (tt)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig("doc/sweep_tt.png")


if __name__ == "__main__":
    main()
