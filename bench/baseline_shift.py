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
        control = [".control", *harness.OPERATING_POINT_SETUP]
        for code in codes:
            control += code_lines(code, env["SIGNOFF_VDD"], probe_list)
        control.append(".endc")
        body = harness.includes(env) + harness.static_front(FIRST_CODE, ["Cdet in 0 2p"]) + control
        deck = harness.write_deck(folder, "baseline", "preamplifier baseline over the codes", body)
        loopgain.run_ngspice(deck, folder)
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
