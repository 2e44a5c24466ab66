"""Datasheet curves from the run folders of one signoff run.

    python3 -m odiris.plots build/signoff/odiris doc
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from odiris import spice  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
SIZE = (6.4, 4.0)
DPI = 80

WINDOW = re.compile(r"^window [\d.]+ ns: (?P<amplitude>[\d.]+) uA, gc (?P<gc>on|off), code (?P<code>\d+)"
                    r"(?: (?P<how>found|loaded))?, 1 stop, delay (?P<delay>[\d.]+) ns.*: ok$")


class PlotError(RuntimeError):
    """A run folder or figure that a plot needs is missing."""


def run_folder(root, bench, corner):
    folder = Path(root) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    return folder


def columns(path, count):
    """Scale and values of a wrdata file with count vectors."""
    data = spice.read_table(path, count)
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def finish(figure, axes, path, title):
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# TRANSIMPEDANCE
def response(root, out):
    frequency, (gc_off, alone, gc_on) = columns(run_folder(root, "tia_ac", "tt") / "response.dat", 3)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency, 20 * np.log10(gc_off), label="gc off, replica attached (TIA output)")
    axes.semilogx(frequency, 20 * np.log10(alone), "--", label="TIA alone")
    axes.semilogx(frequency, 20 * np.log10(gc_on * 10), label="gc on x 10 (select output)")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dB Ohm)")
    axes.set_ylim(40, 80)
    finish(figure, axes, out / "response.png", "Transimpedance at tt, TIA and replica extracted")


# NOISE
def noise(root, out):
    folder = run_folder(root, "tia_noise", "tt")
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label in (("noise_gc_off", "gc off (TIA output)"), ("noise_alone", "TIA alone"),
                        ("noise_gc_on", "gc on (select output)"),
                        ("noise_floor", "4.07 kOhm and 444 Ohm feedback pairs")):
        frequency, (density,) = columns(folder / f"{name}.dat", 1)
        axes.loglog(frequency, density * 1e12, label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (pA/rtHz)")
    finish(figure, axes, out / "noise.png", "Input-referred current noise at tt, TIA and replica extracted")


# WALK
def stop_delays(folder):
    """(segment, gc, amplitude in uA, delay in ps) of each timed window of a chain run."""
    path = folder / "post.log"
    if not path.is_file():
        raise PlotError(f"no {path}")
    rows = []
    for line in path.read_text().splitlines():
        match = WINDOW.match(line)
        if match:
            segment = f"code {match['code']} found" if match["how"] == "found" else f"code {match['code']}"
            rows.append((segment, match["gc"], float(match["amplitude"]), float(match["delay"]) * 1e3))
    if not rows:
        raise PlotError(f"no timed window in {path}")
    return rows


def walk(root, out):
    figure, grid = plt.subplots(2, 2, figsize=(8, 6), sharex=True, sharey=True)
    markers = ["o", "s", "^", "v"]
    for axes, corner in zip(grid.flat, CORNERS):
        rows = stop_delays(run_folder(root, "chain", corner))
        for index, segment in enumerate(sorted({row[0] for row in rows})):
            earliest = min(d for s, _, a, d in rows if s == segment and a >= 1.8)
            for gc, style in (("off", "-"), ("on", ":")):
                points = sorted((a, d - earliest) for s, g, a, d in rows if s == segment and g == gc and a >= 1.8)
                if points:
                    amplitude, delay = zip(*points)
                    axes.semilogx(amplitude, delay, style, marker=markers[index % len(markers)], color=f"C{index}",
                                  label=segment if gc == "off" else None, markersize=4)
        axes.set_title(corner, fontsize=9)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
    for axes in grid[1]:
        axes.set_xlabel("pulse (uA); solid gc off, dotted gc on")
    for axes in grid[:, 0]:
        axes.set_ylabel("delay minus earliest (ps)")
    figure.suptitle("Stop delay against amplitude, chain on transistors", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "walk.png", dpi=DPI)
    plt.close(figure)


# TRIM
def trim_transfer(folder):
    path = folder / "trim_transfer.txt"
    if not path.is_file():
        raise PlotError(f"no {path}")
    trips = [float(line.split()[1]) for line in path.read_text().splitlines() if re.match(r"^\d+\t", line)]
    if len(trips) != 32:
        raise PlotError(f"{path} holds {len(trips)} codes, not 32")
    return np.array(trips)


def trim(root, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        trips = trim_transfer(run_folder(root, "trim", corner))
        axes.plot(range(32), trips * 1e3, marker=".", color=COLOURS[corner], label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip at the gain-stage input (mV)")
    finish(figure, axes, out / "trim.png", "Trim transfer, shaper and timing comparator")


# CALIBRATION
def sampled(root, row):
    """Figures of one row by corner, one for each mismatch sample."""
    path = Path(root) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"no {path}")
    values = {}
    with path.open() as file:
        for record in csv.DictReader(file):
            if record["row"] == row:
                corner = record["where"].split("/")[0].split(" ")[0]
                values.setdefault(corner, []).append(float(record["value"]))
    if not values:
        raise PlotError(f"no figures of {row} in {path}")
    return values


def calibration(root, out):
    before = sampled(root, "offset_before_trim")
    after = sampled(root, "offset")
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        axes.plot(np.full(len(before[corner]), index - 0.1), before[corner], "o", color=COLOURS[corner],
                  label="before trim" if index == 0 else None, markersize=4)
        axes.plot(np.full(len(after[corner]), index + 0.1), after[corner], "x", color=COLOURS[corner],
                  label="after the search (magnitude)" if index == 0 else None, markersize=5)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("offset at the gain-stage input (mV)")
    finish(figure, axes, out / "calibration.png", "Offset over 10 mismatch seeds a corner")


PLOTS = [response, noise, walk, trim, calibration]


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m odiris.plots SIGNOFF_OUT_FOLDER PNG_FOLDER")
        return 2
    root, out = Path(argv[1]), Path(argv[2])
    failed = 0
    for plot in PLOTS:
        try:
            plot(root, out)
            print(f"{plot.__name__}: written")
        except (PlotError, spice.OutputError) as problem:
            print(f"{plot.__name__}: {problem}")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
