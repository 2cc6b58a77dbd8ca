#!/usr/bin/env python3
"""Draws the whole-channel transient from the waveforms that the channel bench writes.

Generator of doc/channel_typical.png, which is committed beside it. Needs NumPy and
matplotlib, which CI does not install: the plot is not part of sign-off. Run after
`signoff sim signoff/channel.toml channel --corner typical --out build/work_lead`:
    python3 doc/plot_channel.py build/work_lead/spec/channel/typical/channel_waves.txt doc/channel_typical.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ["shaper_out", "vth", "hit", "count_0", "count_1", "count_2"]
# The bench's clock rises at every multiple of 10 ns, and it reads the shaper and vth
# 0.2 ns before each rising edge, where the comparator's kickback has settled.
CLOCK_PERIOD = 10e-9
READ_BEFORE_EDGE = 0.2e-9


def read_waves(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10:
        raise ValueError(f"{path}: no waveform table")
    # ngspice writes a time column before every vector unless wr_singlescale is set.
    if data.shape[1] == 2 * len(COLUMNS):
        data = np.column_stack([data[:, 0]] + [data[:, 2 * index + 1] for index in range(len(COLUMNS))])
    if data.shape[1] != len(COLUMNS) + 1:
        raise ValueError(f"{path}: expected {len(COLUMNS) + 1} columns, found {data.shape[1]}")
    return data[:, 0], dict(zip(COLUMNS, data[:, 1:].T))


def main(source, target):
    time, waves = read_waves(source)
    microseconds = time * 1e6
    high = waves["hit"].max()
    count = sum((waves[f"count_{bit}"] > high / 2) * 2**bit for bit in range(3))

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.2), gridspec_kw={"height_ratios": [3, 1, 1]})
    edges = np.arange(1, int(time[-1] / CLOCK_PERIOD) + 1) * CLOCK_PERIOD - READ_BEFORE_EDGE
    for name, colour, label in (("shaper_out", "tab:blue", "shaper output"), ("vth", "tab:orange", "vth")):
        axes[0].plot(microseconds, waves[name] * 1e3, lw=0.5, color=colour, alpha=0.25)
        read = np.interp(edges, time, waves[name])
        axes[0].plot(edges * 1e6, read * 1e3, lw=1.0, color=colour, label=f"{label}, read before each rising clock edge")
    axes[0].set_ylabel("mV")
    low, high_mv = axes[0].get_ylim()
    axes[0].set_ylim(low - 0.25 * (high_mv - low), high_mv)  # room for the legend below the pulses
    axes[0].legend(loc="lower center", ncol=2, fontsize=7)
    axes[1].plot(microseconds, waves["hit"], lw=0.8, color="tab:green")
    axes[1].set_ylabel("hit (V)")
    axes[2].step(microseconds, count, where="post", lw=0.8, color="tab:red")
    axes[2].set_ylabel("count")
    axes[2].set_yticks(range(int(count.max()) + 1))
    axes[2].set_xlabel("time (us)")
    figure.suptitle("Whole channel at typical, comparator and SR latch extracted:\ncalibration pulse, four 1 fC pulses, quiet window", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3 or not Path(sys.argv[1]).is_file():
        sys.exit("usage: plot_channel.py channel_waves.txt output.png")
    main(sys.argv[1], sys.argv[2])
