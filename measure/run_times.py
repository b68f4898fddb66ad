"""Wall time of every simulation run that a signoff run leaves, summed by bench.

A run's folder holds the command files that signoff writes as it starts the simulation and its
post command (NAME.log.cmd) and the files they write until they end, so its wall time is the
newest file's time less the first command file's. signoff gives each run a core of its own, but
with every core busy a run took 1.3 to 1.5 times as long as on an idle 8-core machine.
"""

import argparse
import os
import sys

COMMAND_SUFFIX = ".log.cmd"
RUN_FILES = ("run.sp", "header.spice")


class Unreadable(Exception):
    pass


def run_folders(top):
    """Every bench run below top, as a path relative to top.

    Bench runs sit below a spec folder; the extraction and LVS folders beside it are tools, not
    runs, and the stage time covers them.
    """
    found = []
    for folder, _, files in os.walk(top):
        relative = os.path.relpath(folder, top)
        if "spec" not in relative.split(os.sep):
            continue
        if any(name.endswith(COMMAND_SUFFIX) for name in files) or any(name in RUN_FILES for name in files):
            found.append(relative)
    return sorted(found)


def run_seconds(folder):
    files = [name for name in os.listdir(folder) if os.path.isfile(os.path.join(folder, name))]
    commands = [name for name in files if name.endswith(COMMAND_SUFFIX)]
    if not commands:
        raise Unreadable(f"{folder}: no command file")
    start = min(os.path.getmtime(os.path.join(folder, name)) for name in commands)
    end = max(os.path.getmtime(os.path.join(folder, name)) for name in files)
    if end <= start:
        raise Unreadable(f"{folder}: nothing written after the run started")
    return end - start


def bench_of(relative):
    """The bench of a run at spec/BENCH/CORNER, with the folders above spec for a fault's rerun."""
    parts = relative.split(os.sep)
    index = parts.index("spec")
    if index + 1 >= len(parts):
        raise Unreadable(f"{relative}: a run folder with no bench")
    if index == 0:
        return parts[1]
    return "/".join(parts[:index]) + ":" + parts[index + 1]


def bench_times(top):
    folders = run_folders(top)
    if not folders:
        raise Unreadable(f"{top}: no run folders")
    benches = {}
    for relative in folders:
        seconds = run_seconds(os.path.join(top, relative))
        bench = bench_of(relative)
        runs, total = benches.get(bench, (0, 0.0))
        benches[bench] = (runs + 1, total + seconds)
    return benches


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.run_times")
    parser.add_argument("folders", nargs="+", help="signoff output folders, such as build/signoff/sample_hold")
    parser.add_argument("--budget", type=float, help="minutes that the total may take")
    arguments = parser.parse_args(argv)
    total = 0.0
    try:
        for top in arguments.folders:
            benches = bench_times(top)
            print(f"{top}")
            print(f"  {'bench':<28} {'runs':>5} {'minutes':>9}")
            for name, (runs, seconds) in sorted(benches.items(), key=lambda item: -item[1][1]):
                print(f"  {name:<28} {runs:>5} {seconds / 60:>9.1f}")
            folder_total = sum(seconds for _, seconds in benches.values())
            print(f"  {'all':<28} {sum(runs for runs, _ in benches.values()):>5} {folder_total / 60:>9.1f}")
            total += folder_total
    except (Unreadable, OSError) as error:
        print(f"run times: {error}", file=sys.stderr)
        return 1
    print(f"run time of every bench = {total / 60:.1f} minutes")
    if arguments.budget is not None:
        verdict = "within" if total / 60 <= arguments.budget else "OVER"
        print(f"{verdict} the budget of {arguments.budget:g} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
