"""ENC at 2 pF, a .noise estimate at the code that the channel's own calibration finds.

The channel deck runs first, calibration and test pulses included, and its figures are checked
as the channel bench checks them. The front end is then held at the calibrated code; .noise
gives the output noise at sh_out, integrated over frequency for each device, and a 1 fC step
through the same test capacitor gives the charge gain. The ENC of a device group is its
integrated output noise over the peak output of one electron. Two AC runs at the same controls
give the charge that a change of vcal puts on the input, in electrons per mV.
"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel_measure
import harness
import loopgain
from measure import MeasureError, pulse, read_table, read_wrdata

ELECTRON = 1.602176634e-19
TEST_STEP = 10e-3
TEST_CAPACITANCE = 100e-15
STEP_TIME = 200e-9
NOISE_SWEEP = "dec 30 1e3 5e9"

# device groups, by the instance path under the front end; the core's devices are grouped by
# their gate net instead, because an extracted core renames them
GROUPS = [
    ("input", r"^xpre\.xcore\.xmin$"),
    ("folding", r"^xpre\.xcore\.xmfold$"),
    ("feedback", r"^xpre\.xbias\.(xmifb|xmfi|xmbfi|xrfilt|xmfr|xmbfr|xsvtail|xsvp|xsvn|xsvmir|xsvout|xrservo)\b"),
    ("shaper", r"^xsh\."),
]
CORE = ("preamp_core", "xpre.xcore")
CORE_GATES = {"in": "input", "bpfilt": "folding", "gate": "feedback", "ifsink": "feedback"}


def calibrate(env, folder):
    with open(os.path.join(harness.ROOT, "bench", "channel.spice")) as handle:
        deck = handle.read().splitlines()
    body = [line for line in deck[1:]
            if not line.lower().startswith(".include spice/") and line.lower() != ".end"]
    path = harness.write_deck(folder, "channel", "channel calibration for the enc bench",
                              harness.includes(env) + [harness.controller(folder)] + body)
    loopgain.run_ngspice(path, folder)
    return channel_measure.measure_folder(folder)


def noise_body(env, code, setup):
    detector = [
        "Cdet in 0 1.9p",
        f"Vtest test_source 0 pwl(0 0 {STEP_TIME:g} 0 {STEP_TIME + 1e-9:g} {-TEST_STEP:g}) ac 1",
        "Rtest test_source test 50",
        f"Ctest test in {TEST_CAPACITANCE:g}",
    ]
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *setup,
        "op",
        *harness.OPERATING_POINT,
        f"noise v(sh_out) vtest {NOISE_SWEEP} 1",
        "setplot noise2",
        "print all > noise_totals.txt",
        "tran 0.1n 600n",
        "wrdata step.dat v(sh_out)",
        "alter @vtest[acmag] = 1",
        f"ac {NOISE_SWEEP}",
        "wrdata test_ac.dat vm(sh_out)",
        "alter @vtest[acmag] = 0",
        "alter @vcal[acmag] = 1",
        f"ac {NOISE_SWEEP}",
        "wrdata vcal_ac.dat vm(sh_out)",
        ".endc",
    ]
    return harness.includes(env) + harness.static_front(code, detector) + control


def run_noise(env, folder, code):
    harness.run_with_slower_ramp(folder, "noise", "channel noise at the calibrated code",
                                 lambda setup: noise_body(env, code, setup), loopgain.run_ngspice)


def read_spectrum(path):
    """Frequency and magnitude columns of an ngspice wrdata file of one AC magnitude."""
    header, raw = read_table(path, "frequency")
    if len(header) != 2:
        raise MeasureError(f"{path}: expected a frequency and one magnitude column")
    if np.any(np.diff(raw[:, 0]) <= 0) or raw[0, 0] <= 0:
        raise MeasureError(f"{path}: frequency is not positive and rising")
    return raw[:, 0], raw[:, 1]


def vcal_transfer(test_spectrum, vcal_spectrum):
    """Charge at the input, in electrons for each mV on vcal, from the peak gains of sh_out.

    The test source reaches the input through the test capacitor, so its gain per volt is the
    gain for TEST_CAPACITANCE coulombs per volt.
    """
    (test_frequency, test_gain), (vcal_frequency, vcal_gain) = test_spectrum, vcal_spectrum
    if len(test_frequency) != len(vcal_frequency) or not np.allclose(test_frequency, vcal_frequency):
        raise MeasureError("the two AC runs have different frequencies")
    peak = float(np.max(test_gain))
    if peak <= 0:
        raise MeasureError("the test charge gives no output in the AC run")
    coulombs_per_volt = float(np.max(vcal_gain)) / peak * TEST_CAPACITANCE
    return coulombs_per_volt * 1e-3 / ELECTRON


def read_totals(path):
    """Integrated output noise in V rms: the total, and (name, value) for every entry under it.

    ngspice prints each generator under its device as well as the device itself; names may hold
    spaces, and a name may come twice.
    """
    total = None
    terms = []
    pattern = re.compile(r"^onoise_total(?:_(.+?))?\s*=\s*(\S+)$")
    try:
        with open(path) as handle:
            for line in handle:
                line = line.strip()
                if not line.startswith("onoise_total"):
                    continue
                match = pattern.match(line)
                if not match:
                    raise MeasureError(f"{path}: cannot read '{line}'")
                name, value = match.group(1), float(match.group(2))
                if name is None:
                    total = value
                else:
                    terms.append((name, value))
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if total is None or not terms:
        raise MeasureError(f"{path}: no total or no device terms")
    return total, terms


def generators(terms):
    """Squared output noise of each device, summed over its own generators.

    The entry that ngspice prints for a whole device is not used: for the kit's OSDI resistor it
    is several times the sum of its generators, while the overall total agrees with that sum.
    """
    names = {name for name, _ in terms}
    owner = {}
    for name in names:
        cuts = (index for index in range(len(name) - 1, 0, -1) if name[index] == "_")
        owner[name] = next((name[:index] for index in cuts if name[:index] in names), name)
    devices = {device for name, device in owner.items() if device != name}
    squares = {}
    for name, value in terms:
        if name not in devices:
            squares[owner[name]] = squares.get(owner[name], 0.0) + value ** 2
    return squares


def device_path(name):
    """Instance path of a noise term under the front end, or None for a bench element."""
    parts = name.lower().split(".")
    if "xfront" not in parts:
        return None
    below = parts[parts.index("xfront") + 1:]
    return ".".join(part for part in below if part.startswith("x"))


def core_groups(netlist):
    """Group of each MOS device of the core, by instance path, from the gate net in its netlist."""
    subckt, prefix = CORE
    groups = {}
    for words in loopgain.device_words(netlist, subckt):
        if len(words) > 5 and words[0].startswith("x") and "sg13_lv_" in words[5]:
            groups[f"{prefix}.{words[0]}"] = CORE_GATES.get(words[2], "other")
    if not groups:
        raise MeasureError(f"no MOS device of {subckt} in the netlist")
    return groups


def group_terms(terms, core=None):
    """Quadrature sums of the device noise by group; devices outside the front end are 'bench'."""
    core = core or {}
    squares = {name: 0.0 for name, _ in GROUPS}
    squares.update(other=0.0, bench=0.0)
    for device, square in generators(terms).items():
        path = device_path(device)
        if path is None:
            group = "bench"
        elif path in core:
            group = core[path]
        else:
            group = next((group for group, expression in GROUPS if re.search(expression, path)), "other")
        squares[group] += square
    return {name: math.sqrt(value) for name, value in squares.items()}


def enc_figures(total, terms, volts_per_coulomb, core=None):
    """ENC of the front end and of each device group, in electrons."""
    groups = group_terms(terms, core)
    summed = math.sqrt(sum(value ** 2 for value in groups.values()))
    if not 0.95 < summed / total < 1.05:
        raise MeasureError(f"the generators add up to {summed / total:.3f} of the total")
    if groups["bench"] > 0.05 * total:
        raise MeasureError("bench elements add more than 5 % of the output noise")
    per_electron = volts_per_coulomb * ELECTRON
    front = math.sqrt(total ** 2 - groups["bench"] ** 2)
    figures = {"enc_e": front / per_electron}
    for name in [group for group, _ in GROUPS] + ["other"]:
        figures[f"enc_{name}_e"] = groups[name] / per_electron
    return figures


def main():
    try:
        env = harness.environment()
        folder = env["SIGNOFF_DIR"]
        calibrated = calibrate(env, folder)
        code = int(calibrated["cal_code"])
        run_noise(env, folder, code)
        harness.check_operating_point(folder, code, env["SIGNOFF_VDD"])
        total, terms = read_totals(os.path.join(folder, "noise_totals.txt"))
        time, vectors = read_wrdata(os.path.join(folder, "step.dat"), ["v(sh_out)"])
        _, height, _ = pulse(time, vectors["v(sh_out)"], STEP_TIME, STEP_TIME + 300e-9, 100e-9)
        if height <= 0:
            raise MeasureError("the 1 fC step gives no positive pulse")
        with open(env["SIGNOFF_NETLIST"]) as handle:
            core = core_groups(handle.read())
        figures = enc_figures(total, terms, height / (TEST_STEP * TEST_CAPACITANCE), core)
        figures["vcal_e_per_mv"] = vcal_transfer(read_spectrum(os.path.join(folder, "test_ac.dat")),
                                                 read_spectrum(os.path.join(folder, "vcal_ac.dat")))
    except MeasureError as error:
        return harness.fail(error)
    figures["cal_code"] = code
    harness.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
