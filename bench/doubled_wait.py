"""Calibration code with the controller's waits as built, doubled apart and doubled together.

Each run uses the channel deck without its test charges, which would fall inside the longer
calibration, and a controller image built with the wait lengths of that run.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import harness
import loopgain
from measure import MeasureError, edges_between, first_rise, logic_level, read_wrdata

STOP_TIME = 16e-6
READ_DELAY = 200e-9
CODE_BITS = ["v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
VECTORS = ["v(vdd)", "v(clk)", "v(rst_n)", "v(done)", "v(fail)", *CODE_BITS]
WAITS = {"built": (3, 5), "recovery_doubled": (6, 5), "settle_doubled": (3, 10),
         "doubled": (6, 10)}


def calibration_result(time, vectors):
    """Code, fail flag and clock edges from reset release to done, read after done rises."""
    supply = float(vectors["v(vdd)"][-1])
    release = first_rise(time, vectors["v(rst_n)"], supply)
    done_time = first_rise(time, vectors["v(done)"], supply, after=release)
    read_time = done_time + READ_DELAY
    if read_time > time[-1]:
        raise MeasureError("the record ends before the code can be read")
    code = 0
    for bit in CODE_BITS:
        code = 2 * code + logic_level(time, vectors[bit], read_time, supply)
    return {"code": code, "fail": logic_level(time, vectors["v(fail)"], read_time, supply),
            "cycles": edges_between(time, vectors["v(clk)"], supply, release, done_time)}


def compare(results):
    """Code, fail flag and cycles of each variant, and its code's change from the code as built."""
    missing = [name for name in WAITS if name not in results]
    if missing:
        raise MeasureError(f"no calibration result for {' '.join(missing)}")
    built = results["built"]
    figures = {"cal_code": built["code"], "fail_built": built["fail"]}
    for name in WAITS:
        if name == "built":
            continue
        result = results[name]
        figures[f"cal_code_{name}"] = result["code"]
        figures[f"code_change_{name}"] = abs(result["code"] - built["code"])
        figures[f"fail_{name}"] = result["fail"]
        figures[f"cal_cycles_{name}"] = result["cycles"]
    return figures


def controller(folder, name, recovery, settle):
    """Include line for a controller wrapper whose Icarus image has the given waits."""
    image = f"cal_ctrl_{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", f"-Pcal_ctrl.RECOVERY={recovery}",
                            f"-Pcal_ctrl.SETTLE={settle}", "-o", os.path.join(folder, image),
                            os.path.join(harness.ROOT, "rtl", "cal_ctrl.sv")],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{built.stdout}{built.stderr}")
    with open(os.path.join(harness.ROOT, "spice", "cal_ctrl.spice")) as handle:
        text = handle.read()
    text, count = re.subn(r"\$ROOT/\S+?\.vvp", f"./{image}", text)
    if count != 1:
        raise MeasureError("the controller wrapper does not name exactly one Icarus image")
    path = os.path.join(folder, f"cal_ctrl_{name}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return f".include {path}"


def channel_deck(env, folder, name, controller_line):
    with open(os.path.join(harness.ROOT, "bench", "channel.spice")) as handle:
        deck = handle.read().splitlines()
    body = []
    for line in deck[1:]:
        lowered = line.lower()
        if lowered.startswith(".include spice/") or lowered == ".end":
            continue
        if lowered.startswith("vtest "):
            line = "Vtest test_source 0 0"
        elif lowered.startswith("tran "):
            line = f"tran 0.5n {STOP_TIME:g}"
        elif lowered.startswith(("save ", "wrdata ")):
            command = line.split()[0]
            target = "" if command == "save" else f" channel_{name}.dat"
            line = command + target + " " + " ".join(VECTORS)
        body.append(line)
    if not any(line.startswith("Vtest test_source 0 0") for line in body):
        raise MeasureError("the channel deck has no test source to silence")
    return harness.write_deck(folder, f"channel_{name}", f"channel calibration, {name} waits",
                              harness.includes(env) + [controller_line] + body)


def main():
    try:
        env = harness.environment()
        folder = env["SIGNOFF_DIR"]
        results = {}
        for name, (recovery, settle) in WAITS.items():
            deck = channel_deck(env, folder, name, controller(folder, name, recovery, settle))
            loopgain.run_ngspice(deck, folder)
            time, vectors = read_wrdata(os.path.join(folder, f"channel_{name}.dat"), VECTORS)
            results[name] = calibration_result(time, vectors)
        figures = compare(results)
    except MeasureError as error:
        return harness.fail(error)
    harness.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
