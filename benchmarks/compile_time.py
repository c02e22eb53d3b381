#!/usr/bin/env python3
# Mirror compile time

import statistics
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

started = time.perf_counter()
from bhiquad.tile import mirror  # noqa: E402
IMPORT_TIME = time.perf_counter() - started

# bhiquad tile mirror --dev pfet_01v8_lvt --w 2 --l 2 --ratio 1:1:1:1 --dummies 1 --ring nwell
ARGUMENTS = {"dev": "pfet_01v8_lvt", "w": 2, "l": 2, "ratio": "1:1:1:1", "dummies": 1, "ring": "nwell"}
RUNS = 20
GOAL = 1.0


def build(folder):
    """Plan, draw and write the three files once; return the seconds taken."""
    start = time.perf_counter()
    paths = mirror(**ARGUMENTS).write(folder)
    elapsed = time.perf_counter() - start
    empty = [path.name for path in paths if path.stat().st_size == 0]
    if len(paths) != 3 or empty:
        raise RuntimeError(f"run wrote {[path.name for path in paths]}, empty: {empty}")
    return elapsed


def main():
    print(f"import: {IMPORT_TIME:.4f} s", flush=True)

    # Build into a fresh folder each run
    times = []
    with tempfile.TemporaryDirectory() as scratch:
        for run in range(1, RUNS + 1):
            times.append(build(Path(scratch) / f"run{run}"))
            print(f"run {run:2d}: {times[-1]:.4f} s", flush=True)

    median, worst = statistics.median(times), max(times)
    print(f"median = {median:.4f} s")
    print(f"worst = {worst:.4f} s")
    print(f"goal {GOAL:g} s: {'met' if worst < GOAL else 'missed'}")
    return 0 if worst < GOAL else 1


if __name__ == "__main__":
    sys.exit(main())
