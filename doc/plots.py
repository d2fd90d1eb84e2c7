#!/usr/bin/env python3
import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
WAVE_NAMES = ("v(vaux)", "v(en)", "v(vdd18)", "v(done)", "v(xdut.xcore.vg)", "v(env)")


class PlotError(Exception):
    pass


# RUN FIGURES
def parse_where(where):
    words = where.split()
    if not words or words[0] not in CORNERS:
        raise PlotError(f"no corner in '{where}'")
    corner, sample, conditions = words[0], None, {}
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample":
            if not rest or not rest[0].isdigit():
                raise PlotError(f"sample without a number in '{where}'")
            sample = int(rest.pop(0))
        elif re.fullmatch(r"[a-z_]\w*=[-+0-9.eE]+", word):
            name, value = word.split("=")
            conditions[name] = float(value)
        else:
            raise PlotError(f"unread word '{word}' in '{where}'")
    return corner, sample, conditions


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path} has no row, where and value columns")
        figures = []
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}: value '{line['value']}' of {line['row']} is no number")
            if not np.isfinite(value):
                raise PlotError(f"{path}: value of {line['row']} is not finite")
            corner, sample, conditions = parse_where(line["where"])
            figures.append({"row": line["row"], "corner": corner, "sample": sample,
                            "conditions": conditions, "value": value,
                            "netlist": line.get("netlist", "")})
    return figures


def select(figures, row):
    chosen = [figure for figure in figures if figure["row"] == row]
    if not chosen:
        raise PlotError(f"no figures of row {row}")
    return chosen


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise PlotError("a spread needs at least two values")
    return {"least": values.min(), "greatest": values.max(), "mean": values.mean(),
            "sigma": values.std(ddof=1)}


# WAVEFORMS
def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise PlotError(f"{path} is empty")
    names = lines[0].split()
    if names[0] != "time" or set(WAVE_NAMES) - set(names[1:]):
        raise PlotError(f"{path} lacks the time column or one of {', '.join(WAVE_NAMES)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise PlotError(f"{path} has a line that is not numbers")
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(names):
        raise PlotError(f"{path} has ragged or too few lines")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise PlotError(f"{path} has a value that is not finite, or time runs back")
    return {name: data[:, index] for index, name in enumerate(names)}


def find_one(folder, pattern):
    matches = sorted(Path(folder).glob(pattern))
    if len(matches) != 1:
        raise PlotError(f"{len(matches)} files match {pattern} under {folder}, one expected")
    return matches[0]


# PLOTS
def save(figure, path, source):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": "doc/plots.py", "Source": str(source)})
    plt.close(figure)


def label(axes, ylabel, xlabel=None, legend="upper right", legend_columns=1):
    if xlabel:
        axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(loc=legend, ncol=legend_columns, fontsize=8)
    axes.grid(alpha=0.3)


def plot_startup(wave, path, source):
    time_us = wave["time"] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    upper.plot(time_us, wave["v(vaux)"], label="vaux")
    upper.plot(time_us, wave["v(en)"], label="en")
    upper.plot(time_us, wave["v(vdd18)"], label="vdd18")
    upper.plot(time_us, wave["v(done)"], label="done")
    label(upper, "V", legend="upper left", legend_columns=4)
    lower.plot(time_us, wave["v(env)"] * 1e3, label="ring swing envelope (mV)")
    lower.plot(time_us, wave["v(xdut.xcore.vg)"] * 1e3, label="footer gate vg (mV)")
    label(lower, "mV", "time after the source step (us)")
    save(figure, path, source)


def plot_trip_spread(figures, path, source):
    samples = select(figures, "pg_trip_mismatch")
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for position, corner in enumerate(CORNERS):
        values = [figure_["value"] for figure_ in samples if figure_["corner"] == corner]
        stats = spread(values)
        axes.plot(np.full(len(values), position), values, "o", alpha=0.6)
        axes.errorbar(position + 0.2, stats["mean"], yerr=3 * stats["sigma"], fmt="k_", capsize=4)
    axes.axhspan(0.55, 0.75, color="green", alpha=0.08, label="0.55 to 0.75 V")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    label(axes, "rising trip (V)")
    save(figure, path, source)


def plot_off_current(figures, path, source):
    sweep = select(figures, "off_current")
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        for vsrc in sorted({figure_["conditions"].get("vsrc") for figure_ in sweep if figure_["corner"] == corner}):
            points = sorted((figure_["conditions"]["temp"], figure_["value"]) for figure_ in sweep
                            if figure_["corner"] == corner and figure_["conditions"].get("vsrc") == vsrc)
            if len(points) < 2:
                continue
            temps, currents = zip(*points)
            axes.plot(temps, currents, "o-", label=f"{corner}, {vsrc * 1e3:.0f} mV")
    if not axes.lines:
        raise PlotError("the off-current sweep has no corner with two temperatures")
    axes.set_ylim(bottom=0)
    label(axes, "input current after shut-down (uA)", "temperature (C)", legend="lower left")
    save(figure, path, source)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet plots from sign-off runs")
    parser.add_argument("--run", required=True, help="output folder of the macro's sign-off run")
    parser.add_argument("--sweep", required=True, help="output folder of the off-current sweep")
    parser.add_argument("--out", default="doc/img")
    options = parser.parse_args(arguments)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        wave_path = find_one(Path(options.run) / "spec" / "macro", "tt*/macro_wave.txt")
        plot_startup(read_wave(wave_path), out / "startup_tt.png", wave_path)
        values_path = Path(options.run) / "spec" / "values.csv"
        plot_trip_spread(read_values(values_path), out / "pg_trip_spread.png", values_path)
        sweep_path = Path(options.sweep) / "spec" / "values.csv"
        plot_off_current(read_values(sweep_path), out / "off_current.png", sweep_path)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
