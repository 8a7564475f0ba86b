#!/usr/bin/env python3
"""Prints the sign-off's run times by bench, from the run folders that signoff leaves.

Each simulation run of `signoff run` or `signoff sim` has its own folder holding run.log.cmd
(written as the run starts) and run.log (written until it ends), or command.log.cmd and
command.log for a command bench; the run's wall time is the difference of their modification
times. A planted fault's own folder, which wraps the runs of its sub-run, is not counted twice. Runs are grouped by bench (the folder under spec/, or
the fault's folder); core-minutes are the sum of the runs' wall times, one core a run.

  python3 tools/run_times.py [BUILD_FOLDER]     (default build/signoff/tobline)

Prints a Markdown table: bench, runs, shortest, median and longest run, core-minutes, and the
sum. Exits non-zero when the folder holds no run, or a run folder lacks either file.
"""
import os
import statistics
import sys


def has_inner_run(folder):
    """True when a folder below holds a run of its own (a planted fault's whole sub-run, whose
    runs are counted themselves)."""
    for sub, _dirs, files in os.walk(folder):
        if sub != folder and ("run.log.cmd" in files or "command.log.cmd" in files):
            return True
    return False


def runs(root):
    """(group, seconds) for every run folder under root: a deck's run (run.log.cmd, run.log)
    or a command bench's (command.log.cmd, command.log)."""
    out = []
    for folder, _dirs, files in os.walk(root):
        kind = next((k for k in ("run", "command") if f"{k}.log.cmd" in files), None)
        if kind is None or has_inner_run(folder):
            continue
        if f"{kind}.log" not in files:
            sys.exit(f"error: {folder} has {kind}.log.cmd but no {kind}.log")
        start = os.path.getmtime(os.path.join(folder, f"{kind}.log.cmd"))
        end = os.path.getmtime(os.path.join(folder, f"{kind}.log"))
        rel = os.path.relpath(folder, root).split(os.sep)
        group = rel[1] if rel[0] == "spec" and len(rel) > 1 else "/".join(rel[:-1]) or rel[0]
        out.append((group, max(0.0, end - start)))
    return out


def main():
    root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tobline"
    if not os.path.isdir(root):
        sys.exit(f"error: {root} is not a folder")
    found = runs(root)
    if not found:
        sys.exit(f"error: no run folder under {root}")
    groups = {}
    for group, sec in found:
        groups.setdefault(group, []).append(sec)
    print(f"Run times from {root} (wall time of each run, one core a run)\n")
    print("| Bench | Runs | Shortest | Median | Longest | Core-minutes |")
    print("|---|---|---|---|---|---|")
    total = 0.0
    for group in sorted(groups, key=lambda g: -sum(groups[g])):
        t = groups[group]
        cm = sum(t) / 60
        total += cm
        print(f"| {group} | {len(t)} | {min(t):.0f} s | {statistics.median(t):.0f} s "
              f"| {max(t):.0f} s | {cm:.1f} |")
    print(f"| **sum** | {len(found)} | | | | **{total:.1f}** |")


if __name__ == "__main__":
    main()
