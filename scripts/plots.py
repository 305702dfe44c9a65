"""Datasheet curves from the waveform files that the benches write in their run folders."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_columns(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10:
        raise SystemExit(f"error: {path} holds no waveform")
    return data


def wakeup_plot(runs, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for label, folder in runs:
        data = read_columns(folder / "wakeup_wave.txt")
        time_us = data[:, 0] * 1e6
        top.plot(time_us, data[:, 1] * 1e3, label=label, linewidth=0.9)
    strobe = data[:, 3] > 0.9
    ready = data[:, 5] > 0.9
    bottom.plot(time_us, strobe, label="strobe", linewidth=0.8)
    bottom.plot(time_us, 1.2 * ready, label="ready", linewidth=0.8)
    top.set_ylabel("bb_p - bb_n (mV)")
    top.set_ylim(-90, 90)
    top.grid(alpha=0.3)
    top.legend(fontsize=7, ncol=2)
    bottom.set_xlabel("time (us)")
    bottom.set_yticks([])
    bottom.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plots.py SIGNOFF_OUT_FOLDER IMAGE_FOLDER")
    spec = Path(sys.argv[1]) / "spec"
    images = Path(sys.argv[2])
    inject = spec / "wakeup_inject"
    runs = []
    for current in ("-14", "-6", "6", "14"):
        folder = inject / f"tt_inject_ua_{current}"
        if not folder.is_dir():
            raise SystemExit(f"error: no run folder {folder}")
        runs.append((f"{float(current) * 5:+.0f} mV injected", folder))
    wakeup_plot(runs, images / "wakeup.png")


if __name__ == "__main__":
    main()
