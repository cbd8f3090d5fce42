"""Phase margin of the preamplifier loop with its real loads, by double injection.

The input device's gate leads (every finger, on an extracted core) are broken on a copy of the
netlist. The front end is held with the comparator in reset at the two ends of the calibrated
code range, 4 and 27, and pm_deg is the worse margin; with --code it is held at that code alone.
The detector capacitance comes from the row (cdet).
"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import harness
import loopgain
from measure import MeasureError

CODES = (4, 27)
BREAK = ("preamp_core", "in", "sg13_lv_nmos")
PATH = "xfront.xpre.xcore"


def margin_at(env, broken, detector, code):
    folder = os.path.join(env["SIGNOFF_DIR"], f"code_{code:02d}")
    os.makedirs(folder, exist_ok=True)
    load = [f"Cdet in 0 {detector:g}"] if detector > 0 else []

    def body_for(setup):
        return (harness.includes(env, broken) + harness.static_front(code, load)
                + loopgain.control_lines(PATH, BREAK[1], "loop", port="in",
                                         after_op=harness.OPERATING_POINT, before_op=setup))

    harness.run_with_slower_ramp(folder, "loop", f"preamplifier loop gain at code {code}", body_for,
                                 loopgain.run_ngspice)
    harness.check_operating_point(folder, code, env["SIGNOFF_VDD"])
    frequency, gain = loopgain.loop_gain_from_files(os.path.join(folder, "loop"))
    margin, crossing = loopgain.worst_margin(frequency, gain)
    return margin, crossing, gain[0]


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int)
    arguments = parser.parse_args(argv[1:])
    codes = CODES if arguments.code is None else (arguments.code,)
    figures = {}
    try:
        env = harness.environment()
        detector = float(os.environ.get("SIGNOFF_CDET", "nan"))
        if not detector >= 0:
            raise MeasureError("SIGNOFF_CDET is missing or negative")
        with open(env["SIGNOFF_NETLIST"]) as handle:
            netlist = loopgain.break_gates(handle.read(), *BREAK)
        broken = os.path.join(env["SIGNOFF_DIR"], "cells_broken.spice")
        with open(broken, "w") as handle:
            handle.write(netlist)
        worst = None
        for code in codes:
            margin, crossing, low = margin_at(env, broken, detector, code)
            figures[f"pm_code{code}_deg"] = margin
            if worst is None or margin < worst[0]:
                worst = (margin, crossing, low)
    except MeasureError as error:
        return harness.fail(error)
    margin, crossing, low = worst
    figures.update({"pm_deg": margin, "crossing_mhz": crossing / 1e6,
                    "low_loop_gain_db": 20 * math.log10(abs(low))})
    harness.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
