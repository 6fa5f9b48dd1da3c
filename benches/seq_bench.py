"""Sequencer testbench in Icarus: compile, run, and print its failure and unknown-output counts."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "sequencer_tb.sv", ROOT / "rtl" / "sequencer.sv", ROOT / "rtl" / "slot_core.sv"]
FIGURES = ("failures", "unknown_outputs")


class BenchError(Exception):
    pass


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


def run(folder):
    image = folder / "sequencer_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "sequencer_tb", *map(str, SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    # The testbench ends in $fatal when a check failed, so its exit code says nothing the counts don't.
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    output = simulated.stdout + simulated.stderr
    (folder / "sequencer_tb.log").write_text(output)
    found = counts(output)
    if simulated.returncode != 0 and found["failures"] == 0:
        raise BenchError(f"vvp exited with {simulated.returncode} and no failure counted")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        found = run(folder)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"seq_bench.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
