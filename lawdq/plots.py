"""Plots of a lane run for the datasheet: the eye at the sampler input."""

import argparse
from pathlib import Path

import matplotlib

from . import lane, measure

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def eye(folder, path):
    wave = measure.read_wrdata(folder / "lane" / "lane.txt", lane.PROBES)
    time, data = wave["time"], wave["v(dq_d)"]
    vdd = float(wave["v(clk_e)"].max())
    edges, _ = measure.crossings(time, wave["v(clk_e)"], vdd / 2)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    clocks = lane.burst_edges(wave, vdd)
    for burst, found in zip(lane.bursts(), clocks):
        for edge in found[5:-5]:
            window = (time > edge - lane.UI) & (time < edge + lane.UI)
            axes.plot((time[window] - edge) * 1e12, data[window] - wave["v(dq_db)"][window], color="tab:blue",
                      lw=0.4, alpha=0.5)
    axes.axhline(0.0, color="k", lw=0.6, ls="--")
    axes.set_xlabel("time from the nearest clk_e edge (ps)")
    axes.set_ylabel("dq_d − dq_db (V)")
    axes.set_title("dq_d − dq_db at the sampler input, transistor lane", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="the lane bench's run folder")
    parser.add_argument("--eye", type=Path, required=True)
    arguments = parser.parse_args()
    eye(arguments.folder, arguments.eye)


if __name__ == "__main__":
    main()
