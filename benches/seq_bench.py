"""Sequencer testbenches in Icarus: compile, run, and print their failure and unknown-output counts."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("failures", "unknown_outputs")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    top: str
    sources: tuple
    folder: str


BENCHES = {
    "channel": Bench("sequencer_tb",
                     (ROOT / "benches" / "sequencer_tb.sv", ROOT / "rtl" / "sequencer.sv",
                      ROOT / "rtl" / "slot_core.sv"),
                     "seq_bench"),
    "group": Bench("group_sequencer_tb",
                   (ROOT / "benches" / "group_sequencer_tb.sv", ROOT / "rtl" / "slot_core.sv",
                    ROOT / "rtl" / "group_sequencer.sv"),
                   "group_seq_bench"),
}


def choose(arguments):
    """The bench named on the command line, the channel's when none is."""
    if not arguments:
        return BENCHES["channel"]
    if len(arguments) > 1 or arguments[0] not in BENCHES:
        raise BenchError(f"usage: seq_bench.py [{'|'.join(BENCHES)}], not {' '.join(arguments)}")
    return BENCHES[arguments[0]]


def counts(output):
    """The testbench's closing counts. Both must be there, once, as whole numbers."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", output)
        if len(values) != 1:
            raise BenchError(f"testbench printed {len(values)} lines of {name}, expected one")
        if not values[0].isdigit():
            raise BenchError(f"{name} = {values[0]} is not a count")
        found[name] = int(values[0])
    return found


def run(bench, folder):
    image = folder / f"{bench.top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", bench.top, *map(str, bench.sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    # The testbench ends in $fatal when a check failed, so its exit code says nothing the counts don't.
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    output = simulated.stdout + simulated.stderr
    (folder / f"{bench.top}.log").write_text(output)
    found = counts(output)
    if simulated.returncode != 0 and found["failures"] == 0:
        raise BenchError(f"vvp exited with {simulated.returncode} and no failure counted")
    return found


def main(arguments):
    try:
        bench = choose(arguments)
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / bench.folder))
        folder.mkdir(parents=True, exist_ok=True)
        found = run(bench, folder)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"seq_bench.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
