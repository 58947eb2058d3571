#!/usr/bin/env python3
"""Wall time of each bench run of a signoff run, from its run folders.

signoff writes each run's deck (run.sp, or header.spice for a command bench) when the run starts
and its log (run.log, or command.log) until it ends; the difference of their modification times is
the run's wall time. Prints one line a bench: runs, total and longest seconds, and the sum.
Usage: bench_times.py OUT   (OUT: signoff's out folder, e.g. build/signoff/furrow-slew)
"""
import sys
from collections import defaultdict
from pathlib import Path

PAIRS = (("run.sp", "run.log"), ("header.spice", "command.log"))


def runs(out):
    """(bench, seconds) for every run folder below OUT/spec."""
    found = []
    for start_name, end_name in PAIRS:
        for end in sorted(Path(out, "spec").glob(f"**/{end_name}")):
            start = end.with_name(start_name)
            if not start.exists():
                continue
            bench = end.relative_to(Path(out, "spec")).parts[0]
            found.append((bench, end.stat().st_mtime - start.stat().st_mtime))
    return found


def table(found):
    by_bench = defaultdict(list)
    for bench, seconds in found:
        by_bench[bench].append(seconds)
    lines = [f"bench {name}: {len(times)} runs, {sum(times):.0f} s in all, longest {max(times):.0f} s"
             for name, times in sorted(by_bench.items())]
    lines.append(f"benches: {len(found)} runs, {sum(s for _, s in found):.0f} s of run time in all")
    return lines


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: bench_times.py OUT")
    found = runs(argv[1])
    if not found:
        sys.exit(f"bench_times: no run folder under {argv[1]}/spec")
    print("\n".join(table(found)))


if __name__ == "__main__":
    main(sys.argv)
