"""Figures of the channel bench, from the waveforms that its deck writes.

The calibration is judged first. Unless done is high, fail is low, the code lies in the valid
range and the small-signal feedback time constant lies in its window, no figure is printed and
the script exits with an error, so that no row can pass on a channel that did not calibrate.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, decay_time_constant, edges_between, first_rise,
                     logic_level, mean_between, pulse, read_wrdata, steps, value_at)

CLOCK_PERIOD = 100e-9
TEST_CAPACITANCE = 100e-15
CODE_RANGE = (4, 27)
TAU_F_WINDOW = (50e-9, 250e-9)
RETURN_DELAY = 300e-9
BASELINE_WINDOW = 100e-9
CODE_BITS = ["v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
VECTORS = ["v(vdd)", "i(vsupply)", "v(clk)", "v(rst_n)", "v(done)", "v(fail)", *CODE_BITS,
           "v(xch.out)", "v(sh_out)", "v(test_source)"]


class CalibrationError(MeasureError):
    pass


def measure(time, vectors):
    supply = float(np.median(vectors["v(vdd)"][time > time[-1] / 2]))

    # calibration
    release = first_rise(time, vectors["v(rst_n)"], supply)
    done_time = first_rise(time, vectors["v(done)"], supply, after=release)
    cycles = edges_between(time, vectors["v(clk)"], supply, release, done_time)

    charges = steps(time, vectors["v(test_source)"], threshold=2e-3, settle=5e-9)
    if len(charges) != 3:
        raise MeasureError(f"expected 3 test steps, found {len(charges)}")
    (small_time, small_step), (_, restore_step), (large_time, large_step) = charges
    if not (small_step < 0 < restore_step and large_step < 0):
        raise MeasureError("test steps have the wrong signs")
    if done_time + 2 * BASELINE_WINDOW > small_time:
        raise CalibrationError(f"done rose at {done_time * 1e6:.3f} us, too late for the test pulses")

    settled = small_time - BASELINE_WINDOW / 2
    done = logic_level(time, vectors["v(done)"], settled, supply)
    fail = logic_level(time, vectors["v(fail)"], settled, supply)
    code = 0
    for bit in CODE_BITS:
        code = 2 * code + logic_level(time, vectors[bit], settled, supply)

    tau_f = decay_time_constant(time, vectors["v(xch.out)"], small_time,
                                small_time + 0.9 * (charges[1][0] - small_time), BASELINE_WINDOW)

    problems = []
    if not done:
        problems.append("done is low")
    if fail:
        problems.append("fail is high")
    if not CODE_RANGE[0] <= code <= CODE_RANGE[1]:
        problems.append(f"code {code} is outside {CODE_RANGE[0]} to {CODE_RANGE[1]}")
    if not TAU_F_WINDOW[0] <= tau_f <= TAU_F_WINDOW[1]:
        problems.append(f"tau_f {tau_f * 1e9:.1f} ns is outside {TAU_F_WINDOW[0] * 1e9:.0f} "
                        f"to {TAU_F_WINDOW[1] * 1e9:.0f} ns")
    if problems:
        raise CalibrationError("calibration failed: " + ", ".join(problems))

    # 10 fC pulse
    charge = -large_step * TEST_CAPACITANCE
    baseline, height, peak_time = pulse(time, vectors["v(sh_out)"], large_time,
                                        large_time + RETURN_DELAY, BASELINE_WINDOW)
    if height <= 0:
        raise MeasureError("the shaped pulse is not positive-going")
    remainder = value_at(time, vectors["v(sh_out)"], large_time + RETURN_DELAY) - baseline

    # supply power after calibration, before the first test pulse
    window = (small_time - 5 * BASELINE_WINDOW, small_time - BASELINE_WINDOW)
    current = -mean_between(time, vectors["i(vsupply)"], *window)

    return {
        "peaking_ns": (peak_time - large_time) * 1e9,
        "gain_mv_fc": height * 1e3 / (charge * 1e15),
        "return_pct": 100 * abs(remainder) / abs(height),
        "cal_cycles": cycles,
        "cal_code": code,
        "tau_f_ns": tau_f * 1e9,
        "power_mw": current * supply * 1e3,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, vectors = read_wrdata(os.path.join(folder, "channel.dat"), VECTORS)
        figures = measure(time, vectors)
    except MeasureError as error:
        print(f"channel_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
