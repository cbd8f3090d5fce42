"""The noise model of the channel against its transistors, at one corner.

The channel deck calibrates first. At the code that it finds, the front end's operating point gives
the terminal voltages of the core's devices, the feedback and injection capacitors, the threshold,
and the noise densities of the bias lines. One deck biases each core device alone at those voltages
(gm, gate capacitances, drain noise). One deck holds the drawn core at its operating point, with
its bias ports on sources and pz on the shaper's level, and gives the current into pz for a charge
at the input and for a volt on each port. One deck runs the shaper alone on the pole-zero
capacitors (its transfer, charge response and noise, and the transfers of its vgs, vcm and bias
pins). model/enc_model.py turns these into ENC terms. The transistor figure is the enc bench's
.noise at the same code.
"""

import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import enc
import enc_model
import harness
import loopgain
from measure import MeasureError, pulse, read_table, read_wrdata

CORE = "preamp_core"
DETECTOR = 1.9e-12
SWEEP = enc.NOISE_SWEEP
CLOCK_PERIOD = 100e-9
CAL_VOLTAGE = 1.0
OFFSET_SIGMA = 0.7e-3
FLICKER_FIT = (1e3, 3e7)
RESPONSE_STEP = 0.05e-9
RESPONSE_SPAN = 500e-9
STEP_AT = 20e-9
LINE_SWEEP = "dec 15 1e3 5e9"

# core nets as the front end names them
NETS = {
    "in": "in", "out": "out", "pz": "xfront.pz", "vdd": "vdd", "vss": "0",
    "gate": "xfront.xpre.gate", "ifsink": "xfront.xpre.ifsink", "bpfilt": "xfront.xpre.bpfilt",
    "sinkgate": "xfront.xpre.sinkgate", "vbcfilt": "xfront.xpre.vbcfilt",
    "vbpcfilt": "xfront.xpre.vbpcfilt", "vbncfilt": "xfront.xpre.vbncfilt",
    "rdrain": "xfront.xpre.rdrain", "vref": "xfront.vref",
    "d1": "xfront.xpre.xcore.d1", "fold": "xfront.xpre.xcore.fold",
    "nsink": "xfront.xpre.xcore.nsink",
}

# core devices by type, gate net and the net that one of their channel ends must be on
ROLES = {
    "input": ("nmos", "in", None),
    "folding": ("pmos", "bpfilt", None),
    "output_sink": ("nmos", "sinkgate", None),
    "feedback": ("pmos", "gate", "in"),
    "copies": ("pmos", "gate", "pz"),
    "sink": ("nmos", "ifsink", "in"),
    "copy_sinks": ("nmos", "ifsink", "pz"),
    "input_cascode": ("nmos", "vbcfilt", None),
    "pmos_cascode": ("pmos", "vbpcfilt", None),
    "nmos_cascode": ("nmos", "vbncfilt", None),
}

# devices whose drain noise reaches the signal as a voltage on their own gate port
PORT_DEVICES = {"folding": "bpfilt", "output_sink": "sinkgate", "input_cascode": "vbcfilt",
                "pmos_cascode": "vbpcfilt", "nmos_cascode": "vbncfilt"}

# core ports that bias the signal path, and the two that only reach the replica
PORTS = ["gate", "ifsink", "bpfilt", "sinkgate", "vbcfilt", "vbpcfilt", "vbncfilt"]
HELD = ["rdrain", "vref"]

# shaper pins and the front-end nets on them
PINS = {"vgs": "xfront.vgs", "vcm": "xfront.vcm", "ibias": "xfront.ish"}

# bias lines whose noise densities the operating-point deck takes
LINES = {**{port: NETS[port] for port in PORTS}, **PINS}

DEVICE_PARAMETERS = ["ids", "gm", "gmb", "gds", "cgs", "cgsol", "cgd", "cgdol", "cgb", "lp_cox"]


# netlist

def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MeasureError(f"cannot read the number '{text}'")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            values[name] = value
    return values


def core_devices(netlist):
    """Each role's devices merged into one: model, terminal nets, total width, length, fingers."""
    words_list = loopgain.device_words(netlist, CORE)
    found = {}
    for role, (kind, gate, end) in ROLES.items():
        matches = [words for words in words_list
                   if len(words) > 5 and words[5] == f"sg13_lv_{kind}" and words[2] == gate
                   and (end is None or end in (words[1], words[3]))]
        if not matches:
            raise MeasureError(f"no {role} device ({kind}, gate on {gate}) in {CORE}")
        width = fingers = 0.0
        lengths = set()
        for words in matches:
            values = parameters(words[6:])
            try:
                count = number(values.get("m", "1"))
                width += number(values["w"]) * count
                fingers += number(values.get("ng", "1")) * count
                lengths.add(number(values["l"]))
            except KeyError as error:
                raise MeasureError(f"{words[0]} has no {error} parameter") from error
        if len(lengths) != 1:
            raise MeasureError(f"the {role} devices have different lengths")
        found[role] = {"kind": kind, "nets": matches[0][1:5], "W": width, "L": lengths.pop(),
                       "fingers": int(round(fingers)), "count": len(matches)}
    return found


def capacitors(netlist):
    """Feedback capacitor instance, copy capacitors (count), and wiring capacitance by net pair."""
    feedback, copies, wiring = [], [], {}
    for words in loopgain.device_words(netlist, CORE):
        if len(words) > 3 and words[3] == "cap_cmim":
            pair = {words[1], words[2]}
            if pair == {"in", "out"}:
                feedback.append(words)
            elif pair == {"out", "pz"}:
                copies.append(words)
        elif words[0].startswith("c") and len(words) >= 4:
            key = frozenset(words[1:3])
            wiring[key] = wiring.get(key, 0.0) + number(words[3])
    if len(feedback) != 1:
        raise MeasureError(f"expected one feedback capacitor between in and out, found {len(feedback)}")
    if not copies:
        raise MeasureError("no pole-zero capacitor between out and pz")
    sizes = {(parameters(words[4:]).get("w"), parameters(words[4:]).get("l")) for words in copies + feedback}
    if len(sizes) != 1:
        raise MeasureError("the pole-zero capacitors are not the feedback capacitor's size")
    width, length = sizes.pop()
    return {"feedback": feedback[0][0], "copies": len(copies), "w": width, "l": length,
            "wiring": wiring}


def input_capacitors(netlist, subckt="comparator"):
    """cap_cmim instances of a subcircuit that touch its first port."""
    port = None
    found = []
    for line in loopgain.logical_lines(netlist):
        words = line.lower().split()
        if words[:2] == [".subckt", subckt]:
            port = words[2]
        elif port and words[:1] == [".ends"]:
            break
        elif port and len(words) > 3 and words[3] == "cap_cmim" and port in words[1:3]:
            found.append(words[0])
    if port is None:
        raise MeasureError(f"no subcircuit {subckt} in the netlist")
    if not found:
        raise MeasureError(f"{subckt} has no capacitor on its input")
    return found


def estimated_wiring(text, net, subckt="channel_front"):
    """The cparasitic load that a parent cell puts on one of its nets."""
    total = 0.0
    for words in loopgain.device_words(text, subckt):
        if len(words) > 3 and words[3] == "cparasitic" and net in words[1:3]:
            total += number(parameters(words[4:])["c"])
    return total


def wiring(caps, first, second):
    return caps["wiring"].get(frozenset((first, second)), 0.0)


def node_capacitance(caps, net):
    """Wiring capacitance from a net to every other net of the core."""
    return sum(value for pair, value in caps["wiring"].items() if net in pair and len(pair) == 2)


# decks

def detector(step=False, capacitance=DETECTOR):
    """Detector and test charge; the step is 10 mV on the 100 fF test capacitor (1 fC)."""
    source = (f"pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 1e-9:g} {-enc.TEST_STEP:g})" if step else "0")
    lines = [f"Cdet in 0 {capacitance:g}"] if capacitance else []
    return lines + [f"Vtest test_source 0 {source} ac 0",
                    "Rtest test_source test 50 noisy=0",
                    f"Ctest test in {enc.TEST_CAPACITANCE:g}"]


def operating_body(env, code, caps, comparator_inputs, capacitance, setup):
    control = [".control", "set wr_singlescale", "set wr_vecnames", *setup, "op",
               *harness.OPERATING_POINT]
    voltages = " ".join(f"v({node})" for node in sorted(set(NETS.values()) - {"0"}))
    control.append(f"print {voltages} v(xfront.vgs) v(xfront.vcm) v(xfront.vth) > model_nodes.txt")
    control += [
        f"let feedback_capacitance = @c.xfront.xpre.xcore.{caps['feedback']}.c1[capacitance]",
        "let injection_capacitance = @c.xfront.xinj.xcinj.c1[capacitance]",
        "let shaper_bias = @n.xfront.xsh.xbiasdiode.nsg13_lv_nmos[ids]",
        "let comparator_input = "
        + " + ".join(f"@c.xfront.xcmp.{name}.c1[capacitance]" for name in comparator_inputs),
        "print feedback_capacitance injection_capacitance shaper_bias comparator_input > model_values.txt",
    ]
    for index, (name, node) in enumerate(LINES.items()):
        control += [f"noise v({node}) vtest {LINE_SWEEP}", f"setplot noise{2 * index + 1}",
                    f"wrdata line_{name}.dat onoise_spectrum"]
    control.append(".endc")
    return harness.includes(env) + harness.static_front(code, detector(capacitance=capacitance)) + control


def oriented(device, voltages):
    """Drain, gate, source and bulk voltages, with the drain the higher end of an nmos."""
    drain, gate, source, bulk = (voltages[NETS[net]] if net in NETS else None for net in device["nets"])
    if None in (drain, gate, source, bulk):
        raise MeasureError(f"a terminal of {device['nets']} has no operating-point voltage")
    if (drain < source) == (device["kind"] == "nmos"):
        drain, source = source, drain
    return drain, gate, source, bulk


def device_deck(env, folder, devices, voltages):
    body = [f".include {env['SIGNOFF_HEADER']}"]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for role, device in devices.items():
        drain, gate, source, bulk = oriented(device, voltages)
        body += [
            f"Vd{role} d{role} 0 {drain:.6f}",
            f"Vg{role} g{role} 0 dc {gate:.6f} ac 1",
            f"Vs{role} s{role} 0 {source:.6f}",
            f"Vb{role} b{role} 0 {bulk:.6f}",
            f"H{role} sense{role} 0 Vd{role} 1",
            f"x{role} d{role} g{role} s{role} b{role} sg13_lv_{device['kind']} "
            f"w={device['W'] * 1e6:.4g}u l={device['L'] * 1e6:.4g}u ng={device['fingers']}",
        ]
        instance = f"@n.x{role}.nsg13_lv_{device['kind']}"
        lets = [f"let {role}_{name} = {instance}[{name}]" for name in DEVICE_PARAMETERS]
        control += lets + ["print " + " ".join(f"{role}_{name}" for name in DEVICE_PARAMETERS)
                           + f" > device_{role}.txt"]

    # the input device's channel and induced-gate generators are written apart
    for index, (role, device) in enumerate(devices.items()):
        vectors = "onoise_spectrum"
        summary = ""
        if role == "input":
            generator = f"onoise_n.x{role}.nsg13_lv_{device['kind']}"
            vectors += f" {generator}_idid {generator}_igig"
            summary = " 1"
        control += [f"noise v(sense{role}) Vg{role} {SWEEP}{summary}", f"setplot noise{2 * index + 1}",
                    f"wrdata noise_{role}.dat {vectors}"]
    control.append(".endc")
    return harness.write_deck(folder, "model_devices", "core devices alone at their operating points",
                              body + control)


def core_deck(env, folder, voltages, load, capacitance):
    """The drawn core with its bias ports on sources and pz on the shaper's input level."""
    sources = [f"V{port} {port} 0 dc {voltages[NETS[port]]:.6f} ac 0" for port in PORTS]
    sources += [f"V{port} {port} 0 dc {voltages[NETS[port]]:.6f}" for port in HELD]
    body = [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "Vdd vdd 0 {vdd}",
        *sources,
        f"Vpz pz 0 dc {voltages[NETS['pz']]:.6f}",
        *detector(step=True, capacitance=capacitance),
        f"Cload out 0 {load:.4g}",
        "xcore in out pz gate rdrain vref bpfilt vbcfilt vbpcfilt vbncfilt sinkgate ifsink vdd 0 preamp_core",
        ".control", "set wr_singlescale", "set wr_vecnames", "op",
        "alter @vtest[acmag] = 1", f"ac {SWEEP}", "wrdata core_signal.dat mag(vpz#branch)",
        "alter @vtest[acmag] = 0",
    ]
    for port in PORTS:
        body += [f"alter @v{port}[acmag] = 1", f"ac {SWEEP}",
                 f"wrdata core_{port}.dat mag(vpz#branch)", f"alter @v{port}[acmag] = 0"]
    body += [f"tran 0.1n {STEP_AT + RESPONSE_SPAN:g}", "wrdata core_step.dat i(vpz)", ".endc"]
    return harness.write_deck(folder, "model_core", "preamplifier core alone at its operating point", body)


def shaper_deck(env, folder, caps, voltages, bias_current, load):
    """The shaper alone on the pole-zero capacitors, its pins on sources at their levels."""
    body = harness.includes(env) + [
        "Vdd vdd 0 {vdd}",
        f"Ibias vdd ibias dc {bias_current:.6g} ac 0",
        f"Vvgs vgs_level 0 dc {voltages['xfront.vgs']:.6f} ac 0",
        "Rvgs vgs_level vgs 1k noisy=0",
        f"Vvcm vcm_level 0 dc {voltages['xfront.vcm']:.6f} ac 0",
        "Rvcm vcm_level vcm 1k noisy=0",
        *detector(step=True, capacitance=0.0),
        *(f"xcz{index} in 0 cap_cmim w={caps['w']} l={caps['l']}" for index in range(caps["copies"])),
        f"xwpz in 0 cparasitic c={load:.4g}",
        "xsh in out ibias vcm vgs vdd 0 shaper",
        "xwsh out 0 cparasitic c=20f",
        ".control", "set wr_singlescale", "set wr_vecnames", "op",
        f"noise v(out) vtest {SWEEP}", "setplot noise1", "wrdata shaper_noise.dat onoise_spectrum",
        "alter @vtest[acmag] = 1", f"ac {SWEEP}", "wrdata shaper_ac.dat vm(out)",
        "alter @vtest[acmag] = 0",
    ]
    for pin, source in (("vgs", "vvgs"), ("vcm", "vvcm"), ("ibias", "ibias")):
        body += [f"alter @{source}[acmag] = 1", f"ac {SWEEP}",
                 f"wrdata shaper_{pin}.dat vm(out) vm({pin})", f"alter @{source}[acmag] = 0"]
    body += [f"tran 0.1n {STEP_AT + RESPONSE_SPAN:g}", "wrdata shaper_step.dat v(out)", ".endc"]
    return harness.write_deck(folder, "model_shaper", "shaper alone on the pole-zero capacitors", body)


def read_values(path):
    """name = value lines of an ngspice print."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                if "=" in line:
                    name, value = line.split("=", 1)
                    values[name.strip()] = float(value)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def read_density(path):
    """Frequency and squared density from a wrdata file of onoise_spectrum."""
    frequency, magnitude = enc.read_spectrum(path)
    return frequency, magnitude ** 2


def flicker_fit(frequency, density, band=FLICKER_FIT):
    """White level and flicker coefficient K of density = white + K / f, fitted in relative terms."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4:
        raise MeasureError("too few points in the flicker fit band")
    f, s = frequency[inside], density[inside]
    if np.any(s <= 0):
        raise MeasureError("noise density is not positive")
    matrix = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(s), rcond=None)
    if white <= 0:
        raise MeasureError("the fitted white level is not positive")
    return float(white), float(max(flicker, 0.0))


def device_figures(folder, role):
    values = read_values(os.path.join(folder, f"device_{role}.txt"))
    p = {name: values.get(f"{role}_{name}") for name in DEVICE_PARAMETERS}
    if None in p.values():
        raise MeasureError(f"device_{role}.txt lacks a parameter")
    path = os.path.join(folder, f"noise_{role}.dat")
    header, raw = read_table(path, "frequency")
    if len(header) != (4 if role == "input" else 2) or np.any(raw[:, 1:] < 0):
        raise MeasureError(f"{path}: unexpected columns {header}")
    frequency, density = raw[:, 0], raw[:, 1] ** 2
    white, flicker = flicker_fit(frequency, density)
    figures = {
        "I_D": abs(p["ids"]), "g_m": abs(p["gm"]), "g_mb": abs(p["gmb"]), "g_ds": abs(p["gds"]),
        "C_gs": p["cgs"] + p["cgsol"], "C_gd": p["cgd"] + p["cgdol"], "C_gb": p["cgb"],
        "lp_cox": p["lp_cox"], "S_white": white, "K_drain": flicker,
        "frequency": frequency, "density": density,
    }
    if role == "input":
        # the kit model's induced-gate generator reaches the drain with the gate on a source
        high = frequency >= FLICKER_FIT[1] / 10
        figures["S_white"] = float(np.median(raw[high, 2] ** 2))
        figures["S_induced"] = float(np.median(raw[high, 3] ** 2))
    return figures


def read_ratio(path, frequency):
    """First magnitude column over the second (or alone), on the grid of frequency."""
    header, raw = read_table(path, "frequency")
    if len(header) not in (2, 3):
        raise MeasureError(f"{path}: expected one or two magnitude columns")
    ratio = raw[:, 1] / raw[:, 2] if len(header) == 3 else raw[:, 1]
    return on_grid(frequency, raw[:, 0], ratio)


def uniform_response(path, name, scale):
    """A step response on the uniform grid from the step on, less its level before the step."""
    time, vectors = read_wrdata(path, [name])
    signal = vectors[name]
    baseline, height, _ = pulse(time, signal, STEP_AT, STEP_AT + 300e-9, 0.75 * STEP_AT)
    if height == 0:
        raise MeasureError(f"{path}: no response to the test charge")
    if time[-1] < STEP_AT + RESPONSE_SPAN - RESPONSE_STEP:
        raise MeasureError(f"{path}: the record ends before the response window does")
    grid = np.arange(0.0, RESPONSE_SPAN, RESPONSE_STEP)
    response = np.interp(grid + STEP_AT, time, signal) - baseline
    return grid, np.sign(height) * response / scale


def read_shaper(folder, frequency):
    """The shaper bench: transimpedance, noise, pin transfers and charge response."""
    charge = enc.TEST_STEP * enc.TEST_CAPACITANCE
    noise_frequency, noise = read_density(os.path.join(folder, "shaper_noise.dat"))
    shaper = {"noise": on_grid(frequency, noise_frequency, noise),
              "transfer": read_ratio(os.path.join(folder, "shaper_ac.dat"), frequency)
              / (2 * np.pi * frequency * enc.TEST_CAPACITANCE)}
    for pin in PINS:
        shaper[pin] = read_ratio(os.path.join(folder, f"shaper_{pin}.dat"), frequency)
    shaper["time"], shaper["response"] = uniform_response(
        os.path.join(folder, "shaper_step.dat"), "v(out)", charge)
    return shaper


def read_core(folder, frequency):
    """The core bench: current gain from in to pz, port admittances and impulse response."""
    charge = enc.TEST_STEP * enc.TEST_CAPACITANCE
    core = {"gain": read_ratio(os.path.join(folder, "core_signal.dat"), frequency)
            / (2 * np.pi * frequency * enc.TEST_CAPACITANCE)}
    for port in PORTS:
        core[port] = read_ratio(os.path.join(folder, f"core_{port}.dat"), frequency)
    core["time"], core["impulse"] = uniform_response(os.path.join(folder, "core_step.dat"), "i(vpz)",
                                                     charge)
    return core


def read_lines(folder, frequency):
    lines = {}
    for name in LINES:
        other, density = read_density(os.path.join(folder, f"line_{name}.dat"))
        lines[name] = on_grid(frequency, other, density)
    return lines


def on_grid(frequency, other, values):
    """values, given on the grid other, at the frequencies of frequency (log-log interpolation).

    ngspice's ac and noise analyses step a decade sweep slightly differently.
    """
    if other[0] > frequency[0] * 1.001 or other[-1] < frequency[-1] * 0.999:
        raise MeasureError("an analysis does not cover the frequencies of the noise analysis")
    if np.any(np.asarray(values) <= 0) or not np.all(np.isfinite(values)):
        raise MeasureError("a magnitude or density is not positive")
    return np.exp(np.interp(np.log(frequency), np.log(other), np.log(values)))


# model

def input_capacitance(figures, caps, values, capacitance):
    """C_T: detector, test and injection capacitors, C_f, the input device and the core's wiring."""
    device = figures["input"]
    C_f = values["feedback_capacitance"] + wiring(caps, "in", "out")
    C_g = device["C_gs"] + device["C_gb"] + 2 * device["C_gd"]
    return (capacitance + enc.TEST_CAPACITANCE + values["injection_capacitance"] + C_f + C_g
            + node_capacitance(caps, "in") - wiring(caps, "in", "out")), C_f


def enc_model_terms(devices, figures, values, caps, lines, shaper, core, temperature,
                    capacitance=DETECTOR):
    """ENC^2 of every term, the weighting function's form factors, and C_T and C_f."""
    frequency = lines["frequency"]

    # channel weighting: the core's current into pz, through the shaper
    response = enc_model.convolve(shaper["time"], core["impulse"], shaper["response"])
    peak_index = int(np.argmax(response))
    peak = float(response[peak_index])
    transfer = core["gain"] * shaper["transfer"]
    factors = enc_model.weighting(frequency, transfer, peak, float(shaper["time"][peak_index]))

    # input device, sections I.B to I.D
    C_T, C_f = input_capacitance(figures, caps, values, capacitance)
    input_device = dict(figures["input"])
    input_device["C_OX"] = input_device["lp_cox"] * devices["input"]["fingers"]
    squares = enc_model.input_terms(input_device, C_T, factors, temperature)

    # feedback transistor, sinks and the pole-zero copies, section I.E
    ratio = float(np.median(core["gain"][frequency < 1e5]))
    squares["feedback"] = enc_model.parallel_term(figures["feedback"], factors)
    squares["sink"] = enc_model.parallel_term(figures["sink"], factors)
    squares["copies"] = (enc_model.parallel_term(figures["copies"], factors, ratio)
                         + enc_model.parallel_term(figures["copy_sinks"], factors, ratio))

    # devices on a port of their own, and the noise on every port, through the core
    for role, port in PORT_DEVICES.items():
        device = figures[role]
        density = (device["S_white"] + device["K_drain"] / frequency) / device["g_m"] ** 2
        squares[role] = enc_model.line_term(density, core[port] / core["gain"], factors)
    for port in PORTS:
        squares[f"line_{port}"] = enc_model.line_term(lines[port], core[port] / core["gain"], factors)

    # shaper and its pins, referred through the core's current gain
    squares["shaper"] = enc_model.shaper_term(shaper["noise"], transfer, factors)
    for pin in PINS:
        squares[f"line_{pin}"] = enc_model.referred_term(frequency, lines[pin], shaper[pin], peak)
    return squares, factors, {"C_T": C_T, "C_f": C_f, "ratio": ratio}


def calibration_parameters(figures, values, voltages, code, C_f, temperature):
    """Parameters of the calibration model: Mf's EKV constants from its bench, the threshold from
    the operating point and the DAC's LSB from Mf's current at the calibrated code."""
    feedback = figures["feedback"]
    U_T = enc_model.k * temperature / enc_model.q
    n = (feedback["g_m"] + feedback["g_mb"]) / feedback["g_m"]
    inversion = enc_model.inversion(feedback["g_m"] * n * U_T / feedback["I_D"])
    return {
        "C_f": C_f,
        "Q_cal": values["injection_capacitance"] * CAL_VOLTAGE,
        "threshold": voltages["v(xfront.vth)"] - voltages["v(xfront.vcm)"],
        "t_decide": CLOCK_PERIOD,
        "I_lsb": feedback["I_D"] / (code + 1),
        "I_spec": feedback["I_D"] / inversion,
        "n": n,
        "U_T": U_T,
    }


def error_pct(model, transistor):
    if not transistor > 0:
        raise MeasureError("the transistor ENC is not positive")
    return 100 * abs(model - transistor) / transistor


def transistor_enc(env, folder, code):
    enc.run_noise(env, folder, code)
    harness.check_operating_point(folder, code, env["SIGNOFF_VDD"])
    total, terms = enc.read_totals(os.path.join(folder, "noise_totals.txt"))
    time, vectors = read_wrdata(os.path.join(folder, "step.dat"), ["v(sh_out)"])
    _, height, _ = pulse(time, vectors["v(sh_out)"], enc.STEP_TIME, enc.STEP_TIME + 300e-9, 100e-9)
    if height <= 0:
        raise MeasureError("the 1 fC step gives no positive pulse")
    with open(env["SIGNOFF_NETLIST"]) as handle:
        core = enc.core_groups(handle.read())
    return enc.enc_figures(total, terms, height / (enc.TEST_STEP * enc.TEST_CAPACITANCE), core)


def temperature_kelvin():
    try:
        return 273.15 + float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"no temperature in SIGNOFF_TEMP: {error}") from error


def model_run(env, folder, code, capacitance=DETECTOR):
    """Every deck of the model at one code; returns the terms, form factors, sizes and calibration."""
    with open(env["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    with open(os.path.join(harness.ROOT, "spice", "channel.spice")) as handle:
        front = handle.read()
    devices = core_devices(netlist)
    caps = capacitors(netlist)
    temperature = temperature_kelvin()

    comparator_inputs = input_capacitors(netlist)
    harness.run_with_slower_ramp(
        folder, "model_op", "front end operating point and bias-line noise",
        lambda setup: operating_body(env, code, caps, comparator_inputs, capacitance, setup),
        loopgain.run_ngspice)
    harness.check_operating_point(folder, code, env["SIGNOFF_VDD"])
    voltages = read_values(os.path.join(folder, "model_nodes.txt"))
    values = read_values(os.path.join(folder, "model_values.txt"))
    nodes = {name[2:-1]: value for name, value in voltages.items()}
    nodes["0"] = 0.0

    loopgain.run_ngspice(device_deck(env, folder, devices, nodes), folder)
    figures = {role: device_figures(folder, role) for role in devices}
    out_load = values["comparator_input"] + estimated_wiring(front, "out")
    loopgain.run_ngspice(core_deck(env, folder, nodes, out_load, capacitance), folder)
    pz_load = estimated_wiring(front, "pz") + node_capacitance(caps, "pz") - wiring(caps, "out", "pz")
    loopgain.run_ngspice(shaper_deck(env, folder, caps, nodes, values["shaper_bias"], pz_load), folder)

    frequency, _ = read_density(os.path.join(folder, "shaper_noise.dat"))
    lines = read_lines(folder, frequency)
    lines["frequency"] = frequency
    shaper = read_shaper(folder, frequency)
    core = read_core(folder, frequency)
    squares, factors, sizes = enc_model_terms(devices, figures, values, caps, lines, shaper, core,
                                              temperature, capacitance)
    calibration = calibration_parameters(figures, values, voltages, code, sizes["C_f"], temperature)
    return squares, factors, sizes, calibration


def main():
    try:
        env = harness.environment()
        folder = env["SIGNOFF_DIR"]
        calibrated = enc.calibrate(env, folder)
        code = int(calibrated["cal_code"])
        squares, factors, sizes, calibration = model_run(env, folder, code)
        model = enc_model.enc_electrons(squares)
        transistor = transistor_enc(env, folder, code)
        nominal = enc_model.calibration(calibration)
        low = enc_model.calibration(calibration, -3 * OFFSET_SIGMA)
        high = enc_model.calibration(calibration, 3 * OFFSET_SIGMA)
    except (MeasureError, enc_model.ModelError) as error:
        return harness.fail(error)

    report = {f"model_{name}_e": value for name, value in model.items() if name != "total"}
    report.update({
        "F_v": factors["F_v"], "F_i": factors["F_i"], "t_peak_ns": factors["t_peak"] * 1e9,
        "C_T_pf": sizes["C_T"] * 1e12, "copy_ratio": sizes["ratio"],
        "model_enc_e": model["total"],
        "transistor_enc_e": transistor["enc_e"],
        "enc_error_pct": error_pct(model["total"], transistor["enc_e"]),
        "cal_code": code, "tau_f_ns": calibrated["tau_f_ns"],
        "model_code": nominal["code"], "model_tau_f_ns": nominal["tau_f"] * 1e9,
        "model_code_offset_minus": low["code"], "model_code_offset_plus": high["code"],
    })
    for name, value in transistor.items():
        if name != "enc_e":
            report[f"transistor_{name}"] = value
    harness.report(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
