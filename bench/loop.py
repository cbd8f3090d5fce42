"""Phase margin of the preamplifier loop with its real loads, by double injection.

The input device's gate leads (every finger, on an extracted core) are broken on a copy of the
netlist. The front end is held at code 7 with the comparator in reset, and the detector
capacitance comes from the row (cdet).
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import harness
import loopgain
from measure import MeasureError

CODE = 7
BREAK = ("preamp_core", "in", "sg13_lv_nmos")
PATH = "xfront.xpre.xcore"


def main():
    try:
        env = harness.environment()
        detector = float(os.environ.get("SIGNOFF_CDET", "nan"))
        if not detector >= 0:
            raise MeasureError("SIGNOFF_CDET is missing or negative")
        folder = env["SIGNOFF_DIR"]
        with open(env["SIGNOFF_NETLIST"]) as handle:
            netlist = loopgain.break_gates(handle.read(), *BREAK)
        broken = os.path.join(folder, "cells_broken.spice")
        with open(broken, "w") as handle:
            handle.write(netlist)
        load = [f"Cdet in 0 {detector:g}"] if detector > 0 else []
        body = (harness.includes(env, broken) + harness.static_front(CODE, load)
                + loopgain.control_lines(PATH, BREAK[1], "loop", port="in",
                                                 after_op=harness.OPERATING_POINT))
        deck = harness.write_deck(folder, "loop", "preamplifier loop gain", body)
        loopgain.run_ngspice(deck, folder)
        harness.check_operating_point(folder, CODE, env["SIGNOFF_VDD"])
        frequency, gain = loopgain.loop_gain_from_files(os.path.join(folder, "loop"))
        margin, crossing = loopgain.worst_margin(frequency, gain)
    except MeasureError as error:
        return harness.fail(error)
    harness.report({"pm_deg": margin, "crossing_mhz": crossing / 1e6,
                    "low_loop_gain_db": 20 * math.log10(abs(gain[0]))})
    return 0


if __name__ == "__main__":
    sys.exit(main())
