"""Plots of a lane run for the datasheet: the eye at dq_d and the training trace."""

import argparse
import json
from pathlib import Path

import matplotlib
import numpy as np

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
            axes.plot((time[window] - edge) * 1e12, data[window], color="tab:blue", lw=0.4, alpha=0.5)
    axes.axhline(float(np.median(wave["v(vmid)"])), color="k", lw=0.6, ls="--")
    axes.set_xlabel("time from the nearest clk_e edge (ps)")
    axes.set_ylabel("dq_d (V)")
    axes.set_title("dq_d at the sampler input, transistor lane", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def training(folder, path):
    record = json.loads((folder / "lane.json").read_text())
    codes = np.array(record["trace_codes"])
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for bit in range(codes.shape[1]):
        axes.plot(codes[:, bit], lw=1.5 if bit == record["lane_bit"] else 0.8,
                  label=f"bit {bit} ({record['skews_ps'][bit]:+.1f} ps)")
    axes.plot(record["trace_strobe"], "k--", lw=1.2, label="strobe")
    axes.set_xlabel("training step (19.2 ns)")
    axes.set_ylabel("delay code")
    axes.set_title("first training by count imbalance, behavioural byte", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="the lane bench's run folder")
    parser.add_argument("--eye", type=Path, required=True)
    parser.add_argument("--training", type=Path, required=True)
    arguments = parser.parse_args()
    eye(arguments.folder, arguments.eye)
    training(arguments.folder, arguments.training)


if __name__ == "__main__":
    main()
