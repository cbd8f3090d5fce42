import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import loopgain
from measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")

GAIN = 100.0
POLE_ONE = 1e6
RESISTANCE = 10e3
CAPACITANCE_X = 1e-12
CAPACITANCE_G = 1e-12


def expected(frequency):
    s = 2j * math.pi * frequency
    return GAIN / ((1 + s / (2 * math.pi * POLE_ONE)) * (1 + s * RESISTANCE * (CAPACITANCE_X + CAPACITANCE_G)))


def two_pole_margin():
    frequency = np.logspace(3, 10, 4001)
    margins = loopgain.phase_margins(frequency, expected(frequency))
    assert len(margins) == 1
    return margins[0]


def test_phase_margin_of_a_known_two_pole_loop():
    margin, crossing = two_pole_margin()
    pole_two = 1 / (2 * math.pi * RESISTANCE * (CAPACITANCE_X + CAPACITANCE_G))
    # crossing of A/((1+jf/p1)(1+jf/p2)) found by bisection on the closed form
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(expected(middle)) > 1:
            low = middle
        else:
            high = middle
    analytic = 180 - math.degrees(math.atan(low / POLE_ONE) + math.atan(low / pole_two))
    assert crossing == pytest.approx(low, rel=0.01)
    assert margin == pytest.approx(analytic, abs=0.2)
    assert 10 < margin < 30


def test_worst_margin_picks_the_smaller_in_either_order():
    frequency = np.array([1.0, 2.0, 3.0, 4.0])
    magnitude = np.array([2, 0.5, 2, 0.5])
    for phases in ([-120, -120, -160, -160], [-160, -160, -120, -120]):
        gain = magnitude * np.exp(1j * np.radians(phases))
        assert sorted(round(margin) for margin, _ in loopgain.phase_margins(frequency, gain)) == [20, 40, 60]
        margin, _ = loopgain.worst_margin(frequency, gain)
        assert margin == pytest.approx(20)


def test_no_crossing_and_bad_records_fail():
    frequency = np.logspace(3, 6, 10)
    with pytest.raises(MeasureError, match="never crosses"):
        loopgain.phase_margins(frequency, np.full(10, 10 + 0j))
    with pytest.raises(MeasureError):
        loopgain.phase_margins(frequency, np.full(10, np.nan + 0j))
    with pytest.raises(MeasureError):
        loopgain.phase_margins(frequency[:5], np.ones(10))


def test_middlebrook_combination_is_exact():
    forward, ratio = 50 * np.exp(-1j * 0.7), 0.3 + 0.2j
    voltage_ratio = forward + ratio
    current_ratio = (1 + forward) / ratio
    assert loopgain.middlebrook(voltage_ratio, current_ratio) == pytest.approx(forward / (1 + ratio))


NETLIST = f"""* known loop
.subckt stage g o vss
cg g vss {CAPACITANCE_G}
e1 o vss g vss {-GAIN}
.ends
.subckt loop vss
xstage x o1 vss stage
r1 o1 o2 1k
c1 o2 vss {1 / (2 * math.pi * 1e3 * POLE_ONE)}
e2 o3 vss o2 vss 1
r o3 x {RESISTANCE}
cx x vss {CAPACITANCE_X}
.ends
"""


def test_double_injection_in_ngspice_matches_the_closed_form(tmp_path):
    broken = loopgain.break_lead(NETLIST, "loop", "xstage", "x")
    deck = ["known loop gain", broken, "xloop 0 loop",
            *loopgain.control_lines("xloop", "x", "known", 1e3, 1e10, 20), ".end"]
    (tmp_path / "known.spice").write_text("\n".join(deck) + "\n")
    loopgain.run_ngspice(str(tmp_path / "known.spice"), str(tmp_path))
    frequency, gain = loopgain.loop_gain_from_files(str(tmp_path / "known"))
    assert np.allclose(gain, expected(frequency), rtol=1e-3)
    margin, _ = loopgain.worst_margin(frequency, gain)
    assert margin == pytest.approx(two_pole_margin()[0], abs=0.5)


def test_break_lead_needs_exactly_one_terminal():
    with pytest.raises(MeasureError, match="found 0 times"):
        loopgain.break_lead(NETLIST, "loop", "xmissing", "x")
    with pytest.raises(MeasureError, match="0 terminals"):
        loopgain.break_lead(NETLIST, "loop", "xstage", "o3")


CORE = """.subckt core in out vss
X0 d1 in vss vss sg13_lv_nmos w=5u l=0.13u
X1 vss in d1 vss sg13_lv_nmos w=5u l=0.13u
X2 in sink vss vss sg13_lv_nmos w=0.2u l=20u
X3 out in d1 vss sg13_lv_pmos w=5u l=0.13u
C4 in vss 1f
.ends
"""


def test_break_gates_moves_every_finger_and_nothing_else():
    broken = loopgain.break_gates(CORE, "core", "in", "sg13_lv_nmos")
    lines = broken.splitlines()
    assert "X0 d1 in_probe vss vss sg13_lv_nmos w=5u l=0.13u" in lines
    assert "X1 vss in_probe d1 vss sg13_lv_nmos w=5u l=0.13u" in lines
    assert "X2 in sink vss vss sg13_lv_nmos w=0.2u l=20u" in lines
    assert "X3 out in d1 vss sg13_lv_pmos w=5u l=0.13u" in lines
    assert "C4 in vss 1f" in lines
    assert "vprobe in_probe in dc 0 ac 1" in lines


def test_break_gates_needs_a_gate():
    with pytest.raises(MeasureError, match="no sg13_lv_nmos gate"):
        loopgain.break_gates(CORE, "core", "out", "sg13_lv_nmos")
