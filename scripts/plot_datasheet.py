#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py  datasheet plots of the loop, sfdr, wake and returnmap runs
# ------------------------------------------------------------------------------
import argparse
import math
import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_margin  # noqa: E402
import returnmap  # noqa: E402
import spectrum  # noqa: E402
from wrdata import read_rows  # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
FIGSIZE = (6, 3.5)
DPI     = 100
LABEL   = "plot_datasheet"

# loop bench: file, printed margin, legend, colour
LOOPS       = (
    ("loop_dm.txt",       "pm_diff_deg",       "differential",           "C0"),
    ("loop_dm_boost.txt", "pm_diff_boost_deg", "differential, boost on", "C3"),
    ("loop_cm1.txt",      "pm_cm1_deg",        "first-stage CM (cm1)",   "C2"),
    ("loop_cm2.txt",      "pm_cm2_deg",        "output-stage CM (cm2)",  "C1"),
)
PM_AGREE    = 0.1        # deg, plot against the bench's printed margin

# sfdr bench
SFDR_FILE  = "sfdr.txt"
SFDR_AGREE = 0.01       # dB, plot against the post script's printed figure
SFDR_FLOOR = -160       # dBc, bottom of the stems

# wake bench
WAKE_STARTS = range(9)
WAKE_HEADER = ("time", "wake_out", "v(en)", "v(bias_en)", "v(amp_en)", "v(hold)", "v(ready)")
WAKE_LINES  = ("en", "bias_en", "amp_en", "hold", "ready")
WAKE_TARGET = 0.6       # V, the held sample's target, twice the 0.3 V input
WAKE_NONE   = 9999      # ns, the bench's figure for no wake

# returnmap bench
LOOPS_TOML = "benches/returnmap.toml"


class PlotError(Exception):
    """A run folder or file that can't be plotted."""


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
def run_dir(folder, bench, run):
    """The folder of one run of a signoff sim output folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder} is not a folder")
    path = folder / "spec" / bench / run
    if not path.is_dir():
        raise PlotError(f"{path} is missing: no {run} run of bench {bench} in {folder}")
    return path


def netlist_source(path):
    """'extracted ota' or 'schematic ota', from the comment above the run's .subckt ota."""
    cells = path / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells} is missing")
    previous = ""
    for line in cells.read_text(errors="replace").splitlines():
        if re.match(r"\s*\.subckt\s+ota\s", line, re.I):
            return "extracted ota" if "extracted" in previous.lower() else "schematic ota"
        previous = line
    raise PlotError(f"{cells} holds no .subckt ota")


def revision():
    """HEAD's commit, or 'working tree' where a tracked file outside doc/ differs from it."""
    def git(*args):
        return subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True,
                              check=True).stdout.strip()
    try:
        head = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc")
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"can't read the revision from git ({error}): give --revision") from None
    return "working tree" if changed else f"commit {head}"


def figures(log):
    """The `name = number` lines of a run's log, by name (the last of each), less a plot's prefix."""
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    found = {}
    text = log.read_text(errors="replace")
    for name, value in re.findall(r"(?m)^\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*$", text):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def figure_of(log, values, name):
    if name not in values or not math.isfinite(values[name]):
        raise PlotError(f"{log} prints no {name}")
    return values[name]


def checked(rows, path, least=2):
    data = np.array(rows, dtype=float)
    if len(data) < least:
        raise PlotError(f"{LABEL}: {path.name}: {len(data)} rows, too few to plot")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{LABEL}: {path.name}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{LABEL}: {path.name}: the first column does not increase")
    return data


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 7, "legend.fontsize": 6})
    return plt


def finish(plt, figure, caption, out):
    figure.text(0.995, 0.005, caption, ha="right", va="bottom", fontsize=5.5, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
def read_loop(path):
    """(frequency, dB, continuous degrees) of one loop's wrdata file, checked."""
    try:
        return loop_margin.read_loop(path)
    except loop_margin.MarginError as error:
        raise PlotError(str(error)) from None


def plot_loop(folder, corner, out, revision_text):
    path = run_dir(folder, "loop", corner)
    log = path / "post.log"
    printed = figures(log)
    loops = []
    for name, margin, label, colour in LOOPS:
        frequency, gain_db, phase = read_loop(path / name)
        found = loop_margin.analyse(frequency, gain_db, phase)
        pm = found["margin_deg"]
        bench = figure_of(log, printed, margin)
        if abs(pm - bench) > PM_AGREE:
            raise PlotError(f"{LABEL}: {name}: phase margin {pm:.2f} deg, the bench printed "
                            f"{margin} = {bench:.2f}")
        # phase less its negative-feedback branch, not wrapped
        loops.append((frequency, gain_db, phase - found["branch_deg"], found["fc_hz"],
                      found["crossover_phase_deg"] - found["branch_deg"], pm, label, colour))
    caption = f"loop bench, {corner}, {netlist_source(path)}, {revision_text}"

    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGSIZE)
    for frequency, gain_db, phase, fc, at, pm, label, colour in loops:
        where = f"at {fc / 1e6:.0f} MHz" if fc else "no crossover"
        top.semilogx(frequency, gain_db, color=colour, linewidth=1,
                     label=f"{label}: PM {pm:.1f}\u00b0 {where}")
        bottom.semilogx(frequency, phase, color=colour, linewidth=1)
        if fc:
            top.plot(fc, 0, "o", color=colour, markersize=3)
            bottom.plot(fc, at, "o", color=colour, markersize=3)
    low = min(90 * np.floor(loop[2].min() / 90) for loop in loops)
    high = max(90 * np.ceil(loop[2].max() / 90) for loop in loops)
    top.axhline(0, color="0.5", linewidth=0.6)
    bottom.axhline(-180, color="0.5", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    top.set_title(f"Loop gains in the amplify phase, {corner}")
    top.legend(loc="lower left")
    bottom.set_ylabel("phase (deg)")
    bottom.set_yticks(np.arange(low, high + 1, 90))
    bottom.set_ylim(low - 10, high + 10)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(loops[0][0][0], loops[0][0][-1])
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    finish(plt, figure, caption, out)
    return path, caption


# ------------------------------------------------------------------------------
# SFDR spectrum
# ------------------------------------------------------------------------------
def sfdr_post(path):
    """--first, --period, --count and --bin of the post command that the run ran."""
    command = path / "post.log.cmd"
    if not command.is_file():
        raise PlotError(f"{command} is missing: the run ran no post script")
    words = []
    try:
        # the command line wraps the post line in `bash -c '...'`
        for word in shlex.split(command.read_text(errors="replace")):
            words += shlex.split(word) if " " in word else [word]
    except ValueError:
        words = []
    marks = [word.endswith("spectrum.py") for word in words]
    if True not in marks:
        raise PlotError(f"{command}: no scripts/spectrum.py command")
    options = words[marks.index(True) + 2:]
    given = dict(zip(options[::2], options[1::2]))
    try:
        return argparse.Namespace(first=float(given["--first"]), period=float(given["--period"]),
                                  count=int(given["--count"]), bin=int(given["--bin"]))
    except (KeyError, ValueError):
        raise PlotError(f"{command}: the post command needs --first, --period, --count and --bin, "
                        f"as numbers") from None


def sfdr_spectrum(record, tone_bin, period):
    """(frequency Hz, dBc, spur bin, sfdr dB) of bins 1..count/2 of a coherent record."""
    try:
        dbc, spur, _ = spectrum.sfdr(record, tone_bin)
    except spectrum.SpectrumError as error:
        raise PlotError(f"{LABEL}: {error}") from None
    power = spectrum.power(record)
    count = len(record)
    bins = np.arange(1, len(power))
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(power[bins] / power[tone_bin])
    return bins / (count * period), np.maximum(level, SFDR_FLOOR), spur, dbc


def plot_sfdr(folder, corner, out, revision_text):
    path = run_dir(folder, "sfdr", corner)
    post = sfdr_post(path)
    try:
        time, value = spectrum.read_record(path / SFDR_FILE)
        record = spectrum.sample(time, value, post.first, post.period, post.count)
    except spectrum.SpectrumError as error:
        raise PlotError(f"{LABEL}: {error}") from None
    frequency, level, spur, dbc = sfdr_spectrum(record, post.bin, post.period)
    log = path / "post.log"
    bench = figure_of(log, figures(log), "sfdr_dbc")
    if abs(dbc - bench) > SFDR_AGREE:
        raise PlotError(f"{LABEL}: SFDR {dbc:.3f} dB, the post script printed sfdr_dbc = {bench:.3f}")
    caption = f"sfdr bench, {corner}, {netlist_source(path)}, {revision_text}"

    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGSIZE)
    mhz = frequency / 1e6
    axis.vlines(mhz, SFDR_FLOOR, level, color="C0", linewidth=1.2)
    axis.plot(mhz, level, "o", color="C0", markersize=2.5)
    tone, worst = mhz[post.bin - 1], mhz[spur - 1]
    axis.plot(tone, 0, "o", color="C3", markersize=4, label=f"tone, bin {post.bin}")
    axis.plot(worst, -dbc, "s", color="C1", markersize=4, label=f"largest spur, bin {spur}")
    axis.axhline(-dbc, color="C1", linewidth=0.6, linestyle="--")
    axis.annotate(f"SFDR {dbc:.1f} dB", xy=(worst, -dbc / 2), xytext=(worst - 0.06, -dbc / 2),
                  fontsize=7, ha="right", va="center")
    axis.annotate("", xy=(worst, 0), xytext=(worst, -dbc),
                  arrowprops={"arrowstyle": "<->", "color": "C1", "linewidth": 0.8})
    axis.set_xlim(0, mhz[-1] * 1.02)
    axis.set_ylim(SFDR_FLOOR, 10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_title(f"Output spectrum, {post.count}-point coherent record at "
                   f"{1e-6 / post.period:g} MS/s, {corner}")
    axis.legend(loc="upper left")
    axis.grid(True, linewidth=0.3)
    finish(plt, figure, caption, out)
    return path, caption


# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------
def read_wake(path):
    """The columns of one start's wake.txt, by name, checked."""
    data = checked(read_rows(path, PlotError, LABEL, len(WAKE_HEADER), header=WAKE_HEADER), path)
    return dict(zip(("time", "out") + WAKE_LINES, data.T))


def en_rise(wave, path):
    """The first instant at which en crosses half its final level."""
    en = wave["en"]
    above = np.nonzero(en >= en[-1] / 2)[0]
    if en[-1] <= 0 or not len(above) or above[0] == 0:
        raise PlotError(f"{LABEL}: {path.name}/wake.txt: en never rises")
    i = above[0]
    share = (en[-1] / 2 - en[i - 1]) / (en[i] - en[i - 1])
    return wave["time"][i - 1] + share * (wave["time"][i] - wave["time"][i - 1])


def plot_wake(folder, corner, out, revision_text):
    runs, sources = [], set()
    for start in WAKE_STARTS:
        path = run_dir(folder, "wake", f"{corner}_start_{start}")
        log = path / "run.log"
        printed = figures(log)
        wake_ns = figure_of(log, printed, "wake_ns")
        try:
            wave = read_wake(path / "wake.txt")
        except PlotError as error:
            raise PlotError(f"{error} (run {path.name})") from None
        runs.append((start, wave, wake_ns, en_rise(wave, path)))
        sources.add(netlist_source(path))
    if len(sources) != 1:
        raise PlotError(f"{LABEL}: the wake runs mix netlists: {', '.join(sorted(sources))}")
    caption = f"wake bench, {corner}, starts 0 to 8, {sources.pop()}, {revision_text}"

    plt = pyplot()
    colours = [f"C{start % 10}" for start, *_ in runs]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGSIZE,
                                         gridspec_kw={"height_ratios": (3, 1.3)})
    for (start, wave, wake_ns, ten), colour in zip(runs, colours):
        top.plot(wave["time"] * 1e9, wave["out"], color=colour, linewidth=0.7, label=str(start))
        if wake_ns < WAKE_NONE:
            top.plot(ten * 1e9 + wake_ns, 1.05, "v", color=colour, markersize=3)
    for level in (WAKE_TARGET, -WAKE_TARGET):
        top.axhline(level, color="0.5", linewidth=0.5, linestyle=":")
    top.set_ylabel("outp - outn (V)")
    top.set_ylim(-1.9, 1.35)
    top.legend(loc="lower center", ncol=len(runs), title="start state", title_fontsize=5.5,
               fontsize=5.5, handlelength=1.2, columnspacing=1.0, borderaxespad=0.3)
    woken = [wake_ns for _, _, wake_ns, _ in runs if wake_ns < WAKE_NONE]
    if len(woken) < len(runs):
        told = f"{len(runs) - len(woken)} of {len(runs)} starts never wake"
    elif max(woken) - min(woken) < 0.05:
        told = f"wake {woken[0]:.0f} ns from every start"
    else:
        told = f"wake {min(woken):.0f} to {max(woken):.0f} ns"
    top.set_title(f"Wake from the nine start states, {corner}: {told} (\u25bc)")

    wave, vdd = runs[0][1], max(np.max(runs[0][1]["en"]), 1e-9)
    for row, name in enumerate(WAKE_LINES):
        offset = (len(WAKE_LINES) - 1 - row) * 1.4
        bottom.plot(wave["time"] * 1e9, offset + wave[name] / vdd, color="0.2", linewidth=0.7)
        bottom.text(-4, offset + 0.5, name, ha="right", va="center", fontsize=5.5)
    bottom.set_yticks(())
    bottom.set_xlabel("time (ns)")
    bottom.set_xlim(0, wave["time"][-1] * 1e9)
    for axis in (top, bottom):
        axis.grid(True, axis="x", linewidth=0.3)
    top.grid(True, axis="y", linewidth=0.3)
    finish(plt, figure, caption, out)
    return run_dir(folder, "wake", f"{corner}_start_0").parent, caption


# ------------------------------------------------------------------------------
# Return map
# ------------------------------------------------------------------------------
def crossings_at(x, f):
    """x of each sign change of f - x, by linear interpolation."""
    g = f - x
    found = []
    for i in range(len(g) - 1):
        if g[i] == 0:
            found.append(x[i])
        elif g[i] * g[i + 1] < 0:
            found.append(x[i] - g[i] * (x[i + 1] - x[i]) / (g[i + 1] - g[i]))
    if g[-1] == 0:
        found.append(x[-1])
    return found


def read_map(path, name, loop):
    """(x, f up, f down) of one loop's two sweeps, both in rising x."""
    grid = returnmap.grid(loop["start"], loop["stop"], loop["points"])
    try:
        up = returnmap.read_wrdata(path / f"returnmap_{name}.sweep.0.txt", loop["points"], grid,
                                   f"{LABEL}: loop {name} up")
        down = returnmap.read_wrdata(path / f"returnmap_{name}.sweep.1.txt", loop["points"], grid[::-1],
                                     f"{LABEL}: loop {name} down")
    except returnmap.ReturnMapError as error:
        raise PlotError(str(error)) from None
    return up[:, 0], up[:, 1], down[::-1, 1]


def plot_returnmap(folder, corner, out, revision_text, loops_file):
    path = run_dir(folder, "returnmap", corner)
    header = path / "header.spice"
    if not header.is_file():
        raise PlotError(f"{header} is missing")
    vdd = returnmap.header_vdd(header.read_text(errors="replace"))
    if vdd is None:
        raise PlotError(f"{header} sets no numeric vdd")
    try:
        loops = returnmap.read_loops(loops_file, vdd)
    except returnmap.ReturnMapError as error:
        raise PlotError(str(error)) from None
    maps = [(loop["name"], *read_map(path, loop["name"], loop)) for loop in loops]
    caption = f"returnmap bench, {corner}, {netlist_source(path)}, {revision_text}"

    plt = pyplot()
    columns = min(len(maps), 2)
    rows = -(-len(maps) // columns)
    figure, axes = plt.subplots(rows, columns, figsize=FIGSIZE, squeeze=False)
    for axis, (name, x, up, down) in zip(axes.flat, maps):
        states = returnmap.count_crossings(up - x)
        axis.plot(x, x, color="0.6", linewidth=0.6, label="f(x) = x")
        axis.plot(x, up, color="C0", linewidth=1, label="sweep up")
        axis.plot(x, down, color="C1", linewidth=1, linestyle="--", label="sweep down")
        for point in crossings_at(x, up):
            axis.plot(point, point, "o", color="C3", markersize=3)
        axis.set_title(f"{name}: {states} state{'s' if states != 1 else ''}")
        low = min(x.min(), up.min(), down.min())
        high = max(x.max(), up.max(), down.max())
        pad = 0.05 * (high - low)
        axis.set_xlim(low - pad, high + pad)
        axis.set_ylim(low - pad, high + pad)
        axis.set_ylabel("f(x) (V)")
        axis.grid(True, linewidth=0.3)
    for axis in list(axes.flat)[len(maps):]:
        axis.set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel("x (V)")
    axes[0][0].legend(loc="upper left", fontsize=5)
    figure.suptitle(f"Return maps of the broken loops, {corner}", fontsize=7)
    finish(plt, figure, caption, out)
    return path, caption


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a datasheet plot from a `signoff sim` output folder.")
    parser.add_argument("plot", choices=("loop", "sfdr", "wake", "returnmap"), help="which plot")
    parser.add_argument("folder", help="the --out folder of `signoff sim` for the plot's bench")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--corner", default="typ", help="corner of the run (default typ)")
    parser.add_argument("--revision", help="the run's source for the caption (default: read from git "
                        "when plotting: HEAD's commit, or 'working tree' if a tracked file outside "
                        "doc/ differs from it; so plot right after the run)")
    parser.add_argument("--loops", default=str(ROOT / LOOPS_TOML), help="returnmap: the loops file")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        revision_text = args.revision or revision()
        if args.plot == "loop":
            read, caption = plot_loop(args.folder, args.corner, out, revision_text)
        elif args.plot == "sfdr":
            read, caption = plot_sfdr(args.folder, args.corner, out, revision_text)
        elif args.plot == "wake":
            read, caption = plot_wake(args.folder, args.corner, out, revision_text)
        else:
            read, caption = plot_returnmap(args.folder, args.corner, out, revision_text, args.loops)
    except PlotError as error:
        message = str(error)
        print(message if message.startswith(LABEL) else f"{LABEL}: {message}", file=sys.stderr)
        return 1
    print(f"{LABEL}: read {read} ({caption}), wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
