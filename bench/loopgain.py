"""Loop gain by double injection, on a copy of the netlist with one lead broken.

A probe voltage source is put in series with the lead, and a probe current source drives the
node that the lead leaves. Two AC runs, one for each source, give the voltage and current
injection ratios, whose combination is the loop gain of a single loop however the impedances on
the two sides compare (Middlebrook's double injection).
"""

import os
import re
import subprocess

import numpy as np

from measure import MeasureError

PROBE_VOLTAGE = "vprobe"
PROBE_CURRENT = "iprobe"


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_words(netlist, subckt):
    """The lower-case words of every device line inside subckt, in order."""
    inside = False
    devices = []
    for line in logical_lines(netlist):
        words = line.lower().split()
        if words[:2] == [".subckt", subckt.lower()]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and not words[0].startswith(("*", ".")):
            devices.append(words)
    return devices


def rewire(netlist, subckt, select, net, closing):
    """Netlist text in which the terminals that select picks inside subckt move to net.

    select(words) gives the index of the word to move for a device line of subckt, or None;
    closing lines are added at the end of subckt. Returns the text and the count of moved
    terminals.
    """
    inside = False
    found = 0
    result = []
    for line in logical_lines(netlist):
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:2] == [".subckt", subckt.lower()]:
            inside = True
        elif inside and lowered[:1] == [".ends"]:
            result.extend(closing)
            inside = False
        elif inside and lowered and not lowered[0].startswith(("*", ".")):
            index = select(words)
            if index is not None:
                words[index] = net
                line = " ".join(words)
                found += 1
        result.append(line)
    return "\n".join(result) + "\n", found


def _break(netlist, subckt, node, select):
    """The terminals that select picks reach node through the probes: vprobe runs from
    node_probe (+) to node (-), and iprobe drives node."""
    closing = [f"{PROBE_VOLTAGE} {node}_probe {node} dc 0 ac 1", f"{PROBE_CURRENT} 0 {node} dc 0 ac 0"]
    return rewire(netlist, subckt, select, f"{node}_probe", closing)


def break_lead(netlist, subckt, instance, node):
    """The lead of one instance (inside subckt) on node, through the probes.

    Exactly one terminal of the instance must be on node.
    """
    def select(words):
        if words[0].lower() != instance.lower():
            return None
        last = next((index for index, word in enumerate(words) if "=" in word), len(words))
        terminals = [index for index in range(1, last - 1) if words[index].lower() == node.lower()]
        if len(terminals) != 1:
            raise MeasureError(f"{instance} has {len(terminals)} terminals on {node}")
        return terminals[0]

    text, found = _break(netlist, subckt, node, select)
    if found != 1:
        raise MeasureError(f"instance {instance} found {found} times in subckt {subckt}")
    return text


def break_gates(netlist, subckt, node, model):
    """The gate leads on node of every MOS instance of model inside subckt, through the probes.

    An extracted netlist splits a device into its fingers, so all of them move together.
    """
    def select(words):
        if len(words) > 5 and words[5].lower() == model.lower() and words[2].lower() == node.lower():
            return 2
        return None

    text, found = _break(netlist, subckt, node, select)
    if found == 0:
        raise MeasureError(f"no {model} gate on {node} in subckt {subckt}")
    return text


def control_lines(path, node, prefix, start=1e3, stop=20e9, points=40, port=None, after_op=(),
                  before_op=()):
    """ngspice control lines for the two injection runs.

    path is the hierarchical name of the broken subckt instance (for example xfront.xpre); the
    first run's node voltages go to PREFIX_voltage.dat and the second run's lead current to
    PREFIX_current.dat. When node is a port of the subckt, port is its name in the caller.
    """
    sweep = f"ac dec {points} {start:g} {stop:g}"
    source = f"v.{path}.{PROBE_VOLTAGE}"
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *before_op,
        "op",
        *after_op,
        sweep,
        f"wrdata {prefix}_voltage.dat v({port or path + '.' + node}) v({path}.{node}_probe)",
        f"alter @{source}[acmag] = 0",
        f"alter @i.{path}.{PROBE_CURRENT}[acmag] = 1",
        sweep,
        f"wrdata {prefix}_current.dat i({source})",
        ".endc",
    ]


def loop_gain_from_files(prefix):
    frequency, (vx, vy) = read_columns(f"{prefix}_voltage.dat", 2)
    other, (current,) = read_columns(f"{prefix}_current.dat", 1)
    if len(other) != len(frequency) or not np.allclose(other, frequency):
        raise MeasureError("the two injection runs have different frequencies")
    # the probe current enters the source at node_probe, so the lead takes its negative
    voltage_ratio, current_ratio = injection_ratios(vx, vy, -current)
    return frequency, middlebrook(voltage_ratio, current_ratio)


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage ratio -vx/vy and the current ratio (1 - iy)/iy."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def injection_ratios(vx, vy, iy):
    """Ratios from the probe voltages of the first run and the lead current of the second.

    vx is the node's voltage and vy the broken lead's, with the voltage probe on; iy is the
    current into the broken lead, with the current probe on.
    """
    return -vx / vy, (1 - iy) / iy


def phase_margins(frequency, gain):
    """Phase margin in degrees at every unity crossing of the loop gain, with its frequency.

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop gain is
    near 0 degrees; the margin is 180 degrees plus the phase at the crossing.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 3 or len(frequency) != len(gain):
        raise MeasureError("loop gain record too short or ragged")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("loop gain has zero or non-finite points")
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    result = []
    for index in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_frequency = np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        result.append((180 + crossing_phase, float(np.exp(log_frequency))))
    if not result:
        raise MeasureError("the loop gain never crosses unity in the swept range")
    return result


def worst_margin(frequency, gain):
    """The smallest phase margin over the unity crossings, and its frequency."""
    return min(phase_margins(frequency, gain))


def read_columns(path, count):
    try:
        with open(path) as handle:
            handle.readline()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 1 + 2 * count or data.shape[0] < 3:
        raise MeasureError(f"{path}: unexpected shape {data.shape}")
    frequency = data[:, 0]
    return frequency, [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(count)]


def run_ngspice(deck_path, folder):
    try:
        completed = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=folder,
                                   capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"ngspice did not run: {error}") from error
    log = completed.stdout + completed.stderr
    with open(os.path.join(folder, os.path.basename(deck_path) + ".log"), "w") as handle:
        handle.write(log)
    if completed.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice failed on {deck_path}; see its log")
    return log
