"""Plots of a lane run for the datasheet: the eye at the sampler input."""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

from . import decks, lane, measure

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def eye(folder, path):
    """dq_d - dq_db of both bursts folded about the sampling edges, rising clk_e and rising clk_eb."""
    wave = measure.read_wrdata(folder / "lane" / "lane.txt", decks.PROBES)
    time, data = wave["time"], wave["v(dq_d)"] - wave["v(dq_db)"]
    vdd = float(wave["v(clk_e)"].max())
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for found in lane.burst_edges(wave, vdd):
        first, last = found[5], found[-5]
        edges = np.concatenate([measure.crossings(time, wave[clock], vdd / 2, direction=1)[0]
                                for clock in ("v(clk_e)", "v(clk_eb)")])
        for edge in np.sort(edges[(edges >= first) & (edges <= last)]):
            window = (time > edge - decks.UI) & (time < edge + decks.UI)
            axes.plot((time[window] - edge) * 1e12, data[window], color="tab:blue", lw=0.4, alpha=0.5)
    axes.axhline(0.0, color="k", lw=0.6, ls="--")
    axes.set_xlabel("time from the nearest rising clk_e or clk_eb edge (ps)")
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
