"""Figures of the channel bench, from the waveforms that its deck writes.

The calibration is judged first. Unless done is high, fail is low, the code lies in the valid
range and the small-signal feedback time constant lies in its window, no figure is printed and
the script exits with an error, so that no row can pass on a channel that did not calibrate.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, crossings, decay_time_constant, edges_between, first_rise,
                     logic_level, mean_between, post, pulse, read_wrdata, steps, value_at)

CLOCK_PERIOD = 100e-9
TEST_CAPACITANCE = 100e-15
CODE_RANGE = (4, 27)
TAU_F_WINDOW = (50e-9, 250e-9)
CYCLE_LIMIT = 64
RETURN_DELAY = 300e-9
RETURN_END = 1e-6
BASELINE_WINDOW = 100e-9
STEP_WINDOW = 40e-9
CODE_BITS = ["v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
VECTORS = ["v(vdd)", "i(vsupply)", "v(clk)", "v(rst_n)", "v(done)", "v(fail)", *CODE_BITS,
           "v(xch.out)", "v(sh_out)", "v(test_source)", "v(xch.inj)", "v(xch.cmp_rst)",
           "v(xch.xfront.vcm)", "v(xch.xfront.xinj.plate)"]


class CalibrationError(MeasureError):
    pass


def read_injection_capacitance(path):
    """The injection capacitor of the run, from the deck's 'injection_capacitance = C' line."""
    try:
        with open(path) as handle:
            words = handle.read().split("=")
        value = float(words[1]) if len(words) == 2 and "injection_capacitance" in words[0] else None
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if value is None or not 1e-15 < value < 1e-12:
        raise MeasureError(f"{path}: no injection capacitance in it")
    return value


def calibration_state(time, vectors, at, supply):
    """done, fail and the code at one time."""
    done = logic_level(time, vectors["v(done)"], at, supply)
    fail = logic_level(time, vectors["v(fail)"], at, supply)
    code = 0
    for bit in CODE_BITS:
        code = 2 * code + logic_level(time, vectors[bit], at, supply)
    return done, fail, code


def calibration_problems(done, fail, code, tau_f=None, cycles=None):
    """What makes a calibration invalid, as phrases; tau_f and cycles are judged when given."""
    problems = []
    if not done:
        problems.append("done is low")
    if fail:
        problems.append("fail is high")
    if not CODE_RANGE[0] <= code <= CODE_RANGE[1]:
        problems.append(f"code {code} is outside {CODE_RANGE[0]} to {CODE_RANGE[1]}")
    if tau_f is not None and not TAU_F_WINDOW[0] <= tau_f <= TAU_F_WINDOW[1]:
        problems.append(f"tau_f {tau_f * 1e9:.1f} ns is outside {TAU_F_WINDOW[0] * 1e9:.0f} "
                        f"to {TAU_F_WINDOW[1] * 1e9:.0f} ns")
    if cycles is not None and cycles > CYCLE_LIMIT:
        problems.append(f"{cycles} clock cycles to done, more than {CYCLE_LIMIT}")
    return problems


def calibration_step(time, vectors, release, supply, capacitance):
    """Output step per coulomb of the first calibration charge.

    The charge is the injection capacitor times the plate's fall; the step is the largest rise of
    the output within a clock period over its level just before the charge.
    """
    inject = first_rise(time, vectors["v(xch.inj)"], supply, after=release)
    before = (inject - STEP_WINDOW, inject - 5e-9)
    plate = vectors["v(xch.xfront.xinj.plate)"]
    swing = mean_between(time, plate, *before) - value_at(time, plate, inject + STEP_WINDOW)
    if swing <= 0:
        raise MeasureError("the injection plate did not fall at the first calibration charge")
    out = vectors["v(xch.out)"]
    level = mean_between(time, out, *before)
    window = (time >= inject) & (time <= inject + CLOCK_PERIOD)
    return (float(np.max(out[window])) - level) / (capacitance * swing)


def trial_baselines(time, vectors, release, done_time, supply, settled):
    """Deviations of the output at each comparator reset release during the calibration."""
    falls = crossings(time, vectors["v(xch.cmp_rst)"], 0.5 * supply, rising=False)
    falls = falls[(falls > release) & (falls < done_time)]
    if len(falls) == 0:
        raise MeasureError("the comparator reset never falls during the calibration")
    return [value_at(time, vectors["v(xch.out)"], at) - settled for at in falls]


def measure(time, vectors, injection_capacitance):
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

    done, fail, code = calibration_state(time, vectors, small_time - BASELINE_WINDOW / 2, supply)
    tau_f = decay_time_constant(time, vectors["v(xch.out)"], small_time,
                                small_time + 0.9 * (charges[1][0] - small_time), BASELINE_WINDOW)
    problems = calibration_problems(done, fail, code, tau_f=tau_f)
    if problems:
        raise CalibrationError("calibration failed: " + ", ".join(problems))

    # calibration history
    _, small_height, _ = pulse(time, vectors["v(xch.out)"], small_time,
                               small_time + CLOCK_PERIOD, BASELINE_WINDOW)
    if small_height <= 0:
        raise MeasureError("the 1 fC charge gives no positive output step")
    small_per_coulomb = small_height / (-small_step * TEST_CAPACITANCE)
    step_ratio = calibration_step(time, vectors, release, supply,
                                  injection_capacitance) / small_per_coulomb
    settled = mean_between(time, vectors["v(xch.out)"], small_time - BASELINE_WINDOW, small_time)
    trial_shift = max(abs(value) for value in trial_baselines(time, vectors, release, done_time,
                                                              supply, settled))

    # 10 fC pulse
    charge = -large_step * TEST_CAPACITANCE
    baseline, height, peak_time = pulse(time, vectors["v(sh_out)"], large_time,
                                        large_time + RETURN_DELAY, BASELINE_WINDOW)
    if height <= 0:
        raise MeasureError("the shaped pulse is not positive-going")
    if large_time + RETURN_END > time[-1]:
        raise MeasureError("the record ends before the return window does")
    tail = (time >= large_time + RETURN_DELAY) & (time <= large_time + RETURN_END)
    remainder = float(np.max(np.abs(vectors["v(sh_out)"][tail] - baseline)))
    _, vcm_excursion, _ = pulse(time, vectors["v(xch.xfront.vcm)"], large_time,
                                large_time + RETURN_DELAY, BASELINE_WINDOW)

    # supply power after calibration, before the first test pulse
    window = (small_time - 5 * BASELINE_WINDOW, small_time - BASELINE_WINDOW)
    current = -mean_between(time, vectors["i(vsupply)"], *window)

    return {
        "peaking_ns": (peak_time - large_time) * 1e9,
        "gain_mv_fc": height * 1e3 / (charge * 1e15),
        "return_pct": 100 * remainder / abs(height),
        "cal_cycles": cycles,
        "cal_code": code,
        "tau_f_ns": tau_f * 1e9,
        "power_mw": current * supply * 1e3,
        "cal_step_ratio": step_ratio,
        "trial_baseline_mv": trial_shift * 1e3,
        "vcm_excursion_mv": abs(vcm_excursion) * 1e3,
    }


def measure_folder(folder):
    time, vectors = read_wrdata(os.path.join(folder, "channel.dat"), VECTORS)
    capacitance = read_injection_capacitance(os.path.join(folder, "injection.txt"))
    return measure(time, vectors, capacitance)


def main(argv):
    return post("channel_measure", measure_folder, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
