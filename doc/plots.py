#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt_1v80_27C", "ss_1v60_0C", "ff_2v00_85C")
SEGMENT = re.compile(r"^segment (\w+): x ([-+]\d+\.\d+), .*?density (\S+) of 256")
LINEARITY = re.compile(r"^linearity x\s+([-+]\d+\.\d+)%: code\s+(\S+), error")
STORED = re.compile(r"^stored zero (\S+) of (\d+)")
WINDOW = 8192


def law(x):
    return 8.0 * x / (1.0 + x)


def channel_errors(log):
    """Density error of each sensor segment after the zero stored from the pair straight and
    crossed, in counts of 256, as the density row takes it."""
    densities, sensors = {}, {}
    with open(log) as handle:
        for line in handle:
            match = SEGMENT.match(line)
            if match:
                densities[match.group(1)] = float(match.group(3))
                sensors[match.group(1)] = float(match.group(2))
    missing = {"zero", "crossed", "minus", "middle", "plus"} - set(densities)
    if missing:
        sys.exit(f"plots: {log} has no {', '.join(sorted(missing))} segment")
    zero = 0.5 * (densities["zero"] + densities["crossed"])
    return [(sensors[name], densities[name] - zero - 256 * law(sensors[name]))
            for name in ("minus", "middle", "plus")]


def model_linearity(log):
    zero, points = None, []
    with open(log) as handle:
        for line in handle:
            match = STORED.match(line)
            if match:
                zero = float(match.group(1))
            match = LINEARITY.match(line)
            if match:
                x = float(match.group(1)) / 100
                points.append((x, 256 * ((float(match.group(2)) - zero) / WINDOW - law(x))))
    if zero is None or not points:
        sys.exit(f"plots: {log} holds no linearity sweep")
    return points


def density_plot(channel_folder, records_log, target):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, marker in zip(CORNERS, "osD"):
        points = channel_errors(os.path.join(channel_folder, corner, "command.log"))
        axes.plot([100 * x for x, _ in points], [error for _, error in points], marker, label=f"{corner}, transistors")
    points = model_linearity(records_log)
    axes.plot([100 * x for x, _ in points], [error for _, error in points], "-", color="grey",
              label="tt_1v80_27C, model, 8192-cycle window")
    axes.axhline(2, color="red", linewidth=0.8)
    axes.axhline(-2, color="red", linewidth=0.8)
    axes.set_xlabel("x (%)")
    axes.set_ylabel("density error (counts of 256)")
    axes.set_ylim(-2.5, 2.5)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(target)


def loop_plot(folders, target):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for corner in CORNERS:
        path = os.path.join(folders, corner, "loop_s_phase0.txt")
        rows = []
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) == 4:
                    rows.append((float(fields[0]), float(fields[1]), float(fields[3])))
        if not rows:
            sys.exit(f"plots: {path} holds no loop gain")
        frequency = [row[0] for row in rows]
        gain.semilogx(frequency, [20 * math.log10(row[1]) for row in rows], label=corner)
        phase.semilogx(frequency, [row[2] for row in rows], label=corner)
    gain.axhline(0, color="grey", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, linewidth=0.3)
    gain.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


def noise_plot(record, target):
    with open(record) as handle:
        codes = [int(line) for line in handle if line.strip()]
    if len(codes) < 2:
        sys.exit(f"plots: {record} holds too few windows")
    values = [100 * (code / WINDOW) / (8 - code / WINDOW) for code in codes]
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    low, high = min(codes), max(codes)
    edges = [100 * ((code - 0.5) / WINDOW) / (8 - (code - 0.5) / WINDOW) for code in range(low, high + 2)]
    axes.hist(values, bins=edges, color="steelblue")
    axes.set_xlabel("x read from one 8192-cycle window, before zero correction (%)")
    axes.set_ylabel("windows")
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from the logs of finished runs")
    parser.add_argument("--channel", required=True, help="folder of the channel bench, one subfolder a corner")
    parser.add_argument("--loop", required=True, help="folder of the fvf_loop bench, one subfolder a corner")
    parser.add_argument("--records", required=True, help="folder of the records bench at tt_1v80_27C")
    options = parser.parse_args()
    here = os.path.dirname(os.path.abspath(__file__))
    density_plot(options.channel, os.path.join(options.records, "command.log"),
                 os.path.join(here, "density_error.png"))
    loop_plot(options.loop, os.path.join(here, "fvf_loop.png"))
    noise_plot(os.path.join(options.records, "record_+0.00.txt"), os.path.join(here, "model_noise.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
