#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench_times.py  wall time of each bench run of signoff
# ------------------------------------------------------------------------------
import sys
from collections import defaultdict
from pathlib import Path

# (deck, log): signoff writes the deck when a run starts and the log until it ends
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


# OUT: signoff's out folder, e.g. build/signoff/furrow-slew
def main(argv):
    if len(argv) != 2:
        sys.exit("usage: bench_times.py OUT")
    found = runs(argv[1])
    if not found:
        sys.exit(f"bench_times: no run folder under {argv[1]}/spec")
    print("\n".join(table(found)))


if __name__ == "__main__":
    main(sys.argv)
