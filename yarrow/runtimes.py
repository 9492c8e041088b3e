"""Run time of every bench at every corner, from the sign-off run folders."""

import collections
import pathlib
import sys


def bench_times(spec_folder):
    """{(bench, corner and conditions): (runs, longest seconds)} from each run's command and log file times."""
    found = collections.defaultdict(list)
    for command in sorted(pathlib.Path(spec_folder).glob("*/*/*.log.cmd")):
        log = command.with_suffix("")
        if log.name not in ("run.log", "command.log") or not log.exists():
            continue
        point = command.parent.name.split("_sample_")[0]
        found[(command.parent.parent.name, point)].append(log.stat().st_mtime - command.stat().st_mtime)
    return {key: (len(times), max(times)) for key, times in found.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m yarrow.runtimes build/signoff/NAME/report.json")
        return 2
    spec = pathlib.Path(argv[0]).parent / "spec"
    times = bench_times(spec)
    if not times:
        print(f"no bench runs under {spec}")
        return 1
    print(f"{'bench':<12} {'corner':<36} {'runs':>5} {'longest s':>10}")
    for (bench, point), (runs, longest) in sorted(times.items()):
        print(f"{bench:<12} {point:<36} {runs:>5} {longest:>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
