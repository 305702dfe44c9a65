"""Datasheet curves from the runs of make plots and make mc."""
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from mc_summary import Failure, signed_offsets  # noqa: E402
from sim_figures import FigureError, read_printed  # noqa: E402

BAND_GHZ = (2.405, 2.48)
NOISE_PARTS = [("source", "50-ohm source"), ("transformer", "transformer"), ("tank", "LNA load"),
               ("degeneration", "degeneration"), ("core", "core devices\n(the remainder)")]
INJECTED_UA = ("-14", "-6", "6", "14")
MIN_POINTS = 5


class PlotError(Exception):
    pass


# READING

def read_columns(path, width):
    """Rows of a wrdata file, each exactly `width` finite numbers."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(item) for item in line.split()]
        except ValueError:
            raise PlotError(f"{path}, line {number}: not a row of numbers") from None
        if len(row) != width or not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}, line {number}: {len(row)} values where {width} finite ones belong")
        rows.append(row)
    if len(rows) < 10:
        raise PlotError(f"{path} holds {len(rows)} rows, too few for a curve")
    return rows


def read_figures(path, names):
    """The named figures that a run printed into its log, in the order asked."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        values = read_printed(path.read_text(errors="replace"))
    except FigureError as error:
        raise PlotError(f"{path}: {error}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise PlotError(f"{path} prints no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise PlotError(f"{path} prints {', '.join(bad)} as {values[bad[0]]}")
    return [values[name] for name in names]


def sweep(folder, pattern, names):
    logs = sorted(folder.glob(pattern))
    if len(logs) < MIN_POINTS:
        raise PlotError(f"{folder} holds {len(logs)} logs named {pattern}, not the {MIN_POINTS} or more of a sweep")
    return sorted(read_figures(log, names) for log in logs)


# THIRD-ORDER INTERCEPT

def slope(points):
    xs, ys = zip(*points)
    x_mean = sum(xs) / len(xs)
    y_mean = sum(ys) / len(ys)
    return sum((x - x_mean) * (y - y_mean) for x, y in points) / sum((x - x_mean) ** 2 for x in xs)


def intercept(points):
    """IIP3 in dBm from (tone dBm, fundamental A, IM3 A) points.

    Lines of slope 1 and 3 are fitted to the lower half of the sweep in dB re 1 uA. Their
    offsets and the crossing are returned as (iip3_dbm, fundamental_offset, im3_offset, fitted).
    """
    if len(points) < 4:
        raise PlotError(f"an intercept needs 4 or more tone levels, got {len(points)}")
    rows = []
    for power, fundamental, im3 in sorted(points):
        if not (math.isfinite(power) and fundamental > 0 and im3 > 0 and math.isfinite(fundamental * im3)):
            raise PlotError(f"unusable two-tone point {power}, {fundamental}, {im3}")
        rows.append((power, 20 * math.log10(fundamental / 1e-6), 20 * math.log10(im3 / 1e-6)))
    if len({row[0] for row in rows}) != len(rows):
        raise PlotError("two two-tone points at the same tone level")
    fitted = rows[:max(2, len(rows) // 2)]
    fundamental_slope = slope([(power, level) for power, level, _ in fitted])
    im3_slope = slope([(power, level) for power, _, level in fitted])
    if abs(fundamental_slope - 1) > 0.1 or abs(im3_slope - 3) > 0.3:
        raise PlotError(f"the lower tone levels give slopes of {fundamental_slope:.2f} and {im3_slope:.2f}, "
                        "not 1 and 3 as below compression")
    fundamental_offset = sum(level - power for power, level, _ in fitted) / len(fitted)
    im3_offset = sum(level - 3 * power for power, _, level in fitted) / len(fitted)
    return (fundamental_offset - im3_offset) / 2, fundamental_offset, im3_offset, len(fitted)


# DRAWING

def figure(width=6.4, height=4.0):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.figure(figsize=(width, height))


def s11_gain_plot(s11, gains, transistor_db, out):
    fig = figure()
    left, right = fig.subplots(1, 2)
    left.semilogx([row[0] / 1e9 for row in s11], [row[1] for row in s11], linewidth=1)
    left.axvspan(*BAND_GHZ, color="tab:orange", alpha=0.3, label="2.405 to 2.48 GHz")
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("S11 (dB)")
    left.set_title("input match, tt", fontsize=9)
    left.legend(fontsize=7, loc="lower left")
    left.grid(alpha=0.3, which="both")

    right.semilogx([hz / 1e6 for hz, _ in gains], [db for _, db in gains], "o-", markersize=3, linewidth=1,
                   label="model, tone from the LO")
    right.axhline(transistor_db, color="gray", linestyle="--", linewidth=0.8,
                  label=f"transistor bench, DC: {transistor_db:.1f} dB")
    right.set_xlabel("baseband frequency (MHz)")
    right.set_ylabel("conversion gain (dB)")
    right.set_title("gain to the TIA output, tt", fontsize=9)
    right.legend(fontsize=7, loc="lower left")
    right.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def noise_plot(shares, nf_db, out):
    fig = figure()
    axes = fig.subplots()
    labels = [label for _, label in NOISE_PARTS][::-1]
    values = shares[::-1]
    axes.barh(labels, values, color="tab:blue")
    for row, value in enumerate(values):
        axes.text(value + 0.8, row, f"{value:.1f}%", va="center", fontsize=8)
    axes.set_xlim(0, max(values) * 1.18)
    axes.set_xlabel("share of the output noise power at 2.44 GHz (%)")
    axes.set_title(f"noise contributions, NF {nf_db:.2f} dB, tt", fontsize=9)
    axes.grid(alpha=0.3, axis="x")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def wakeup_plot(runs, out):
    fig = figure(6.4, 4.2)
    top, bottom = fig.subplots(2, 1, sharex=True)
    for label, data in runs:
        top.plot([row[0] * 1e6 for row in data], [row[1] * 1e3 for row in data], label=label, linewidth=0.9)
    time_us = [row[0] * 1e6 for row in data]
    bottom.plot(time_us, [float(row[3] > 0.9) for row in data], label="strobe", linewidth=0.8)
    bottom.plot(time_us, [1.2 * (row[5] > 0.9) for row in data], label="ready", linewidth=0.8)
    top.set_ylabel("bb_p - bb_n (mV)")
    top.set_ylim(-90, 90)
    top.grid(alpha=0.3)
    top.legend(fontsize=7, ncol=2)
    bottom.set_xlabel("time (us)")
    bottom.set_yticks([])
    bottom.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def offset_hist_plot(offsets, out):
    fig = figure()
    axes = fig.subplots()
    everything = [value for values in offsets.values() for value in values]
    low = math.floor(min(everything) * 2) / 2
    high = math.ceil(max(everything) * 2) / 2
    edges = [low + 0.5 * step for step in range(int(round((high - low) / 0.5)) + 1)]
    for corner, values in offsets.items():
        axes.hist(values, bins=edges, histtype="step", linewidth=1.2, label=f"{corner}, {len(values)} samples")
    axes.set_xlabel("offset after trim, bb_p - bb_n (mV)")
    axes.set_ylabel("samples per 0.5 mV")
    axes.set_title("offset after trim over mismatch samples (make mc)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def iip3_plot(points, fit, out):
    iip3_dbm, fundamental_offset, im3_offset, fitted = fit
    fig = figure()
    axes = fig.subplots()
    powers = [power for power, _, _ in points]
    axes.plot(powers, [20 * math.log10(value / 1e-6) for _, value, _ in points], "o", markersize=4,
              label="fundamental")
    axes.plot(powers, [20 * math.log10(value / 1e-6) for _, _, value in points], "s", markersize=4,
              label="2f1 - f2 product")
    span = [min(powers), iip3_dbm + 5]
    axes.plot(span, [power + fundamental_offset for power in span], "--", color="tab:blue", linewidth=0.8)
    axes.plot(span, [3 * power + im3_offset for power in span], "--", color="tab:orange", linewidth=0.8)
    axes.plot([iip3_dbm], [iip3_dbm + fundamental_offset], "kx", markersize=8)
    axes.annotate(f"IIP3 {iip3_dbm:+.1f} dBm", (iip3_dbm, iip3_dbm + fundamental_offset),
                  textcoords="offset points", xytext=(-80, 8), fontsize=8)
    axes.set_xlabel("available input power per tone (dBm)")
    axes.set_ylabel("current into the TIA (dB re 1 uA, amplitude)")
    axes.set_title(f"two tones 100 and 120 kHz from the LO, model at tt (lines fitted to the lowest {fitted})",
                   fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


# MAIN

def load(runs, mc_dir, corners, samples):
    """Every input of every plot, read before any is drawn."""
    if not mc_dir.is_dir():
        raise PlotError(f"{mc_dir} is missing: run make mc first")
    if not corners:
        raise PlotError("no corner of the make mc run was given")
    offsets = {corner: signed_offsets(mc_dir, corner, samples) for corner in corners}

    s11 = read_columns(runs / "s11" / "spec" / "s11" / "tt" / "s11_wide.txt", 2)
    sweeps = runs / "sweep"
    gains = sweep(sweeps, "gain_*.log", ["tone_hz", "gain_model_db"])
    transistor_db, = read_figures(runs / "model" / "spec" / "model" / "tt" / "command.log", ["gain_transistor_db"])

    names = ["nf_db"] + [f"noise_{part}_pct" for part, _ in NOISE_PARTS]
    # the noise bench's figures come from its post script, which signoff logs apart
    nf_db, *shares = read_figures(runs / "noise" / "spec" / "noise" / "tt" / "post.log", names)

    inject = runs / "wakeup_inject" / "spec" / "wakeup_inject"
    waves = [(f"{float(current) * 5:+.0f} mV injected", read_columns(inject / f"tt_inject_ua_{current}" /
                                                                      "wakeup_wave.txt", 6))
             for current in INJECTED_UA]

    tones = sweep(sweeps, "twotone_*.log", ["tone_dbm", "fundamental_a", "im3_low_a"])
    return {
        "s11_gain.png": (s11_gain_plot, (s11, gains, transistor_db)),
        "noise.png": (noise_plot, (shares, nf_db)),
        "wakeup.png": (wakeup_plot, (waves,)),
        "offset_hist.png": (offset_hist_plot, (offsets,)),
        "iip3.png": (iip3_plot, (tones, intercept(tones))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from the runs of make plots and make mc")
    parser.add_argument("runs", type=Path, help="folder of the make plots runs")
    parser.add_argument("mc", type=Path, help="the --out folder of make mc")
    parser.add_argument("images", type=Path)
    parser.add_argument("--mc-corners", required=True)
    parser.add_argument("--mc-samples", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        plots = load(args.runs, args.mc, [corner for corner in args.mc_corners.split(",") if corner],
                     args.mc_samples)
    except (PlotError, Failure) as error:
        raise SystemExit(f"error: {error}") from None
    for name, (draw, inputs) in plots.items():
        draw(*inputs, args.images / name)
        print(f"wrote {args.images / name}")


if __name__ == "__main__":
    main()
