# ==========================================================================
# profile.py   CPU time and time steps of each bench
# ==========================================================================
"""Run benches one at a time at one corner and tabulate their cost.

Each bench runs through `signoff sim` on one core. Its CPU time is the
user plus system time of that command and its children, extraction and
post included. Its accepted time points are the data rows of the wrdata
files that its transients wrote, and its simulated time their last time
values.
"""

import argparse
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from primereceiver.waveforms import DataError, read_wrdata


# --------------------------------------------------------------------------
# Transient outputs of one run
# --------------------------------------------------------------------------

def transient_files(folder):
    """wrdata files of a run folder whose scale is time, sorted by name."""
    found = []
    for path in sorted(Path(folder).glob("*.txt")):
        with open(path, encoding="utf-8", errors="replace") as handle:
            first = handle.readline().split()
        if first and first[0].lower() == "time":
            found.append(path)
    return found


def transient_cost(folder):
    """(accepted time points, simulated seconds) over a run's transients.

    Files with the same time column were written from one transient, which
    is counted once.
    """
    points = 0
    simulated = 0.0
    seen = []
    for path in transient_files(folder):
        time = read_wrdata(path)["time"]
        if any(len(time) == len(other) and np.array_equal(time, other) for other in seen):
            continue
        seen.append(time)
        points += len(time)
        simulated += float(time[-1] - time[0])
    return points, simulated


# --------------------------------------------------------------------------
# One bench
# --------------------------------------------------------------------------

def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def profile_bench(config, bench, corner, out):
    command = ["signoff", "sim", config, bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(out)]
    cpu_before = _children_cpu()
    wall_before = time.monotonic()
    result = subprocess.run(command, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    wall = time.monotonic() - wall_before
    cpu = _children_cpu() - cpu_before
    (Path(out) / "sim.log").write_text(result.stdout, encoding="utf-8")
    if result.returncode != 0:
        raise DataError(f"{bench}: signoff sim exited {result.returncode} "
                        f"(log in {out}/sim.log)")

    run = Path(out) / "spec" / bench / corner
    if not run.is_dir():
        raise DataError(f"{bench}: no run folder {run}")
    points, simulated = transient_cost(run)
    return {"bench": bench, "cpu_s": cpu, "wall_s": wall,
            "points": points, "simulated_ms": simulated * 1e3}


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

def table(rows):
    lines = [f"{'bench':<16}{'cpu_s':>10}{'wall_s':>10}"
             f"{'points':>10}{'simulated_ms':>14}"]
    for row in rows:
        lines.append(f"{row['bench']:<16}{row['cpu_s']:>10.1f}"
                     f"{row['wall_s']:>10.1f}{row['points']:>10d}"
                     f"{row['simulated_ms']:>14.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("out")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    rows = []
    for bench in args.benches:
        try:
            rows.append(profile_bench(args.config, bench, args.corner,
                                      Path(args.out) / bench))
        except DataError as error:
            print(f"profile: {error}", file=sys.stderr)
            return 1
        print(table(rows[-1:]).splitlines()[1], flush=True)
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
