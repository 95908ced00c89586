#!/usr/bin/env python3
"""Each bench's run time from a signoff run"""
import os
import sys


def runs_of(bench_dir):
    for name in sorted(os.listdir(bench_dir)):
        folder = os.path.join(bench_dir, name)
        deck = os.path.join(folder, "run.sp")
        if os.path.isdir(folder) and os.path.exists(deck):
            start = os.path.getmtime(deck)
            end = max(os.path.getmtime(os.path.join(folder, f)) for f in os.listdir(folder))
            yield name, end - start


def main(argv):
    if len(argv) != 2 or not os.path.isdir(argv[1]):
        print("usage: bench_times.py SPEC_FOLDER (a signoff run's spec/ folder)", file=sys.stderr)
        return 2
    spec = argv[1]
    rows = []
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if os.path.isdir(path):
            times = list(runs_of(path))
            if times:
                longest = max(times, key=lambda item: item[1])
                rows.append((bench, len(times), sum(t for _, t in times) / 60, longest))
    if not rows:
        print(f"{spec}: no run folders found", file=sys.stderr)
        return 1
    print(f"{'bench':<10} {'runs':>4} {'minutes':>8}  longest run")
    for bench, count, minutes, (where, seconds) in rows:
        print(f"{bench:<10} {count:>4} {minutes:>8.1f}  {where} {seconds:.0f} s")
    print(f"{'all':<10} {sum(r[1] for r in rows):>4} {sum(r[2] for r in rows):>8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
