#!/usr/bin/env python3
"""Failures of the sequencer's self-checking bench, reset test and missing-clock test, each run in Icarus Verilog."""

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DESIGN = ["model/clocks.sv", "model/channel_model.sv", "rtl/sequencer.sv"]
BENCHES = {"channel_tb": "tb/channel_tb.sv", "reset_tb": "tb/reset_tb.sv", "clock_tb": "tb/clock_tb.sv"}
FAILURES = re.compile(r"\s*failures\s*=")
COUNT = re.compile(r"\s*failures = (\d+)\s*$")


class BenchError(Exception):
    pass


def read_failures(text, name):
    """The count on the one failures line of a bench's output."""
    lines = [line for line in text.splitlines() if FAILURES.match(line)]
    if not lines:
        raise BenchError(f"{name} printed no failures line")
    if len(lines) > 1:
        raise BenchError(f"{name} printed {len(lines)} failures lines")
    match = COUNT.match(lines[0])
    if not match:
        raise BenchError(f"{name} printed an unreadable count: {lines[0].strip()}")
    return int(match.group(1))


def run(command, folder, log):
    """Run one tool with its output in a log, and return that output."""
    path = os.path.join(folder, log)
    try:
        with open(path, "w") as stream:
            result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from None
    with open(path) as stream:
        text = stream.read()
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {path}")
    return text


def run_bench(name, source, folder):
    compiler = os.environ.get("IVERILOG", "iverilog")
    simulator = os.environ.get("VVP", "vvp")
    sources = [os.path.join(ROOT, path) for path in [source] + DESIGN]
    run([compiler, "-g2012", "-s", name, "-o", f"{name}.vvp"] + sources, folder, f"{name}_compile.log")
    text = run([simulator, "-n", f"{name}.vvp"], folder, f"{name}.log")
    return read_failures(text, name), text


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    try:
        os.makedirs(folder, exist_ok=True)
        results = [run_bench(name, source, folder) for name, source in BENCHES.items()]
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # Each failure is one line of the bench's own. They go to stderr, so that stdout
    # carries the figure alone.
    for _, text in results:
        for line in text.splitlines():
            if not FAILURES.match(line) and "$finish" not in line:
                print(line, file=sys.stderr)
    print(f"failures = {sum(count for count, _ in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
