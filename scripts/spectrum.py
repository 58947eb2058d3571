#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spectrum.py  SFDR of a coherent record
# ------------------------------------------------------------------------------
"""SFDR of a coherent record: the post script of the sfdr bench."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import read_columns  # noqa: E402


class SpectrumError(Exception):
    """A record that can't give an SFDR."""


def read_record(path):
    """(time, value) arrays of a two-column wrdata file, checked."""
    path = Path(path)
    rows = read_columns(path, SpectrumError, str(path))
    if len(rows) < 2:
        raise SpectrumError(f"{path}: {len(rows)} rows, too few for a record")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpectrumError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SpectrumError(f"{path}: time goes backwards (a garbled file)")
    return data[:, 0], data[:, 1]


def sample(time, value, first, period, count):
    """The record at first + k*period, k = 0..count-1, by linear interpolation."""
    instants = first + period * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise SpectrumError(f"the instants {instants[0]:.6g}..{instants[-1]:.6g} s leave the file's "
                            f"record {time[0]:.6g}..{time[-1]:.6g} s")
    if len(time) < count:
        raise SpectrumError(f"the file has {len(time)} rows, fewer than the {count} samples it must give")
    return np.interp(instants, time, value)


# The record is coherent (the tone has `bin` cycles in `count` samples), so its FFT takes no window.
def power(record):
    """Power of each bin, DC to count/2, of the unwindowed FFT."""
    return np.abs(np.fft.rfft(record)) ** 2


def sfdr(record, tone_bin):
    """(sfdr_dbc, spur_bin, fundamental amplitude) of a coherent record, no window."""
    count = len(record)
    spectrum = np.fft.rfft(record)
    power = np.abs(spectrum) ** 2
    bins = np.arange(1, len(power))          # every bin but DC
    largest = int(bins[np.argmax(power[1:])])
    if largest != tone_bin:
        raise SpectrumError(f"the largest bin is {largest}, not the tone's bin {tone_bin}")
    spurs = bins[bins != tone_bin]
    spur = int(spurs[np.argmax(power[spurs])])
    if power[spur] <= 0:
        raise SpectrumError("every spur bin is exactly zero: no SFDR to give")
    amplitude = 2 * abs(spectrum[tone_bin]) / count
    return 10 * math.log10(power[tone_bin] / power[spur]), spur, amplitude


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("file", help="wrdata output: time, differential output")
    parser.add_argument("--first", type=float, required=True, help="time of the first sample, s")
    parser.add_argument("--period", type=float, required=True, help="sample period, s")
    parser.add_argument("--count", type=int, required=True, help="samples in the record (64)")
    parser.add_argument("--bin", type=int, default=31, help="cycles of the tone in the record (default 31)")
    args = parser.parse_args(argv)
    try:
        if not (math.isfinite(args.first) and math.isfinite(args.period) and args.period > 0):
            raise SpectrumError("--first must be finite and --period positive")
        if args.count < 8:
            raise SpectrumError(f"--count {args.count}: too few samples for a spectrum")
        if not 0 < args.bin < args.count / 2:
            raise SpectrumError(f"--bin {args.bin} must lie between DC and count/2 ({args.count / 2:g})")
        if math.gcd(args.bin, args.count) != 1:
            raise SpectrumError(f"--bin {args.bin} and --count {args.count} share a factor: "
                                "the record would repeat its samples")
        time, value = read_record(args.file)
        record = sample(time, value, args.first, args.period, args.count)
        dbc, spur, amplitude = sfdr(record, args.bin)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_dbc = {dbc:.3f}")
    print(f"largest spur at bin {spur} of {args.count}")
    print(f"fundamental at bin {args.bin}: amplitude {amplitude:.6g} V (peak)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
