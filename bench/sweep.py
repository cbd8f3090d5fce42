"""One point of the datasheet sweeps: the channel bench at another detector capacitance or charge.

The channel deck runs whole, supply ramp and calibration included, so that every point is
calibrated at its own detector capacitance. Only the detector capacitor, the size of the last
test charge and the length of the record change. The detector capacitance counts the 100 fF test
capacitor, as the channel bench does, so 0 pF leaves the test capacitor alone on the input.

Usage: python3 bench/sweep.py --detector 2e-12 (the charge from SIGNOFF_CHARGE)
       python3 bench/sweep.py --charge 10e-15 (the detector capacitance from SIGNOFF_CDET)
"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel_measure
import harness
import loopgain
from measure import MeasureError

RECORD_AFTER_CHARGE = 2.05e-6
LARGEST_DETECTOR = 10e-12
LARGEST_CHARGE = 100e-15
SUFFIXES = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def parameter(given, name):
    if given is not None:
        return given
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise MeasureError(f"no {name}: give it on the command line or sweep it with --at {name}=...")
    try:
        return float(text)
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not a number: {text}") from error


def spice_number(word):
    match = re.match(r"^(-?\d+(?:\.\d*)?(?:e-?\d+)?)([a-z]*)$", word.lower())
    if not match or match.group(2) not in SUFFIXES:
        raise MeasureError(f"cannot read the number {word}")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def stimulus(lines, detector, charge):
    """The channel deck's lines with the detector, the last test charge and the record changed."""
    test = [line for line in lines if re.match(r"ctest\s", line, re.IGNORECASE)]
    if len(test) != 1 or not re.match(r"^ctest\s+test\s+in\s+100f$", test[0], re.IGNORECASE):
        raise MeasureError("the channel deck has no single 100 fF test capacitor from test to in")
    if not 0 <= detector <= LARGEST_DETECTOR or 0 < detector < channel_measure.TEST_CAPACITANCE:
        raise MeasureError(f"detector capacitance {detector:g} F is neither 0 nor 100 fF to 10 pF")
    if not 0 < charge <= LARGEST_CHARGE:
        raise MeasureError(f"charge {charge:g} C is not between 0 and 100 fC")

    sources = [re.match(r"^(vtest\s+test_source\s+0\s+pwl\()(.*)\)$", line, re.IGNORECASE)
               for line in lines]
    sources = [match for match in sources if match]
    if len(sources) != 1:
        raise MeasureError("the channel deck has no single piecewise-linear test source")
    points = [spice_number(word) for word in sources[0].group(2).split()]
    if len(points) % 2 or abs(points[-1] + 0.1) > 1e-9:
        raise MeasureError("the test source does not end on the 10 fC step of -100 mV")
    points[-1] = -charge / channel_measure.TEST_CAPACITANCE
    end = points[-2] + RECORD_AFTER_CHARGE

    changed = {"detector": 0, "source": 0, "record": 0}
    result = []
    for line in lines:
        if re.match(r"cdet\s+in\s+0\s", line, re.IGNORECASE):
            changed["detector"] += 1
            if detector > 0:
                result.append(f"Cdet in 0 {detector - channel_measure.TEST_CAPACITANCE:g}")
            continue
        if line == sources[0].group(0):
            changed["source"] += 1
            line = sources[0].group(1) + " ".join(f"{value:g}" for value in points) + ")"
        match = re.match(r"^tran\s+(\S+)\s+\S+$", line)
        if match:
            changed["record"] += 1
            line = f"tran {match.group(1)} {end:g}"
        result.append(line)
    if any(count != 1 for count in changed.values()):
        raise MeasureError(f"the channel deck's stimulus is not as expected: {changed}")
    return result


def run(env, folder, detector, charge):
    with open(os.path.join(harness.ROOT, "bench", "channel.spice")) as handle:
        deck = handle.read().splitlines()
    body = [line for line in deck[1:]
            if not line.lower().startswith(".include spice/") and line.lower() != ".end"]
    title = f"channel at {detector * 1e12:g} pF and {charge * 1e15:g} fC"
    path = harness.write_deck(folder, "channel", title, harness.includes(env)
                              + [harness.controller(folder)] + stimulus(body, detector, charge))
    loopgain.run_ngspice(path, folder)
    figures = channel_measure.measure_folder(folder)
    figures["peak_mv"] = figures["gain_mv_fc"] * charge * 1e15
    return figures


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--detector", type=float)
    parser.add_argument("--charge", type=float)
    arguments = parser.parse_args(argv[1:])
    try:
        env = harness.environment()
        detector = parameter(arguments.detector, "cdet")
        charge = parameter(arguments.charge, "charge")
        figures = run(env, env["SIGNOFF_DIR"], detector, charge)
    except MeasureError as error:
        return harness.fail(error)
    harness.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
