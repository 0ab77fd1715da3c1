#!/usr/bin/env python3
"""Runs a command and prints the CPU time of every simulator run under it, by bench and corner."""

import argparse
import collections
import os
import re
import resource
import subprocess
import sys
import time

TOOLS = ("ngspice", "openroad", "yosys", "iverilog", "vvp", "magic", "netgen", "klayout")
RUN = re.compile(r"/spec/([^/]+)/([^/]+)/")
TICK = os.sysconf("SC_CLK_TCK")


def processes(root):
    """CPU seconds and command line of each simulator or flow tool running under root."""
    table = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/cmdline", "rb") as handle:
                command = handle.read().replace(b"\0", b" ").decode(errors="replace").strip()
            with open(f"/proc/{entry}/stat") as handle:
                fields = handle.read().rsplit(")", 1)[1].split()
        except OSError:
            continue
        table[int(entry)] = (int(fields[1]), (int(fields[11]) + int(fields[12])) / TICK, command)

    found = {}
    for pid, (parent, seconds, command) in table.items():
        if command.split(" ", 1)[0].rsplit("/", 1)[-1] not in TOOLS:
            continue
        ancestor = parent
        while ancestor > 1 and ancestor != root:
            ancestor = table.get(ancestor, (1,))[0]
        if ancestor == root:
            found[pid] = (seconds, command)
    return found


def key(command):
    match = RUN.search(command)
    if not match:
        return ("other", command.split(" ", 1)[0].rsplit("/", 1)[-1])
    bench, where = match.groups()
    return (bench, where.split("_sample_")[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--every", type=float, default=0.5, help="seconds between samples")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command")

    started = time.monotonic()
    child = subprocess.Popen(command)
    last = {}
    while child.poll() is None:
        for pid, (seconds, line) in processes(child.pid).items():
            last[(pid, line)] = seconds
        time.sleep(args.every)

    totals = collections.defaultdict(lambda: [0, 0.0, 0.0])
    for (_, line), seconds in last.items():
        entry = totals[key(line)]
        entry[0] += 1
        entry[1] += seconds
        entry[2] = max(entry[2], seconds)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu time by bench and corner, sampled from /proc every "
          f"{args.every} s (runs shorter than that are missed):")
    print(f"{'bench':24} {'corner':18} {'runs':>5} {'cpu min':>8} {'longest run min':>16}")
    for (bench, where), (runs, seconds, longest) in sorted(totals.items()):
        print(f"{bench:24} {where:18} {runs:5d} {seconds / 60:8.2f} {longest / 60:16.2f}")
    print(f"cpu time of the whole command: {(usage.ru_utime + usage.ru_stime) / 60:.1f} min, "
          f"wall {(time.monotonic() - started) / 60:.1f} min")
    return child.returncode


if __name__ == "__main__":
    sys.exit(main())
