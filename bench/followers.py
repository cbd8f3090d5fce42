"""Phase margin of the replica servo loop and of the vref and vcm followers, by double injection.

The bench runs one group of loops, named on the command line: replica or followers. Each loop is
broken at one gate lead on a copy of the netlist, with the whole front end around it,
the comparator in reset and a 2 pF detector. The replica loop's gain follows the feedback current,
so it is measured at the lowest and the highest code; the followers at the highest code, where
the most current leaves vref through Mr.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import harness
import loopgain
from measure import MeasureError

# group, name, subckt, instance, node, instance path, name of the node in the caller, codes
LOOPS = [
    ("replica", "replica", "preamp_bias", "xsvp", "rdrain", "xfront.xpre.xbias", "xfront.xpre.rdrain",
     (0, 31)),
    ("followers", "vref", "bias", "xvrinn", "vref", "xfront.xbias", "xfront.vref", (31,)),
    ("followers", "vcm", "bias", "xvcinn", "vcm", "xfront.xbias", "xfront.vcm", (31,)),
]


def separate_drain(netlist, subckt, instance, node):
    """Netlist text in which the drain of instance reaches node through a 0 V source.

    A follower's input device has its gate and drain on the output, and the loop is broken at
    the gate, so the drain is moved to its own net first. The instance's first terminal must be
    on node; other instances are left as they are.
    """
    def select(words):
        if words[0].lower() != instance.lower():
            return None
        if len(words) < 5 or words[1].lower() != node.lower():
            raise MeasureError(f"{instance} does not have its drain on {node}")
        return 1

    closing = [f"v{instance}_drain {node}_drain {node} 0"]
    text, found = loopgain.rewire(netlist, subckt, select, f"{node}_drain", closing)
    if found != 1:
        raise MeasureError(f"instance {instance} found {found} times in subckt {subckt}")
    return text


def main(argv):
    groups = sorted({loop[0] for loop in LOOPS})
    if len(argv) != 2 or argv[1] not in groups:
        return harness.fail(MeasureError(f"usage: followers.py {'|'.join(groups)}"))
    group = argv[1]
    figures = {}
    try:
        env = harness.environment()
        folder = env["SIGNOFF_DIR"]
        with open(env["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read()
        for loop_group, name, subckt, instance, node, path, port, codes in LOOPS:
            if loop_group != group:
                continue
            broken = os.path.join(folder, f"cells_{name}.spice")
            with open(broken, "w") as handle:
                if subckt == "bias":
                    copy = separate_drain(netlist, subckt, instance, node)
                else:
                    copy = netlist
                handle.write(loopgain.break_lead(copy, subckt, instance, node))
            for code in codes:
                prefix = f"{name}_code{code}"
                body = (harness.includes(env, broken) + harness.static_front(code, ["Cdet in 0 2p"])
                        + loopgain.control_lines(path, node, prefix, port=port,
                                                 after_op=harness.OPERATING_POINT,
                                                 before_op=harness.OPERATING_POINT_SETUP_SLOW_RAMP))
                deck = harness.write_deck(folder, prefix, f"{name} loop gain at code {code}", body)
                loopgain.run_ngspice(deck, folder)
                harness.check_operating_point(folder, code, env["SIGNOFF_VDD"])
                frequency, gain = loopgain.loop_gain_from_files(os.path.join(folder, prefix))
                margin, crossing = loopgain.worst_margin(frequency, gain)
                figures[f"pm_{prefix}_deg"] = margin
                figures[f"crossing_{prefix}_mhz"] = crossing / 1e6
    except MeasureError as error:
        return harness.fail(error)
    figures[f"pm_{group}_deg"] = min(value for key, value in figures.items() if key.startswith("pm_"))
    harness.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
