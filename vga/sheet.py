import argparse
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

from vga import measure, post, trim

matplotlib.use("Agg")
from matplotlib import pyplot, ticker

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "vga.toml"
DOC = ROOT / "doc"
FIGURE_INCHES = (6, 4)
FIGURE_DPI = 100
NOISE_SPOT = 10e6
NOISE_AGREEMENT = 0.02
TRIM_LIMIT_ROW = "min_gain_trimmed"
TRIM_KEYS = ("trim_code", "target_db", "min_gain_untrimmed_db", "min_gain_db")


class SheetError(measure.MeasureError):
    """A run is missing, garbled or not the one a plot needs."""


# CONFIGURATION

def _config(path=CONFIG):
    """Corners and rows of a configuration, those of its included file first."""
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SheetError(f"{path}: {error}") from error
    merged = _config(ROOT / data["include"]) if "include" in data else {"corner": [], "spec": []}
    for key in merged:
        merged[key].extend(data.get(key, []))
    return merged


def corners(path=CONFIG):
    return {corner["name"]: corner for corner in _config(path)["corner"]}


def spec_rows(path=CONFIG):
    return {row["name"]: row for row in _config(path)["spec"]}


def spec_row(name, path=CONFIG):
    for row in _config(path)["spec"]:
        if row["name"] == name:
            return row
    raise SheetError(f"{path}: no row {name}")


# RUN FOLDERS

class Run:
    def __init__(self, folder, bench, corner, temp, vdd, core):
        self.folder, self.bench, self.corner = folder, bench, corner
        self.temp, self.vdd, self.core = temp, vdd, core

    def conditions(self):
        return f"{self.temp:g} C, {self.vdd:g} V"

    def describe(self):
        return f"{self.corner} at {self.conditions()}, {self.core} vga_core"


def _last_value(text, pattern, path):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise SheetError(f"{path}: no match for {pattern!r}")
    try:
        return float(found[-1])
    except ValueError as error:
        raise SheetError(f"{path}: unparsed value {found[-1]!r}") from error


def _corner_of(name, known):
    matches = [corner for corner in known if name == corner or name.startswith(corner + "_")]
    if not matches:
        raise SheetError(f"run folder {name} belongs to no corner of {CONFIG.name}")
    return max(matches, key=len)


def read_run(folder, bench, known):
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        deck = folder / "header.spice"
    try:
        text = deck.read_text()
        cells = (folder / "cells.spice").read_text()
    except OSError as error:
        raise SheetError(f"{folder}: {error.strerror} ({error.filename})") from error
    temp = _last_value(text, r"^\.temp\s+(\S+)", deck)
    vdd = _last_value(text, r"^\.param\s+vdd\s*=\s*(\S+)", deck)
    if re.search(r"^\*\s*vga_core, extracted", cells, re.M):
        core = "extracted"
    elif re.search(r"^\.subckt\s+vga_core\s", cells, re.M):
        core = "schematic"
    else:
        raise SheetError(f"{folder / 'cells.spice'}: no vga_core")
    return Run(folder, bench, _corner_of(folder.name, known), temp, vdd, core)


def find_runs(output, bench, known):
    """Every run of a bench under one signoff sim output folder."""
    base = Path(output) / "spec" / bench
    folders = sorted(path for path in base.glob("*") if path.is_dir()) if base.is_dir() else []
    if not folders:
        raise SheetError(f"no {bench} runs under {base}")
    return [read_run(folder, bench, known) for folder in folders]


def single_run(output, bench, known, keep=None):
    """The one run of a bench, among those that keep accepts where it is given."""
    runs = [run for run in find_runs(output, bench, known) if keep is None or keep(run)]
    if len(runs) != 1:
        names = " ".join(run.folder.name for run in runs)
        raise SheetError(f"{output}: one {bench} run expected, found {len(runs)} ({names})")
    return runs[0]


def deck_parameter(run, name):
    """A .param value of the run's deck, the last definition of the name."""
    deck = run.folder / "run.sp"
    try:
        text = deck.read_text()
    except OSError as error:
        raise SheetError(f"{deck}: {error.strerror}") from error
    return _last_value(text, rf"^\.param\b.*?\b{re.escape(name)}\s*=\s*([^\s{{}}]+)", deck)


def own_conditions(run, known):
    corner = known[run.corner]
    if abs(run.temp - corner["temp"]) > 1e-9 or abs(run.vdd - corner["vdd"]) > 1e-9:
        raise SheetError(f"{run.folder}: run at {run.conditions()}, not at {run.corner}'s own "
                         f"{corner['temp']:g} C, {corner['vdd']:g} V")


def printed_figures(path, names):
    """Figures that a bench printed as 'name = number', the last of each name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SheetError(f"{path}: {error.strerror}") from error
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise SheetError(f"{path}: no {name}")
        try:
            value = float(found[-1])
        except ValueError as error:
            raise SheetError(f"{path}: unparsed {name} = {found[-1]!r}") from error
        if not np.isfinite(value):
            raise SheetError(f"{path}: {name} = {found[-1]}")
        figures[name] = value
    return figures


# FIGURES

def _figure(rows=1):
    figure, axes = pyplot.subplots(rows, 1, figsize=FIGURE_INCHES, dpi=FIGURE_DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def _finish(figure, footnote, path):
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(footnote, 110)), fontsize=6, color="0.35", va="bottom")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    print(f"wrote {path}")


def _footnote(runs):
    benches = sorted({run.bench for run in runs})
    return f"{', '.join(benches)} bench: " + "; ".join(f"{run.describe()} ({run.folder.name})" for run in runs)


# GAIN CONTROL

def gain_law(folder):
    control, gain, _ = post.law(Path(folder))
    return control, gain


def slope_db_per_v(control, gain_db):
    """Slope of the gain law between neighbouring control points, at their midpoints, in dB/V."""
    try:
        control = np.asarray(control, dtype=float)
        gain_db = np.asarray(gain_db, dtype=float)
    except (TypeError, ValueError) as error:
        raise SheetError(f"control or gain not numeric ({error})") from error
    if control.ndim != 1 or control.shape != gain_db.shape or control.size < 2:
        raise SheetError("control and gain must be equal vectors of two points or more")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(gain_db))):
        raise SheetError("control or gain not finite")
    order = np.argsort(control, kind="stable")
    control, gain_db = control[order], gain_db[order]
    if np.any(np.diff(control) <= 0):
        raise SheetError("control values repeat")
    return (control[1:] + control[:-1]) / 2, np.diff(gain_db) / np.diff(control)


def plot_gain(outputs, path):
    known = corners()
    runs = [single_run(output, "gain", known) for output in outputs]
    for run in runs:
        own_conditions(run, known)
    figure, (gain_axes, slope_axes) = _figure(2)
    codes = set()
    for run in runs:
        control, gain = gain_law(run.folder)
        middle, slope = slope_db_per_v(control, gain)
        common_mode = deck_parameter(run, "vicm")
        codes.add(int(sum(weight * deck_parameter(run, bit) for weight, bit in ((4, "b2"), (2, "b1"), (1, "b0")))))
        label = f"{run.corner} ({run.conditions()}, input {common_mode:g} V)"
        line, = gain_axes.plot(1000 * control, gain, label=label)
        slope_axes.plot(1000 * middle, slope, color=line.get_color())
    if len(codes) != 1:
        raise SheetError(f"gain runs at trim codes {sorted(codes)}")
    gain_axes.set_ylabel("gain (dB)")
    gain_axes.set_title(f"Gain against control, quasi-static, trim code {codes.pop()}",
                        fontsize=10)
    gain_axes.legend(fontsize=7)
    slope_axes.set_ylabel("slope (dB/V)")
    slope_axes.set_xlabel("control vcp - vcn (mV)")
    for axes in (gain_axes, slope_axes):
        axes.grid(True, alpha=0.3)
    _finish(figure, _footnote(runs), path)


# FREQUENCY RESPONSE

def detailed_bw_run(output, known):
    """The one bw run that wrote both responses; the bandwidth_ends rows run with detail=0."""
    return single_run(output, "bw", known, keep=lambda run: float(deck_parameter(run, "detail")) != 0)


def plot_bandwidth(output, path):
    known = corners()
    run = detailed_bw_run(output, known)
    own_conditions(run, known)
    figures = printed_figures(run.folder / "post.log", ["bw_mhz", "min_gain_bw_mhz"])
    figure, (axes,) = _figure()
    for name, end, figure_name in (("bw_response.txt", "maximum gain", "bw_mhz"),
                                   ("bw_min_response.txt", "minimum gain", "min_gain_bw_mhz")):
        response = measure.read_table(run.folder / name, ["frequency", "gain_db"])
        corner = figures[figure_name] * 1e6
        line, = axes.semilogx(response["frequency"], response["gain_db"],
                              label=f"{end}, -3 dB at {figures[figure_name]:.1f} MHz")
        level = np.interp(np.log10(corner), np.log10(response["frequency"]), response["gain_db"])
        axes.plot([corner], [level], "o", color=line.get_color(), markersize=4)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Frequency response into a second stage", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    _finish(figure, _footnote([run]), path)


# NOISE

def density_at(frequency, density, spot):
    """Density at one frequency, interpolated on a log frequency axis."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise SheetError("frequency must be positive and rising")
    if not frequency[0] <= spot <= frequency[-1]:
        raise SheetError(f"{spot:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(spot), np.log10(frequency), density))


def plot_noise(output, path):
    known = corners()
    run = single_run(output, "noise", known)
    own_conditions(run, known)
    spot = printed_figures(run.folder / "run.log", ["in_nv"])["in_nv"]
    spectrum = measure.read_table(run.folder / "noise_spectrum.txt", ["frequency", "inoise_spectrum"])
    density = 1e9 * spectrum["inoise_spectrum"]

    # The wide sweep must meet the 10 MHz figure, which catches a wrong vector or unit.
    swept = density_at(spectrum["frequency"], density, NOISE_SPOT)
    if abs(swept / spot - 1) > NOISE_AGREEMENT:
        raise SheetError(f"{run.folder}: wide sweep gives {swept:.3f} nV/rtHz at {NOISE_SPOT / 1e6:g} MHz, "
                         f"in_nv is {spot:.3f}")

    figure, (axes,) = _figure()
    axes.loglog(spectrum["frequency"], density, label="input-referred, 200 Ohm source included")
    axes.plot([NOISE_SPOT], [spot], "o", markersize=4, label=f"{spot:.2f} nV/rtHz at {NOISE_SPOT / 1e6:g} MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise (nV/rtHz)")
    axes.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(ticker.ScalarFormatter())
    axes.set_title("Input-referred noise at maximum gain", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    _finish(figure, _footnote([run]), path)


# TRIM

def trim_record(run):
    figures = printed_figures(run.folder / "command.log", TRIM_KEYS)
    code = figures["trim_code"]
    if code != int(code) or not 0 <= code <= 7:
        raise SheetError(f"{run.folder}: trim_code {code}")
    figures["trim_code"] = int(code)
    return figures


def trim_table(runs):
    """Records of the trim runs by corner and by (temperature, supply), checked for one code and one target."""
    table, codes, targets = {}, {}, set()
    for run in runs:
        record = trim_record(run)
        ends = table.setdefault(run.corner, {})
        if (run.temp, run.vdd) in ends:
            raise SheetError(f"two trim runs at {run.corner}, {run.conditions()}")
        ends[(run.temp, run.vdd)] = record
        codes.setdefault(run.corner, set()).add(record["trim_code"])
        targets.add(record["target_db"])
    conditions = {frozenset(ends) for ends in table.values()}
    if len(conditions) != 1:
        raise SheetError("the trim runs cover other conditions at different corners")
    for corner, found in codes.items():
        if len(found) != 1:
            raise SheetError(f"{corner}: trim codes {sorted(found)} from one search condition")
    if len(targets) != 1:
        raise SheetError(f"trim targets {sorted(targets)} differ between runs")
    ends = sorted(conditions.pop())
    temps = sorted({temp for temp, _ in ends})
    supplies = sorted({vdd for _, vdd in ends})
    if len(temps) < 2 or len(supplies) < 2 or len(ends) != len(temps) * len(supplies):
        raise SheetError(f"trim runs at {ends}, not every temperature at every supply")
    return table, ends, targets.pop()


def _trim_runs(output):
    known = corners()
    runs = find_runs(output, "trim", known)
    order = list(known)
    return sorted(runs, key=lambda run: order.index(run.corner))


def write_trim_report(output, path):
    runs = _trim_runs(output)
    table, ends, target = trim_table(runs)
    cores = sorted({run.core for run in runs})
    heading = " | ".join(f"{temp:g} C, {vdd:g} V" for temp, vdd in ends)
    lines = [
        f"Generated by `python3 -m vga.sheet trim {output}` (vga/sheet.py), run by `make trim-report`.",
        "",
        "# Trim report",
        "",
        f"The trim code of each process corner is picked at {trim.SEARCH_TEMP} C and {trim.SEARCH_VDD} V, "
        "as the code whose minimum gain lies nearest the target (the typical minimum gain, tt at code 4). "
        "The minimum gain is then simulated at code 4 and at the picked code at both temperature ends "
        "and both supply ends.",
        "",
        "Each cell gives the minimum gain in dB at code 4, then at the picked code.",
        "",
        f"| Corner | Code | Target (dB) | {heading} |",
        "|---" * (3 + len(ends)) + "|",
    ]
    for corner, records in table.items():
        code = next(iter(records.values()))["trim_code"]
        cells = " | ".join(f"{records[end]['min_gain_untrimmed_db']:.2f} / {records[end]['min_gain_db']:.2f}"
                           for end in ends)
        lines.append(f"| {corner} | {code} | {target:.2f} | {cells} |")
    lines += [
        "",
        f"The runs are the trim bench of `signoff/vga.toml` (command `python3 -m vga.trim`) "
        f"with vga_core {' and '.join(cores)}, read from `{output}`.",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def plot_trim(output, path):
    runs = _trim_runs(output)
    table, ends, target = trim_table(runs)
    limit = spec_row(TRIM_LIMIT_ROW)["max"]
    figure, (axes,) = _figure()
    names = list(table)
    spread = 0.6 / len(ends)
    for index, end in enumerate(ends):
        offset = (index - (len(ends) - 1) / 2) * spread
        places = np.arange(len(names)) + offset
        before = [table[name][end]["min_gain_untrimmed_db"] for name in names]
        after = [table[name][end]["min_gain_db"] for name in names]
        line, = axes.plot(places, after, "o", markersize=5, label=f"{end[0]:g} C, {end[1]:g} V")
        axes.plot(places, before, "o", markersize=5, markerfacecolor="none", color=line.get_color())
        axes.vlines(places, before, after, color=line.get_color(), linewidth=0.8)
    axes.axhline(target, color="0.3", linewidth=0.8)
    axes.axhspan(target - limit, target + limit, color="0.9", zorder=0)
    axes.set_xticks(range(len(names)), [f"{name}\ncode {next(iter(table[name].values()))['trim_code']}"
                                        for name in names], fontsize=8)
    axes.set_ylabel("minimum gain (dB)")
    axes.set_title(f"Minimum gain, code 4 (open) and trimmed (filled), target {target:.2f} dB", fontsize=10)
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    cores = sorted({run.core for run in runs})
    footnote = (f"trim bench at {', '.join(names)}, {' and '.join(cores)} vga_core, "
                f"code picked at {trim.SEARCH_TEMP} C and {trim.SEARCH_VDD} V; "
                f"shaded band within {limit:g} dB of the target, the specification's limit")
    _finish(figure, footnote, path)


# COMMAND LINE

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m vga.sheet")
    commands = parser.add_subparsers(dest="command", required=True)
    at = commands.add_parser("at", help="--at arguments of a corner's own temperature and supply")
    at.add_argument("corner")
    for name in ("gain", "bw", "noise", "trim"):
        command = commands.add_parser(name, help=f"datasheet output from {name} runs")
        command.add_argument("output", nargs="+" if name == "gain" else None,
                             help="signoff sim output folder (--out)")
        command.add_argument("--doc", type=Path, default=DOC)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "at":
            known = corners()
            if arguments.corner not in known:
                raise SheetError(f"no corner {arguments.corner} in {CONFIG.name}")
            corner = known[arguments.corner]
            print(f"--at temp={corner['temp']:g} --at vdd={corner['vdd']:g}")
        elif arguments.command == "gain":
            plot_gain(arguments.output, arguments.doc / "gain_control.png")
        elif arguments.command == "bw":
            plot_bandwidth(arguments.output, arguments.doc / "frequency_response.png")
        elif arguments.command == "noise":
            plot_noise(arguments.output, arguments.doc / "noise_density.png")
        else:
            write_trim_report(arguments.output, arguments.doc / "trim_report.md")
            plot_trim(arguments.output, arguments.doc / "trim_min_gain.png")
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
