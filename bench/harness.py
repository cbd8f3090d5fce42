"""Decks for the command benches, around the analog front end with static controls."""

import os
import re
import shutil
import sys

from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"environment lacks {' '.join(missing)}")
    values = {name: os.environ[name] for name in names}
    values["SIGNOFF_VDD"] = float(values["SIGNOFF_VDD"])
    return values


def includes(env, netlist_path=None):
    return [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {netlist_path or env['SIGNOFF_NETLIST']}",
        f".include {os.path.join(env['PDK_ROOT'], STANDARD_CELLS)}",
        f".include {os.path.join(ROOT, 'spice', 'channel.spice')}",
    ]


def controller(folder):
    """Include line for a copy of the controller wrapper that reaches its Icarus image.

    signoff fills in $ROOT only in the files of its own decks, and a command bench writes its own.
    ngspice lowercases the strings of a .model line, so the image is copied into the run folder
    under a lowercase name and named relative to it.
    """
    with open(os.path.join(ROOT, "spice", "cal_ctrl.spice")) as handle:
        text = handle.read()
    images = re.findall(r"\$ROOT/(\S+?\.vvp)", text)
    if not images:
        raise MeasureError("the controller wrapper names no Icarus image under $ROOT")
    for image in images:
        source = os.path.join(ROOT, image)
        if not os.path.isfile(source):
            raise MeasureError(f"{source} is missing: build it with make rtl")
        name = os.path.basename(image).lower()
        shutil.copyfile(source, os.path.join(folder, name))
        text = text.replace(f"$ROOT/{image}", f"./{name}")
    path = os.path.join(folder, "cal_ctrl.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return f".include {path}"


def static_front(code, detector, inject=1, compare_reset=1, compare_clock=1):
    """The front end at a fixed code, with its controls held through 1 kOhm source resistances.

    detector is a list of lines that load the input net in. The defaults are the controls after
    calibration: the injection plate parked on vss and the comparator asleep.
    """
    if not 0 <= code <= 31:
        raise MeasureError(f"code {code} is out of range")
    lines = ["Vdd vdd 0 {vdd}", "Vcal vcal_source 0 1.0", "Rcal vcal_source vcal 100"]
    controls = {f"code{bit}": (code >> bit) & 1 for bit in range(5)}
    controls.update({"inj": inject, "cmp_rst": compare_reset, "cmp_clk": compare_clock, "rst_n": 1})
    for name, level in controls.items():
        lines.append(f"V{name} {name}_level 0 {{{level}*vdd}}")
        lines.append(f"R{name} {name}_level {name} 1k")
    lines.extend(detector)
    lines.append("xfront in out sh_out vcal code4 code3 code2 code1 code0 inj cmp_rst cmp_clk cmp "
                 "rst_n ctrl_rst_n settled vdd 0 channel_front")
    return lines


# the power-on block's latches leave the front end's dc equations without a start that ngspice's
# gmin and source stepping find at the slow corner, so every static bench takes its operating
# point from a transient on a 5 us supply ramp, which reaches the state that the channel reaches
# in use; the filters are within about 1 mv of their dc values after 20 us
OPERATING_POINT_SETUP = ["optran 0 0 0 10n 20u 5u"]

# the followers' broken-loop deck at code 31 stops that transient at tt with "timestep too small",
# and the dc iterations that converge there find a dead loop at slow, so these decks take a
# slower ramp with a finer step. the other static benches fall back on it through
# run_with_slower_ramp when the faster ramp fails
OPERATING_POINT_SETUP_SLOW_RAMP = ["optran 0 0 0 5n 40u 10u"]

OPERATING_POINT = ["print v(xfront.vref) v(xfront.vcm) v(out) v(code4) v(code3) v(code2) v(code1) v(code0)"
                   " v(xfront.xpre.settle) > operating_point.txt"]


def check_operating_point(folder, code, supply):
    """Refuse an operating point that is not the working state of the front end.

    ngspice falls back to a transient operating point when its DC iterations fail, and a
    self-biased reference can then rest in its zero-current state. The start-up bypass must be
    open, or the noise of the filtered bias lines is not the channel's.
    """
    values = {}
    try:
        with open(os.path.join(folder, "operating_point.txt")) as handle:
            for line in handle:
                words = line.split("=")
                if len(words) == 2:
                    values[words[0].strip()] = float(words[1])
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the operating point: {error}") from error
    try:
        vref, vcm, out = values["v(xfront.vref)"], values["v(xfront.vcm)"], values["v(out)"]
    except KeyError as error:
        raise MeasureError(f"operating point lacks {error}") from error
    if not (0.45 < vref < 0.75 and 0.3 < vcm < 0.5 and abs(out - vref) < 0.1):
        raise MeasureError(f"operating point is not the working state: vref {vref:.3f} V, "
                           f"vcm {vcm:.3f} V, out {out:.3f} V")
    settle = values.get("v(xfront.xpre.settle)")
    if settle is None or settle > 0.1 * supply:
        raise MeasureError(f"the start-up bypass is closed at the operating point (settle {settle} V)")
    for bit in range(5):
        level = values.get(f"v(code{bit})")
        if level is None or abs(level - supply * ((code >> bit) & 1)) > 0.1 * supply:
            raise MeasureError(f"code bit {bit} sits at {level} V at the operating point")
    return values


def write_deck(folder, name, title, body):
    path = os.path.join(folder, f"{name}.spice")
    with open(path, "w") as handle:
        handle.write(title + "\n" + "\n".join(body) + "\n.end\n")
    return path


def run_with_slower_ramp(folder, name, title, body_for, run):
    """Runs the deck with the ramp operating point and, if ngspice fails, once more with the slower
    ramp. body_for takes the optran lines and gives the deck's body; run is the ngspice runner."""
    deck = write_deck(folder, name, title, body_for(OPERATING_POINT_SETUP))
    try:
        run(deck, folder)
    except MeasureError:
        deck = write_deck(folder, f"{name}_slower_ramp", title, body_for(OPERATING_POINT_SETUP_SLOW_RAMP))
        run(deck, folder)
    return deck


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def fail(error):
    print(f"{os.path.basename(sys.argv[0])}: {error}", file=sys.stderr)
    return 1
