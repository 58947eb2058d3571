#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_margin.py  phase margins from the loop bench's continuous phase
# ------------------------------------------------------------------------------
"""Phase margins and crossovers of the loop bench's six loop gains."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import read_rows  # noqa: E402

LABEL     = "loop_margin"
HEADER    = ("frequency", "lg_db", "lg_ph")
LOW_HZ    = 1e3       # low-frequency read: above the servo's corner, below the dominant poles
WRONG_DEG = 90        # low-frequency phase further from negative feedback: a wrong-sign loop
FAIL_DEG  = -180      # margin printed for a loop with no crossover to read

# loop: file, margin figure, crossover figure
LOOPS = (
    ("dm",        "pm_diff_deg",       "fc_dm_mhz"),
    ("cm1",       "pm_cm1_deg",        "fc_cm1_mhz"),
    ("cm2",       "pm_cm2_deg",        "fc_cm2_mhz"),
    ("dm_boost",  "pm_diff_boost_deg", "fc_dm_boost_mhz"),
    ("cm1_boost", "pm_cm1_boost_deg",  "fc_cm1_boost_mhz"),
    ("cm2_boost", "pm_cm2_boost_deg",  "fc_cm2_boost_mhz"),
)


class MarginError(Exception):
    """A loop file that can't be read as a loop gain."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_loop(path):
    """(frequency, gain dB, continuous phase deg) of one wrdata file, checked."""
    path = Path(path)
    rows = read_rows(path, MarginError, LABEL, 3, header=HEADER)
    if len(rows) < 2:
        raise MarginError(f"{LABEL}: {path.name}: {len(rows)} rows, too few for a loop gain")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MarginError(f"{LABEL}: {path.name}: non-finite values")
    if data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise MarginError(f"{LABEL}: {path.name}: frequencies not positive and rising")
    if not data[0, 0] <= LOW_HZ <= data[-1, 0]:
        raise MarginError(f"{LABEL}: {path.name}: the sweep {data[0, 0]:g}..{data[-1, 0]:g} Hz "
                          f"does not hold {LOW_HZ:g} Hz")
    return data[:, 0], data[:, 1], data[:, 2]


def at_frequency(frequency, values, target):
    """values at target, linear in log frequency."""
    return float(np.interp(math.log10(target), np.log10(frequency), values))


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------
def passes(frequency, gain_db, phase, start):
    """(frequency, phase, falling) of every pass through 0 dB above start, interpolated in log f."""
    found = []
    above = gain_db >= 0
    for i in np.nonzero(above[:-1] != above[1:])[0]:
        share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
        at = 10 ** (math.log10(frequency[i]) + share * math.log10(frequency[i + 1] / frequency[i]))
        if at >= start:
            found.append((at, phase[i] + share * (phase[i + 1] - phase[i]), bool(above[i])))
    return found


def turns(phase):
    """Odd multiples of 180 deg that a phase, taken from its branch, lies past."""
    return math.floor((phase + 180) / 360)


def fall_margins(crossings, branch):
    """(margin, frequency, phase, turns) at each fall through 0 dB.

    Only a pass of the phase through an odd multiple of 180 deg while the gain is above 0 dB circles
    the -1 point, so the turns made below 0 dB are taken out. A fall past -180 deg on that count
    (turns < 0) circles -1 clockwise and is unstable whatever the loop's poles: it keeps its
    negative margin. A rise past +180 deg (turns > 0) can only come from right-half-plane poles of
    the loop gain, at least two a turn, and is read on the branch that the fewest of them give.
    """
    found, skipped, fallen = [], 0, 0
    for at, phase, falling in crossings:
        relative = phase - branch
        if not falling:
            skipped += turns(relative) - fallen
            continue
        relative -= 360 * skipped
        count = turns(relative)
        margin = 180 + relative if count < 0 else 180 - abs(relative - 360 * count)
        found.append((margin, at, phase, count))
        fallen = turns(phase - branch)
    return found


def analyse(frequency, gain_db, phase):
    """One loop's figures: margin, crossover, the low-frequency read and the reason of an unusual figure."""
    low_gain = at_frequency(frequency, gain_db, LOW_HZ)
    low_phase = at_frequency(frequency, phase, LOW_HZ)
    branch = 360 * math.floor(low_phase / 360 + 0.5)
    distance = abs(low_phase - branch)
    result = {"low_gain_db": low_gain, "low_phase_deg": low_phase, "branch_deg": branch,
              "fc_hz": 0.0, "crossover_phase_deg": math.nan, "reason": None}

    margins = fall_margins(passes(frequency, gain_db, phase, LOW_HZ), branch) if low_gain > 0 else []
    if margins:
        result["fc_hz"] = margins[0][1]
        result["crossover_phase_deg"] = margins[0][2]

    if distance > WRONG_DEG:
        result["margin_deg"] = -distance
        result["reason"] = (f"low-frequency phase {low_phase:.2f} deg at {LOW_HZ:g} Hz, {distance:.2f} deg "
                            f"from negative feedback (a wrong-sign loop)")
    elif low_gain <= 0:
        result["margin_deg"] = FAIL_DEG
        result["reason"] = f"gain {low_gain:.2f} dB at {LOW_HZ:g} Hz, not above 0 dB: no crossover to read"
    elif not margins:
        result["margin_deg"] = FAIL_DEG
        result["reason"] = (f"gain {gain_db[-1]:.2f} dB at the sweep's end, {frequency[-1]:g} Hz: "
                            f"it never falls through 0 dB")
    else:
        # a later fall through 0 dB may set the margin; the crossover stays the first
        worst = min(range(len(margins)), key=lambda k: margins[k][0])
        margin, at, _, count = margins[worst]
        result["margin_deg"] = margin
        notes = []
        if worst:
            notes.append(f"{len(margins)} falls through 0 dB, the least margin at {at / 1e6:.4g} MHz")
        if count > 0:
            notes.append(f"the phase rises past +180 deg above 0 dB ({count} turn{'s' * (count > 1)}), "
                         f"so the loop gain has right-half-plane poles; read {360 * count} deg up")
        result["reason"] = "; ".join(notes) or None
    return result


def analyse_folder(folder):
    """{loop: analyse(...)} for the six loop files of one run folder; MarginError if any can't be read."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MarginError(f"{LABEL}: {folder} is not a folder")
    return {name: analyse(*read_loop(folder / f"loop_{name}.txt")) for name, _, _ in LOOPS}


def margins(folder):
    """The printed figures of one run folder, by name: pm_*_deg and fc_*_mhz."""
    found = analyse_folder(folder)
    values = {}
    for name, margin, crossover in LOOPS:
        values[margin] = found[name]["margin_deg"]
        values[crossover] = found[name]["fc_hz"] / 1e6
    return values


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="the loop run's folder, holding loop_dm.txt ... loop_cm2_boost.txt")
    args = parser.parse_args(argv)
    try:
        found = analyse_folder(args.folder)
    except MarginError as error:
        print(error, file=sys.stderr)
        return 1

    for name, margin, crossover in LOOPS:
        loop = found[name]
        crossing = (f"crossover {loop['fc_hz'] / 1e6:.4g} MHz at {loop['crossover_phase_deg']:.2f} deg"
                    if loop["fc_hz"] else "no crossover")
        print(f"{LABEL}: {name}: {loop['low_gain_db']:.2f} dB and {loop['low_phase_deg']:.2f} deg at "
              f"{LOW_HZ:g} Hz, {crossing}")
        if loop["reason"]:
            print(f"{LABEL}: {name}: margin {loop['margin_deg']:.2f} deg: {loop['reason']}")
    for name, margin, crossover in LOOPS:
        print(f"{margin} = {found[name]['margin_deg']:.4f}")
        print(f"{crossover} = {found[name]['fc_hz'] / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
