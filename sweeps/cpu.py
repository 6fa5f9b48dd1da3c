#!/usr/bin/env python3
"""CPU time of every bench and corner of a signoff run, for the CPU table in doc/design_notes.rst.

Each ngspice run is single-threaded (num_threads=1), so its time from the deck's writing to the
last log's is taken as its CPU time. That holds while no more runs go at once than there are
cores, as signoff arranges.
"""

import os
import re
import sys
from collections import defaultdict

RUN = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")


def seconds(folder):
    """A deck's run starts when signoff writes run.sp, a command's when it writes header.spice."""
    deck = os.path.join(folder, "run.sp")
    logs = ("run.log", "post.log")
    if not os.path.isfile(deck):
        deck, logs = os.path.join(folder, "header.spice"), ("command.log",)
    logs = [path for path in (os.path.join(folder, name) for name in logs) if os.path.isfile(path)]
    if not os.path.isfile(deck) or not logs:
        raise SystemExit(f"cpu.py: {folder} has no deck or no log")
    return max(os.path.getmtime(path) for path in logs) - os.path.getmtime(deck)


def table(spec):
    """{bench: {corner: (runs, seconds)}} of one spec folder."""
    found = defaultdict(lambda: defaultdict(lambda: [0, 0.0]))
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        for run in sorted(os.listdir(folder)):
            entry = found[bench][RUN.match(run).group("corner")]
            entry[0] += 1
            entry[1] += seconds(os.path.join(folder, run))
    return found


def spec_folders(out):
    """The main spec folder and each fault's, by name."""
    folders = {}
    if os.path.isdir(os.path.join(out, "spec")):
        folders["spec"] = os.path.join(out, "spec")
    faults = os.path.join(out, "faults")
    if os.path.isdir(faults):
        for name in sorted(os.listdir(faults)):
            spec = os.path.join(faults, name, "run", "spec")
            if os.path.isdir(spec):
                folders[f"fault {name}"] = spec
    if not folders:
        raise SystemExit(f"cpu.py: no spec or fault runs under {out}")
    return folders


def main(argv):
    if len(argv) != 2:
        print("usage: cpu.py build/signoff/NAME", file=sys.stderr)
        return 2
    total = 0.0
    rows = []
    for part, spec in spec_folders(argv[1]).items():
        for bench, corners in table(spec).items():
            for corner, (runs, spent) in corners.items():
                rows.append((part, bench, corner, runs, spent))
                total += spent
    width = max(len(f"{part} {bench}") for part, bench, *_ in rows)
    for part, bench, corner, runs, spent in rows:
        print(f"{part + ' ' + bench:<{width}}  {corner:<8}  {runs:>3} runs  {spent / 60:7.2f} CPU-min")
    print(f"{'total':<{width}}  {'':<8}  {sum(row[3] for row in rows):>3} runs  {total / 60:7.2f} CPU-min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
