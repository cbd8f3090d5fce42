"""Figures of the range bench: the gain from 2 to 50 fC and the recovery after 50 fC.

Nothing is printed unless the calibration is valid as the channel bench judges it.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_measure import (BASELINE_WINDOW, CODE_BITS, CalibrationError, calibration_problems,
                             calibration_state)
from measure import (MeasureError, decay_time_constant, edges_between, first_rise, post, pulse,
                     read_wrdata, recovery_time, steps)

CHARGES = [2e-15, 10e-15, 20e-15, 50e-15]
# the test capacitor follows the kit's capacitor corners, about 10 % either way
CHARGE_TOLERANCE = 0.15
CAPACITANCE_RANGE = (50e-15, 200e-15)
SPACING = 1e-6
PEAK_WINDOW = 300e-9
OVERLOAD_START = 500e-9
OVERLOAD_END = 1.5e-6
RECOVERY_BAND = 0.01
RECOVERY_HOLD = 200e-9
VECTORS = ["v(vdd)", "v(clk)", "v(rst_n)", "v(done)", "v(fail)", *CODE_BITS, "v(xch.out)",
           "v(sh_out)", "v(test_source)"]


def read_test_capacitance(path):
    """The test capacitor of the run, from the deck's 'test_capacitance = C' line."""
    try:
        with open(path) as handle:
            words = handle.read().split("=")
        value = float(words[1]) if len(words) == 2 and "test_capacitance" in words[0] else None
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if value is None or not CAPACITANCE_RANGE[0] < value < CAPACITANCE_RANGE[1]:
        raise MeasureError(f"{path}: no test capacitance in it")
    return value


def test_charges(time, source, capacitance):
    """Times and sizes of the four test charges, checked against 2, 10, 20 and 50 fC in turn."""
    found = steps(time, source, threshold=2e-3, settle=5e-9)
    if len(found) != len(CHARGES):
        raise MeasureError(f"expected {len(CHARGES)} test steps, found {len(found)}")
    times = [at for at, _ in found]
    charges = [-size * capacitance for _, size in found]
    for charge, nominal in zip(charges, CHARGES):
        if abs(charge / nominal - 1) > CHARGE_TOLERANCE:
            raise MeasureError(f"a test charge of {charge * 1e15:.2f} fC stands where "
                               f"{nominal * 1e15:g} fC belongs")
    if min(np.diff(times)) < SPACING:
        raise MeasureError(f"test charges less than {SPACING * 1e6:g} us apart")
    return times, charges


def measure(time, vectors, capacitance):
    supply = float(np.median(vectors["v(vdd)"][time > time[-1] / 2]))
    times, charges = test_charges(time, vectors["v(test_source)"], capacitance)

    # calibration
    release = first_rise(time, vectors["v(rst_n)"], supply)
    done_time = first_rise(time, vectors["v(done)"], supply, after=release)
    cycles = edges_between(time, vectors["v(clk)"], supply, release, done_time)
    if done_time + 2 * BASELINE_WINDOW > times[0]:
        raise CalibrationError(f"done rose at {done_time * 1e6:.3f} us, too late for the test pulses")
    done, fail, code = calibration_state(time, vectors, times[0] - BASELINE_WINDOW / 2, supply)
    tau_f = decay_time_constant(time, vectors["v(xch.out)"], times[0],
                                times[0] + 0.9 * (times[1] - times[0]), BASELINE_WINDOW)
    problems = calibration_problems(done, fail, code, tau_f=tau_f, cycles=cycles)
    if problems:
        raise CalibrationError("calibration failed: " + ", ".join(problems))

    # shaped peaks, each over the baseline just before its charge
    shaped = vectors["v(sh_out)"]
    heights = []
    for at, charge in zip(times, charges):
        _, height, _ = pulse(time, shaped, at, at + PEAK_WINDOW, BASELINE_WINDOW)
        if height <= 0:
            raise MeasureError(f"the shaped pulse of {charge * 1e15:.0f} fC is not positive-going")
        heights.append(height)
    gains = [height / charge for height, charge in zip(heights, charges)]

    # tail after the overload
    last = times[-1]
    if last + OVERLOAD_END > time[-1]:
        raise MeasureError("the record ends before the overload window does")
    baseline, _, _ = pulse(time, shaped, last, last + PEAK_WINDOW, BASELINE_WINDOW)
    window = (time >= last + OVERLOAD_START) & (time <= last + OVERLOAD_END)
    tail = float(np.max(np.abs(shaped[window] - baseline)))
    recovery = recovery_time(time, shaped, last, baseline, RECOVERY_BAND * heights[1],
                             RECOVERY_HOLD)

    figures = {f"gain_{nominal * 1e15:.0f}fc_mv_fc": gain * 1e-12
               for nominal, gain in zip(CHARGES, gains)}
    figures.update({
        "linearity_pct": 100 * abs(gains[2] / gains[0] - 1),
        "overload_pct": 100 * tail / heights[1],
        "overload_recovery_ns": recovery * 1e9,
        "cal_code": code,
        "tau_f_ns": tau_f * 1e9,
    })
    return figures


def measure_folder(folder):
    time, vectors = read_wrdata(os.path.join(folder, "range.dat"), VECTORS)
    capacitance = read_test_capacitance(os.path.join(folder, "test_capacitor.txt"))
    return measure(time, vectors, capacitance)


def main(argv):
    return post("range_measure", measure_folder, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
