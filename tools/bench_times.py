#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# bench_times.py  each bench's simulation time in a signoff run folder
# ------------------------------------------------------------------------------------------
"""python3 tools/bench_times.py RUN_FOLDER...: ngspice's analysis time of every bench run below
each folder (build/signoff/NAME), one line a bench and corner, longest first, then each bench's
sum in CPU-minutes (one thread a run), and the total of all folders.

Reads the 'Total analysis time' line that each deck's `rusage time` prints into its run.log. A log
without that line (a run that crashed or was stopped) is listed as 'no time', never as zero. This
lists time only; the verdicts are signoff's."""
import re
import sys
from pathlib import Path

TIME = re.compile(r"^Total analysis time \(seconds\) = ([\d.]+)", re.M)


def bench_times(folder):
    """[(label, seconds or None)] of every run.log below folder; label is its path from there."""
    found = []
    for log in sorted(Path(folder).rglob("run.log")):
        times = TIME.findall(log.read_text(errors="replace"))
        label = str(log.parent.relative_to(folder))
        found.append((label, sum(float(t) for t in times) if times else None))
    return found


def bench_sums(found):
    """{bench: seconds} over its corners and samples; a label's first two parts name the bench."""
    sums = {}
    for label, seconds in found:
        if seconds is not None:
            bench = "/".join(Path(label).parts[:2])
            sums[bench] = sums.get(bench, 0.0) + seconds
    return sums


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    missing = [folder for folder in sys.argv[1:] if not Path(folder).is_dir()]
    for folder in missing:
        print(f"bench_times: no run folder {folder}")
    total = 0.0
    for folder in (folder for folder in sys.argv[1:] if folder not in missing):
        found = bench_times(folder)
        timed = sorted((t, label) for label, t in found if t is not None)[::-1]
        print(f"== simulation time of each bench in {folder} (ngspice's analysis time, one core each)")
        for seconds, label in timed:
            print(f"{seconds:9.1f} s  {label}")
        for label, t in found:
            if t is None:
                print(f"  no time  {label}")
        print(f"{sum(t for t, _ in timed):9.1f} s  in all, {len(timed)} runs")
        print(f"== CPU-minutes of each bench in {folder}")
        for bench, seconds in sorted(bench_sums(found).items(), key=lambda item: -item[1]):
            print(f"{seconds / 60:9.1f} min  {bench}")
        total += sum(t for t, _ in timed)
    print(f"ngspice CPU-minutes in all = {total / 60:.1f}")
    if missing:
        sys.exit(1)


if __name__ == "__main__":
    main()
