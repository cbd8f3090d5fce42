"""Figures of the supply-ramp benches, from the waveforms that their decks write.

Each calibration is timed from the controller's own reset release, ctrl_rst_n. A valid first
calibration must also leave a working channel, judged by tau_f from the 1 fC charge that follows
it. early_reset accepts a first calibration that raises fail, but nothing prints unless the
second calibration, after the reset pulse, is valid.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_measure import (BASELINE_WINDOW, CODE_BITS, CalibrationError, calibration_problems,
                             calibration_state)
from measure import (MeasureError, crossings, decay_time_constant, edges_between, first_rise,
                     post, read_wrdata, steps, value_at)

READ_DELAY = 150e-9
SETTLED_SPAN = 1e-6
DEFINED_SUPPLY = 0.5
LOGIC_BAND = 0.2
CHARGE_STEP = -10e-3
RESET_STATE = {"v(done)": 0, "v(fail)": 0, "v(code4)": 1, "v(code3)": 0, "v(code2)": 0,
               "v(code1)": 0, "v(code0)": 0, "v(xch.inj)": 0, "v(xch.cmp_rst)": 1,
               "v(xch.cmp_clk)": 0}
VECTORS = ["v(vdd)", "v(clk)", "v(rst_n)", "v(xch.ctrl_rst_n)", "v(done)", "v(fail)", *CODE_BITS,
           "v(xch.inj)", "v(xch.cmp_rst)", "v(xch.cmp_clk)", "v(xch.out)", "v(test_source)"]


def settled_supply(time, vectors):
    """The supply over the record's last microsecond, which ends on the settled channel."""
    return float(np.median(vectors["v(vdd)"][time >= time[-1] - SETTLED_SPAN]))


def controller_release(time, vectors, supply, after=0.0):
    try:
        return first_rise(time, vectors["v(xch.ctrl_rst_n)"], supply, after=after)
    except MeasureError:
        raise CalibrationError(f"the controller's reset is not released after {after * 1e6:.3f} us") \
            from None


def held_problems(time, vectors, release, supply):
    """Controller outputs that leave their reset level before the controller's release.

    The levels are judged as shares of the ramping supply once it has passed half its final
    value. The kit's buffers give no defined high level below about 0.45 V at ss and -20 C.
    """
    vdd = vectors["v(vdd)"]
    window = (time < release) & (vdd > DEFINED_SUPPLY * supply)
    if not np.any(window):
        return [f"the controller's reset is released at {release * 1e6:.3f} us with the supply at "
                f"{value_at(time, vdd, release):.3f} V, before the supply passes half its final "
                "value, where its outputs can first be judged"]
    problems = []
    for name, level in RESET_STATE.items():
        share = vectors[name][window] / vdd[window]
        wrong = share < 1 - LOGIC_BAND if level else share > LOGIC_BAND
        if np.any(wrong):
            at = float(time[window][np.argmax(wrong)])
            problems.append(f"{name} leaves its reset level at {at * 1e6:.3f} us, before the "
                            f"controller's reset release at {release * 1e6:.3f} us")
    return problems


def reset_pulse(time, vectors, supply, after):
    """Time at which rst_n falls for the second calibration."""
    falls = crossings(time, vectors["v(rst_n)"], 0.5 * supply, rising=False)
    falls = falls[falls > after]
    if len(falls) == 0:
        raise CalibrationError(f"rst_n is not pulsed low after {after * 1e6:.3f} us")
    return float(falls[0])


def calibration(time, vectors, release, supply, read_at=None):
    """done, fail, code and clock edges of the calibration that starts at release.

    The state is read at read_at, or READ_DELAY after done rises when none is given; done must
    rise at least READ_DELAY before it.
    """
    rises = crossings(time, vectors["v(done)"], 0.5 * supply)
    rises = rises[(rises > release) & (rises < (time[-1] if read_at is None else read_at))]
    if len(rises) == 0:
        limit = "the record's end" if read_at is None else f"{read_at * 1e6:.3f} us"
        raise CalibrationError(f"done does not rise between the controller's reset release at "
                               f"{release * 1e6:.3f} us and {limit}")
    done_time = float(rises[0])
    if read_at is None:
        read_at = done_time + READ_DELAY
        if read_at > time[-1]:
            raise CalibrationError(f"done rose at {done_time * 1e6:.3f} us, too late to read the "
                                   "code before the record ends")
    elif done_time + READ_DELAY > read_at:
        raise CalibrationError(f"done rose at {done_time * 1e6:.3f} us, too late to read the code "
                               f"at {read_at * 1e6:.3f} us")
    done, fail, code = calibration_state(time, vectors, read_at, supply)
    cycles = edges_between(time, vectors["v(clk)"], supply, release, done_time)
    return {"release": release, "done_time": done_time, "done": done, "fail": fail,
            "code": code, "cycles": cycles}


def problems_of(result):
    return calibration_problems(result["done"], result["fail"], result["code"],
                                cycles=result["cycles"])


def second_calibration(time, vectors, supply, reset_at):
    """The calibration after the reset pulse, or None, and what makes it invalid."""
    try:
        release = controller_release(time, vectors, supply, after=reset_at)
        second = calibration(time, vectors, release, supply)
    except CalibrationError as error:
        return None, [f"second calibration: {error}"]
    problems = problems_of(second)
    return second, [f"second calibration: {', '.join(problems)}"] if problems else []


def charge_time(time, vectors, after, before):
    """Time of the single 1 fC step of the test source, which must lie between after and before."""
    charges = steps(time, vectors["v(test_source)"], threshold=2e-3, settle=5e-9)
    if len(charges) != 1 or abs(charges[0][1] / CHARGE_STEP - 1) > 0.1:
        raise MeasureError(f"expected one test step of {CHARGE_STEP * 1e3:g} mV, found "
                           + (", ".join(f"{step * 1e3:.1f} mV" for _, step in charges) or "none"))
    at = charges[0][0]
    if not after < at < before:
        raise MeasureError(f"the test charge at {at * 1e6:.3f} us does not lie between the "
                           "controller's reset release and the reset pulse")
    return at


def start(time, vectors):
    """The supply, the first calibration read before the 1 fC charge, the charge's time, the
    reset pulse's time, and the controller outputs that moved before the release."""
    supply = settled_supply(time, vectors)
    release = controller_release(time, vectors, supply)
    problems = held_problems(time, vectors, release, supply)
    try:
        reset_at = reset_pulse(time, vectors, supply, release)
        charge_at = charge_time(time, vectors, release, reset_at)
    except MeasureError as error:
        raise CalibrationError(". ".join(problems + [str(error)])) from None
    try:
        first = calibration(time, vectors, release, supply,
                            read_at=charge_at - BASELINE_WINDOW / 2)
    except MeasureError as error:
        raise CalibrationError(". ".join(problems + [f"first calibration: {error}"])) from None
    return supply, first, charge_at, reset_at, problems


def first_problems(time, vectors, first, charge_at, reset_at):
    """tau_f from the 1 fC charge, or None, and what makes the first calibration invalid."""
    problems = problems_of(first)
    if problems:
        return None, problems
    try:
        tau_f = decay_time_constant(time, vectors["v(xch.out)"], charge_at,
                                    charge_at + 0.9 * (reset_at - charge_at), BASELINE_WINDOW)
    except MeasureError as error:
        return None, [f"the 1 fC charge gives no feedback time constant ({error})"]
    return tau_f, calibration_problems(first["done"], first["fail"], first["code"], tau_f=tau_f)


def measure_ramp_calibration(time, vectors):
    supply, first, charge_at, reset_at, problems = start(time, vectors)
    tau_f, found = first_problems(time, vectors, first, charge_at, reset_at)
    if found:
        problems.append("first calibration: " + ", ".join(found))
    second, found = second_calibration(time, vectors, supply, reset_at)
    problems += found
    if problems:
        raise CalibrationError(". ".join(problems))
    return {
        "code_difference": abs(first["code"] - second["code"]),
        "first_code": first["code"],
        "second_code": second["code"],
        "first_cycles": first["cycles"],
        "second_cycles": second["cycles"],
        "tau_f_ns": tau_f * 1e9,
        "ctrl_release_us": first["release"] * 1e6,
    }


def measure_early_reset(time, vectors):
    supply, first, charge_at, reset_at, problems = start(time, vectors)

    # a first calibration that raises fail is accepted, and one with fail low must be valid and
    # leave a working channel behind
    tau_f = None
    if not first["fail"]:
        tau_f, found = first_problems(time, vectors, first, charge_at, reset_at)
        if found:
            problems.append("first calibration ends with fail low but is not valid: "
                            + ", ".join(found))
    second, found = second_calibration(time, vectors, supply, reset_at)
    problems += found
    if problems:
        raise CalibrationError(". ".join(problems))
    figures = {
        "early_reset_error": 0 if first["fail"] else abs(first["code"] - second["code"]),
        "first_fail": first["fail"],
        "first_code": first["code"],
        "second_code": second["code"],
        "first_cycles": first["cycles"],
        "second_cycles": second["cycles"],
        "ctrl_release_us": first["release"] * 1e6,
        "release_supply_v": value_at(time, vectors["v(vdd)"], first["release"]),
    }
    if tau_f is not None:
        figures["tau_f_ns"] = tau_f * 1e9
    return figures


BENCHES = {"ramp_calibration": measure_ramp_calibration, "early_reset": measure_early_reset}


def measure_folder(bench, folder):
    time, vectors = read_wrdata(os.path.join(folder, f"{bench}.dat"), VECTORS)
    return BENCHES[bench](time, vectors)


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: ramp_measure.py {'|'.join(BENCHES)} [FOLDER]", file=sys.stderr)
        return 1
    bench = argv[1]
    return post(f"ramp_measure: {bench}", lambda folder: measure_folder(bench, folder), argv[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
