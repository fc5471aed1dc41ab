#!/usr/bin/env python3
# ----------------------------------------------------------------------
# logic.py  sequencer testbench and reset test in Icarus
# ----------------------------------------------------------------------
"""Usage: logic.py --out DIR RTL [RTL ...]"""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

BENCHES = pathlib.Path(__file__).resolve().parent
TIMEOUT = 300

# testbench and the one figure that it prints
RUNS = (
    ("sequencer_tb", "failures"),
    ("sequencer_reset_tb", "unknown_outputs"),
)


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found")
    return path


def figure(text, name):
    """The value of the one line 'name = N' in a log; any other line of that name fails."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines of {name} in the log, not one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if match is None:
        raise BenchError(f"cannot read '{lines[0]}'")
    return int(match.group(1))


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIMEOUT} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{pathlib.Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(bench, sources, out):
    compiled = out / f"{bench}.vvp"
    run([tool("iverilog"), "-g2012", "-Wall", "-o", str(compiled), str(BENCHES / f"{bench}.sv"), *sources],
        out / f"{bench}.build.log")
    return run([tool("vvp"), "-n", str(compiled)], out / f"{bench}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the sequencer's testbench and reset test.")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("sources", nargs="+")
    options = parser.parse_args(argv)

    try:
        missing = [source for source in options.sources if not pathlib.Path(source).is_file()]
        if missing:
            raise BenchError(f"no such source: {', '.join(missing)}")
        options.out.mkdir(parents=True, exist_ok=True)
        values = {name: figure(simulate(bench, options.sources, options.out), name) for bench, name in RUNS}
    except BenchError as error:
        print(f"Error: {error}")
        return 1

    for (bench, name), value in zip(RUNS, values.values()):
        if value > 0:
            print(f"{bench}: details in {options.out / bench}.log", file=sys.stderr)
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
