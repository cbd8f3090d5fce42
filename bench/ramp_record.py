"""One supply-ramp bench with a longer ramp, for the record outside CI.

The deck runs as the channel configuration has it with only its ramp parameter changed, since
every later event of its timeline is set from the end of the ramp.

Usage: python3 bench/ramp_record.py ramp_calibration|early_reset --ramp 100e-6
"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import harness
import loopgain
import ramp_measure
from measure import MeasureError

RAMP_RANGE = (1e-6, 1e-3)


def with_ramp(lines, ramp):
    """The deck's lines with its ramp parameter set to ramp seconds."""
    if not RAMP_RANGE[0] <= ramp <= RAMP_RANGE[1]:
        raise MeasureError(f"ramp {ramp:g} s is outside {RAMP_RANGE[0]:g} to {RAMP_RANGE[1]:g} s")
    pattern = re.compile(r"^\.param\s+ramp\s*=\s*\S+$", re.IGNORECASE)
    found = [index for index, line in enumerate(lines) if pattern.match(line)]
    if len(found) != 1:
        raise MeasureError(f"the deck sets its ramp parameter {len(found)} times, not once")
    result = list(lines)
    result[found[0]] = f".param ramp = {ramp:g}"
    return result


def run(env, folder, bench, ramp):
    with open(os.path.join(harness.ROOT, "bench", f"{bench}.spice")) as handle:
        deck = handle.read().splitlines()
    body = [line for line in deck[1:]
            if not line.lower().startswith(".include spice/") and line.lower() != ".end"]
    title = f"{bench} with a {ramp * 1e6:g} us supply ramp"
    path = harness.write_deck(folder, bench, title, harness.includes(env)
                              + [harness.controller(folder)] + with_ramp(body, ramp))
    loopgain.run_ngspice(path, folder)
    return ramp_measure.measure_folder(bench, folder)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(ramp_measure.BENCHES))
    parser.add_argument("--ramp", type=float, required=True)
    arguments = parser.parse_args(argv[1:])
    try:
        env = harness.environment()
        figures = run(env, env["SIGNOFF_DIR"], arguments.bench, arguments.ramp)
    except MeasureError as error:
        return harness.fail(error)
    harness.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
