#!/usr/bin/env python3
"""Sequencer bench: the self-checking Icarus testbench and the reset test of culvert_sequencer."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
RTL = ROOT / "rtl" / "culvert_sequencer.sv"
BENCHES = {
    "failures": ROOT / "tests" / "sequencer" / "sequencer_tb.sv",
    "unknown_outputs": ROOT / "tests" / "sequencer" / "reset_tb.sv",
}


class BenchError(Exception):
    pass


def read_count(output, name):
    """The one count printed as 'name = N' in a simulation's output."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S*)\s*$", output, re.M)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines of '{name} = N' in the output, not 1")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def run(command, folder):
    try:
        # each testbench bounds itself in simulated cycles and ends with $fatal past that bound
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {done.returncode}:\n{output}")
    return output


def channel_count(text):
    """The --channels argument: a whole number of at least two."""
    if not re.fullmatch(r"\d+", text) or int(text) < 2:
        raise argparse.ArgumentTypeError(f"'{text}' is not a channel count of 2 or more")
    return int(text)


def simulate(bench, rtl, folder, channels):
    """Compiles one testbench with the RTL at the channel count, runs it and returns its output."""
    image = folder / (bench.stem + ".vvp")
    # the testbench goes first, so its timescale also covers the RTL
    log = run(["iverilog", "-g2012", "-Wall", "-P", f"{bench.stem}.CHANNELS={channels}", "-o", str(image),
               str(bench), str(rtl)], folder)
    output = run(["vvp", "-n", str(image)], folder)
    (folder / (bench.stem + ".log")).write_text(log + output)
    if "$finish called" not in output:
        raise BenchError(f"{bench.name} stopped before its end:\n{output}")
    # each testbench prints the channel count it was built for
    if read_count(output, "channels") != channels:
        raise BenchError(f"{bench.name} ran {read_count(output, 'channels')} channels, not {channels}")
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--channels", type=channel_count, default=4)
    arguments = parser.parse_args()

    with tempfile.TemporaryDirectory() as spare:
        folder = Path(os.environ.get("SIGNOFF_DIR") or spare).absolute()
        folder.mkdir(parents=True, exist_ok=True)
        try:
            rtl = arguments.rtl.absolute()
            counts = {name: read_count(simulate(bench, rtl, folder, arguments.channels), name)
                      for name, bench in BENCHES.items()}
        except BenchError as error:
            print(f"error: {error}")
            return 1
    for name, count in counts.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
