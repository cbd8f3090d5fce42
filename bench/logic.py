#!/usr/bin/env python3
"""Controller bench: the self-checking testbench and the reset test, compiled and run in Icarus."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
DESIGN = ROOT / "rtl" / "cal_ctrl.sv"

RUNS = [
    ("tb_cal_ctrl", ["failures", "random_misses"]),
    ("reset_test", ["reset_unknowns"]),
]


class BenchError(Exception):
    pass


def parse_count(text, name):
    """The one 'name = N' line of a log, as an integer."""
    found = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", found[0])
    if not match:
        raise BenchError(f"garbled line: {found[0].strip()!r}")
    return int(match[1])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def run(top, names):
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{top}.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(ROOT / "rtl" / f"{top}.sv"), str(DESIGN)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=300)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on {top} with status {ran.returncode}:\n{ran.stdout}{ran.stderr}")
    for line in ran.stdout.splitlines():
        if line.startswith(("FAIL", "MISS")):
            print(line, file=sys.stderr)
    return [(name, parse_count(ran.stdout, name)) for name in names]


def main():
    try:
        counts = [count for top, names in RUNS for count in run(top, names)]
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name, count in counts:
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
