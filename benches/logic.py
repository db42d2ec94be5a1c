#!/usr/bin/env python3
"""The sequencer's reset test in Icarus, then its self-checking bench around the model with the
block parameters of this corner."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH_SOURCES = ["benches/phase_checks.sv", "benches/logic_tb.sv"]


def figure(text, name):
    found = re.findall(r"^%s = (\d+)$" % name, text, re.M)
    if len(found) != 1:
        raise model.BenchError("the run printed %d lines '%s = N'" % (len(found), name))
    return int(found[0])


def reset_counts(text, returncode):
    """Unknown outputs after reset and the failed checks of the sequencer's own testbench, which
    exits non-zero when a check fails but still prints both counts."""
    counts = re.findall(r"^(\d+) passed, (\d+) failed$", text, re.M)
    if len(counts) != 1:
        raise model.BenchError("make logic printed no count of its checks: %s" % text[-400:])
    failed = int(counts[0][1])
    if returncode != 0 and failed == 0:
        raise model.BenchError("make logic failed: %s" % text[-400:])
    return figure(text, "unknown_outputs"), failed


def reset_test():
    run = subprocess.run(["make", "-s", "logic"], capture_output=True, text=True, cwd=ROOT)
    return reset_counts(run.stdout + run.stderr, run.returncode)


def bench(parameters_path):
    folder = model.folder()
    binary = os.path.join(folder, "logic.vvp")
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "logic_tb", "-o", binary,
                                  "-c", "model/sources.f", *BENCH_SOURCES], capture_output=True, text=True, cwd=ROOT)
    if compile_run.returncode != 0:
        raise model.BenchError("iverilog failed: %s" % compile_run.stderr.strip())
    run = subprocess.run(["vvp", "-n", binary, "+parameters=" + parameters_path], capture_output=True, text=True,
                         cwd=folder)
    with open(os.path.join(folder, "logic_tb.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise model.BenchError("the logic bench failed to run, see logic_tb.log")
    for line in run.stdout.splitlines():
        if line.startswith("FAIL "):
            print(line)
    return figure(run.stdout, "conversions"), figure(run.stdout, "failures")


def main():
    model.require_environment()
    unknown, sequencer_failures = reset_test()
    parameters_path = os.path.join(model.folder(), "logic.parameters")
    model.write_parameters(model.block_parameters(), parameters_path)
    conversions, failures = bench(parameters_path)
    print("unknown_outputs = %d" % unknown)
    print("sequencer_tb_failures = %d" % sequencer_failures)
    print("conversions = %d" % conversions)
    print("failures = %d" % (failures + sequencer_failures))


if __name__ == "__main__":
    try:
        main()
    except model.BenchError as error:
        print("logic: %s" % error, file=sys.stderr)
        sys.exit(1)
