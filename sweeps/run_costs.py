"""Time of each bench in a whole sign-off run, from the files its run folders hold.

A run's time is the span from the first file written in its folder to the last, so it counts the
simulation and the post script and not the wait for a free core.
"""

import argparse
import os
import sys


class CostError(Exception):
    pass


def run_seconds(folder):
    stamps = []
    for base, _, files in os.walk(folder):
        stamps += [os.stat(os.path.join(base, name)).st_mtime for name in files]
    if not stamps:
        raise CostError(f"{folder}: no files")
    return max(stamps) - min(stamps)


def bench_costs(spec):
    """Per bench: number of runs, their summed time and the time of the nominal tt run (None if absent)."""
    if not os.path.isdir(spec):
        raise CostError(f"{spec}: missing")
    costs = {}
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        runs = [name for name in sorted(os.listdir(folder)) if os.path.isdir(os.path.join(folder, name))]
        if not runs:
            raise CostError(f"{folder}: no runs")
        times = {name: run_seconds(os.path.join(folder, name)) for name in runs}
        costs[bench] = {"runs": len(runs), "seconds": sum(times.values()), "tt": times.get("tt")}
    if not costs:
        raise CostError(f"{spec}: no benches")
    return costs


def configuration_costs(root):
    """The spec rows of one configuration's whole run, then each fault's rerun."""
    parts = [("spec", bench_costs(os.path.join(root, "spec")))]
    faults = os.path.join(root, "faults")
    if os.path.isdir(faults):
        for fault in sorted(os.listdir(faults)):
            spec = os.path.join(faults, fault, "run", "spec")
            if os.path.isdir(spec):
                parts.append((f"fault {fault}", bench_costs(spec)))
    return parts


def table(name, parts):
    lines = [f"{name}:", "", "| part | bench | one run at tt (s) | runs | sum (s) |", "|---|---|---|---|---|"]
    total = 0.0
    for part, costs in parts:
        for bench, cost in sorted(costs.items(), key=lambda item: -item[1]["seconds"]):
            one = "" if cost["tt"] is None else f"{cost['tt']:.1f}"
            lines.append(f"| {part} | {bench} | {one} | {cost['runs']} | {cost['seconds']:.0f} |")
            total += cost["seconds"]
    lines += ["", f"{name} in all: {total:.0f} s", ""]
    return lines, total


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME folders of one whole run")
    args = parser.parse_args(argv)
    out, total = [], 0.0
    try:
        for folder in args.folders:
            lines, seconds = table(os.path.basename(os.path.normpath(folder)), configuration_costs(folder))
            out += lines
            total += seconds
    except (CostError, OSError) as error:
        print(f"run_costs: {error}", file=sys.stderr)
        return 1
    print("\n".join(out + [f"every configuration: {total:.0f} s"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
