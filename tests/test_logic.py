"""Tests of the logic bench's count, on typed-in simulator outputs."""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import logic  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "bench", "logic.py")


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def fake_simulator(folder, outputs, status=0):
    """A vvp stand-in that prints a case file for each bench and exits with status."""
    path = os.path.join(folder, "vvp")
    lines = ["#!/bin/sh", 'case "$2" in']
    for bench, name in outputs.items():
        lines.append(f'{bench}.vvp) cat "{os.path.join(CASES, name)}" ;;')
    lines += ["esac", f"exit {status}", ""]
    with open(path, "w") as stream:
        stream.write("\n".join(lines))
    os.chmod(path, 0o755)
    return path


def run_script(folder, simulator, compiler="true"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), IVERILOG=compiler, VVP=simulator)
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def test_counts():
    assert logic.read_failures(case("logic_channel_three.txt"), "channel_tb") == 3
    assert logic.read_failures(case("logic_reset_two.txt"), "reset_tb") == 2
    assert logic.read_failures(case("logic_clock_one.txt"), "clock_tb") == 1


@pytest.mark.parametrize("name, message", [
    ("logic_missing.txt", "no failures line"),
    ("logic_garbled.txt", "unreadable count"),
    ("logic_two_lines.txt", "2 failures lines"),
])
def test_bad_outputs(name, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.read_failures(case(name), "channel_tb")


def test_known_sum(tmp_path):
    simulator = fake_simulator(tmp_path, {"channel_tb": "logic_channel_three.txt", "reset_tb": "logic_reset_two.txt",
                                           "clock_tb": "logic_clock_one.txt"})
    result = run_script(tmp_path, simulator)
    assert result.returncode == 0
    assert result.stdout == "failures = 6\n"
    assert "q x, expected no x or z" in result.stderr
    assert "Q code 196" in result.stderr


@pytest.mark.parametrize("name", ["logic_missing.txt", "logic_garbled.txt", "logic_two_lines.txt"])
def test_bad_output_fails_the_run(tmp_path, name):
    simulator = fake_simulator(tmp_path, {"channel_tb": "logic_channel_three.txt", "reset_tb": name,
                                           "clock_tb": "logic_clock_one.txt"})
    result = run_script(tmp_path, simulator)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1


def test_compile_error(tmp_path):
    simulator = fake_simulator(tmp_path, {"channel_tb": "logic_channel_three.txt", "reset_tb": "logic_reset_two.txt",
                                           "clock_tb": "logic_clock_one.txt"})
    result = run_script(tmp_path, simulator, compiler="false")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1


def test_crash(tmp_path):
    simulator = fake_simulator(tmp_path, {"channel_tb": "logic_channel_three.txt", "reset_tb": "logic_reset_two.txt",
                                           "clock_tb": "logic_clock_one.txt"},
                               status=139)
    result = run_script(tmp_path, simulator)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
