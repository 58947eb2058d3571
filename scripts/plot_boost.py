#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_boost.py  boosted, plain and forced step waveforms of settle
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import read_rows  # noqa: E402

COLUMNS = ("time", "outp", "outn", "o1p", "o1n", "o1cs", "det", "det2", "vsw",
           "tail_boost", "cascode_boost")
RUNS = (("normal", "boosted", "C0", 3), ("plain", "plain", "C1", 2), ("forced", "forced", "C2", 2))
RECORD_START = 430e-9
RECORD_STOP = 500e-9
AMPLIFY_START = 441.7e-9

# ngspice's time points need not fall on the record's bounds, so each end may miss by 0.2 ns.
EDGE_SLACK = 0.2e-9


class WaveError(Exception):
    """A waveform file that can't be plotted."""


def read_wave(path):
    """The columns of one run's wrdata file, by name, checked."""
    path = Path(path)
    rows = read_rows(path, WaveError, "plot_boost", len(COLUMNS), header=COLUMNS)
    if len(rows) < 2:
        raise WaveError(f"{path}: {len(rows)} rows, too few for a waveform")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not increase")
    if time[0] > RECORD_START + EDGE_SLACK or time[-1] < RECORD_STOP - EDGE_SLACK:
        raise WaveError(f"{path}: record {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, "
                        f"expected {RECORD_START * 1e9:.0f} to {RECORD_STOP * 1e9:.0f} ns")
    return dict(zip(COLUMNS, data.T))


def read_runs(folder):
    """The three runs' waveforms of one settle run folder, by run name."""
    folder = Path(folder)
    if not folder.is_dir():
        raise WaveError(f"{folder} is not a folder")
    return {run: read_wave(folder / f"wave_{run}.txt") for run, *_ in RUNS}


def plot(waves, corner, source, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 9), dpi=100)
    figure.suptitle(f"settle bench, {corner} corner, {source}: boosted, plain and forced runs")

    # Draw the boosted run on top: where the boost never fires it equals the plain run and hides it.
    for run, label, color, layer in RUNS:
        wave = waves[run]
        time = wave["time"] * 1e9
        line = {"color": color, "zorder": layer}
        axes[0].plot(time, wave["outp"], label=label, **line)
        axes[0].plot(time, wave["outn"], linestyle="--", **line)
        axes[1].plot(time, np.abs(wave["o1p"] - wave["o1n"]) / 2 * 1e3, **line)
        axes[2].plot(time, wave["det"], **line)
        axes[2].plot(time, wave["det2"], linestyle="--", **line)
        axes[2].plot(time, wave["vsw"], linestyle=":", **line)
        axes[3].plot(time, wave["tail_boost"] * 1e6, **line)
        axes[3].plot(time, wave["cascode_boost"] * 1e6, linestyle="--", **line)

    def styles(*labels):
        return [Line2D([], [], color="0.3", linestyle=style, label=text)
                for style, text in zip(("-", "--", ":"), labels)]

    axes[0].set_ylabel("output (V)")
    axes[0].legend(loc="upper left", fontsize="small", ncol=3)
    axes[1].set_ylabel("o1 DM/2 (mV)")
    axes[2].set_ylabel("detector (V)")
    axes[3].set_ylabel("dynamic current (uA)")
    axes[3].set_xlabel("time (ns)")
    axes[0].add_artist(axes[0].get_legend())
    axes[0].legend(handles=styles("outp", "outn"), loc="lower right", fontsize="small")
    axes[2].legend(handles=styles("det", "det2", "vsw"), loc="center right", fontsize="small")
    axes[3].legend(handles=styles("tail (xmw1)", "cascode (xmw2)"), loc="upper right", fontsize="small")
    for axis in axes:
        axis.axvline(AMPLIFY_START * 1e9, color="0.6", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    axes[3].set_xlim(RECORD_START * 1e9, RECORD_STOP * 1e9)

    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the boosted, plain and forced runs of the settle bench.")
    parser.add_argument("folder", help="the settle run folder holding wave_normal.txt, wave_plain.txt, wave_forced.txt")
    parser.add_argument("--corner", required=True, help="corner of the run, named in the title")
    parser.add_argument("--source", default="extracted ota", help="what was simulated, named in the title")
    parser.add_argument("--out", help="PNG to write (default: boost_slew.png in the folder)")
    args = parser.parse_args(argv)
    out = Path(args.out) if args.out else Path(args.folder) / "boost_slew.png"
    try:
        waves = read_runs(args.folder)
    except WaveError as error:
        print(f"plot_boost: {error}", file=sys.stderr)
        return 1
    plot(waves, args.corner, args.source, out)
    print(f"plot_boost: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
