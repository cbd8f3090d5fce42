"""Phase margin of each shaper amplifier in its own feedback, by double injection.

Each amplifier's inverting-input lead is broken in turn on a copy of the netlist, with the whole
front end around it at code 7, the comparator in reset and a 2 pF detector.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import harness
import loopgain
from measure import MeasureError

CODE = 7
AMPLIFIERS = [("xamp1", "sum1"), ("xamp2", "sum2"), ("xamp3", "sum3")]
PATH = "xfront.xsh"


def main():
    figures = {}
    try:
        env = harness.environment()
        folder = env["SIGNOFF_DIR"]
        with open(env["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read()
        for index, (instance, node) in enumerate(AMPLIFIERS, start=1):
            broken = os.path.join(folder, f"cells_amp{index}.spice")
            with open(broken, "w") as handle:
                handle.write(loopgain.break_lead(netlist, "shaper", instance, node))
            def body_for(setup, broken=broken, node=node, index=index):
                return (harness.includes(env, broken) + harness.static_front(CODE, ["Cdet in 0 2p"])
                        + loopgain.control_lines(PATH, node, f"amp{index}",
                                                 after_op=harness.OPERATING_POINT, before_op=setup))

            harness.run_with_slower_ramp(folder, f"amp{index}", f"shaper amplifier {index} loop gain",
                                         body_for, loopgain.run_ngspice)
            harness.check_operating_point(folder, CODE, env["SIGNOFF_VDD"])
            frequency, gain = loopgain.loop_gain_from_files(os.path.join(folder, f"amp{index}"))
            margin, crossing = loopgain.worst_margin(frequency, gain)
            figures[f"pm_amp{index}_deg"] = margin
            figures[f"crossing_amp{index}_mhz"] = crossing / 1e6
    except MeasureError as error:
        return harness.fail(error)
    figures["pm_deg"] = min(figures[f"pm_amp{index}_deg"] for index in range(1, 4))
    harness.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
