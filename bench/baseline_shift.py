"""Preamplifier output baseline over the feedback-current codes, from one operating point a code.

The front end is held at each code from FIRST_CODE to 31 with the comparator in reset and a 2 pF
detector. baseline_shift_mv is the largest change of the output baseline between any two of
those codes, so a baseline that the Mz copies or a starved Mf pull with the code shows here.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import harness
import loopgain
from measure import MeasureError

FIRST_CODE = 4
LAST_CODE = 31
DEVICE = "@n.xfront.xpre.xcore.{}.nsg13_lv_pmos[ids]"
VOLTAGES = ["v(out)", "v(in)", "v(xfront.pz)", "v(xfront.xpre.rdrain)"]
COPIES = 8


def feedback_devices(netlist):
    """Instance names of mf, mr and the mz copies in the core, found by their nets.

    They are the PMOS devices on the gate line whose other channel terminal is in, rdrain or pz;
    an extracted core renames them and may swap a drain with its source.
    """
    found = {"mf": [], "mr": [], "mz": []}
    roles = {"in": "mf", "rdrain": "mr", "pz": "mz"}
    for words in loopgain.device_words(netlist, "preamp_core"):
        if len(words) > 5 and words[5] == "sg13_lv_pmos" and words[2] == "gate":
            for net in (words[1], words[3]):
                if net in roles:
                    found[roles[net]].append(words[0])
    counts = {"mf": 1, "mr": 1, "mz": COPIES}
    for role, count in counts.items():
        if len(found[role]) != count:
            raise MeasureError(f"found {len(found[role])} {role} devices in the core, expected {count}")
    return found


def probes(devices):
    names = devices["mf"] + devices["mr"] + devices["mz"]
    return VOLTAGES + [DEVICE.format(name) for name in names]


def code_lines(code, supply, probe_list):
    lines = [f"alter vcode{bit} dc = {supply * ((code >> bit) & 1):g}" for bit in range(5)]
    lines.append("op")
    lines.append(harness.OPERATING_POINT[0].replace("operating_point.txt", f"code_{code:02d}/operating_point.txt"))
    lines.append(f"print {' '.join(probe_list)} > code_{code:02d}/baseline.txt")
    return lines


def unwritten_codes(folder, codes):
    """Codes whose operating point or baseline file is missing or empty after a run."""
    found = []
    for code in codes:
        paths = [os.path.join(folder, f"code_{code:02d}", name)
                 for name in ("operating_point.txt", "baseline.txt")]
        if not all(os.path.isfile(path) and os.path.getsize(path) > 0 for path in paths):
            found.append(code)
    return found


def run_codes(folder, front, codes, supply, probe_list, run):
    """One deck holds every code, each with its own ramp operating point. ngspice goes on after
    an operating point that stops with "timestep too small", and that code's files stay empty;
    those codes alone run again with the slower ramp, since the whole deck on it outlasts the
    bench's time. A failure that leaves every code written is raised."""
    def body(setup, chosen):
        lines = [line for code in chosen for line in code_lines(code, supply, probe_list)]
        return front + [".control", *setup, *lines, ".endc"]

    for code in codes:
        for name in ("operating_point.txt", "baseline.txt"):
            path = os.path.join(folder, f"code_{code:02d}", name)
            if os.path.exists(path):
                os.remove(path)
    title = "preamplifier baseline over the codes"
    try:
        run(harness.write_deck(folder, "baseline", title, body(harness.OPERATING_POINT_SETUP, codes)),
            folder)
    except MeasureError:
        failed = unwritten_codes(folder, codes)
        if not failed:
            raise
        run(harness.write_deck(folder, "baseline_slower_ramp", title,
                               body(harness.OPERATING_POINT_SETUP_SLOW_RAMP, failed)), folder)
    return unwritten_codes(folder, codes)


def read_point(path, probe_list):
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split("=")
                if len(words) == 2:
                    values[words[0].strip()] = float(words[1])
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    missing = [name for name in probe_list if name not in values]
    if missing:
        raise MeasureError(f"{path} lacks {' '.join(missing)}")
    return values


def shift(baselines):
    """Largest difference between two baselines, in mV, with the codes of the low and high ones."""
    if len(baselines) < 2:
        raise MeasureError("fewer than two codes to compare")
    low = min(baselines, key=baselines.get)
    high = max(baselines, key=baselines.get)
    return 1000 * (baselines[high] - baselines[low]), low, high


def copies(point, devices):
    """Drain voltages of mf and the mz copies, and how far mr and the copies stray from mf.

    Currents are taken as magnitudes, because an extracted device may have its drain and source
    the other way round.
    """
    current = {role: [abs(point[DEVICE.format(name)]) for name in names] for role, names in devices.items()}
    feedback = current["mf"][0]
    if not feedback > 0:
        raise MeasureError(f"mf carries {feedback} A")
    pole_zero = sum(current["mz"])
    return {
        "mf_vds_mv": 1000 * (point["v(out)"] - point["v(in)"]),
        "mz_vds_mv": 1000 * (point["v(out)"] - point["v(xfront.pz)"]),
        "mr_drain_error_mv": 1000 * (point["v(xfront.xpre.rdrain)"] - point["v(in)"]),
        "mz_excess_pct": 100 * (pole_zero / (COPIES * feedback) - 1),
        "mr_excess_pct": 100 * (current["mr"][0] / feedback - 1),
    }


def main():
    try:
        env = harness.environment()
        folder = env["SIGNOFF_DIR"]
        with open(env["SIGNOFF_NETLIST"]) as handle:
            devices = feedback_devices(handle.read())
        probe_list = probes(devices)
        codes = range(FIRST_CODE, LAST_CODE + 1)
        for code in codes:
            os.makedirs(os.path.join(folder, f"code_{code:02d}"), exist_ok=True)
        front = harness.includes(env) + harness.static_front(FIRST_CODE, ["Cdet in 0 2p"])
        run_codes(folder, front, codes, env["SIGNOFF_VDD"], probe_list, loopgain.run_ngspice)
        points = {}
        for code in codes:
            subfolder = os.path.join(folder, f"code_{code:02d}")
            harness.check_operating_point(subfolder, code, env["SIGNOFF_VDD"])
            points[code] = read_point(os.path.join(subfolder, "baseline.txt"), probe_list)
        millivolts, low, high = shift({code: point["v(out)"] for code, point in points.items()})
    except MeasureError as error:
        return harness.fail(error)
    figures = {"baseline_shift_mv": millivolts, "baseline_low_code": low, "baseline_high_code": high}
    for code in (FIRST_CODE, LAST_CODE):
        figures.update({f"{name}_code{code}": value
                        for name, value in copies(points[code], devices).items()})
    harness.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
