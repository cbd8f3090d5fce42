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
PROBES = ["v(out)", "v(in)", "v(xfront.pz)", "v(xfront.xpre.rdrain)", DEVICE.format("xmf"),
          DEVICE.format("xmr")] + [DEVICE.format(f"xmz{index}") for index in range(1, 9)]


def code_lines(code, supply):
    lines = [f"alter vcode{bit} dc = {supply * ((code >> bit) & 1):g}" for bit in range(5)]
    lines.append("op")
    lines.append(harness.OPERATING_POINT[0].replace("operating_point.txt", f"code_{code:02d}/operating_point.txt"))
    lines.append(f"print {' '.join(PROBES)} > code_{code:02d}/baseline.txt")
    return lines


def read_point(path):
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split("=")
                if len(words) == 2:
                    values[words[0].strip()] = float(words[1])
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    missing = [name for name in PROBES if name not in values]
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


def copies(point):
    """Drain voltages of mf and the mz copies, and how far mr and the copies stray from mf."""
    feedback = point[DEVICE.format("xmf")]
    if not feedback > 0:
        raise MeasureError(f"mf carries {feedback} A")
    pole_zero = sum(point[DEVICE.format(f"xmz{index}")] for index in range(1, 9))
    return {
        "mf_vds_mv": 1000 * (point["v(out)"] - point["v(in)"]),
        "mz_vds_mv": 1000 * (point["v(out)"] - point["v(xfront.pz)"]),
        "mr_drain_error_mv": 1000 * (point["v(xfront.xpre.rdrain)"] - point["v(in)"]),
        "mz_excess_pct": 100 * (pole_zero / (8 * feedback) - 1),
        "mr_excess_pct": 100 * (point[DEVICE.format("xmr")] / feedback - 1),
    }


def main():
    try:
        env = harness.environment()
        folder = env["SIGNOFF_DIR"]
        codes = range(FIRST_CODE, LAST_CODE + 1)
        for code in codes:
            os.makedirs(os.path.join(folder, f"code_{code:02d}"), exist_ok=True)
        control = [".control"]
        for code in codes:
            control += code_lines(code, env["SIGNOFF_VDD"])
        control.append(".endc")
        body = harness.includes(env) + harness.static_front(FIRST_CODE, ["Cdet in 0 2p"]) + control
        deck = harness.write_deck(folder, "baseline", "preamplifier baseline over the codes", body)
        loopgain.run_ngspice(deck, folder)
        points = {}
        for code in codes:
            subfolder = os.path.join(folder, f"code_{code:02d}")
            harness.check_operating_point(subfolder, code, env["SIGNOFF_VDD"])
            points[code] = read_point(os.path.join(subfolder, "baseline.txt"))
        millivolts, low, high = shift({code: point["v(out)"] for code, point in points.items()})
    except MeasureError as error:
        return harness.fail(error)
    figures = {"baseline_shift_mv": millivolts, "baseline_low_code": low, "baseline_high_code": high}
    for code in (FIRST_CODE, LAST_CODE):
        figures.update({f"{name}_code{code}": value for name, value in copies(points[code]).items()})
    harness.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
